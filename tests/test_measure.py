import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError

CASES = Path(__file__).parent / "cases"


def band_pass(freq, f_low, f_high, gain=100.0):
    """First-order high-pass times first-order low-pass."""
    s = 1j * np.asarray(freq)
    return np.abs(gain * (s / f_low) / (1 + s / f_low) / (1 + s / f_high))


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


FREQ = np.logspace(-2, 5, 141)


# Frequency response

@pytest.mark.parametrize("f_low", [0.4, 1.3, 3.7])
def test_lower_corner_of_first_order(f_low):
    mag = band_pass(FREQ, f_low, 1e4)
    assert measure.lower_corner(FREQ, mag) == pytest.approx(f_low, rel=0.02)


def test_upper_corner_of_first_order():
    mag = band_pass(FREQ, 1.0, 2.5e3)
    assert measure.upper_corner(FREQ, mag) == pytest.approx(2.5e3, rel=0.02)


def test_corners_are_not_swapped():
    mag = band_pass(FREQ, 2.0, 4e3)
    assert measure.lower_corner(FREQ, mag) < 10 < 1e3 < measure.upper_corner(FREQ, mag)


def test_gain_at_100_hz():
    mag = band_pass(FREQ, 1.0, 1e5, gain=95.0)
    assert measure.gain_db(FREQ, mag) == pytest.approx(20 * math.log10(95.0), abs=0.01)


def test_peak_found_above_passband():
    mag = band_pass(FREQ, 1.0, 1e4)
    mag = mag * (1 + 0.3 * np.exp(-np.log(FREQ / 1.5) ** 2))
    assert measure.peak_db(FREQ, mag) > 1.0
    assert measure.peak_db(FREQ, band_pass(FREQ, 1.0, 1e4)) == pytest.approx(0.0, abs=0.01)


def test_high_pass_without_crossing_fails():
    flat = np.full_like(FREQ, 100.0)
    with pytest.raises(MeasureError, match="no lower"):
        measure.lower_corner(FREQ, flat)


def test_response_with_wrong_shape_fails():
    with pytest.raises(MeasureError):
        measure.lower_corner(FREQ[::-1], band_pass(FREQ, 1, 1e4))


@pytest.mark.parametrize("values, expected", [([1.2, 0.6, 0.9], 2.0), ([0.6, 1.2], 2.0), ([1.2, 0.6], 2.0)])
def test_spread_picks_largest_over_smallest_in_any_order(values, expected):
    assert measure.spread(values) == pytest.approx(expected)


def test_spread_of_a_negative_figure_fails():
    with pytest.raises(MeasureError):
        measure.spread([1.0, -1.0])


# Noise

def test_integrated_white_noise():
    density = np.full_like(FREQ, 100e-9)
    expected = 100e-9 * math.sqrt(999.0)
    assert measure.integrated_rms(FREQ, density) == pytest.approx(expected, rel=1e-3)


def test_integrated_flicker_noise():
    density = 1e-6 / np.sqrt(FREQ)
    expected = 1e-6 * math.sqrt(math.log(1000.0))
    assert measure.integrated_rms(FREQ, density) == pytest.approx(expected, rel=0.01)


def test_noise_sweep_too_short_fails():
    freq = np.logspace(1, 3, 21)
    with pytest.raises(MeasureError, match="does not span"):
        measure.integrated_rms(freq, np.ones_like(freq))


# Start-up

def ramp(t_start, t_rise, final, stop=0.3, points=3001):
    time = np.linspace(0, stop, points)
    current = final * np.clip((time - t_start) / t_rise, 0, 1)
    return time, current


def test_settling_of_known_ramp():
    # enters 18 pA at 0.02 + 0.9 x 0.04 s
    time, current = ramp(0.02, 0.04, 20e-12)
    t_on, settled = measure.settling_time(time, current, 20e-12)
    assert settled
    assert t_on == pytest.approx(0.056, rel=0.01)


def test_settling_waits_for_an_overshoot_to_decay():
    # 120 pA at 1 ms, decaying with 5 ms to 20 pA: back under 22 pA at 1 ms + 5 ms x ln(100 / 2)
    time = np.linspace(0, 0.3, 30001)
    current = np.where(time < 1e-3, 120e-12 * time / 1e-3, 20e-12 + 100e-12 * np.exp(-(time - 1e-3) / 5e-3))
    t_on, settled = measure.settling_time(time, current, 20e-12)
    assert settled
    assert t_on == pytest.approx(1e-3 + 5e-3 * math.log(50), rel=0.01)


def test_settling_of_a_late_ramp():
    time, current = ramp(0.2, 0.05, 20e-12)
    assert measure.settling_time(time, current, 20e-12) == (pytest.approx(0.245, rel=0.01), True)


def test_settling_from_below_and_above_in_either_order():
    time = np.linspace(0, 0.3, 3001)
    from_below = np.where(time < 0.1, 0.0, 20e-12)
    from_above = np.where(time < 0.1, 60e-12, 20e-12)
    assert measure.settling_time(time, from_below, 20e-12)[0] == pytest.approx(0.1, abs=2e-4)
    assert measure.settling_time(time, from_above, 20e-12)[0] == pytest.approx(0.1, abs=2e-4)


def test_stuck_source_reports_the_run_length():
    # stuck at 6 pA while the operating point says 20 pA
    time, current = ramp(0.02, 0.04, 6e-12)
    assert measure.settling_time(time, current, 20e-12) == (0.3, False)


def test_source_held_high_reports_the_run_length():
    time, current = ramp(0.02, 0.04, 100e-12)
    assert measure.settling_time(time, current, 20e-12) == (0.3, False)


def test_source_still_creeping_reports_the_run_length():
    time = np.linspace(0, 0.3, 3001)
    current = 20e-12 * time / 0.3
    assert measure.settling_time(time, current, 20e-12) == (0.3, False)


def test_settling_with_dead_operating_point_fails():
    time, current = ramp(0.02, 0.04, 2e-12)
    with pytest.raises(MeasureError, match="under"):
        measure.settling_time(time, current, 2e-12)


def test_settling_without_a_start_up_fails():
    time = np.linspace(0, 0.3, 301)
    with pytest.raises(MeasureError, match="first point"):
        measure.settling_time(time, np.full_like(time, 20e-12), 20e-12)


def test_post_startup_reports_a_source_that_never_starts(tmp_path):
    time = np.linspace(0, 0.3, 301)
    write_table(tmp_path / "startup.txt", {"time": time, "isrc": np.full_like(time, 1e-14)})
    (tmp_path / "op.txt").write_text("isrc_op = 2e-11\n")
    figures = measure.post_startup(tmp_path)
    assert figures["t_on_ms"] == pytest.approx(300.0)
    assert figures["settled"] == 0


def test_post_startup_prints_the_peak(tmp_path):
    time = np.linspace(0, 0.3, 3001)
    current = np.where(time < 0.01, 150e-12, 20e-12)
    write_table(tmp_path / "startup.txt", {"time": time, "isrc": current})
    (tmp_path / "op.txt").write_text("isrc_op = 2e-11\n")
    figures = measure.post_startup(tmp_path)
    assert figures["isrc_peak_pa"] == pytest.approx(150.0)
    assert figures["t_on_ms"] == pytest.approx(10.0, abs=0.2)


def test_window_mean_of_a_step():
    time = np.linspace(0, 1, 1001)
    value = np.where(time < 0.5, 0.0, 1.0e-6)
    assert measure.window_mean(time, value, 0.5) == pytest.approx(1.0e-6)


# Transient tone

@pytest.mark.parametrize("amplitude", [1e-3, 0.1])
def test_tone_amplitude(amplitude):
    time = np.linspace(0, 0.05, 5001)
    value = 0.85 + amplitude * np.sin(2 * math.pi * 100 * time + 0.7) + 1e-4 * time
    assert measure.tone_amplitude(time, value, 100.0, 3) == pytest.approx(amplitude, rel=0.01)


def test_tone_run_too_short_fails():
    time = np.linspace(0, 0.01, 101)
    with pytest.raises(MeasureError, match="shorter"):
        measure.tone_amplitude(time, np.sin(time), 100.0, 3)


# Loop gain

def one_pole_two_pole(freq, gain, f1, f2):
    s = 1j * np.asarray(freq)
    return gain / ((1 + s / f1) * (1 + s / f2))


def test_phase_margin_of_known_loop():
    freq = np.logspace(0, 8, 801)
    loop = one_pole_two_pole(freq, 1e4, 10.0, 1e5)
    margin, f_unity = measure.phase_margin(freq, loop)
    exact_unity = f_unity
    exact = 180 - math.degrees(math.atan(exact_unity / 10.0)) - math.degrees(math.atan(exact_unity / 1e5))
    assert margin == pytest.approx(exact, abs=0.5)
    assert 40 < margin < 60
    assert f_unity == pytest.approx(7.86e4, rel=0.03)


def test_positive_feedback_is_refused():
    freq = np.logspace(0, 8, 801)
    with pytest.raises(MeasureError, match="not near 0"):
        measure.phase_margin(freq, -one_pole_two_pole(freq, 1e4, 10.0, 1e5))


def test_tian_probe_on_known_loop(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    shutil.copy(CASES / "tian_rc.sp", tmp_path)
    subprocess.run([ngspice, "-b", "tian_rc.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    freq, loop = measure.loop_gain_files(tmp_path / "loop_v.txt", tmp_path / "loop_i.txt")
    resistance = 1 / (1 / 100e3 + 1 / 300e3)
    expected = 1e-3 * resistance / (1 + 2j * np.pi * freq * resistance * 1e-9)
    assert np.max(np.abs(loop / expected - 1)) < 1e-4
    margin, _ = measure.phase_margin(freq, loop)
    assert margin == pytest.approx(90.8, abs=0.5)


# Files and post scripts

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_table(tmp_path / "ac_full.txt", ("frequency", "gain"))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "ac_full.txt"
    path.write_text("frequency gain\n1.0 2.0\n2.0 nan-ish\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_table(path, ("frequency", "gain"))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n1 2\n3 4\n")
    with pytest.raises(MeasureError, match="no column"):
        measure.read_table(path, ("frequency", "inoise_spectrum"))


def test_missing_value_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vref = 0.5\n")
    with pytest.raises(MeasureError, match="isrc_op"):
        measure.read_values(path, ("isrc_op",))


def test_post_ac_on_synthetic_settings(tmp_path):
    for name, f_low in zip(measure.SETTINGS, (1.3, 0.65, 0.433, 0.325)):
        write_table(tmp_path / f"ac_{name}.txt", {"frequency": FREQ, "gain": band_pass(FREQ, f_low, 2e3)})
    figures = measure.post_ac(tmp_path)
    assert figures["fc_full_hz"] == pytest.approx(1.3, rel=0.02)
    assert figures["fc_ratio"] == pytest.approx(4.0, rel=0.02)
    assert figures["fc_ratio_half"] == pytest.approx(2.0, rel=0.02)
    assert figures["fc_ratio_third"] == pytest.approx(3.0, rel=0.02)
    assert figures["fh_hz"] == pytest.approx(2e3, rel=0.02)


@pytest.mark.parametrize("broken", ["full", "third"])
def test_post_ac_with_a_setting_off_its_operating_point_fails(tmp_path, broken):
    # a setting whose corner sits at 73 Hz has lost about 2 dB at 100 Hz
    for name, f_low in zip(measure.SETTINGS, (1.3, 0.65, 0.433, 0.325)):
        f_low = 73.0 if name == broken else f_low
        write_table(tmp_path / f"ac_{name}.txt", {"frequency": FREQ, "gain": band_pass(FREQ, f_low, 2e3)})
    with pytest.raises(MeasureError, match="operating point"):
        measure.post_ac(tmp_path)


def test_post_ac_with_a_setting_missing_fails(tmp_path):
    write_table(tmp_path / "ac_full.txt", {"frequency": FREQ, "gain": band_pass(FREQ, 1.3, 2e3)})
    with pytest.raises(MeasureError, match="missing"):
        measure.post_ac(tmp_path)


def write_log(folder, *lines):
    (folder / "run.log").write_text("Note: Starting dynamic gmin stepping\n" + "".join(f"{line}\n" for line in lines)
                                    + "vref_v = 0.429758\n")


def test_cli_prints_figures_and_fails_cleanly(tmp_path, capsys):
    write_table(tmp_path / "cmrr.txt", {"frequency": FREQ, "gdm": np.full_like(FREQ, 100.0),
                                        "gcm": np.full_like(FREQ, 0.1)})
    write_log(tmp_path, "isrc_pa = 17.0751")
    assert measure.main(["cmrr", "--dir", str(tmp_path)]) == 0
    assert "cmrr_50hz_db = 60" in capsys.readouterr().out
    (tmp_path / "cmrr.txt").write_text("garbage\n")
    assert measure.main(["cmrr", "--dir", str(tmp_path)]) == 1
    assert "measure cmrr:" in capsys.readouterr().err


def test_cli_refuses_a_stopped_source(tmp_path, capsys):
    # the cmrr run at ss_cold, sample 8, whose operating point left the source at 9.5e-8 pA
    write_table(tmp_path / "cmrr.txt", {"frequency": FREQ, "gdm": np.full_like(FREQ, 100.0),
                                        "gcm": np.full_like(FREQ, 28.0)})
    write_log(tmp_path, "isrc_pa = 9.5e-08")
    assert measure.main(["cmrr", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "zero-current" in captured.err
    assert "cmrr_50hz_db" not in captured.out


def test_cli_without_a_run_log_fails(tmp_path, capsys):
    write_table(tmp_path / "cmrr.txt", {"frequency": FREQ, "gdm": np.full_like(FREQ, 100.0),
                                        "gcm": np.full_like(FREQ, 0.1)})
    assert measure.main(["cmrr", "--dir", str(tmp_path)]) == 1
    assert "run.log: missing" in capsys.readouterr().err


# Source current at the operating point

@pytest.mark.parametrize("current", ["17.0751", "7.0", "1.50e+01"])
def test_running_source_passes(tmp_path, current):
    write_log(tmp_path, f"isrc_pa = {current}")
    assert measure.require_running(tmp_path / "run.log")["isrc_pa"] == pytest.approx(float(current))


@pytest.mark.parametrize("current", ["9.5e-08", "4.0", "-17.0751", "nan"])
def test_source_under_the_floor_fails(tmp_path, current):
    write_log(tmp_path, f"isrc_pa = {current}")
    with pytest.raises(MeasureError, match="zero-current"):
        measure.require_running(tmp_path / "run.log")


@pytest.mark.parametrize("lines", [("isrc_full_pa = 1e-07", "isrc_pa = 17.1"),
                                   ("isrc_full_pa = 17.1", "isrc_pa = 1e-07"),
                                   ("isrc_t0_pa = 17.5", "isrc_t70_pa = 2.1", "isrc_pa = 17.1")])
def test_every_operating_point_of_the_run_is_checked(tmp_path, lines):
    write_log(tmp_path, *lines)
    with pytest.raises(MeasureError, match="under 5 pA"):
        measure.require_running(tmp_path / "run.log")


def test_run_log_without_the_source_current_fails(tmp_path):
    write_log(tmp_path, "isrc_full_pa = 17.1")
    with pytest.raises(MeasureError, match="no isrc_pa"):
        measure.require_running(tmp_path / "run.log")


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.require_running(tmp_path / "run.log")


def test_garbled_source_current_fails(tmp_path):
    write_log(tmp_path, "isrc_pa = 17.0?51")
    with pytest.raises(MeasureError, match="not a number"):
        measure.require_running(tmp_path / "run.log")


def test_interval_mean_of_a_ramp_between_samples():
    time = np.linspace(0, 1, 11)
    assert measure.interval_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="not inside"):
        measure.interval_mean(time, time, 0.5, 1.5)


def test_startup_post_judges_a_stuck_source_itself(tmp_path, capsys):
    # the run ends with the source stopped, so the operating-point check must not void the figure
    time = np.linspace(0, 0.3, 301)
    write_table(tmp_path / "startup.txt", {"time": time, "isrc": np.full_like(time, 1e-14)})
    (tmp_path / "op.txt").write_text("isrc_op = 2e-11\n")
    (tmp_path / "run.log").write_text("isrc_pa = 0.0366\n")
    assert measure.main(["startup", "--dir", str(tmp_path)]) == 0
    assert "t_on_ms = 300" in capsys.readouterr().out


def test_operating_point_benches_refuse_a_stopped_source(tmp_path):
    (tmp_path / "run.log").write_text("isrc_pa = 0.0366\n")
    assert measure.main(["cmrr", "--dir", str(tmp_path)]) == 1
