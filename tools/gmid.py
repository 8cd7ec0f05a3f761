#!/usr/bin/env python3
"""gm/ID tables of the project's unit devices, and the pfet_01v8 sheet specific current."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": ("tt", 27.0),
    "ss_cold": ("ss", 0.0),
    "ff_hot": ("ff", 70.0),
    "fs_hot": ("fs", 70.0),
    "sf_cold": ("sf", 0.0),
}

# name, kit device, polarity, w and l in um
UNITS = [
    ("pfet_01v8_unit", "sky130_fd_pr__pfet_01v8", -1, 0.5, 20.0),
    ("pfet_01v8_pr_unit", "sky130_fd_pr__pfet_01v8", -1, 0.42, 1.5),
    ("nfet_01v8_follower", "sky130_fd_pr__nfet_01v8", 1, 0.5, 20.0),
    ("pfet_01v8_mirror", "sky130_fd_pr__pfet_01v8", -1, 4.0, 20.0),
    ("pfet_01v8_lvt_input", "sky130_fd_pr__pfet_01v8_lvt", -1, 10.8, 2.5),
    ("nfet_01v8_mirror", "sky130_fd_pr__nfet_01v8", 1, 4.5, 20.0),
]

VDS = 0.9
BOLTZMANN_EV = 8.617333e-5
# |VGS| window for the strong-inversion fit of I_SH
STRONG_VGS = (1.3, 1.7)
VGS_MAX = 1.8
VGS_STEP = 0.002

DECK = """gm/ID sweep of {device}
.lib {model} {section}
.option gmin=1e-18
.temp {temp}
vd d 0 {vd}
vg g 0 0
XM d g 0 0 {device} w={w} l={l} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
set wr_singlescale
dc vg 0 {vg_end} {vg_step}
wrdata {data} abs(i(vd))
.endc
.end
"""


def model_file():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        sys.exit(f"gmid: model file {path} not found (set PDK_ROOT)")
    return path


def sweep(device, polarity, w, l, corner):
    """Return vgs (magnitude) and drain current of one saturated unit."""
    section, temp = CORNERS[corner]
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        data = Path(work) / "sweep.txt"
        deck = Path(work) / "sweep.sp"
        deck.write_text(DECK.format(
            device=device, model=model_file(), section=section, temp=temp,
            vd=polarity * VDS, vg_end=polarity * VGS_MAX, vg_step=polarity * VGS_STEP,
            w=w, l=l, area=round(w * 0.29, 4), perimeter=round(2 * (w + 0.29), 4),
            data=data))
        try:
            run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work,
                                 capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            sys.exit(f"gmid: ngspice did not run: {error}")
        if run.returncode != 0:
            sys.exit(f"gmid: ngspice failed on {device} at {corner}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        try:
            table = np.loadtxt(data, ndmin=2)
        except (OSError, ValueError) as error:
            sys.exit(f"gmid: no usable ngspice output for {device} at {corner}: {error}")
    expected = int(round(VGS_MAX / VGS_STEP)) + 1
    if table.shape[0] != expected or table.shape[1] < 2 or not np.all(np.isfinite(table)):
        sys.exit(f"gmid: ngspice output for {device} at {corner} has {table.shape[0]} rows, expected {expected}")
    vgs = np.abs(table[:, 0])
    drain = table[:, 1]
    if np.any(drain <= 0) or drain[-1] < 1e3 * drain[0]:
        sys.exit(f"gmid: drain current of {device} at {corner} is not a transistor sweep")
    return vgs, drain


def characterise(vgs, drain):
    # gm/ID from the slope of ln(ID), which stays accurate over many decades
    gm_id = np.gradient(np.log(drain), vgs)
    return drain * gm_id, gm_id


def specific_current_weak(drain, gm_id):
    """ID at i_f = 3, where gm/ID has fallen to 2/3 of its weak-inversion peak, over 3."""
    # The kit's long pfet_01v8 has a second, steeper subthreshold slope below about
    # 1 nA per square, so its peak, and this I_S, belong to that pA region.
    peak = int(np.argmax(gm_id))
    target = gm_id[peak] * 2.0 / 3.0
    below = np.nonzero(gm_id[peak:] <= target)[0]
    if below.size == 0:
        sys.exit("gmid: gm/ID never falls to 2/3 of its peak, sweep too short")
    k = peak + below[0]
    # interpolate ln(ID) between the two points that bracket the target
    fraction = (gm_id[k - 1] - target) / (gm_id[k - 1] - gm_id[k])
    log_current = np.log(drain[k - 1]) + fraction * (np.log(drain[k]) - np.log(drain[k - 1]))
    return np.exp(log_current) / 3.0


def specific_current_strong(vgs, drain, gm_id, temp):
    """I_S from the strong-inversion slope of sqrt(ID), with n from the weak-inversion gm/ID peak.

    In the ACM model sqrt(i_f) tends to (V_G - V_T) / (n phi_t), so d sqrt(ID) / dV_G = sqrt(I_S) / (n phi_t).
    """
    phi_t = BOLTZMANN_EV * (273.15 + temp)
    slope_n = 1.0 / (phi_t * gm_id.max())
    inside = (vgs >= STRONG_VGS[0]) & (vgs <= STRONG_VGS[1])
    slope = np.gradient(np.sqrt(drain), vgs)[inside]
    if slope.size < 10:
        sys.exit("gmid: too few points in the strong-inversion window")
    return float(np.median((slope * slope_n * phi_t) ** 2))


def write_table(path, name, device, w, l, corner, vgs, drain, gm, gm_id):
    title = (f"# generated by tools/gmid.py: {name} ({device} w={w} l={l}) at {corner}, "
             f"|VDS| = {VDS} V, vgs is |VGS|")
    keep = slice(0, None, 10)
    columns = np.column_stack([vgs, drain, gm, gm_id, drain * l / w])[keep]
    np.savetxt(path, columns, delimiter=",", header=f"{title}\nvgs,id,gm,gm_id,id_per_square", comments="",
               fmt=["%.3f", "%.4e", "%.4e", "%.3f", "%.4e"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, type=Path, help="folder for the CSV tables")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append",
                        help="corner to sweep (repeatable, default tt)")
    args = parser.parse_args()
    corners = args.corner or ["tt"]
    args.out.mkdir(parents=True, exist_ok=True)

    for corner in corners:
        for name, device, polarity, w, l in UNITS:
            vgs, drain = sweep(device, polarity, w, l, corner)
            gm, gm_id = characterise(vgs, drain)
            write_table(args.out / f"{name}_{corner}.csv", name, device, w, l, corner,
                        vgs, drain, gm, gm_id)
            if name == "pfet_01v8_unit":
                temp = CORNERS[corner][1]
                i_sh = specific_current_strong(vgs, drain, gm_id, temp) * l / w
                i_sh_weak = specific_current_weak(drain, gm_id) * l / w
                print(f"gm_id_peak = {gm_id.max():.2f} at {corner}")
                print(f"i_sh_na = {i_sh * 1e9:.2f} at {corner}")
                print(f"i_sh_weak_na = {i_sh_weak * 1e9:.3f} at {corner}")


if __name__ == "__main__":
    main()
