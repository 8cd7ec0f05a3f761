#!/usr/bin/env python3
"""Datasheet table and plots of turtau from one sign-off run folder."""

import argparse
import csv
import io
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

SETTINGS = ("full", "half", "third", "quarter")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
EXTRACTED_MARK = "extracted by Magic"


class DatasheetError(Exception):
    pass


# Configuration

def load_config(path):
    """Corners, rows and benches of a sign-off configuration, its includes first, as signoff orders them."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    config = {"corner": [], "spec": [], "bench": []}
    for include in includes:
        included = load_config(ROOT / include)
        for key in config:
            config[key] += included[key]
    for key in config:
        config[key] += data.get(key, [])
    return config


# Run folder

def read_values_csv(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    entries = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        row, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number: {text!r}") from None
        if not math.isfinite(value) or not row or not where:
            raise DatasheetError(f"{path}:{number}: incomplete line {','.join(fields)!r}")
        entries.append({"row": row, "where": where, "value": value, "unit": unit})
    if not entries:
        raise DatasheetError(f"{path}: no values")
    return entries


def read_table_md(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]

    def cells(number, line):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}:{number}: not a table line: {line!r}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 2 or cells(1, lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is not | {' | '.join(TABLE_HEADER)} |")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = cells(number, line)
        if len(fields) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} cells, {len(TABLE_HEADER)} expected")
        rows.append(dict(zip(TABLE_HEADER, fields)))
    return rows


def netlist_source(folder):
    """Whether a bench run simulated the extracted core, from the second line of its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with path.open() as handle:
        head = [handle.readline() for _ in range(2)]
    if not head[0].startswith("*"):
        raise DatasheetError(f"{path}: does not start with a comment line")
    return "extracted core" if EXTRACTED_MARK in head[1] else "schematic"


def run_folder_name(where):
    """'tt sample 14' is run in tt_sample_14, 'ss_cold temp=70' in ss_cold_temp_70."""
    return where.replace(" ", "_").replace("=", "_")


# Rows

STATUS = re.compile(r"^(met|missed|not measured)\b.*?( \(stretch\))?$")


@dataclass
class Row:
    name: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    status: str
    entries: list = field(default_factory=list)
    worst: dict | None = None
    source: str = ""


def margin(value, low, high):
    """Distance inside the nearer limit, negative outside."""
    margins = [value - low if low is not None else math.inf, high - value if high is not None else math.inf]
    return min(margins)


def pick_worst(entries, low, high):
    """Entry with the least margin to a limit, the first of equals."""
    if low is None and high is None:
        raise DatasheetError("a row with no limit has no worst figure")
    return min(entries, key=lambda entry: margin(entry["value"], low, high))


def parse_status(text):
    match = STATUS.match(text)
    if not match:
        raise DatasheetError(f"table.md: status {text!r} is not met, missed or not measured")
    return match.group(1), bool(match.group(2))


def printed_number(text, context):
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"table.md: {context}: worst {text!r} is not a number") from None


def source_of(row_bench, entries, run_folder, benches):
    """Model, extracted core or schematic. The logic and flow benches simulate no analog netlist."""
    if row_bench == "model":
        return "model, fitted to the extracted core"
    if row_bench == "flow":
        return "routed layout"
    if not entries:
        return ""
    bench = benches.get(row_bench)
    if bench is None:
        raise DatasheetError(f"no [[bench]] named {row_bench} in the configuration")
    if "command" in bench and "cell" not in bench:
        return "RTL and gate netlists"
    places = {}
    for entry in entries:
        kind = netlist_source(run_folder / "spec" / row_bench / run_folder_name(entry["where"]))
        corner = entry["where"].split()[0]
        places.setdefault(kind, [])
        if corner not in places[kind]:
            places[kind].append(corner)
    if len(places) == 1:
        return next(iter(places))
    return ", ".join(f"{kind} at {' and '.join(corners)}" for kind, corners in places.items())


def build_rows(run_folder, config):
    run_folder = Path(run_folder)
    if not run_folder.is_dir():
        raise DatasheetError(f"{run_folder}: no such run folder")
    entries = read_values_csv(run_folder / "spec" / "values.csv")
    table = read_table_md(run_folder / "spec" / "table.md")
    specs = config["spec"]
    benches = {bench["name"]: bench for bench in config["bench"]}
    if len(table) != len(specs):
        raise DatasheetError(f"table.md has {len(table)} rows, the configuration {len(specs)}, "
                             "so the run is not of this configuration")
    known = {spec["name"] for spec in specs}
    for entry in entries:
        if entry["row"] not in known:
            raise DatasheetError(f"values.csv: row {entry['row']} is not in the configuration")

    rows = []
    for spec, printed in zip(specs, table):
        about = spec.get("about", spec["name"])
        if printed["Row"] != about:
            raise DatasheetError(f"table.md row {printed['Row']!r} stands where the configuration has {about!r}")
        status, stretch = parse_status(printed["Status"])
        if stretch != bool(spec.get("stretch", False)):
            raise DatasheetError(f"{spec['name']}: table.md and the configuration disagree on stretch")
        row = Row(name=spec["name"], about=about, unit=spec.get("unit", printed["Unit"]),
                  low=spec.get("min"), high=spec.get("max"), stretch=stretch, status=status,
                  entries=[entry for entry in entries if entry["row"] == spec["name"]])
        for entry in row.entries:
            if entry["unit"] != row.unit:
                raise DatasheetError(f"{row.name} at {entry['where']}: unit {entry['unit']!r}, not {row.unit!r}")

        if status == "not measured":
            if row.entries:
                raise DatasheetError(f"{row.name}: not measured in table.md but has values")
        else:
            if not row.entries:
                raise DatasheetError(f"{row.name}: {status} in table.md but has no values")
            if "statistic" in spec:
                raise DatasheetError(f"{row.name}: rows with a statistic are not tabulated yet")
            row.worst = pick_worst(row.entries, row.low, row.high)
            judged = printed_number(printed["Worst"], row.name)
            if not math.isclose(row.worst["value"], judged, rel_tol=2e-4, abs_tol=1e-12):
                raise DatasheetError(f"{row.name}: worst {row.worst['value']:g} at {row.worst['where']}, "
                                     f"table.md gives {printed['Worst']} at {printed['Where']}")
        row.source = source_of(spec["figure"].split(".")[0], row.entries, run_folder, benches)
        rows.append(row)
    return rows


# Table

def figure_text(value):
    """Four significant digits, written out in full over the range the rows use."""
    if value == 0:
        return "0"
    if not 1e-4 <= abs(value) < 1e6:
        return f"{value:.3e}"
    rounded = float(f"{value:.4g}")
    digits = max(0, 3 - math.floor(math.log10(abs(rounded))))
    return f"{rounded:.{digits}f}"


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return ""


def corner_cell(row, corner):
    plain, samples, points = [], [], []
    for entry in row.entries:
        parts = entry["where"].split(maxsplit=1)
        if parts[0] != corner:
            continue
        if len(parts) == 1:
            plain.append(figure_text(entry["value"]))
        elif parts[1].startswith("sample "):
            samples.append(entry["value"])
        else:
            points.append(f"{figure_text(entry['value'])} ({parts[1]})")
    texts = plain + points
    if samples:
        texts.append(f"{figure_text(min(samples))} to {figure_text(max(samples))} ({len(samples)} samples)")
    return ", ".join(texts)


def rst_text(text):
    """Plain text for a table cell, so that '(1) high-pass ...' or '%' is not read as markup."""
    for mark in ("\\", "*", "`", "|"):
        text = text.replace(mark, "\\" + mark)
    text = re.sub(r"(?<=\w)_(?=\W|$)", r"\\_", text)
    if re.match(r"^(\(?\w{1,3}[.)]\s|[-+#%=~:]+$|[-+#]\s)", text):
        text = "\\" + text
    return text


def status_text(row):
    return f"{row.status} (stretch)" if row.stretch else row.status


def table_text(rows, corners, run_label):
    corner_names = [corner["name"] for corner in corners]
    for row in rows:
        for entry in row.entries:
            if entry["where"].split()[0] not in corner_names:
                raise DatasheetError(f"{row.name}: {entry['where']!r} is at no corner of the configuration")
    header = ["Row", "Description", "Limit", "Unit"] + [rst_text(name) for name in corner_names]
    header += ["Worst", "Where", "Status", "Source"]
    lines = [f".. Generated by tools/datasheet.py from the sign-off run in {run_label}. Do not edit.",
             "",
             ".. list-table:: Sign-off figures",
             "   :header-rows: 1",
             "",
             "   * - " + "\n     - ".join(header)]
    for row in rows:
        cells = [row.about, limit_text(row.low, row.high), row.unit]
        cells += [corner_cell(row, corner) for corner in corner_names]
        if row.worst is None:
            cells += ["", ""]
        else:
            cells += [figure_text(row.worst["value"]), row.worst["where"]]
        cells += [status_text(row), row.source]
        cells = [f"``{row.name}``"] + [rst_text(cell) for cell in cells]
        lines.append("   * - " + "\n     - ".join(cells))
    return "\n".join(line.rstrip() for line in "\n".join(lines).splitlines()) + "\n"


# Plots

def new_figure(panels=1, width=6.0, height=3.5):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    figure, axes = plt.subplots(1, panels, figsize=(width, height), dpi=100, squeeze=False)
    return figure, list(axes[0])


def png_bytes(figure):
    import matplotlib.pyplot as plt
    buffer = io.BytesIO()
    figure.tight_layout()
    figure.savefig(buffer, format="png", dpi=100, metadata={"Software": None})
    plt.close(figure)
    return buffer.getvalue()


def response_curve(path):
    curve = measure.read_table(path, ("frequency", "gain"))
    return curve["frequency"], 20 * np.log10(curve["gain"])


def plot_response(run_folder, corners):
    figure, (axes,) = new_figure()
    folder = Path(run_folder) / "spec" / "ac"
    others = [corner["name"] for corner in corners if corner["name"] != "tt"]
    for number, corner in enumerate(others):
        freq, gain = response_curve(folder / corner / "ac_full.txt")
        axes.semilogx(freq, gain, color="0.6", linewidth=0.8, alpha=0.6,
                      label="full, other corners" if number == 0 else None)
    for setting in SETTINGS:
        freq, gain = response_curve(folder / "tt" / f"ac_{setting}.txt")
        axes.semilogx(freq, gain, linewidth=1.2, label=f"{setting}, tt")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Response at the four settings")
    axes.legend(loc="lower center")
    return png_bytes(figure)


def rows_by_figure(config, figure_name):
    return [spec for spec in config["spec"] if spec["figure"] == figure_name]


def value_at(entries, row_name, where):
    found = [entry["value"] for entry in entries if entry["row"] == row_name and entry["where"] == where]
    if len(found) != 1:
        raise DatasheetError(f"values.csv: {len(found)} values of {row_name} at {where}, one expected")
    return found[0]


def plot_fc_temperature(run_folder, config):
    entries = read_values_csv(Path(run_folder) / "spec" / "values.csv")
    temperatures = {}
    for spec in config["spec"]:
        match = re.fullmatch(r"hp_corner_(\d+)c", spec["name"])
        if match:
            temperatures[int(match.group(1))] = spec
    if len(temperatures) < 2:
        raise DatasheetError("the configuration has fewer than two hp_corner_<T>c rows")
    ordered = sorted(temperatures)
    first = temperatures[ordered[0]]

    figure, (axes,) = new_figure()
    for corner in config["corner"]:
        fc = [value_at(entries, temperatures[temp]["name"], corner["name"]) for temp in ordered]
        axes.plot(ordered, fc, marker="o", markersize=3, label=corner["name"])
    for limit in (first.get("min"), first.get("max")):
        if limit is not None:
            axes.axhline(limit, color="red", linestyle="--", linewidth=0.8)
    axes.set_ylim(0, 1.12 * first.get("max", 4.0))
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("high-pass corner, full setting (Hz)")
    axes.set_title("High-pass corner against temperature, limits dashed")
    axes.legend(ncol=5, loc="upper center")
    return png_bytes(figure)


def noise_spectrum(folder, temp_c):
    """Input-referred density with each chain's 4kT Re(Y_bb) added, as post_noise judges it."""
    kit = measure.read_table(folder / "noise.txt", ("frequency", "inoise_spectrum"))
    chain_p = [f"p{name}_{part}" for name in ("va", "vb", "ia", "ib") for part in ("re", "im")]
    chain_n = [f"n{name}_{part}" for name in ("va", "vb", "ia", "ib") for part in ("re", "im")]
    signal = measure.read_table(folder / "ac_signal.txt", ["frequency", "out_re", "out_im"] + chain_p + chain_n)
    tests = {"p": measure.read_table(folder / "ac_test_p.txt", ["frequency", "out_re", "out_im"] + chain_p),
             "n": measure.read_table(folder / "ac_test_n.txt", ["frequency", "out_re", "out_im"] + chain_n)}
    freq = kit["frequency"]
    gain = measure._complex_columns(signal, "out", freq=freq)[0]
    density = kit["inoise_spectrum"] ** 2
    for chain, test in tests.items():
        names = [f"{chain}{name}" for name in ("va", "vb", "ia", "ib")]
        y_bb = measure.short_circuit_admittance(measure._complex_columns(signal, *names, freq=freq),
                                                measure._complex_columns(test, *names, freq=freq))
        transfer = measure._complex_columns(test, "out", freq=freq)[0]
        density = density + measure.thermal_noise_density(float(np.real(y_bb[0])), transfer, gain, temp_c)
    return freq, kit["inoise_spectrum"], np.sqrt(density)


def plot_noise(run_folder, config):
    entries = read_values_csv(Path(run_folder) / "spec" / "values.csv")
    rows = rows_by_figure(config, "noise.vn_in_uvrms")
    if not rows:
        raise DatasheetError("no row of the configuration judges noise.vn_in_uvrms")
    judged = value_at(entries, rows[0]["name"], "tt")
    tt = [corner for corner in config["corner"] if corner["name"] == "tt"]
    if not tt:
        raise DatasheetError("the configuration has no tt corner")
    freq, kit, total = noise_spectrum(Path(run_folder) / "spec" / "noise" / "tt", float(tt[0]["temp"]))

    # Integrate our own spectrum again so that the plot can never drift from the judged figure.
    integrated = 1e6 * measure.integrated_rms(freq, total)
    if not math.isclose(integrated, judged, rel_tol=1e-3):
        raise DatasheetError(f"the plotted spectrum integrates to {integrated:.4g} uVrms, "
                             f"the run judged {judged:.4g} uVrms")

    figure, (axes,) = new_figure()
    shown = (freq >= 0.5) & (freq <= 1000)
    axes.loglog(freq[shown], total[shown], linewidth=1.2,
                label=f"input-referred, {integrated:.3g} uVrms from 1 Hz to 1 kHz")
    axes.loglog(freq[shown], kit[shown], color="0.5", linewidth=0.8, linestyle="--",
                label="kit .noise alone, chains' 4kT Re(Y) left out")
    axes.set_xlim(0.5, 1000)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (V/rtHz)")
    axes.set_title(f"Input-referred noise at tt, {float(tt[0]['temp']):g} C")
    axes.legend(loc="upper right")
    return png_bytes(figure)


def read_swing_sweep(path):
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    names = ("amplitude_mv", "shift_uv", "gain_error_db")
    if not lines:
        raise DatasheetError(f"{path}: empty")
    header = lines[0].split(",")
    for name in names:
        if name not in header:
            raise DatasheetError(f"{path}: no column {name}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, {len(header)} expected")
        for name in names:
            try:
                columns[name].append(float(fields[header.index(name)]))
            except ValueError:
                raise DatasheetError(f"{path}: line {number}: {name} is not a number") from None
    if len(columns["amplitude_mv"]) < 2:
        raise DatasheetError(f"{path}: fewer than two amplitudes")
    return {name: np.array(values) for name, values in columns.items()}


def plot_swing(path, run_folder, config):
    sweep = read_swing_sweep(path)
    stated = measure.read_values(Path(run_folder) / "spec" / "swing" / "tt" / "swing.txt", ("amplitude",))
    figure, axes = new_figure(panels=2, width=7.0)
    panels = (("shift_uv", "swing.shift_uv", "shift of out's mean at the input (uV)"),
              ("gain_error_db", "swing.gain_error_db", "tone gain against small signal (dB)"))
    for axis, (column, figure_name, label) in zip(axes, panels):
        axis.plot(sweep["amplitude_mv"], sweep[column], marker="o", markersize=3)
        for spec in rows_by_figure(config, figure_name)[:1]:
            for limit in (spec.get("min"), spec.get("max")):
                if limit is not None:
                    axis.axhline(limit, color="red", linestyle="--", linewidth=0.8)
        axis.axvline(1e3 * stated["amplitude"], color="0.5", linestyle=":", linewidth=0.8)
        axis.set_xlabel("tone amplitude, peak differential (mV)")
        axis.set_ylabel(label)
    figure.suptitle("5 Hz tone at tt, full setting (dotted: stated range, dashed: limits)", fontsize=8)
    return png_bytes(figure)


def swing_tones(run_folder, config):
    """Tone frequency of every swing_shift row at the corners: the plain row runs the deck's own tone,
    which its tt run wrote down, the others set theirs through their at point."""
    stated = measure.read_values(Path(run_folder) / "spec" / "swing" / "tt" / "swing.txt", ("frequency",))
    tones = {}
    for spec in config["spec"]:
        if spec["figure"] != "swing.shift_uv" or "corners" in spec or "samples" in spec:
            continue
        at = spec.get("at", {})
        if set(at) - {"frequency"} or isinstance(at.get("frequency"), list):
            continue
        tones[float(at.get("frequency", stated["frequency"]))] = spec
    if len(tones) < 2:
        raise DatasheetError("the configuration has fewer than two swing_shift rows at the corners, one a tone")
    return dict(sorted(tones.items()))


def plot_swing_band(run_folder, config):
    """Shift of out's mean against the tone's frequency at tt and at the corner where it is largest."""
    entries = read_values_csv(Path(run_folder) / "spec" / "values.csv")
    tones = swing_tones(run_folder, config)
    shifts = {}
    for corner in (corner["name"] for corner in config["corner"]):
        row = []
        for spec in tones.values():
            found = [entry["value"] for entry in entries
                     if entry["row"] == spec["name"] and entry["where"].split()[0] == corner]
            if len(found) != 1:
                raise DatasheetError(f"values.csv: {len(found)} values of {spec['name']} at {corner}, one expected")
            row.append(found[0])
        shifts[corner] = np.array(row)
    if "tt" not in shifts:
        raise DatasheetError("the configuration has no tt corner")
    others = [corner for corner in shifts if corner != "tt"]
    if not others:
        raise DatasheetError("the configuration has no corner but tt")
    worst = max(others, key=lambda corner: float(np.max(np.abs(shifts[corner]))))
    source = netlist_source(Path(run_folder) / "spec" / "swing" / "tt")

    figure, (axes,) = new_figure()
    frequencies = list(tones)
    for corner in ("tt", worst):
        axes.semilogx(frequencies, shifts[corner], marker="o", markersize=3, label=corner)
    first = next(iter(tones.values()))
    for limit in (first.get("min"), first.get("max")):
        if limit is not None:
            axes.axhline(limit, color="red", linestyle="--", linewidth=0.8)
    axes.set_xticks(frequencies)
    axes.set_xticklabels([f"{frequency:g}" for frequency in frequencies])
    axes.set_xlabel("tone frequency (Hz)")
    axes.set_ylabel("shift of out's mean at the input (uV)")
    axes.set_title(f"Stated tone across the band, full setting, {source}, limits dashed")
    axes.legend(loc="best")
    return png_bytes(figure)


RECORD_FILES = ("offset_step.txt", "setting_change.txt", "record.txt")


def plot_record(folder):
    folder = Path(folder)
    values = measure.read_values(folder / "record.txt", ("event_s", "offset_recovery_s", "setting_recovery_s"))
    panels = (("offset_step.txt", "offset_recovery_s", "300 mV electrode-offset step, tt, 27 C"),
              ("setting_change.txt", "setting_recovery_s", "full to quarter setting, tt, 70 C"))
    figure, axes = new_figure(panels=2, width=7.0)
    for axis, (name, recovery, title) in zip(axes, panels):
        record = measure.read_table(folder / name, ("time", "out"))
        settled = record["out"][-1]
        axis.plot(record["time"], 1e3 * (record["out"] - settled), linewidth=1.0)
        axis.axvline(values["event_s"] + values[recovery], color="red", linestyle="--", linewidth=0.8,
                     label=f"within 10 mV {values[recovery]:.3g} s after the event")
        axis.set_xlabel("time (s)")
        axis.set_ylabel("out minus its final value (mV)")
        axis.set_title(title)
        axis.legend(loc="best")
    return png_bytes(figure)


# Output

def write_atomic(path, content):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_bytes(content if isinstance(content, bytes) else content.encode())
    partial.replace(path)


def optional_inputs(paths):
    """True when all of a plot's files are there, False when none is, and an error in between."""
    present = [Path(path).is_file() for path in paths]
    if all(present):
        return True
    if any(present):
        missing = [str(path) for path, there in zip(paths, present) if not there]
        raise DatasheetError(f"{', '.join(missing)}: missing beside the other files of the same plot")
    return False


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/turtau")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "turtau.toml"))
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for datasheet_figures.rst and plots/")
    parser.add_argument("--swing-sweep", default=str(ROOT / "build" / "swing_sweep" / "swing_sweep.csv"))
    parser.add_argument("--record", default=str(ROOT / "build" / "record"))
    args = parser.parse_args(argv)
    run_folder = Path(args.run)
    doc = Path(args.doc)
    outputs = {}
    try:
        config = load_config(args.config)
        rows = build_rows(run_folder, config)
        try:
            label = run_folder.resolve().relative_to(ROOT)
        except ValueError:
            label = run_folder.resolve().name
        outputs[doc / "datasheet_figures.rst"] = table_text(rows, config["corner"], label)

        plots = doc / "plots"
        outputs[plots / "response_settings.png"] = plot_response(run_folder, config["corner"])
        outputs[plots / "fc_temperature.png"] = plot_fc_temperature(run_folder, config)
        outputs[plots / "input_noise.png"] = plot_noise(run_folder, config)
        outputs[plots / "swing_band.png"] = plot_swing_band(run_folder, config)
        if optional_inputs([args.swing_sweep]):
            outputs[plots / "swing_amplitude.png"] = plot_swing(args.swing_sweep, run_folder, config)
        else:
            print(f"datasheet: no {args.swing_sweep}, so swing_amplitude.png is left out (make swing-sweep)")
        record = Path(args.record)
        if optional_inputs([record / name for name in RECORD_FILES]):
            outputs[plots / "record.png"] = plot_record(record)
        else:
            print(f"datasheet: no long record in {record}, so record.png is left out")
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # Nothing is written until every table row and plot has been made.
    for path, content in outputs.items():
        write_atomic(path, content)
        size = f", {len(content) // 1024} kB" if isinstance(content, bytes) else ""
        print(f"datasheet: wrote {path}{size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
