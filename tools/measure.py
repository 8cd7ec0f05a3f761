#!/usr/bin/env python3
"""Figures of the turtau benches, measured from the vectors that each deck writes with wrdata."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# a running source gives 15 to 20 pA at the five corners, the stopped state about 1e-7 pA
# (model/bench.py and the start-up measurement use the same floor)
RUNNING_LEAST_PA = 5.0


# Input files

def read_table(path, columns, min_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    for name in columns:
        if name not in header:
            raise MeasureError(f"{path}: no column {name!r} (has {' '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return {name: data[:, header.index(name)] for name in columns}


def read_values(path, names):
    """Scalars from 'name = value' lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        if "=" not in line:
            raise MeasureError(f"{path}:{number}: not 'name = value': {line.strip()!r}")
        name, text = (part.strip() for part in line.split("=", 1))
        try:
            values[name] = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {text!r}") from None
    for name in names:
        if name not in values:
            raise MeasureError(f"{path}: no value {name!r}")
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    return values


def require_running(path):
    """Fail unless every source current that the run printed (isrc_pa from benches/bias_probe.inc and
    isrc_NAME_pa of the deck's other operating points) is at least RUNNING_LEAST_PA. An operating
    point whose methods all failed can leave the source at its zero-current state, and ngspice
    carries on from there."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing, so the source current is unknown")
    currents = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        name, equals, text = (part.strip() for part in line.partition("="))
        if not equals or not re.fullmatch(r"isrc(_\w+)?_pa", name):
            continue
        try:
            currents[name] = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number: {text!r}") from None
    if "isrc_pa" not in currents:
        raise MeasureError(f"{path}: no isrc_pa line, so the source current is unknown")
    for name, current in currents.items():
        if not current >= RUNNING_LEAST_PA:
            raise MeasureError(f"{name} is {current:.4g} pA, under {RUNNING_LEAST_PA:g} pA: "
                               "an operating point left the source at its zero-current state")
    return currents


# Frequency response

def _log_interp(x, x0, x1, y0, y1):
    """y at x on the straight line between two points of a log-log plot."""
    share = math.log(x / x0) / math.log(x1 / x0) if x1 != x0 else 0.0
    return math.exp(math.log(y0) + share * (math.log(y1) - math.log(y0)))


def _crossing(f0, f1, m0, m1, level):
    """Frequency where the magnitude crosses level between two points, in log-log."""
    share = (math.log(level) - math.log(m0)) / (math.log(m1) - math.log(m0))
    return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))


def _check_response(freq, mag):
    freq = np.asarray(freq, dtype=float)
    mag = np.asarray(mag, dtype=float)
    if freq.shape != mag.shape or freq.size < 3:
        raise MeasureError("response needs matching frequency and magnitude vectors of 3 or more points")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    if np.any(mag <= 0):
        raise MeasureError("magnitude must be positive")
    return freq, mag


def magnitude_at(freq, mag, f_at):
    freq, mag = _check_response(freq, mag)
    if not freq[0] <= f_at <= freq[-1]:
        raise MeasureError(f"{f_at} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    k = int(np.searchsorted(freq, f_at))
    if freq[k] == f_at:
        return float(mag[k])
    return _log_interp(f_at, freq[k - 1], freq[k], mag[k - 1], mag[k])


def gain_db(freq, mag, f_at=100.0):
    return 20 * math.log10(magnitude_at(freq, mag, f_at))


def lower_corner(freq, mag, f_ref=100.0):
    """Highest frequency below f_ref where the gain is 3 dB under its value at f_ref."""
    freq, mag = _check_response(freq, mag)
    level = magnitude_at(freq, mag, f_ref) / math.sqrt(2)
    k = int(np.searchsorted(freq, f_ref)) - 1
    while k >= 0:
        if mag[k] < level:
            return _crossing(freq[k], freq[k + 1], mag[k], mag[k + 1], level)
        k -= 1
    raise MeasureError(f"no lower -3 dB crossing between {freq[0]:g} Hz and {f_ref:g} Hz")


def upper_corner(freq, mag, f_ref=100.0):
    """Lowest frequency above f_ref where the gain is 3 dB under its value at f_ref."""
    freq, mag = _check_response(freq, mag)
    level = magnitude_at(freq, mag, f_ref) / math.sqrt(2)
    k = int(np.searchsorted(freq, f_ref, side="right"))
    while k < freq.size:
        if mag[k] < level:
            return _crossing(freq[k - 1], freq[k], mag[k - 1], mag[k], level)
        k += 1
    raise MeasureError(f"no upper -3 dB crossing between {f_ref:g} Hz and {freq[-1]:g} Hz")


def peak_db(freq, mag, f_ref=100.0):
    """Highest gain below f_ref over the gain at f_ref, in dB (0 without peaking)."""
    freq, mag = _check_response(freq, mag)
    reference = magnitude_at(freq, mag, f_ref)
    below = mag[freq <= f_ref]
    return max(0.0, 20 * math.log10(float(below.max()) / reference))


def spread(values):
    """Largest over smallest of a set of positive figures."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasureError("a spread needs two or more figures")
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise MeasureError(f"a spread needs positive figures, got {values}")
    return max(values) / min(values)


# Noise

def integrated_rms(freq, density, f_low=1.0, f_high=1000.0):
    """RMS of a spectral density (unit per root hertz) from f_low to f_high, trapezoids in power."""
    freq, density = _check_response(freq, density)
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise MeasureError(f"the noise sweep {freq[0]:g} to {freq[-1]:g} Hz does not span {f_low:g} to {f_high:g} Hz")
    inside = (freq > f_low) & (freq < f_high)
    grid = np.concatenate(([f_low], freq[inside], [f_high]))
    power = np.array([magnitude_at(freq, density, f) ** 2 for f in grid])
    return math.sqrt(float(np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2)))


BOLTZMANN = 1.380649e-23


def short_circuit_admittance(first, second, quiet=1e-3):
    """Y_bb of a two-port with its a end at AC ground, from two AC excitations of the same circuit.

    Each excitation is (v_a, v_b, i_a, i_b) per frequency, with the currents flowing into the two-port.
    Where the second excitation already holds the a end quiet (|v_a| under quiet |v_b|), its ratio
    i_b / v_b is Y_bb. Elsewhere the two excitations give the whole matrix, I = Y V.
    """
    va1, vb1, ia1, ib1 = (np.asarray(x, dtype=complex) for x in first)
    va2, vb2, ia2, ib2 = (np.asarray(x, dtype=complex) for x in second)
    if np.any(vb2 == 0):
        raise MeasureError("the second excitation leaves the b end at zero")
    quiet_a = np.abs(va2) <= quiet * np.abs(vb2)
    determinant = va1 * vb2 - va2 * vb1
    scale = np.abs(va1 * vb2) + np.abs(va2 * vb1)
    solvable = np.abs(determinant) > 1e-6 * scale
    if not np.all(quiet_a | solvable):
        raise MeasureError("the two excitations are not independent, so the admittance is undetermined")
    ratio = ib2 / vb2
    with np.errstate(divide="ignore", invalid="ignore"):
        solved = (ib2 * va1 - ib1 * va2) / determinant
    return np.where(quiet_a, ratio, solved)


def thermal_noise_density(conductance, transfer, gain, temp_c):
    """Input-referred power density of 4kT G injected at a node with transfer V/A to the output."""
    if not conductance > 0:
        raise MeasureError(f"conductance {conductance:g} S is not positive, so it is not a passive chain")
    kelvin = temp_c + 273.15
    return 4 * BOLTZMANN * kelvin * conductance * np.abs(np.asarray(transfer)) ** 2 / np.abs(np.asarray(gain)) ** 2


# Start-up

def settling_time(time, current, current_op, least=1e-12 * RUNNING_LEAST_PA, tolerance=0.1, drift=0.03, tail=0.1):
    """Time after which the current stays within tolerance of the operating-point current.

    The operating point of the same corner sets the nominal current, so a source that settles at a
    wrong current fails rather than passing on its own final value. An overshoot counts until it has
    come back into the band. A run that ends outside the band, or whose last tenth still moves by more
    than drift, has not settled: its figure is then the run's length, a lower bound.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("a waveform needs matching, rising time and current vectors")
    if current_op < least:
        raise MeasureError(f"operating-point current {current_op:g} A is under {least:g} A")
    final = current[time >= time[-1] - tail * (time[-1] - time[0])]
    if final.size < 2:
        raise MeasureError("too few points in the last part of the run to judge settling")
    low, high = (1 - tolerance) * current_op, (1 + tolerance) * current_op
    inside = (current >= low) & (current <= high)
    if not inside[-1] or float(final.max() - final.min()) > drift * current_op:
        return float(time[-1]), False
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        raise MeasureError("the current is within the band from the first point, so the run shows no start-up")
    k = int(outside[-1])
    edge = high if current[k] > high else low
    share = (edge - current[k]) / (current[k + 1] - current[k])
    return float(time[k] + share * (time[k + 1] - time[k])), True


def window_mean(time, value, start):
    """Time average of value from start to the end of the run."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points after {start:g} s")
    t, v = time[inside], value[inside]
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (t[-1] - t[0]))


def interval_mean(time, value, start, stop):
    """Time average of value from start to stop, both edges interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{start:g} to {stop:g} s is not inside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start))


# Transient tone

def tone_amplitude(time, value, frequency, cycles):
    """Amplitude of the tone at frequency over the last whole cycles, by a least-squares fit with offset."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start = time[-1] - cycles / frequency
    if start < time[0]:
        raise MeasureError(f"the run is shorter than {cycles} cycles of {frequency:g} Hz")
    grid = np.linspace(start, time[-1], 64 * cycles + 1)
    sample = np.interp(grid, time, value)
    phase = 2 * math.pi * frequency * grid
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(grid)))
    (a, b, _), *_ = np.linalg.lstsq(basis, sample, rcond=None)
    return math.hypot(a, b)


def harmonics(time, value, frequency, cycles, highest=10, points=50):
    """Amplitudes of harmonics 1 to highest over the record's last whole cycles.

    A least-squares fit on a uniform grid with an offset and a straight-line trend besides the
    harmonics, so that what is left of the high-pass corner's settling stays out of the low ones.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("a record needs matching, rising time and value vectors")
    if not frequency > 0 or cycles < 1 or cycles != int(cycles):
        raise MeasureError(f"{cycles:g} cycles of {frequency:g} Hz cannot be measured")
    cycles = int(cycles)
    period = 1 / frequency
    start = time[-1] - cycles * period
    if start < time[0] - 1e-6 * period:
        raise MeasureError(f"the record is shorter than {cycles} whole cycles of {frequency:g} Hz")

    # Linear interpolation of a coarse record would add harmonics of its own.
    steps = np.diff(time[max(int(np.searchsorted(time, start)) - 1, 0):])
    if steps.max() > period / (10 * highest):
        raise MeasureError(f"the record's step of {steps.max():.3g} s is too coarse for harmonic {highest} "
                           f"of {frequency:g} Hz")
    grid = np.linspace(start, time[-1], cycles * points * highest, endpoint=False)
    sample = np.interp(grid, time, value)
    phase = 2 * math.pi * frequency * (grid - start)
    columns = [np.ones_like(grid), (grid - start) / (cycles * period)]
    for order in range(1, highest + 1):
        columns += [np.sin(order * phase), np.cos(order * phase)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), sample, rcond=None)
    return np.hypot(fit[2::2], fit[3::2])


def thd_percent(time, value, frequency, cycles, highest=10):
    """Harmonics 2 to highest against the fundamental, in percent."""
    amplitudes = harmonics(time, value, frequency, cycles, highest)
    if not amplitudes[0] > 1e-9 * float(np.max(np.abs(value))):
        raise MeasureError(f"no tone at {frequency:g} Hz")
    return 100 * math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / float(amplitudes[0])


# Loop gain

def recovery_time(time, value, event, tolerance, tail=0.05):
    """Time from event after which value stays within tolerance of its settled level, the mean of
    the record's last tail. A record that is still moving over that tail has not settled and fails."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 10 or not np.all(np.diff(time) > 0):
        raise MeasureError("a record needs at least ten points in rising time")
    if not time[0] <= event < time[-1]:
        raise MeasureError(f"the event at {event:g} s is outside the record")
    last = time >= time[-1] - tail * (time[-1] - time[0])
    settled = float(value[last].mean())
    if np.ptp(value[last]) > tolerance / 2:
        raise MeasureError(f"the record moves by {np.ptp(value[last]):.3g} over its last {100 * tail:g}%, "
                           "so it has not settled")
    outside = np.nonzero((time >= event) & (np.abs(value - settled) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    return float(time[outside[-1] + 1] - event)


def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from the two injections of Tian's probe, positive real for negative feedback.

    The probe is `Vprobe drive load dc 0 ac 1` in series with the loop, from the driving side to the loaded side,
    and `Iprobe 0 load dc 0 ac 0` into the loaded side. v_* is the voltage at the loaded node and i_* is ngspice's
    i(Vprobe), from the voltage run (Vprobe ac 1, Iprobe ac 0) and the current run (Vprobe ac 0, Iprobe ac 1).
    """
    v_voltage, i_voltage = np.asarray(v_voltage), np.asarray(i_voltage)
    v_current, i_current = np.asarray(v_current), np.asarray(i_current)
    denominator = 2 * (i_voltage * v_current - v_voltage * i_current) - v_voltage - i_current
    return -1 / (1 - 1 / denominator)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees at the first unity crossing of a complex loop gain, and that frequency."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.size < 2 or freq.shape != loop_gain.shape:
        raise MeasureError("loop gain needs matching frequency and gain vectors")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:g} is not above 1 at {freq[0]:g} Hz")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to 1 in the sweep")
    k = int(below[0])
    f_unity = _crossing(freq[k - 1], freq[k], magnitude[k - 1], magnitude[k], 1.0)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    # Negative feedback in this sign convention: the loop gain starts near 0 deg, not near 180 deg.
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop gain starts at {phase[0]:.1f} deg, not near 0 deg")
    share = math.log(f_unity / freq[k - 1]) / math.log(freq[k] / freq[k - 1])
    margin = 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])
    return margin, f_unity


# Bench post scripts

SETTINGS = ("full", "half", "third", "quarter")


def post_ac(folder, gain_spread_db=1.0):
    """Corners of the four settings. The settings share the OTA and the capacitors, so a passband gain
    that differs from the full setting's by more than gain_spread_db means that setting's operating
    point is not the amplifier's (a failed operating point carries on silently in ngspice)."""
    curves = {name: read_table(folder / f"ac_{name}.txt", ("frequency", "gain")) for name in SETTINGS}
    corners = {name: lower_corner(curve["frequency"], curve["gain"]) for name, curve in curves.items()}
    full = curves["full"]
    reference = gain_db(full["frequency"], full["gain"])
    for name, curve in curves.items():
        setting_gain = gain_db(curve["frequency"], curve["gain"])
        if abs(setting_gain - reference) > gain_spread_db:
            raise MeasureError(f"the {name} setting's gain at 100 Hz is {setting_gain:.2f} dB against the full "
                               f"setting's {reference:.2f} dB, so its operating point is not the amplifier's")
    figures = {f"fc_{name}_hz": corners[name] for name in SETTINGS}
    figures["fc_ratio"] = corners["full"] / corners["quarter"]
    figures["fc_ratio_half"] = corners["full"] / corners["half"]
    figures["fc_ratio_third"] = corners["full"] / corners["third"]
    figures["gain_db"] = gain_db(full["frequency"], full["gain"])
    figures["fh_hz"] = upper_corner(full["frequency"], full["gain"])
    figures["peak_db"] = peak_db(full["frequency"], full["gain"])
    return figures


def post_tempco(folder):
    files = sorted(folder.glob("ac_t*.txt"))
    if len(files) < 2:
        raise MeasureError(f"{folder}: fewer than two ac_t*.txt files")
    figures = {}
    for path in files:
        curve = read_table(path, ("frequency", "gain"))
        figures[f"fc_{path.stem[3:]}_hz"] = lower_corner(curve["frequency"], curve["gain"])
    figures["fc_temp_ratio"] = spread(figures.values())
    return figures


def _complex_columns(table, *names, freq=None):
    """Complex vectors of an ac table, interpolated in log frequency onto freq where it is given."""
    columns = [table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in names]
    if freq is None:
        return columns
    grid = np.log(table["frequency"])
    if freq[0] < table["frequency"][0] * (1 - 1e-6) or freq[-1] > table["frequency"][-1] * (1 + 1e-6):
        raise MeasureError("the ac sweep does not span the noise sweep")
    at = np.log(freq)
    return [np.interp(at, grid, column.real) + 1j * np.interp(at, grid, column.imag) for column in columns]


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set, so the thermal noise has no temperature")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is not a number: {text!r}") from None


def post_noise(folder, temp_c=None):
    """Kit .noise plus 4kT Re(Y_bb) of each chain, which the kit's channel noise at V_DS = 0 understates.

    Re(Y_bb) is taken at the bottom of the sweep, where the chain is its channels' conductance. Higher
    up, the followers drive the gates and the chain is no passive two-port, but there its current noise
    reaches the input through C1 at under a hundredth of the OTA's. The kit's own share of the channel
    noise (about 8% of 4kT/R) stays in, so the figure errs high by that much of the chains' part.
    """
    temp_c = corner_temperature() if temp_c is None else temp_c
    kit = read_table(folder / "noise.txt", ("frequency", "inoise_spectrum"))
    chain_p = [f"p{name}_{part}" for name in ("va", "vb", "ia", "ib") for part in ("re", "im")]
    chain_n = [f"n{name}_{part}" for name in ("va", "vb", "ia", "ib") for part in ("re", "im")]
    signal = read_table(folder / "ac_signal.txt", ["frequency", "out_re", "out_im"] + chain_p + chain_n)
    test_p = read_table(folder / "ac_test_p.txt", ["frequency", "out_re", "out_im"] + chain_p)
    test_n = read_table(folder / "ac_test_n.txt", ["frequency", "out_re", "out_im"] + chain_n)
    # .noise steps a decade slightly differently from .ac, so the ac tables are read at its points
    freq = kit["frequency"]
    gain = _complex_columns(signal, "out", freq=freq)[0]
    density = kit["inoise_spectrum"] ** 2
    figures = {"vn_kit_uvrms": 1e6 * integrated_rms(freq, kit["inoise_spectrum"])}
    for chain, test in (("p", test_p), ("n", test_n)):
        names = [f"{chain}{name}" for name in ("va", "vb", "ia", "ib")]
        y_bb = short_circuit_admittance(_complex_columns(signal, *names, freq=freq),
                                        _complex_columns(test, *names, freq=freq))
        conductance = float(np.real(y_bb[0]))
        added = thermal_noise_density(conductance, _complex_columns(test, "out", freq=freq)[0], gain, temp_c)
        density = density + added
        figures[f"vn_chain_{chain}_uvrms"] = 1e6 * integrated_rms(freq, np.sqrt(added))
        figures[f"r_chain_{chain}_gohm"] = 1e-9 / conductance
    figures["vn_in_uvrms"] = 1e6 * integrated_rms(freq, np.sqrt(density))
    return figures


def post_startup(folder):
    operating = read_values(folder / "op.txt", ("isrc_op",))
    run = read_table(folder / "startup.txt", ("time", "isrc"))
    t_on, settled = settling_time(run["time"], run["isrc"], operating["isrc_op"])
    return {"t_on_ms": 1e3 * t_on, "settled": int(settled), "isrc_op_pa": 1e12 * operating["isrc_op"],
            "isrc_peak_pa": 1e12 * float(run["isrc"].max()), "isrc_final_pa": 1e12 * float(run["isrc"][-1])}


def post_supply(folder):
    operating = read_values(folder / "op.txt", ("isrc_op",))
    run = read_table(folder / "supply.txt", ("time", "idd", "isrc"))
    t_on, settled = settling_time(run["time"], run["isrc"], operating["isrc_op"])
    if not settled:
        raise MeasureError("the source has not settled at its operating-point current, so there is no running supply current")
    start = max(2 * t_on, run["time"][-1] / 2)
    return {"idd_ua": 1e6 * window_mean(run["time"], run["idd"], start), "t_on_ms": 1e3 * t_on}


def post_function(folder):
    values = read_values(folder / "tone.txt", ("frequency", "cycles"))
    run = read_table(folder / "function.txt", ("time", "vin", "vout"))
    cycles = int(values["cycles"])
    vin = tone_amplitude(run["time"], run["vin"], values["frequency"], cycles)
    vout = tone_amplitude(run["time"], run["vout"], values["frequency"], cycles)
    if vin <= 0:
        raise MeasureError("no input tone")
    return {"gain_db": 20 * math.log10(vout / vin), "vout_mv": 1e3 * vout}


def loop_gain_files(voltage_path, current_path):
    """Frequencies and Tian loop gain from the probe runs' files (columns v_re v_im i_re i_im)."""
    names = ("frequency", "v_re", "v_im", "i_re", "i_im")
    voltage = read_table(voltage_path, names)
    current = read_table(current_path, names)
    if voltage["frequency"].shape != current["frequency"].shape or not np.allclose(voltage["frequency"], current["frequency"]):
        raise MeasureError("the two loop runs have different frequencies")
    gain = tian_loop_gain(voltage["v_re"] + 1j * voltage["v_im"], voltage["i_re"] + 1j * voltage["i_im"],
                          current["v_re"] + 1j * current["v_im"], current["i_re"] + 1j * current["i_im"])
    return voltage["frequency"], gain


def post_loop(folder):
    gain = loop_gain_files(folder / "loop_v.txt", folder / "loop_i.txt")
    margin, f_unity = phase_margin(*gain)
    return {"pm_deg": margin, "ugf_hz": f_unity}


def post_cmrr(folder):
    curve = read_table(folder / "cmrr.txt", ("frequency", "gdm", "gcm"))
    dm = magnitude_at(curve["frequency"], curve["gdm"], 50.0)
    cm = magnitude_at(curve["frequency"], curve["gcm"], 50.0)
    return {"cmrr_50hz_db": 20 * math.log10(dm / cm)}


# out's mean may move by a tenth of the swing_shift row's 100 uV between the last two windows
SWING_SETTLED_UV = 10.0


def post_swing(folder):
    """Mean shift and gain of out over the last window of whole cycles. The window before it must
    give the same mean within SWING_SETTLED_UV at the input, or the run has not settled."""
    values = read_values(folder / "swing.txt", ("out_op", "amplitude", "frequency", "cycles"))
    response = read_table(folder / "ac_full.txt", ("frequency", "gain"))
    run = read_table(folder / "swing_tone.txt", ("time", "vin", "vout"))
    frequency = values["frequency"]
    cycles = values["cycles"]
    if frequency <= 0 or cycles < 1 or cycles != int(cycles):
        raise MeasureError(f"a tone of {frequency:g} Hz over {cycles:g} cycles cannot be measured")
    cycles = int(cycles)

    tone_in = tone_amplitude(run["time"], run["vin"], frequency, cycles)
    tone_out = tone_amplitude(run["time"], run["vout"], frequency, cycles)
    if tone_out <= 0:
        raise MeasureError("no tone at out")
    stated = values["amplitude"]
    if stated <= 0 or abs(tone_in - stated) > 0.02 * stated:
        raise MeasureError(f"the input tone is {1e3 * tone_in:.4g} mV, the deck states {1e3 * stated:.4g} mV")

    # The mean is referred to the input through the passband gain, the tone through the
    # small-signal gain at its own frequency, which the high-pass corner has already lowered.
    passband = magnitude_at(response["frequency"], response["gain"], 100.0)
    small_signal = magnitude_at(response["frequency"], response["gain"], frequency)

    end = run["time"][-1]
    window = cycles / frequency
    if end - 2 * window < run["time"][0]:
        raise MeasureError(f"the run is shorter than two windows of {cycles} cycles of {frequency:g} Hz")
    last = interval_mean(run["time"], run["vout"], end - window, end)
    before = interval_mean(run["time"], run["vout"], end - 2 * window, end - window)
    drift_uv = 1e6 * (last - before) / passband
    if abs(drift_uv) > SWING_SETTLED_UV:
        raise MeasureError(f"out's mean moved by {drift_uv:.3g} uV at the input from one window of {cycles} "
                           f"cycles to the next, more than {SWING_SETTLED_UV:g} uV, so it has not settled")

    shift = last - values["out_op"]
    in_window = run["vout"][run["time"] >= end - window]
    return {"shift_uv": 1e6 * shift / passband,
            "gain_error_db": 20 * math.log10(tone_out / tone_in) - 20 * math.log10(small_signal),
            "amplitude_mv": 1e3 * tone_in,
            "shift_out_mv": 1e3 * shift,
            "drift_uv": drift_uv,
            "out_low_v": float(in_window.min()),
            "out_high_v": float(in_window.max())}


def post_setting_step(folder, gain_spread_db=1.0):
    """out's DC step from the full to the quarter setting, referred to the input through the full
    setting's gain at 100 Hz. The quarter setting's own operating point must run the source and give
    the same gain, or it is not the amplifier's."""
    values = read_values(folder / "setting_step.txt", ("out_full_v", "step_out_v", "gain_full",
                                                       "gain_quarter", "isrc_quarter_pa"))
    if not values["isrc_quarter_pa"] >= RUNNING_LEAST_PA:
        raise MeasureError(f"the source gives {values['isrc_quarter_pa']:.4g} pA at the quarter setting's "
                           f"operating point, under {RUNNING_LEAST_PA:g} pA")
    if not (values["gain_full"] > 0 and values["gain_quarter"] > 0):
        raise MeasureError("the gain at 100 Hz is not positive")
    full_db = 20 * math.log10(values["gain_full"])
    quarter_db = 20 * math.log10(values["gain_quarter"])
    if abs(quarter_db - full_db) > gain_spread_db:
        raise MeasureError(f"the quarter setting's gain at 100 Hz is {quarter_db:.2f} dB against the full "
                           f"setting's {full_db:.2f} dB, so its operating point is not the amplifier's")
    step = values["step_out_v"]
    return {"step_uv": 1e6 * step / values["gain_full"], "step_out_mv": 1e3 * step, "gain_db": full_db}


THD_TONES = {"10hz": 10.0, "100hz": 100.0}
# cycles of settling before the window, and cycles in it, at the least
THD_LEAST_CYCLES = 10
# a linear network in the same run shows the simulator's own distortion, which must stay far
# under the 1% row
THD_LINEAR_MOST_PCT = 0.01


def post_thd(folder):
    """THD of out, harmonics 2 to 10, over the last whole cycles of each tone after at least as many
    of settling, with the same figure of a linear network in the same run as the simulator's floor."""
    values = read_values(folder / "thd.txt", ("amplitude", "cycles"))
    stated = values["amplitude"]
    cycles = values["cycles"]
    if stated <= 0 or cycles < THD_LEAST_CYCLES or cycles != int(cycles):
        raise MeasureError(f"a {stated:g} V tone over {cycles:g} cycles cannot be judged")
    cycles = int(cycles)
    figures = {}
    for name, frequency in THD_TONES.items():
        run = read_table(folder / f"thd_{name}.txt", ("time", "vin", "vout", "vlinear"))
        if run["time"][-1] - cycles / frequency < (THD_LEAST_CYCLES / frequency) * (1 - 1e-6):
            raise MeasureError(f"the {name} record measures cycles before the first {THD_LEAST_CYCLES} "
                               "have passed, so the high-pass corner has not settled")
        tone_in = tone_amplitude(run["time"], run["vin"], frequency, cycles)
        if abs(tone_in - stated) > 0.02 * stated:
            raise MeasureError(f"the {name} input tone is {1e3 * tone_in:.4g} mV, the deck states "
                               f"{1e3 * stated:.4g} mV")
        linear = thd_percent(run["time"], run["vlinear"], frequency, cycles)
        if linear > THD_LINEAR_MOST_PCT:
            raise MeasureError(f"the linear network reads {linear:.3g}% at {frequency:g} Hz, more than "
                               f"{THD_LINEAR_MOST_PCT:g}%, so the time step is too coarse")
        figures[f"thd_{name}_pct"] = thd_percent(run["time"], run["vout"], frequency, cycles)
        figures[f"thd_linear_{name}_pct"] = linear
        figures[f"out_{name}_mv"] = 1e3 * tone_amplitude(run["time"], run["vout"], frequency, cycles)
    return figures


POSTS = {"ac": post_ac, "tempco": post_tempco, "noise": post_noise, "startup": post_startup,
         "supply": post_supply, "function": post_function, "loop": post_loop, "cmrr": post_cmrr,
         "swing": post_swing, "setting_step": post_setting_step, "thd": post_thd}
FROM_RAMP = ("startup", "supply")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: no run folder (give --dir or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        # The start-up and supply benches start from a supply ramp and judge the start themselves;
        # every other bench starts from an operating point, which must hold a running source.
        if args.bench not in FROM_RAMP:
            require_running(Path(folder) / "run.log")
        figures = POSTS[args.bench](Path(folder))
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
