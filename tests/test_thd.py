import math

import numpy as np
import pytest

import measure
from measure import MeasureError


def tone(time, frequency, amplitude, harmonics, drift=0.0, tau=0.1):
    """A tone with the given harmonics ({order: share of the fundamental}) and a decaying offset."""
    phase = 2 * math.pi * frequency * time
    value = 1.0 + amplitude * np.sin(phase) + drift * np.exp(-time / tau)
    for order, share in harmonics.items():
        value = value + share * amplitude * np.sin(order * phase + 0.4 * order)
    return value


def expected_pct(harmonics):
    return 100 * math.sqrt(sum(share ** 2 for order, share in harmonics.items() if 2 <= order <= 10))


TIME = np.linspace(0, 2, 20001)


# Harmonic measurement

@pytest.mark.parametrize("harmonics", [{2: 0.007, 3: 0.001}, {2: 0.0005, 5: 0.0015}, {3: 0.002, 10: 0.004}])
def test_known_harmonics(harmonics):
    value = tone(TIME, 10.0, 0.5, harmonics)
    assert measure.thd_percent(TIME, value, 10.0, 10) == pytest.approx(expected_pct(harmonics), rel=0.02)


def test_doubled_harmonics_read_double():
    single = measure.thd_percent(TIME, tone(TIME, 10.0, 0.5, {2: 0.004, 3: 0.002}), 10.0, 10)
    double = measure.thd_percent(TIME, tone(TIME, 10.0, 0.5, {2: 0.008, 3: 0.004}), 10.0, 10)
    assert double == pytest.approx(2 * single, rel=0.01)


@pytest.mark.parametrize("order", [2, 10])
def test_first_and_last_harmonic_are_counted(order):
    value = tone(TIME, 10.0, 0.5, {order: 0.005})
    assert measure.thd_percent(TIME, value, 10.0, 10) == pytest.approx(0.5, rel=0.02)


def test_eleventh_harmonic_and_fundamental_are_left_out():
    value = tone(TIME, 10.0, 0.5, {1: 0.5, 11: 0.01})
    assert measure.thd_percent(TIME, value, 10.0, 10) < 0.005


def test_settling_offset_stays_out_of_the_harmonics():
    # 7 mV at out at the start, decaying with 0.1 s as the high-pass corner does, 50 cycles at 100 Hz
    # before the window
    time = np.linspace(0, 0.6, 60001)
    value = tone(time, 100.0, 0.5, {2: 0.002}, drift=7e-3)
    assert measure.thd_percent(time, value, 100.0, 10) == pytest.approx(0.2, rel=0.01)


def test_record_shorter_than_the_whole_cycles_fails():
    time = np.linspace(0, 0.95, 9501)
    with pytest.raises(MeasureError, match="shorter"):
        measure.thd_percent(time, tone(time, 10.0, 0.5, {2: 0.005}), 10.0, 10)


def test_coarse_record_fails():
    time = np.linspace(0, 2, 1001)
    with pytest.raises(MeasureError, match="coarse"):
        measure.thd_percent(time, tone(time, 10.0, 0.5, {2: 0.005}), 10.0, 10)


def test_record_without_a_tone_fails():
    with pytest.raises(MeasureError, match="no tone"):
        measure.thd_percent(TIME, np.full_like(TIME, 1.0), 10.0, 10)


# Post script

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


HARMONICS = {"10hz": {2: 0.007, 3: 0.001}, "100hz": {2: 0.002, 4: 0.0005}}


def write_run(folder, amplitude=5e-3, cycles=10, linear=None, settle=(10, 50), frequencies=(10.0, 100.0)):
    (folder / "thd.txt").write_text(f"amplitude = {amplitude}\ncycles = {cycles}\n")
    for (name, harmonics), frequency, settling in zip(HARMONICS.items(), frequencies, settle):
        end = (settling + 10) / frequency
        time = np.linspace(end - 10.5 / frequency, end, 2101)
        phase = 2 * math.pi * frequency * time
        write_table(folder / f"thd_{name}.txt", {
            "time": time,
            "vin": amplitude * np.sin(phase),
            "vout": tone(time, frequency, 95 * amplitude, harmonics),
            "vlinear": tone(time, frequency, 95 * amplitude, linear or {})})


def test_post_thd_on_known_tones(tmp_path):
    write_run(tmp_path)
    figures = measure.post_thd(tmp_path)
    assert figures["thd_10hz_pct"] == pytest.approx(expected_pct(HARMONICS["10hz"]), rel=0.02)
    assert figures["thd_100hz_pct"] == pytest.approx(expected_pct(HARMONICS["100hz"]), rel=0.02)
    assert figures["out_10hz_mv"] == pytest.approx(475, rel=0.01)
    assert figures["thd_linear_10hz_pct"] < 1e-3


def test_post_thd_with_a_distorting_simulator_fails(tmp_path):
    write_run(tmp_path, linear={2: 0.0002})
    with pytest.raises(MeasureError, match="time step"):
        measure.post_thd(tmp_path)


def test_post_thd_measured_before_ten_cycles_of_settling_fails(tmp_path):
    write_run(tmp_path, settle=(10, 5))
    with pytest.raises(MeasureError, match="settled"):
        measure.post_thd(tmp_path)


def test_post_thd_with_the_tones_swapped_fails(tmp_path):
    write_run(tmp_path, frequencies=(100.0, 10.0), settle=(50, 10))
    with pytest.raises(MeasureError):
        measure.post_thd(tmp_path)


def test_post_thd_with_too_few_cycles_fails(tmp_path):
    write_run(tmp_path, cycles=5)
    with pytest.raises(MeasureError, match="cannot be judged"):
        measure.post_thd(tmp_path)


@pytest.mark.parametrize("name", ["thd.txt", "thd_10hz.txt", "thd_100hz.txt"])
def test_post_thd_with_a_file_missing_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure.post_thd(tmp_path)


def test_post_thd_garbled_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "thd_100hz.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:30] + " x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.post_thd(tmp_path)
