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


def write_run(folder, shift, gain_error_db, amplitude=5e-3, frequency=5.0, settle=0.0, tau=0.1, cycles=1,
              length=6):
    """A run of length cycles whose mean settles to a known shift (V at out) with a known gain error (dB).

    settle is out's mean offset at the start, decaying with tau (s), as the high-pass corner does.
    """
    (folder / "swing.txt").write_text(f"out_op = {OUT_OP}\namplitude = {amplitude}\n"
                                      f"frequency = {frequency}\ncycles = {cycles}\n")
    write_table(folder / "ac_full.txt", {"frequency": FREQ, "gain": high_pass(FREQ)})
    time = np.linspace(0, length / frequency, 400 * length + 1)
    phase = 2 * math.pi * frequency * time
    gain = float(high_pass(frequency)) * 10 ** (gain_error_db / 20)
    vin = amplitude * np.sin(phase)
    vout = OUT_OP + shift + settle * np.exp(-time / tau) + gain * amplitude * np.sin(phase - 0.3)
    write_table(folder / "swing_tone.txt", {"time": time, "vin": vin, "vout": vout})


def window_step(settle, tau, frequency=5.0, length=6):
    """Input-referred change of the mean from the second-last cycle to the last of such a run."""
    period = 1 / frequency
    means = [settle * tau / period * (math.exp(-k * period / tau) - math.exp(-(k + 1) * period / tau))
             for k in (length - 2, length - 1)]
    return 1e6 * (means[1] - means[0]) / PASSBAND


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
    # 0.2 V at out at the start, as a run from the operating point
    write_run(tmp_path, -2e-3, 0.0, settle=0.2, tau=0.1)
    figures = measure.post_swing(tmp_path)
    assert figures["shift_uv"] == pytest.approx(-2e3 / PASSBAND, abs=0.5)
    assert abs(figures["drift_uv"]) < 1.0


@pytest.mark.parametrize("settle", [0.058, -0.058])
def test_mean_still_moving_fails(tmp_path, settle):
    # tau 0.3 s: 15 uV at the input from the second-last cycle to the last, so a limit doubled shows
    assert 14 < abs(window_step(settle, 0.3)) < 16
    write_run(tmp_path, -5e-3, 0.0, settle=settle, tau=0.3)
    with pytest.raises(MeasureError, match="not settled"):
        measure.post_swing(tmp_path)


@pytest.mark.parametrize("settle", [0.07, -0.07])
def test_mean_settled_to_half_the_tolerance_passes(tmp_path, settle):
    # tau 0.2 s: 5.4 uV, just over half of what is allowed, so a limit halved shows
    step = window_step(settle, 0.2)
    assert 5.1 < abs(step) < 6
    write_run(tmp_path, -5e-3, 0.0, settle=settle, tau=0.2)
    figures = measure.post_swing(tmp_path)
    assert figures["drift_uv"] == pytest.approx(step, rel=0.02)


def test_windows_of_several_cycles(tmp_path):
    write_run(tmp_path, 3e-3, 0.1, cycles=2, length=8, settle=0.2, tau=0.1)
    figures = measure.post_swing(tmp_path)
    assert figures["shift_uv"] == pytest.approx(3e3 / PASSBAND, abs=0.5)
    assert figures["gain_error_db"] == pytest.approx(0.1, abs=0.01)


def test_run_shorter_than_two_windows_fails(tmp_path):
    write_run(tmp_path, 0.0, 0.0, cycles=4, length=6)
    with pytest.raises(MeasureError, match="two windows"):
        measure.post_swing(tmp_path)


def test_smaller_tone_at_low_supply(tmp_path):
    write_run(tmp_path, 1e-3, -0.1, amplitude=4e-3)
    figures = measure.post_swing(tmp_path)
    assert figures["amplitude_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["gain_error_db"] == pytest.approx(-0.1, abs=0.01)


def test_input_tone_unlike_the_stated_amplitude_fails(tmp_path):
    write_run(tmp_path, 0.0, 0.0)
    (tmp_path / "swing.txt").write_text(f"out_op = {OUT_OP}\namplitude = 0.01\nfrequency = 5\ncycles = 1\n")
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
    (tmp_path / "swing.txt").write_text("amplitude = 0.005\nfrequency = 5\ncycles = 1\n")
    with pytest.raises(MeasureError, match="out_op"):
        measure.post_swing(tmp_path)


def test_run_shorter_than_the_window_fails(tmp_path):
    write_run(tmp_path, 0.0, 0.0)
    (tmp_path / "swing.txt").write_text(f"out_op = {OUT_OP}\namplitude = 0.005\nfrequency = 5\ncycles = 20\n")
    with pytest.raises(MeasureError, match="shorter"):
        measure.post_swing(tmp_path)
