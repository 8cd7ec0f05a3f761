import math

import numpy as np
import pytest

import records
from records import RecordError


def decay(level, start, tau, event=1.0, length=40.0, points=4001):
    time = np.linspace(0.0, length, points)
    value = np.where(time < event, level, level + start * np.exp(-(time - event) / tau))
    return time, value


# Return to the operating point

@pytest.mark.parametrize("start", [0.3, -0.3])
def test_return_time_of_an_exponential(start):
    time, value = decay(1.0, start, 2.0)
    seconds, returned = records.return_time(time, value, 1.0, 1.0, 0.01)
    assert returned
    assert seconds == pytest.approx(2.0 * math.log(30), abs=0.02)


def test_return_time_doubles_with_the_time_constant():
    short = records.return_time(*decay(1.0, 0.3, 2.0), 1.0, 1.0, 0.01)[0]
    long = records.return_time(*decay(1.0, 0.3, 4.0), 1.0, 1.0, 0.01)[0]
    assert long == pytest.approx(2 * short, rel=0.01)


def test_record_that_never_returns_is_a_lower_bound():
    time, value = decay(1.0, 0.3, 20.0)
    seconds, returned = records.return_time(time, value, 1.0, 1.0, 0.01)
    assert not returned
    assert seconds == pytest.approx(39.0)


def test_record_that_enters_the_band_in_its_last_part_has_not_returned():
    time, value = decay(1.0, 0.3, 11.6)
    seconds, returned = records.return_time(time, value, 1.0, 1.0, 0.01)
    assert not returned
    assert seconds == pytest.approx(39.0)


def test_record_settled_at_another_level_has_not_returned():
    time, value = decay(1.02, 0.3, 1.0)
    assert records.return_time(time, value, 1.0, 1.0, 0.01) == (pytest.approx(39.0), False)


@pytest.mark.parametrize("change", ["nan", "backwards", "short"])
def test_garbled_record_fails(change):
    time, value = decay(1.0, 0.3, 2.0)
    if change == "nan":
        value[100] = np.nan
    elif change == "backwards":
        time[100] = time[99]
    else:
        time, value = time[:5], value[:5]
    with pytest.raises(RecordError):
        records.return_time(time, value, 1.0, 1.0, 0.01)


def test_event_outside_the_record_fails():
    with pytest.raises(RecordError):
        records.return_time(*decay(1.0, 0.3, 2.0), 50.0, 1.0, 0.01)


def test_power_up_record_starts_one_step_after_the_ramp():
    time, value = decay(1.0, -1.0, 2.0, event=0.0)
    time[0] = 1e-7
    seconds, returned = records.return_time(time, value, 0.0, 1.0, 0.01)
    assert returned
    assert seconds == pytest.approx(2.0 * math.log(100), abs=0.02)


def test_rail_exit_of_a_clipped_output():
    time = np.linspace(0, 10, 1001)
    value = np.where(time < 4.0, 1.8, 1.0)
    assert records.rail_exit(time, value, 1.0, 0.0, 1.8) == pytest.approx(3.0, abs=0.011)
    assert records.rail_exit(time, 1.8 - value, 1.0, 0.0, 1.8) == pytest.approx(3.0, abs=0.011)


def test_output_still_on_a_rail_fails():
    time = np.linspace(0, 10, 1001)
    with pytest.raises(RecordError):
        records.rail_exit(time, np.full_like(time, 1.79), 1.0, 0.0, 1.8)


# Step and power-up folders

def write_record(folder, out, inp, inn, time, event=1.0, levels=None):
    levels = levels or {"out_op": 1.0, "inp_op": 1.0, "inn_op": 1.0}
    lines = [f"{name} = {value}" for name, value in levels.items()] + [f"event = {event}"]
    (folder / "levels.txt").write_text("\n".join(lines) + "\n")
    rows = ["time out inp inn"] + [f"{t:.9e} {a:.9e} {b:.9e} {c:.9e}" for t, a, b, c in zip(time, out, inp, inn)]
    (folder / "record.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("slow", ["inp", "inn"])
def test_record_figures_take_the_slower_input(tmp_path, slow):
    time, out = decay(1.0, 0.5, 0.5)
    fast = decay(1.0, 0.2, 2.0)[1]
    late = decay(1.0, 0.2, 4.0)[1]
    inp, inn = (late, fast) if slow == "inp" else (fast, late)
    write_record(tmp_path, out, inp, inn, time)
    figures = records.record_figures(tmp_path, 1.8)
    assert figures["out_return_s"] == pytest.approx(0.5 * math.log(50), abs=0.02)
    assert figures["inputs_return_s"] == pytest.approx(4.0 * math.log(20), abs=0.02)
    assert figures["inputs_returned"] == 1
    assert figures["inputs_peak_mv"] == pytest.approx(200, rel=1e-3)


def test_record_that_starts_off_its_operating_point_fails(tmp_path):
    time, out = decay(1.0, 0.5, 0.5)
    write_record(tmp_path, out, out, out, time, levels={"out_op": 1.05, "inp_op": 1.0, "inn_op": 1.0})
    with pytest.raises(RecordError):
        records.record_figures(tmp_path, 1.8)


def test_record_with_a_garbled_line_fails(tmp_path):
    time, out = decay(1.0, 0.5, 0.5)
    write_record(tmp_path, out, out, out, time)
    text = (tmp_path / "record.txt").read_text().splitlines()
    text[50] = "1.0 nonsense 1.0 1.0"
    (tmp_path / "record.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(RecordError):
        records.record_figures(tmp_path, 1.8)


def test_record_without_levels_fails(tmp_path):
    time, out = decay(1.0, 0.5, 0.5)
    write_record(tmp_path, out, out, out, time)
    (tmp_path / "levels.txt").unlink()
    with pytest.raises(RecordError):
        records.record_figures(tmp_path, 1.8)


# PSRR and input impedance

FREQ = np.logspace(1, math.log10(2e4), 68)


def write_columns(path, columns):
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row)
                                for row in np.column_stack([columns[name] for name in names])]
    path.write_text("\n".join(rows) + "\n")


def test_psrr_of_known_gains(tmp_path):
    gdm = np.full_like(FREQ, 95.0)
    write_columns(tmp_path / "psrr.txt", {"frequency": FREQ, "gdm": gdm, "gvdd": gdm / 10 ** (66 / 20) * FREQ / 50,
                                          "gvdd_vcm": gdm / 10 ** (44 / 20), "gvss": gdm / 10 ** (80 / 20)})
    figures = records.psrr_figures(tmp_path)
    assert figures["psrr_vdd_50hz_db"] == pytest.approx(66.0, abs=0.01)
    assert figures["psrr_vdd_1000hz_db"] == pytest.approx(66.0 - 20 * math.log10(20), abs=0.01)
    assert figures["psrr_vdd_vcm_50hz_db"] == pytest.approx(44.0, abs=0.01)
    assert figures["psrr_vss_10000hz_db"] == pytest.approx(80.0, abs=0.01)


def test_psrr_without_a_column_fails(tmp_path):
    write_columns(tmp_path / "psrr.txt", {"frequency": FREQ, "gdm": FREQ, "gvdd": FREQ, "gvss": FREQ})
    with pytest.raises(RecordError):
        records.psrr_figures(tmp_path)


def test_input_impedance_of_capacitors(tmp_path):
    freq = np.logspace(-1, 3, 81)
    omega = 2 * math.pi * freq
    conductance = 1 / 300e9
    write_columns(tmp_path / "zin.txt", {"frequency": freq,
                                         "yp_re": np.full_like(freq, conductance), "yp_im": omega * 0.62e-12,
                                         "yn_re": np.zeros_like(freq), "yn_im": omega * 19.4e-12,
                                         "ycm_re": np.zeros_like(freq), "ycm_im": omega * 1.55e-12})
    figures = records.zin_figures(tmp_path)
    assert figures["zin_p_50hz_gohm"] == pytest.approx(1e-9 / (2 * math.pi * 50 * 0.62e-12), rel=1e-3)
    assert figures["cin_p_50hz_pf"] == pytest.approx(0.62, rel=1e-3)
    assert figures["cin_n_1hz_pf"] == pytest.approx(19.4, rel=1e-3)
    assert figures["zin_cm_50hz_gohm"] == pytest.approx(2.05, rel=0.01)
    assert figures["zin_p_1hz_gohm"] == pytest.approx(1e-9 / abs(complex(conductance, 2 * math.pi * 0.62e-12)),
                                                      rel=1e-3)


def test_input_impedance_outside_the_sweep_fails(tmp_path):
    freq = np.logspace(0.5, 3, 60)
    write_columns(tmp_path / "zin.txt", {"frequency": freq, **{name: freq for name in
                                         ("yp_re", "yp_im", "yn_re", "yn_im", "ycm_re", "ycm_im")}})
    with pytest.raises(RecordError):
        records.zin_figures(tmp_path)


# Leakage into Ibias

def leak_lines(units=8, kcl_extra=0.0):
    """A leak file of a quarter setting: 4 pA mirrored, junctions of 20 fA a unit and 70 fA of well."""
    mirror = "@m.xdut.xbias.xtune.xout_{}.msky130_fd_pr__pfet_01v8[{}] = {:.6e}"
    core = "@m.xdut.xpr.xcore.x{}.msky130_fd_pr__pfet_01v8[{}] = {:.6e}"
    lines = ["vref = 0.26", "@m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id] = 1.600000e-11"]
    stack = [4.0e-12 + 0.05e-12 * k for k in range(6)]
    for k, channel in enumerate(stack, start=1):
        lines += [mirror.format(k, "id", channel), mirror.format(k, "ibd", -0.07e-12 if k == 6 else -0.025e-12),
                  mirror.format(k, "ibs", -0.025e-12)]
    delivered = stack[-1] + 0.07e-12
    channel = (delivered - units * 0.02e-12 - 0.07e-12) / units + kcl_extra
    for k in range(units):
        drain, source = (-0.02e-12, -1e-22) if k % 2 else (-1e-22, -0.02e-12)
        lines += [core.format(k, "id", channel), core.format(k, "ibd", drain), core.format(k, "ibs", source)]
    lines.append("@d.xdut.xpr.dw_ref[id] = -7.000000e-14")
    return lines


def test_leak_figures_of_a_known_split(tmp_path):
    (tmp_path / "leak.txt").write_text("\n".join(leak_lines()) + "\n")
    figures = records.leak_figures(tmp_path)
    assert figures["pref_drain_junction_pa"] == pytest.approx(0.16, rel=1e-3)
    assert figures["pref_well_pa"] == pytest.approx(0.07, rel=1e-3)
    assert figures["mirror_drain_junction_pa"] == pytest.approx(0.07, rel=1e-3)
    assert figures["leakage_pa"] == pytest.approx(0.30, rel=1e-3)
    assert figures["mirror_stack_junction_pa"] == pytest.approx(0.25, rel=1e-3)
    assert figures["pref_channel_pa"] == pytest.approx(4.25 + 0.07 - 0.16 - 0.07, rel=1e-4)
    assert figures["pref_shift_pa"] == pytest.approx(4.09 - 4.0, rel=1e-3)
    assert abs(figures["kcl_error_pct"]) < 1e-6


def test_leak_with_a_current_that_does_not_add_up_fails(tmp_path):
    (tmp_path / "leak.txt").write_text("\n".join(leak_lines(kcl_extra=0.1e-12)) + "\n")
    with pytest.raises(RecordError, match="misnamed"):
        records.leak_figures(tmp_path)


def test_leak_with_a_unit_missing_fails(tmp_path):
    (tmp_path / "leak.txt").write_text("\n".join(leak_lines(units=7)) + "\n")
    with pytest.raises(RecordError):
        records.leak_figures(tmp_path)


@pytest.mark.parametrize("line", ["Error: no such vector", "vref = abc",
                                  "@m.xdut.xpr.xcore.x0.msky130_fd_pr__pfet_01v8[id] = nan"])
def test_leak_with_a_garbled_line_fails(tmp_path, line):
    (tmp_path / "leak.txt").write_text("\n".join(leak_lines() + [line]) + "\n")
    with pytest.raises(RecordError):
        records.leak_figures(tmp_path)


def test_leak_file_missing_fails(tmp_path):
    with pytest.raises(RecordError):
        records.leak_figures(tmp_path)


# Runs

def test_run_that_signoff_failed_is_not_measured(tmp_path):
    job = ("psrr_tt", "psrr", "tt", [], "psrr")
    (tmp_path / "spec" / "psrr" / "tt").mkdir(parents=True)
    name, result, _, _, error = records.measure_one(job, tmp_path, "$ signoff sim\nexit 1, 30 s\n", 30.0)
    assert result is None and "exit" in error


def test_earlier_run_without_its_log_fails(tmp_path):
    name, result, _, _, error = records.earlier_run(tmp_path, ("zin_tt", "zin", "tt", [], "zin"))
    assert result is None and "missing" in error
