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

def write_record(folder, out, inp, inn, time, event=1.0, levels=None, isrc=None):
    levels = levels or {"out_op": 1.0, "inp_op": 1.0, "inn_op": 1.0}
    isrc = np.full_like(time, 17.1e-12) if isrc is None else isrc
    lines = [f"{name} = {value}" for name, value in levels.items()] + [f"event = {event}"]
    (folder / "levels.txt").write_text("\n".join(lines) + "\n")
    rows = ["time out inp inn isrc"] + [f"{t:.9e} {a:.9e} {b:.9e} {c:.9e} {d:.9e}"
                                        for t, a, b, c, d in zip(time, out, inp, inn, isrc)]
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


def test_record_from_a_stopped_source_fails(tmp_path):
    time, out = decay(1.0, 0.5, 0.5)
    write_record(tmp_path, out, out, out, time, isrc=np.where(time < 1.0, 9.5e-20, 17.1e-12))
    with pytest.raises(RecordError, match="before the event"):
        records.record_figures(tmp_path, 1.8)


def test_record_without_the_source_current_fails(tmp_path):
    time, out = decay(1.0, 0.5, 0.5)
    write_record(tmp_path, out, out, out, time)
    rows = [" ".join(line.split()[:4]) for line in (tmp_path / "record.txt").read_text().splitlines()]
    (tmp_path / "record.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(RecordError, match="isrc"):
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

def leak_lines(units=8, kcl_extra=0.0, source=16e-12, stack=None, mirror_drain=0.07e-12, junction=0.02e-12,
               well=0.07e-12, misnamed=0):
    """A leak file of a quarter setting, by default 4 pA mirrored, junctions of 20 fA a unit and 70 fA of well.

    The last misnamed units read devices of a chain in place of P_REF's.
    """
    mirror = "@m.xdut.xbias.xtune.xout_{}.msky130_fd_pr__pfet_01v8[{}] = {:.6e}"
    core = "@m.xdut.xpr.xcore.x{}.msky130_fd_pr__pfet_01v8[{}] = {:.6e}"
    lines = ["vref = 0.26", f"@m.xdut.xbias.xsource.xnout_1.msky130_fd_pr__nfet_01v8[id] = {source:.6e}"]
    stack = stack or [4.0e-12 + 0.05e-12 * k for k in range(6)]
    for k, channel in enumerate(stack, start=1):
        lines += [mirror.format(k, "id", channel), mirror.format(k, "ibd", -mirror_drain if k == 6 else -0.025e-12),
                  mirror.format(k, "ibs", -0.025e-12)]
    delivered = stack[-1] + mirror_drain
    channel = (delivered - units * junction - well) / units + kcl_extra
    for k in range(units):
        drain, source_junction = (-junction, -1e-22) if k % 2 else (-1e-22, -junction)
        if k >= units - misnamed:
            lines += [core.format(k, "id", 0.01e-12), core.format(k, "ibd", -1e-15), core.format(k, "ibs", -1e-15)]
        else:
            lines += [core.format(k, "id", channel), core.format(k, "ibd", drain),
                      core.format(k, "ibs", source_junction)]
    lines.append(f"@d.xdut.xpr.dw_ref[id] = {-well:.6e}")
    return lines


def write_core(path, units):
    """A schematic core with P_REF's units and one chain unit, which must not count."""
    unit = "XREF{} vss vss vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42"
    lines = ["* test core", ".subckt pr_core vdd vss vref pa pg1 pm1", "* P_REF"]
    lines += [unit.format(k) for k in range(1, units + 1)]
    lines += ["XP1A1 p1a_1 pg1 pa pa sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.0441 as=0.1218 pd=0.63 ps=1.42",
              ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_leak(folder, units=8, core_units=None, **split):
    (folder / "leak.txt").write_text("\n".join(leak_lines(units=units, **split)) + "\n")
    return write_core(folder / "pr_core.spice", units if core_units is None else core_units)


def test_leak_figures_of_a_known_split(tmp_path):
    figures = records.leak_figures(tmp_path, write_leak(tmp_path))
    assert figures["pref_units"] == 8
    assert figures["pref_drain_junction_pa"] == pytest.approx(0.16, rel=1e-3)
    assert figures["pref_well_pa"] == pytest.approx(0.07, rel=1e-3)
    assert figures["mirror_drain_junction_pa"] == pytest.approx(0.07, rel=1e-3)
    assert figures["mirror_stack_junction_pa"] == pytest.approx(0.25, rel=1e-3)
    assert figures["pref_channel_pa"] == pytest.approx(4.25 + 0.07 - 0.16 - 0.07, rel=1e-4)
    assert figures["pref_shift_pa"] == pytest.approx(4.09 - 4.0, rel=1e-3)
    assert figures["net_leakage_pa"] == pytest.approx(0.09, rel=1e-3)
    assert abs(figures["kcl_error_pct"]) < 1e-6


def test_leak_budget_figure_is_the_net_current_lost_by_p_ref(tmp_path):
    # ff_hot's split: P_REF's drains 0.147 pA and well 0.074 pA out of vref, the mirror's drain
    # junction 0.071 pA into it, and the mirror's output 0.003 pA under a quarter
    quarter = 4.875e-12
    stack = [quarter - 0.074e-12 - 0.32e-12 + 0.064e-12 * k for k in range(6)]
    folder = tmp_path
    netlist = write_leak(folder, source=4 * quarter, stack=stack, mirror_drain=0.071e-12, junction=0.147e-12 / 8,
                         well=0.074e-12)
    figures = records.leak_figures(folder, netlist)
    gross = figures["pref_drain_junction_pa"] + figures["pref_well_pa"] + figures["mirror_drain_junction_pa"]
    assert gross == pytest.approx(0.292, rel=1e-3)
    assert figures["pref_shift_pa"] == pytest.approx(-0.224, rel=1e-3)
    assert figures["net_leakage_pa"] == pytest.approx(0.224, rel=1e-3)
    assert figures["net_leakage_pa"] < 0.25 < gross


def test_leak_unit_count_follows_the_netlist(tmp_path):
    figures = records.leak_figures(tmp_path, write_leak(tmp_path, units=6))
    assert figures["pref_units"] == 6
    assert figures["pref_drain_junction_pa"] == pytest.approx(0.12, rel=1e-3)
    assert abs(figures["kcl_error_pct"]) < 1e-4


def test_leak_of_the_old_core_against_a_redrawn_netlist_fails(tmp_path):
    netlist = write_leak(tmp_path, units=8, core_units=6)
    with pytest.raises(RecordError, match="8 P_REF units printed against 6 XREF lines"):
        records.leak_figures(tmp_path, netlist)


def test_leak_with_renumbered_units_fails(tmp_path):
    # as many names as units, but two of them now read chain devices
    netlist = write_leak(tmp_path, misnamed=2)
    with pytest.raises(RecordError, match="misnamed"):
        records.leak_figures(tmp_path, netlist)


def test_leak_with_a_current_that_does_not_add_up_fails(tmp_path):
    netlist = write_leak(tmp_path, kcl_extra=0.1e-12)
    with pytest.raises(RecordError, match="misnamed"):
        records.leak_figures(tmp_path, netlist)


def test_leak_with_a_unit_missing_fails(tmp_path):
    netlist = write_leak(tmp_path, units=7, core_units=8)
    with pytest.raises(RecordError):
        records.leak_figures(tmp_path, netlist)


@pytest.mark.parametrize("units", [None, 0])
def test_leak_without_a_unit_count_fails(tmp_path, units):
    write_leak(tmp_path)
    netlist = tmp_path / "none.spice" if units is None else write_core(tmp_path / "empty.spice", 0)
    with pytest.raises(RecordError, match="unit count is unknown"):
        records.leak_figures(tmp_path, netlist)


@pytest.mark.parametrize("line", ["Error: no such vector", "vref = abc",
                                  "@m.xdut.xpr.xcore.x0.msky130_fd_pr__pfet_01v8[id] = nan"])
def test_leak_with_a_garbled_line_fails(tmp_path, line):
    netlist = write_leak(tmp_path)
    (tmp_path / "leak.txt").write_text("\n".join(leak_lines() + [line]) + "\n")
    with pytest.raises(RecordError):
        records.leak_figures(tmp_path, netlist)


def test_leak_file_missing_fails(tmp_path):
    with pytest.raises(RecordError):
        records.leak_figures(tmp_path, write_core(tmp_path / "pr_core.spice", 8))


# Runs

def test_run_that_signoff_failed_is_not_measured(tmp_path):
    job = ("psrr_tt", "psrr", "tt", [], "psrr")
    (tmp_path / "spec" / "psrr" / "tt").mkdir(parents=True)
    name, result, _, _, error = records.measure_one(job, tmp_path, "$ signoff sim\nexit 1, 30 s\n", 30.0)
    assert result is None and "exit" in error


def test_earlier_run_without_its_log_fails(tmp_path):
    name, result, _, _, error = records.earlier_run(tmp_path, ("zin_tt", "zin", "tt", [], "zin"))
    assert result is None and "missing" in error


# Source current of the runs

def run_files(folder, bench, log):
    """A run folder as signoff sim leaves it, with the deck's run.log."""
    where = folder / "spec" / bench / "tt"
    where.mkdir(parents=True)
    (where / "cells.spice").write_text(f"* The cells of bench {bench}\n* pr_core, extracted by Magic\n")
    (where / "run.sp").write_text(f"* {bench}\n.param vdd=1.8\n")
    (where / "run.log").write_text("Note: Starting dynamic gmin stepping\n" + "".join(f"{line}\n" for line in log))
    return where


def psrr_run(folder, isrc_pa):
    where = run_files(folder, "psrr", [f"isrc_pa = {isrc_pa}", "vref_v = 0.429758"])
    gdm = np.full_like(FREQ, 95.0)
    write_columns(where / "psrr.txt", {"frequency": FREQ, "gdm": gdm, "gvdd": gdm / 2000, "gvdd_vcm": gdm / 160,
                                       "gvss": gdm / 10000})
    return records.measure_one(("psrr_tt", "psrr", "tt", [], "psrr"), folder, "$ signoff sim\nexit 0, 40 s\n", 40.0)


def test_operating_point_run_with_a_running_source_is_measured(tmp_path):
    name, result, _, _, error = psrr_run(tmp_path, "17.0751")
    assert error is None
    figures, source, _ = result
    assert source == "extracted core"
    assert figures["psrr_vdd_50hz_db"] == pytest.approx(20 * math.log10(2000), abs=0.01)


def test_operating_point_run_with_a_stopped_source_is_refused(tmp_path):
    # an operating point that left the source at its zero-current state
    name, result, _, _, error = psrr_run(tmp_path, "9.5e-08")
    assert result is None
    assert "isrc_pa is 9.5e-08 pA, under 5 pA" in error


def test_leak_run_with_a_stopped_source_is_refused(tmp_path, monkeypatch):
    where = run_files(tmp_path, "ibias_leak", ["isrc_pa = 9.5e-08", "vref_v = 0.0003"])
    monkeypatch.setattr(records, "PR_CORE", write_leak(where))
    job = ("leak_ff_hot", "ibias_leak", "ff_hot", [], "leak")
    name, result, _, _, error = records.measure_one(job, tmp_path, "exit 0, 12 s\n", 12.0)
    assert result is None and "under 5 pA" in error
    (where / "run.log").write_text("isrc_pa = 19.5\n")
    name, result, _, _, error = records.measure_one(job, tmp_path, "exit 0, 12 s\n", 12.0)
    assert error is None and result[0]["pref_units"] == 8


def test_operating_point_run_without_a_source_current_is_refused(tmp_path):
    where = run_files(tmp_path, "zin", ["vref_v = 0.43"])
    job = ("zin_tt", "zin", "tt", [], "zin")
    name, result, _, _, error = records.measure_one(job, tmp_path, "exit 0, 40 s\n", 40.0)
    assert result is None and "no isrc_pa" in error
    (where / "run.log").unlink()
    name, result, _, _, error = records.measure_one(job, tmp_path, "exit 0, 40 s\n", 40.0)
    assert result is None and "missing" in error


def powerup_run(folder, isrc, log=("isrc_op_pa = 17.1", "isrc_pa = 17.1")):
    where = run_files(folder, "records_powerup", log)
    time, out = decay(1.0, -1.0, 0.5, event=0.0)
    time[0] = 1e-7
    inputs = decay(1.0, -0.5, 2.0, event=0.0)[1]
    write_record(where, out, inputs, inputs, time, event=0.0, isrc=isrc(time))
    job = ("powerup_1ms_tt", "records_powerup", "tt", ["ramp=1m"], "record")
    return records.measure_one(job, folder, "exit 0, 900 s\n", 900.0)


def test_power_up_record_with_a_started_source_is_measured(tmp_path):
    name, result, _, _, error = powerup_run(tmp_path, lambda time: 17.1e-12 * (1 - np.exp(-time / 0.07)))
    assert error is None
    figures = result[0]
    assert figures["isrc_end_pa"] == pytest.approx(17.1)
    assert figures["inputs_return_s"] == pytest.approx(2.0 * math.log(50), abs=0.02)


def test_power_up_record_whose_source_ends_stopped_is_refused(tmp_path):
    # the source starts, then falls back to its zero-current state before the record ends
    name, result, _, _, error = powerup_run(tmp_path, lambda time: np.where(time < 20, 17.1e-12, 9.5e-20))
    assert result is None
    assert "9.5e-08 pA at the end of the record" in error


def test_power_up_record_whose_operating_point_stopped_is_refused(tmp_path):
    # the levels that the record returns to come from an operating point of its own
    name, result, _, _, error = powerup_run(tmp_path, lambda time: np.full_like(time, 17.1e-12),
                                            log=("isrc_op_pa = 9.5e-08", "isrc_pa = 17.1"))
    assert result is None and "isrc_op_pa is 9.5e-08 pA" in error
