#!/usr/bin/env python3
"""Runs the crossing points that the five corners leave out, once, and records every figure line."""

import argparse
import subprocess
import sys
from pathlib import Path

OUT = Path("build/crossings")

# passives against transistors: the corner's process with the other end of res and cap
EXTRA_CORNERS = """include = "signoff/turtau.toml"

[[corner]]
name = "ss_cold_rc_low"
process = "ss"
vdd = 1.62
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_rc_high"
process = "ff"
vdd = 1.98
temp = 70
res = "high"
cap = "high"

[[bench]]
name = "loop_open"
deck = "benches/loop_open.sp"
post = "python3 tools/measure.py loop"
"""

# name, benches, corner, extra arguments
CROSSINGS = [
    ("ss_1v62_0c", ["ac", "startup"], "ss_cold", []),
    ("ff_1v62_70c", ["ac", "startup"], "ff_hot", ["--at", "vdd=1.62"]),
    ("ff_1v98_0c_mismatch", ["ac"], "ff_hot", ["--at", "temp=0", "--samples", "20"]),
    ("ss_cold_rc_low", ["ac", "startup"], "ss_cold_rc_low", []),
    ("ff_hot_rc_high", ["ac", "startup"], "ff_hot_rc_high", []),
    ("loop_open_tt", ["loop_open"], "tt", []),
    ("loop_open_ff_hot", ["loop_open"], "ff_hot", []),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--only", nargs="*", help="names of the crossings to run")
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    config = OUT / "crossings.toml"
    config.write_text(EXTRA_CORNERS)
    record = OUT / "record.txt"
    failed = 0
    with record.open("a") as log:
        for name, benches, corner, extra in CROSSINGS:
            if args.only and name not in args.only:
                continue
            for bench in benches:
                samples = [] if "--samples" in extra else ["--samples", "0"]
                command = ["signoff", "sim", str(config), bench, "--corner", corner, "-j", str(args.cores),
                           "--out", str(OUT / f"{name}_{bench}")] + samples + extra
                result = subprocess.run(command, capture_output=True, text=True)
                log.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}exit {result.returncode}\n\n")
                log.flush()
                print(f"{name} {bench}: exit {result.returncode}")
                print(result.stdout, end="")
                failed += result.returncode != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
