#!/usr/bin/env python3
"""Transistor records outside CI: offset steps, power-up, PSRR, input impedance and the leakage into Ibias."""

import argparse
import math
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from datasheet import DatasheetError, netlist_source  # noqa: E402
from measure import (RUNNING_LEAST_PA, MeasureError, magnitude_at, read_table, read_values,  # noqa: E402
                     require_running)

GROUPS = ("steps", "powerup", "psrr", "zin", "leak")
CORNERS = ("tt", "ss_cold", "ff_hot", "fs_hot", "sf_cold")

# out and the OTA inputs within 10 mV of their operating points
TOLERANCE = 0.01
STEP = 0.3
EVENT = 0.1
RECORD_LENGTH = 60.0
MAX_STEP = "10m"
RAMPS = {"1ms": "1m", "100ms": "100m"}
PSRR_FREQUENCIES = (50.0, 1000.0, 10000.0)
ZIN_FREQUENCIES = (1.0, 50.0)
# listed device currents must add up at vref to this share of the current that reaches it
KCL_SHARE = 0.02
PR_CORE = ROOT / "cells" / "pr_core.spice"

BENCHES = """include = "signoff/turtau.toml"

[[bench]]
name = "records_step"
deck = "benches/records_step.sp"
minutes = 60

[[bench]]
name = "records_powerup"
deck = "benches/records_powerup.sp"
minutes = 60

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "zin"
deck = "benches/zin.sp"

[[bench]]
name = "ibias_leak"
deck = "benches/ibias_leak.sp"
"""


class RecordError(Exception):
    pass


# Settling of a record

def return_time(time, value, event, level, tolerance, tail=0.05):
    """Time from event after which value stays within tolerance of level, and whether it got there.

    A record that is outside the band anywhere in its last tail has not returned within the run: the
    time is then the run's length after the event, a lower bound, and the flag is False.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 10:
        raise RecordError("a record needs matching time and value vectors of at least ten points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)) or not np.all(np.diff(time) > 0):
        raise RecordError("a record needs finite values in rising time")
    # a transient from uic writes its first point a small step after the ramp starts
    if not time[0] - 1e-6 * (time[-1] - time[0]) <= event < time[-1]:
        raise RecordError(f"the event at {event:g} s is outside the record")
    outside = (time >= event) & (np.abs(value - level) > tolerance)
    last = time >= time[-1] - tail * (time[-1] - event)
    if np.any(outside & last):
        return float(time[-1] - event), False
    if not np.any(outside):
        return 0.0, True
    k = int(np.nonzero(outside)[0][-1])
    return float(time[k + 1] - event), True


def rail_exit(time, value, event, low, high, margin=0.05):
    """Time from event until value last left the band of margin around either rail (0 if never on one)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    on_rail = (time >= event) & ((value < low + margin) | (value > high - margin))
    if not np.any(on_rail):
        return 0.0
    k = int(np.nonzero(on_rail)[0][-1])
    if k + 1 == time.size:
        raise RecordError("out is still on a rail at the end of the record")
    return float(time[k + 1] - event)


def record_figures(folder, supply):
    """Return times of out and of both OTA inputs against their operating points."""
    folder = Path(folder)
    try:
        levels = read_values(folder / "levels.txt", ("out_op", "inp_op", "inn_op", "event"))
        run = read_table(folder / "record.txt", ("time", "out", "inp", "inn", "isrc"), min_rows=10)
    except MeasureError as error:
        raise RecordError(str(error)) from None
    time, event = run["time"], levels["event"]
    source_pa = 1e12 * run["isrc"]

    # a transient that does not start at the operating point has no return to measure
    before = time < event
    if np.any(before):
        for name in ("out", "inp", "inn"):
            drift = float(np.abs(run[name][before] - levels[f"{name}_op"]).max())
            if drift > TOLERANCE / 10:
                raise RecordError(f"{folder}: {name} is {1e3 * drift:.3g} mV off its operating point before the event")
        if not source_pa[before].min() >= RUNNING_LEAST_PA:
            raise RecordError(f"{folder}: the source gives {source_pa[before].min():.4g} pA before the event, "
                              f"under {RUNNING_LEAST_PA:g} pA, so the record starts from a stopped source")

    # A power-up record starts with the source at zero, so only its end shows whether it started.
    if not source_pa[-1] >= RUNNING_LEAST_PA:
        raise RecordError(f"{folder}: the source gives {source_pa[-1]:.4g} pA at the end of the record, "
                          f"under {RUNNING_LEAST_PA:g} pA, so it has stopped or never started")

    figures = {"run_s": float(time[-1] - event)}
    figures["out_return_s"], returned = return_time(time, run["out"], event, levels["out_op"], TOLERANCE)
    figures["out_returned"] = int(returned)
    figures["out_rail_exit_s"] = rail_exit(time, run["out"], event, 0.0, supply)
    slowest, both = 0.0, True
    for name in ("inp", "inn"):
        seconds, returned = return_time(time, run[name], event, levels[f"{name}_op"], TOLERANCE)
        slowest, both = max(slowest, seconds), both and returned
    figures["inputs_return_s"] = slowest
    figures["inputs_returned"] = int(both)
    figures["inputs_end_mv"] = 1e3 * max(abs(run[name][-1] - levels[f"{name}_op"]) for name in ("inp", "inn"))
    figures["inputs_peak_mv"] = 1e3 * max(float(np.abs(run[name][time >= event] - levels[f"{name}_op"]).max())
                                          for name in ("inp", "inn"))
    figures["isrc_end_pa"] = float(source_pa[-1])
    return figures


# PSRR and input impedance

def psrr_figures(folder):
    """Differential gain over the gain from each supply to out, at 50 Hz, 1 kHz and 10 kHz."""
    try:
        curve = read_table(Path(folder) / "psrr.txt", ("frequency", "gdm", "gvdd", "gvdd_vcm", "gvss"))
        figures = {}
        for frequency in PSRR_FREQUENCIES:
            differential = magnitude_at(curve["frequency"], curve["gdm"], frequency)
            for name, key in (("vdd", "gvdd"), ("vdd_vcm", "gvdd_vcm"), ("vss", "gvss")):
                supply = magnitude_at(curve["frequency"], curve[key], frequency)
                figures[f"psrr_{name}_{frequency:g}hz_db"] = 20 * math.log10(differential / supply)
    except MeasureError as error:
        raise RecordError(str(error)) from None
    return figures


def admittance_at(frequency, real, imaginary, at):
    """Complex admittance at one frequency, each part interpolated linearly in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise RecordError("frequencies must be positive and rising")
    if not frequency[0] <= at <= frequency[-1]:
        raise RecordError(f"{at:g} Hz is outside the sweep")
    grid = np.log(frequency)
    value = complex(np.interp(math.log(at), grid, real), np.interp(math.log(at), grid, imaginary))
    if value == 0:
        raise RecordError(f"no current at {at:g} Hz")
    return value


def zin_figures(folder):
    """Magnitude of the input impedance and its parallel capacitance, at each pin and in common mode."""
    names = ("frequency", "yp_re", "yp_im", "yn_re", "yn_im", "ycm_re", "ycm_im")
    try:
        table = read_table(Path(folder) / "zin.txt", names)
    except MeasureError as error:
        raise RecordError(str(error)) from None
    figures = {}
    for frequency in ZIN_FREQUENCIES:
        for pin in ("p", "n", "cm"):
            admittance = admittance_at(table["frequency"], table[f"y{pin}_re"], table[f"y{pin}_im"], frequency)
            figures[f"zin_{pin}_{frequency:g}hz_gohm"] = 1e-9 / abs(admittance)
            figures[f"cin_{pin}_{frequency:g}hz_pf"] = 1e12 * admittance.imag / (2 * math.pi * frequency)
    return figures


# Leakage into Ibias

PRINTED = re.compile(r"^@([md])\.xdut\.(\S+?)(?:\.msky130_fd_pr__[np]fet_01v8)?\[(id|ibd|ibs)\]\s*=\s*(\S+)$")


def read_leak(path):
    """Device currents printed by the ibias_leak deck, keyed by (device, quantity), and vref."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    currents, vref = {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("vref"):
            name, _, text = line.partition("=")
            if name.strip() != "vref":
                raise RecordError(f"{path}:{number}: unread line {line!r}")
            vref = _number(text, path, number)
            continue
        match = PRINTED.match(line)
        if not match:
            raise RecordError(f"{path}:{number}: unread line {line!r}")
        device, quantity = match.group(2), match.group(3)
        currents[(device, quantity)] = _number(match.group(4), path, number)
    if vref is None:
        raise RecordError(f"{path}: no vref")
    return currents, vref


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{path}:{number}: not a number: {text.strip()!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}:{number}: not finite")
    return value


def pref_units(netlist):
    """Number of P_REF units in the core's schematic, one XREF line each."""
    path = Path(netlist)
    if not path.is_file():
        raise RecordError(f"{path}: missing, so P_REF's unit count is unknown")
    units = sum(1 for line in path.read_text().splitlines() if re.match(r"XREF\w*\s", line.lstrip(), re.IGNORECASE))
    if units == 0:
        raise RecordError(f"{path}: no XREF lines, so P_REF's unit count is unknown")
    return units


def leak_figures(folder, netlist=None, stack=6):
    """P_REF's channel current against a quarter of the source's, with the junction currents at vref, in pA.

    The mirror's output drain junction feeds vref while P_REF's junctions and well draw from it, so
    the parts have opposite signs. The figure for the leakage budget is the net one, the channel's
    shift from a quarter of the source (net_leakage_pa); the parts are printed for information.
    """
    currents, vref = read_leak(Path(folder) / "leak.txt")
    netlist = Path(netlist) if netlist else PR_CORE
    units = pref_units(netlist)

    def current(device, quantity):
        if (device, quantity) not in currents:
            raise RecordError(f"{folder}: no {quantity} of {device}")
        return abs(currents[(device, quantity)])

    source = current("xbias.xsource.xnout_1", "id")
    mirror_top = current("xbias.xtune.xout_1", "id")
    mirror_channel = current(f"xbias.xtune.xout_{stack}", "id")
    mirror_drain = current(f"xbias.xtune.xout_{stack}", "ibd")
    pref = sorted({device for device, _ in currents if device.startswith("xpr.xcore.")})
    if len(pref) != units:
        raise RecordError(f"{folder}: {len(pref)} P_REF units printed against {units} XREF lines in {netlist}, "
                          "so the deck's unit names do not match the core")
    pref_channel = sum(current(device, "id") for device in pref)

    # each unit leaks through the junction whose diffusion sits at vss; the one at vref has no bias
    pref_junction = sum(max(current(device, "ibd"), current(device, "ibs")) for device in pref)
    pref_well = current("xpr.dw_ref", "id")

    # The deck names P_REF's units as Magic numbers them, so a redrawn core can print other devices
    # under the same names. Their currents then do not add up at vref.
    delivered = mirror_channel + mirror_drain
    taken = pref_channel + pref_junction + pref_well
    if abs(delivered - taken) > KCL_SHARE * delivered:
        raise RecordError(f"{folder}: {1e12 * delivered:.4g} pA reach vref but the listed devices take "
                          f"{1e12 * taken:.4g} pA, so a device is missing or misnamed (P_REF's unit names "
                          "in the deck follow Magic's numbering of the extracted core)")

    pa = 1e12
    shift = pref_channel - source / 4
    return {"vref_v": vref,
            "source_pa": pa * source,
            "ideal_pa": pa * source / 4,
            "pref_channel_pa": pa * pref_channel,
            "pref_shift_pa": pa * shift,
            "net_leakage_pa": pa * abs(shift),
            "pref_units": units,
            "mirror_out_pa": pa * delivered,
            "mirror_stack_junction_pa": pa * (mirror_channel - mirror_top),
            "mirror_drain_junction_pa": pa * mirror_drain,
            "pref_drain_junction_pa": pa * pref_junction,
            "pref_well_pa": pa * pref_well,
            "kcl_error_pct": 100 * (delivered - taken) / delivered}


# Runs

def run_folder(out, bench):
    """The one run folder that signoff sim leaves under OUT/spec/BENCH."""
    folders = [path for path in (Path(out) / "spec" / bench).glob("*") if path.is_dir()]
    if len(folders) != 1:
        raise RecordError(f"{out}: {len(folders)} run folders of {bench}, one expected")
    return folders[0]


def corner_supply(folder):
    """vdd of a run, from the .param line that signoff writes into its deck."""
    match = re.search(r"^\.param vdd=(\S+)$", (Path(folder) / "run.sp").read_text(), re.MULTILINE)
    if not match:
        raise RecordError(f"{folder}: no vdd in run.sp")
    return float(match.group(1))


def jobs(groups):
    """Name, bench, corner, --at settings and measurement of every run of the groups."""
    listed = []
    if "steps" in groups:
        for corner in ("tt", "ss_cold", "fs_hot"):
            for sign, step in (("up", STEP), ("down", -STEP)):
                settings = [f"step={step:g}", f"event={EVENT:g}", f"length={RECORD_LENGTH:g}", f"max_step={MAX_STEP}"]
                listed.append((f"step_{sign}_{corner}", "records_step", corner, settings, "record"))
    if "powerup" in groups:
        for corner in CORNERS:
            for name, ramp in RAMPS.items():
                settings = [f"ramp={ramp}", f"length={RECORD_LENGTH:g}", f"max_step={MAX_STEP}"]
                listed.append((f"powerup_{name}_{corner}", "records_powerup", corner, settings, "record"))
    if "psrr" in groups:
        for corner in ("tt", "ss_cold", "ff_hot"):
            listed.append((f"psrr_{corner}", "psrr", corner, [], "psrr"))
    if "zin" in groups:
        for corner in ("tt", "ss_cold", "ff_hot"):
            listed.append((f"zin_{corner}", "zin", corner, [], "zin"))
    if "leak" in groups:
        for corner in ("ff_hot", "fs_hot"):
            listed.append((f"leak_{corner}", "ibias_leak", corner, [], "leak"))
    return listed


def run_one(config, out, job):
    name, bench, corner, settings, kind = job
    folder = out / "runs" / name
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder)]
    for setting in settings:
        command += ["--at", setting]
    start = clock.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = clock.monotonic() - start
    log = f"$ {' '.join(command)}\n{result.stdout}{result.stderr}exit {result.returncode}, {wall:.0f} s\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(log)
    return measure_one(job, folder, log, wall)


def earlier_run(out, job):
    """An earlier run's folder, log and wall time, for measuring again without simulating."""
    folder = out / "runs" / job[0]
    path = folder / "signoff.log"
    if not path.is_file():
        return job[0], None, float("nan"), "", f"{path}: missing, so there is no earlier run"
    log = path.read_text()
    match = re.search(r"^exit -?\d+, (\d+) s$", log, re.MULTILINE)
    wall = float(match.group(1)) if match else float("nan")
    return measure_one(job, folder, log, wall)


def source_running(where):
    """Every source current that the run printed, refused under the sign-off benches' floor."""
    try:
        return require_running(Path(where) / "run.log")
    except MeasureError as error:
        raise RecordError(f"{where}: {error}") from None


def measure_one(job, folder, log, wall):
    name, bench, corner, settings, kind = job
    try:
        if not re.search(r"^exit 0, ", log, re.MULTILINE):
            raise RecordError("signoff sim did not exit with 0")
        where = run_folder(folder, bench)
        if "ngspice" in log and "Error" in log:
            raise RecordError(log.strip())
        source_running(where)
        if kind == "record":
            figures = record_figures(where, corner_supply(where))
        elif kind == "psrr":
            figures = psrr_figures(where)
        elif kind == "zin":
            figures = zin_figures(where)
        else:
            figures = leak_figures(where)
        source = netlist_source(where)
    except (RecordError, DatasheetError, OSError) as error:
        return name, None, wall, log, str(error)
    return name, (figures, source, where), wall, log, None


def plot(out, results):
    """Small plots of the step and power-up records, one file for each group."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("records: matplotlib missing, no plots", file=sys.stderr)
        return
    for group in ("step", "powerup"):
        names = [name for name in sorted(results) if name.startswith(group + "_")]
        if not names:
            continue
        figure, axes = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
        for name in names:
            table = read_table(results[name][2] / "record.txt", ("time", "out", "inp", "inn"), min_rows=10)
            label = name.removeprefix(group + "_")
            axes[0].plot(table["time"], table["out"], linewidth=0.8, label=label)
            axes[1].plot(table["time"], table["inn"], linewidth=0.8, label=label)
        axes[0].set_ylabel("out (V)")
        axes[1].set_ylabel("OTA - input (V)")
        axes[1].set_xlabel("time (s)")
        axes[0].legend(fontsize=6, ncol=2)
        for axis in axes:
            axis.grid(True, linewidth=0.3)
        figure.tight_layout()
        figure.savefig(out / f"{group}.png", dpi=110)
        plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("groups", nargs="*", help="steps, powerup, psrr, zin or leak (default all)")
    parser.add_argument("--out", default=str(ROOT / "build" / "records"))
    parser.add_argument("-j", "--parallel", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--only", nargs="*", help="names of the runs to make")
    parser.add_argument("--collect-only", action="store_true", help="measure the earlier runs in OUT/runs again")
    args = parser.parse_args(argv)
    groups = args.groups or list(GROUPS)
    unknown = sorted(set(groups) - set(GROUPS))
    if unknown:
        parser.error(f"unknown groups {' '.join(unknown)}")
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    config = out / "records.toml"
    config.write_text(BENCHES)

    listed = [job for job in jobs(groups) if not args.only or job[0] in args.only]
    if args.collect_only:
        finished = [earlier_run(out, job) for job in listed]
    else:
        with ThreadPoolExecutor(max_workers=max(1, min(args.parallel, 2))) as pool:
            finished = list(pool.map(lambda job: run_one(config, out, job), listed))

    results, failed = {}, 0
    with open(out / "records.txt", "w") as record:
        for name, result, wall, log, error in finished:
            if error:
                line = f"{name}: FAILED after {wall:.0f} s: {error}"
                failed += 1
            else:
                figures, source, where = result
                results[name] = result
                text = ", ".join(f"{key}={value:.4g}" for key, value in figures.items())
                line = f"{name} ({source}, {wall:.0f} s wall): {text}"
            record.write(line + "\n")
            print(line)
    plot(out, results)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
