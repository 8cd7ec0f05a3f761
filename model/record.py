#!/usr/bin/env python3
"""Long record on the model: an electrode-offset step and a hot setting change, recorded, not judged."""

import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import measure  # noqa: E402

OFFSET_STEP = 0.3
EVENT_TIME = 1.0
EDGE = 1e-3
# out within 10 mV of its settled baseline, 100 uV at the input
TOLERANCE = 0.01
INPUT_TOLERANCE = 1e-3


def fit_run(out):
    """The model bench at tt through signoff (extracted core): its one fit at 27 C, and Ibias and
    the transistors' corners at 0 and 70 C."""
    command = ["signoff", "sim", "signoff/turtau.toml", "model", "--corner", "tt", "--samples", "0",
               "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    folders = sorted((out / "spec" / "model").glob("tt*/model"))
    if result.returncode != 0 or len(folders) != 1 or not (folders[0] / "fit.json").is_file():
        raise bench.BenchError(f"{' '.join(command)} left no fit in {out}:\n{result.stderr}")
    return folders[0]


def transient(folder, name, fit, temp, electrodes, bias_source, length, step):
    """One transient of the model at temp from its operating point: time, out and the + input."""
    lines = [bench.model_deck_head(f"turtau long record: {name}", folder, temp),
             *electrodes, bench.model_fixture(fit["vcm"], bias_source),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {step} {length} 0 {step}", "let out = v(out)", "let input = v(xdut.ota_p)",
             f"wrdata {name}.txt out input", *bench.read_temperature("dtemperature"), ".endc", ".end"]
    log = bench.run_ngspice(folder, name, "\n".join(lines) + "\n")
    bench.check_temperature(bench.log_values(log, ("temp_c",)), temp, f"the record {name}")
    table = measure.read_table(folder / f"{name}.txt", ("time", "out", "input"))
    return table["time"], table["out"], table["input"]


def ibias_at(fit, temp):
    """Ibias (A) at the four settings at temp, from the bench's fit.json."""
    key = str(float(temp))
    if key not in fit["ibias"]:
        raise bench.BenchError(f"the model bench gave no Ibias at {temp:g} C")
    return fit["ibias"][key]


def write_record(path, time, value):
    with open(path, "w") as handle:
        handle.write("time out\n")
        for moment, level in zip(time, value):
            handle.write(f"{moment:.6e} {level:.6e}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "record"))
    parser.add_argument("--offset-length", type=float, default=60.0)
    parser.add_argument("--setting-length", type=float, default=400.0)
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        figures = {"event_s": EVENT_TIME}

        folder = fit_run(out / "fit")
        fit = json.loads((folder / "fit.json").read_text())

        # 300 mV step on the + electrode at 27 C, full setting
        ibias = 1e12 * ibias_at(fit, 27.0)["full"]
        electrodes = [f"vsigp sp 0 pwl(0 0.9 {EVENT_TIME} 0.9 {EVENT_TIME + EDGE} {0.9 + OFFSET_STEP})",
                      "vsign sn 0 dc 0.9"]
        time, value, _ = transient(folder, "offset_step", fit, 27.0, electrodes, f"vbias bias 0 dc {ibias}",
                                   args.offset_length, 2e-3)
        write_record(out / "offset_step.txt", time, value)
        figures["offset_recovery_s"] = measure.recovery_time(time, value, EVENT_TIME, TOLERANCE)
        figures["offset_peak_v"] = float(abs(value[time > EVENT_TIME] - value[-1]).max())

        # full to quarter at 70 C, with the bias block's Ibias at 70 C
        hot = ibias_at(fit, 70.0)
        full, quarter = 1e12 * hot["full"], 1e12 * hot["quarter"]
        electrodes = ["vsigp sp 0 dc 0.9", "vsign sn 0 dc 0.9"]
        bias_source = f"vbias bias 0 pwl(0 {full} {EVENT_TIME} {full} {EVENT_TIME + EDGE} {quarter})"
        time, value, inputs = transient(folder, "setting_change", fit, 70.0, electrodes, bias_source,
                                        args.setting_length, 20e-3)
        write_record(out / "setting_change.txt", time, value)
        figures["setting_recovery_s"] = measure.recovery_time(time, value, EVENT_TIME, TOLERANCE)
        figures["setting_step_v"] = float(abs(value[time > EVENT_TIME] - value[-1]).max())
        # the leakage drop moves both OTA inputs alike, so the inputs' settling is recorded too
        figures["setting_input_step_v"] = float(abs(inputs[time > EVENT_TIME] - inputs[-1]).max())
        figures["setting_input_settling_s"] = measure.recovery_time(time, inputs, EVENT_TIME, INPUT_TOLERANCE)
        figures["setting_fc_quarter_hz"] = fit["transistors"]["70.0"]["figures"]["fc_quarter_hz"]
    except (bench.BenchError, measure.MeasureError, OSError, KeyError) as error:
        print(f"long record: {error}", file=sys.stderr)
        return 1
    with open(out / "record.txt", "w") as handle:
        for name, value in figures.items():
            handle.write(f"{name} = {value:.6g}\n")
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
