import math

import numpy as np
import pytest

import measure
from measure import MeasureError

FREQ = np.logspace(-2, 5, 141)
PASSBAND = 95.0
F_LOW = 1.3
OUT_OP = 1.05


def high_pass(freq, gain=PASSBAND, f_low=F_LOW):
    s = 1j * np.asarray(freq)
    return np.abs(gain * (s / f_low) / (1 + s / f_low))


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, shift, gain_error_db, amplitude=5e-3, frequency=5.0, settle=0.0):
    """A run whose last five cycles have a known mean shift (V at out) and gain error (dB).

    settle adds a decaying step over the first half, which the measurement must leave out.
    """
    (folder / "swing.txt").write_text(f"out_op = {OUT_OP}\namplitude = {amplitude}\n"
                                      f"frequency = {frequency}\ncycles = 5\n")
    write_table(folder / "ac_full.txt", {"frequency": FREQ, "gain": high_pass(FREQ)})
    time = np.linspace(0, 10 / frequency, 4001)
    phase = 2 * math.pi * frequency * time
    gain = float(high_pass(frequency)) * 10 ** (gain_error_db / 20)
    vin = amplitude * np.sin(phase)
    transient = np.where(time < 5 / frequency, settle * np.exp(-time / 0.05), 0.0)
    vout = OUT_OP + shift + transient + gain * amplitude * np.sin(phase - 0.3)
    write_table(folder / "swing_tone.txt", {"time": time, "vin": vin, "vout": vout})


@pytest.mark.parametrize("shift, gain_error_db", [(-9.5e-3, -0.5), (4.75e-3, 0.3), (-3e-3, 0.15), (6e-3, -0.15), (0.0, 0.0)])
def test_known_shift_and_gain_error(tmp_path, shift, gain_error_db):
    write_run(tmp_path, shift, gain_error_db)
    figures = measure.post_swing(tmp_path)
    assert figures["shift_uv"] == pytest.approx(1e6 * shift / PASSBAND, abs=0.5)
    assert figures["gain_error_db"] == pytest.approx(gain_error_db, abs=0.01)
    assert figures["amplitude_mv"] == pytest.approx(5.0, rel=1e-3)


def test_gain_error_is_against_the_gain_at_the_tone_not_the_passband(tmp_path):
    write_run(tmp_path, 0.0, 0.0)
    figures = measure.post_swing(tmp_path)
    passband_error = 20 * math.log10(float(high_pass(5.0)) / PASSBAND)
    assert passband_error < -0.2
    assert abs(figures["gain_error_db"]) < 0.01


def test_early_cycles_are_left_out(tmp_path):
    write_run(tmp_path, -2e-3, 0.0, settle=0.2)
    figures = measure.post_swing(tmp_path)
    assert figures["shift_uv"] == pytest.approx(-2e3 / PASSBAND, abs=0.5)


def test_smaller_tone_at_low_supply(tmp_path):
    write_run(tmp_path, 1e-3, -0.1, amplitude=4e-3)
    figures = measure.post_swing(tmp_path)
    assert figures["amplitude_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["gain_error_db"] == pytest.approx(-0.1, abs=0.01)


def test_input_tone_unlike_the_stated_amplitude_fails(tmp_path):
    write_run(tmp_path, 0.0, 0.0)
    (tmp_path / "swing.txt").write_text(f"out_op = {OUT_OP}\namplitude = 0.01\nfrequency = 5\ncycles = 5\n")
    with pytest.raises(MeasureError, match="states"):
        measure.post_swing(tmp_path)


@pytest.mark.parametrize("name", ["swing.txt", "ac_full.txt", "swing_tone.txt"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path, 0.0, 0.0)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure.post_swing(tmp_path)


def test_garbled_tone_fails(tmp_path):
    write_run(tmp_path, 0.0, 0.0)
    path = tmp_path / "swing_tone.txt"
    lines = path.read_text().splitlines()
    lines[100] = "1.0e-2 nan? 1.05"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.post_swing(tmp_path)


def test_operating_point_missing_fails(tmp_path):
    write_run(tmp_path, 0.0, 0.0)
    (tmp_path / "swing.txt").write_text("amplitude = 0.005\nfrequency = 5\ncycles = 5\n")
    with pytest.raises(MeasureError, match="out_op"):
        measure.post_swing(tmp_path)


def test_run_shorter_than_the_window_fails(tmp_path):
    write_run(tmp_path, 0.0, 0.0)
    (tmp_path / "swing.txt").write_text(f"out_op = {OUT_OP}\namplitude = 0.005\nfrequency = 5\ncycles = 20\n")
    with pytest.raises(MeasureError, match="shorter"):
        measure.post_swing(tmp_path)
