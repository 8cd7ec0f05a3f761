import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402

PHI_T = fit.thermal_voltage(27.0)
IBIAS = 17e-12
CHANNEL = 0.02 * IBIAS
JUNCTIONS = [(1 / 3, 0.3e-15), (2 / 3, 0.3e-15), (1.0, 0.7e-15)]
EMISSION = 1.36
CASES = ROOT / "tests" / "cases"

WELL_CARD = {"js_a_per_um2": 4.21e-18, "jsw_a_per_um": 4.94e-18, "n": 1.0791, "ns": 1.0, "eg_ev": 1.17,
             "xti": 5.2, "tref_c": 30.0}
PFET_CARD = {"jss_a_per_um2": 2.1483e-17, "jsws_a_per_um": 8.04e-16, "njs": 1.3632, "xtis": 5.2, "tnom_c": 30.0}
GEOMETRY = {"units": 3, "inner_area_um2": 0.0882, "inner_perimeter_um": 0.42, "end_area_um2": 0.1218,
            "end_perimeter_um": 1.0, "wells": [(5.59, 15.0)] + [(11.12, 16.66)] * 5 + [(5.59, 15.0)],
            "ref_drain_area_um2": 0.4872, "ref_drain_perimeter_um": 2.32, "ref_well_area_um2": 13.84,
            "ref_well_perimeter_um": 34.64}


# One group

def test_thermal_voltage_at_27c():
    assert fit.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4, abs=0)


def test_group_conductance_at_zero_drop():
    value = fit.group_conductance(0.0, CHANNEL, 1.3, PHI_T, JUNCTIONS, EMISSION)
    junction = sum(fraction ** 2 * saturation for fraction, saturation in JUNCTIONS) / (EMISSION * PHI_T)
    assert value == pytest.approx(CHANNEL / PHI_T + junction, rel=1e-12, abs=0)


def test_group_conductance_is_the_current_derivative():
    for drop in (-0.2, -0.01, 0.0, 0.03, 0.15):
        step = 1e-7
        numeric = (fit.group_current(drop + step, CHANNEL, 1.3, PHI_T, JUNCTIONS, EMISSION)
                   - fit.group_current(drop - step, CHANNEL, 1.3, PHI_T, JUNCTIONS, EMISSION)) / (2 * step)
        assert fit.group_conductance(drop, CHANNEL, 1.3, PHI_T, JUNCTIONS, EMISSION) == pytest.approx(numeric, rel=1e-5, abs=0)


def test_group_current_forward_drop_conducts_more():
    # the drop lifts the group's own gate drive, so a forward drop conducts more than a reverse one
    forward = fit.group_current(0.1, CHANNEL, 1.3, PHI_T)
    reverse = fit.group_current(-0.1, CHANNEL, 1.3, PHI_T)
    assert forward > 0 > reverse
    assert forward > -reverse


def test_junctions_saturate_at_a_large_reverse_drop():
    # 1 V: every diffusion is reverse biased and passes its share of its saturation current
    current = fit.group_current(1.0, 0.0, 1.3, PHI_T, JUNCTIONS, EMISSION)
    assert current == pytest.approx(0.3e-15 / 3 + 0.3e-15 * 2 / 3 + 0.7e-15, rel=1e-4, abs=0)


def test_group_drop_inverts_group_current():
    for drop in (-0.3, -0.05, 0.0, 0.02, 0.25):
        current = fit.group_current(drop, CHANNEL, 1.3, PHI_T, JUNCTIONS, EMISSION)
        assert fit.group_drop(current, CHANNEL, 1.3, PHI_T, JUNCTIONS, EMISSION) == pytest.approx(drop, abs=1e-9)


def test_group_drop_out_of_range_fails():
    with pytest.raises(fit.FitError):
        fit.group_drop(1e8, CHANNEL, 1.3, PHI_T)


# Junction laws by hand

def test_well_current_at_its_reference_temperature_is_the_card():
    value = fit.well_current(WELL_CARD, 30.0, 184.0, 62.0)
    assert value == pytest.approx(4.21e-18 * 184 + 4.94e-18 * 62, rel=1e-12, abs=0)


def test_well_sidewall_rises_faster_than_bottom():
    # the sidewall's emission coefficient is 1 against the bottom's 1.0791
    bottom = fit.well_current(WELL_CARD, 70.0, 100.0, 0.0) / fit.well_current(WELL_CARD, 30.0, 100.0, 0.0)
    side = fit.well_current(WELL_CARD, 70.0, 0.0, 100.0) / fit.well_current(WELL_CARD, 30.0, 0.0, 100.0)
    assert bottom == pytest.approx(229.3, rel=0.01, abs=0)
    assert side == pytest.approx(352.5, rel=0.01, abs=0)


def test_pfet_junction_scale():
    assert fit.pfet_junction_scale(PFET_CARD, 30.0) == pytest.approx(1.0, rel=1e-12, abs=0)
    assert fit.pfet_junction_scale(PFET_CARD, 70.0) == pytest.approx(81.4, rel=0.01, abs=0)
    assert fit.pfet_junction_scale(PFET_CARD, 0.0) < 0.05


def test_laws_put_the_wells_on_even_nodes():
    laws = fit.Laws(WELL_CARD, PFET_CARD, GEOMETRY)
    leak = laws.leak(70.0)
    assert list(leak[1::2]) == [0.0] * 6
    assert leak[2] == pytest.approx(fit.well_current(WELL_CARD, 70.0, 11.12, 16.66), rel=1e-12, abs=0)
    assert leak[0] == pytest.approx(fit.well_current(WELL_CARD, 70.0, 5.59, 15.0), rel=1e-12, abs=0)
    fractions = [fraction for fraction, _ in laws.junctions(70.0)]
    assert fractions == pytest.approx([1 / 3, 2 / 3, 1.0])


def test_drawn_geometry_of_the_cells():
    geometry = fit.drawn_geometry(ROOT / "cells")
    assert geometry["units"] == 3
    assert geometry["end_perimeter_um"] > 0 and geometry["inner_perimeter_um"] > 0
    assert len(geometry["wells"]) == bench.block_sections() + 1


def test_drawn_geometry_fails_without_the_cells(tmp_path):
    with pytest.raises(fit.FitError):
        fit.drawn_geometry(tmp_path)


def test_card_values_need_one_value_each():
    assert fit.card_values("+ js = 4.21e-018 ; A\n+ jsw = 4.94e-018", ("js", "jsw"), "card") == \
        {"js": 4.21e-18, "jsw": 4.94e-18}
    with pytest.raises(fit.FitError):
        fit.card_values("+ js = 4.21e-018\n+ js = 5e-018", ("js",), "card")
    with pytest.raises(fit.FitError):
        fit.card_values("+ jsw = 4.94e-018", ("js",), "card")


def test_well_card_fails_on_a_missing_file(tmp_path):
    with pytest.raises(fit.FitError):
        fit.well_card(tmp_path / "nokit_ps2nw.model.spice")


def test_pfet_card_fails_on_a_garbled_card():
    with pytest.raises(fit.FitError):
        fit.pfet_card(CASES / "model_pfet_garbled.spice")


# The chain

def test_chain_resistance_without_leakage():
    chain = fit.Chain(6, 0.02, 1.3, PHI_T, [(1.0, 2e-15)], 1.0)
    expected = 6 * PHI_T / (0.02 * IBIAS + 2e-15)
    assert chain.resistance(1.0, IBIAS) == pytest.approx(expected, rel=1e-9, abs=0)


def test_reference_leakage_comes_off_the_channel():
    chain = fit.Chain(6, 0.02, 1.3, PHI_T, reference_leak=1e-12)
    expected = 6 * PHI_T / (0.02 * (IBIAS - 1e-12))
    assert chain.resistance(1.0, IBIAS) == pytest.approx(expected, rel=1e-9, abs=0)
    with pytest.raises(fit.FitError):
        chain.resistance(1.0, 0.5e-12)


def test_chain_end_current_matches_resistance_for_a_small_drop():
    chain = fit.Chain(6, 0.02, 1.3, PHI_T)
    current = chain.end_current(1.0 + 1e-4, 1.0, IBIAS)
    assert current == pytest.approx(1e-4 / chain.resistance(1.0, IBIAS), rel=1e-3, abs=0)


def test_leakage_lowers_the_floating_end():
    leak = [0, 0, 1e-15, 0, 1e-15, 0, 1e-15]
    chain = fit.Chain(6, 0.02, 1.3, PHI_T, leak=leak)
    group = PHI_T / (0.02 * IBIAS)
    # the groups carry 3, 3, 2, 2, 1 and 1 fA from a to b
    expected = group * (3 + 3 + 2 + 2 + 1 + 1) * 1e-15
    assert 1.0 - chain.floating_end(1.0, IBIAS) == pytest.approx(expected, rel=0.02, abs=0)


def test_chain_needs_an_even_group_count_and_full_leakage():
    with pytest.raises(fit.FitError):
        fit.Chain(5, 0.02, 1.3, PHI_T)
    with pytest.raises(fit.FitError):
        fit.Chain(6, 0.02, 1.3, PHI_T, leak=[0, 0, 0])


# The fit: a synthetic ladder of known parameters at 27 C

def synthetic_block(laws, ratio, slope, temp=27.0, v_a=1.04):
    truth = laws.chain(temp, ratio, slope)
    currents = (17.2e-12, 8.6e-12, 5.75e-12, 4.3e-12)
    settings = [(current, v_a, truth.resistance(v_a, current)) for current in currents]
    v_b = truth.floating_end(v_a, currents[0])
    large = (currents[0], v_a + 0.1, v_b, truth.end_current(v_a + 0.1, v_b, currents[0]))
    return settings, large


def test_fit_chain_recovers_known_parameters():
    laws = fit.Laws(WELL_CARD, PFET_CARD, GEOMETRY)
    settings, large = synthetic_block(laws, 0.039, 1.95)
    result = fit.fit_chain(laws, 27.0, settings, large)
    assert result["ratio"] == pytest.approx(0.039, rel=0.01, abs=0)
    # the wells alternate along the chain, so a drop's first-order effect on the gate drive cancels
    # and the chain pins the slope only loosely
    assert result["slope"] == pytest.approx(1.95, rel=0.1, abs=0)

    # the fitted ladder then follows the truth at 70 C, where the junctions are 40 times larger
    truth, fitted = laws.chain(70.0, 0.039, 1.95), laws.chain(70.0, result["ratio"], result["slope"])
    for current in (17.2e-12, 4.3e-12):
        assert fitted.resistance(1.04, current) == pytest.approx(truth.resistance(1.04, current), rel=0.01, abs=0)
        assert fitted.floating_end(1.04, current) == pytest.approx(truth.floating_end(1.04, current), abs=1e-3)


def test_fit_chain_rejects_bad_settings():
    laws = fit.Laws(WELL_CARD, PFET_CARD, GEOMETRY)
    settings, large = synthetic_block(laws, 0.039, 1.95)
    with pytest.raises(fit.FitError):
        fit.fit_chain(laws, 27.0, settings[:1], large)
    with pytest.raises(fit.FitError):
        fit.fit_chain(laws, 27.0, settings[:1] + [(4.3e-12, 1.04, -2e12)], large)
    with pytest.raises(fit.FitError):
        fit.fit_chain(laws, 27.0, settings, (17.2e-12, 1.14, float("nan"), 1e-13))


# Capacitances

def test_ladder_admittance_of_one_section():
    conductances = [2e-12, 3e-12]
    frequencies = [0.01, 1.0, 30.0]
    capacitance = 20e-15
    result = fit.ladder_admittance(conductances, {"c_node": capacitance, "c_junction": 0.0}, frequencies)
    for frequency, value in zip(frequencies, result):
        s = 2j * math.pi * frequency
        assert value == pytest.approx(2e-12 * 3e-12 / (5e-12 + s * capacitance), rel=1e-9, abs=0)


def test_ladder_admittance_junction_capacitance_couples_the_ends():
    # with the node grounded by a large capacitance, end b only sees the junction of its own group
    result = fit.ladder_admittance([1e-15, 1e-15], {"c_node": 1e-6, "c_junction": 5e-15}, [1e3])
    assert abs(result[0]) < 1e-18


def test_fit_capacitances_recovers_known_values():
    conductances = [1.1e-11, 1.0e-11, 1.2e-11, 1.1e-11, 1.0e-11, 1.2e-11]
    frequencies = np.logspace(-2, math.log10(30), 21)
    truth = {"c_node": 9e-15, "c_junction": 17e-15}
    measured = fit.ladder_admittance(conductances, truth, frequencies)
    values, residual = fit.fit_capacitances(conductances, frequencies, measured)
    assert values["c_node"] == pytest.approx(9e-15, rel=0.02, abs=0)
    assert values["c_junction"] == pytest.approx(17e-15, rel=0.02, abs=0)
    assert residual < 1e-6


def test_fit_capacitances_rejects_a_zero_point():
    conductances = [1e-11] * 6
    frequencies = [0.01, 0.1, 1.0, 10.0]
    with pytest.raises(fit.FitError):
        fit.fit_capacitances(conductances, frequencies, [1e-12, 0.0, 1e-12, 1e-12])
    with pytest.raises(fit.FitError):
        fit.fit_capacitances(conductances, frequencies[:3], [1e-12] * 3)


# Recovery of a record

def decay(tau, amplitude, length=50.0, event=1.0):
    time = np.linspace(0.0, length, 5001)
    value = 1.0 + np.where(time < event, 0.0, amplitude * np.exp(-(time - event) / tau))
    return time, value


def test_recovery_time_of_an_exponential():
    time, value = decay(2.0, 0.5)
    assert measure.recovery_time(time, value, 1.0, 0.01) == pytest.approx(2.0 * math.log(50), abs=0.02)


def test_recovery_time_of_a_negative_step():
    time, value = decay(2.0, -0.5)
    assert measure.recovery_time(time, value, 1.0, 0.01) == pytest.approx(2.0 * math.log(50), abs=0.02)


def test_recovery_time_fails_on_a_record_that_has_not_settled():
    time, value = decay(20.0, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(time, value, 1.0, 0.01)


def test_recovery_time_fails_on_an_event_outside_the_record():
    time, value = decay(2.0, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(time, value, 60.0, 0.01)


# Bench helpers

def test_log_values_reads_figures_and_fails_on_a_missing_one():
    log = "noise\nvinp_dc_v = 1.04\n isrc_pa = 17.1 \nnot = a number\n"
    values = bench.log_values(log, ("vinp_dc_v", "isrc_pa"))
    assert values == {"vinp_dc_v": 1.04, "isrc_pa": 17.1}
    with pytest.raises(bench.BenchError):
        bench.log_values(log, ("vinn_dc_v",))


def test_chain_nodes_run_from_a_to_b():
    order, inner = bench.chain_nodes("n", 6)
    assert order == ["na", "nm1", "nn1", "nm2", "nn2", "nm3", "nn3", "nm4", "nn4", "nm5", "nn5", "nm6", "nb"]
    assert inner == order[1:-1]


def test_flat_block_puts_the_core_at_the_top_level():
    body = bench.flat_block()
    assert body.splitlines()[0].startswith("Xcore vdd 0 vref pa pb pn1")
    assert " vss " not in f" {body} "


def test_environment_needs_the_signoff_variables():
    with pytest.raises(bench.BenchError):
        bench.environment_of({"SIGNOFF_VDD": "1.8"})
    environment = bench.environment_of({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "/tmp",
                                        "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "70"})
    assert environment["vcm"] == pytest.approx(0.9396)
    with pytest.raises(bench.BenchError):
        bench.environment_of({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "/tmp",
                              "SIGNOFF_VDD": "low", "SIGNOFF_TEMP": "70"})


def test_require_running_fails_on_the_stopped_source():
    bench.require_running("Ibias", 17.2)
    for stopped in (0.8, 0.0, -0.1, float("nan")):
        with pytest.raises(bench.BenchError, match="zero-current state"):
            bench.require_running("Ibias", stopped)


# Block-run values

def test_read_chain_values_of_a_good_run():
    values = bench.read_chain_values(CASES / "model_chain_good.txt")
    assert values["quarter_g_n"] == pytest.approx(5.419e-13, rel=1e-9, abs=0)
    assert values["full_ibias"] > values["quarter_ibias"]


@pytest.mark.parametrize("name", ["model_chain_missing.txt", "model_chain_garbled.txt", "no_such_run.txt"])
def test_read_chain_values_fails_on_a_missing_or_garbled_value(name):
    with pytest.raises(measure.MeasureError):
        bench.read_chain_values(CASES / name)


def test_read_chain_values_fails_at_the_wrong_temperature():
    with pytest.raises(bench.BenchError, match="70 C, not 27 C"):
        bench.read_chain_values(CASES / "model_chain_hot.txt")


def test_read_bias_values_by_temperature():
    values = bench.read_bias_values(CASES / "model_bias_good.txt", (0.0, 70.0))
    assert values[0.0]["full"] == pytest.approx(16.801e-12, rel=1e-9, abs=0)
    assert values[70.0]["quarter"] == pytest.approx(4.5502e-12, rel=1e-9, abs=0)


def test_read_bias_values_failures():
    with pytest.raises(bench.BenchError, match="not 70 C"):
        bench.read_bias_values(CASES / "model_bias_wrong_temperature.txt", (0.0, 70.0))
    with pytest.raises(bench.BenchError, match="zero-current state"):
        bench.read_bias_values(CASES / "model_bias_stopped.txt", (0.0, 70.0))
    with pytest.raises(measure.MeasureError):
        bench.read_bias_values(CASES / "model_bias_garbled.txt", (0.0, 70.0))
    with pytest.raises(measure.MeasureError):
        bench.read_bias_values(CASES / "model_bias_good.txt", (0.0, 50.0))


def test_judged_temperatures_are_never_the_fit_temperature():
    assert bench.judged_temperatures(27.0) == (0.0, 70.0)
    assert bench.judged_temperatures(70.0) == (70.0,)
    assert bench.judged_temperatures(0.0) == (0.0,)
    assert bench.temperature_tag(70.0) == "t70"
    with pytest.raises(bench.BenchError):
        bench.temperature_tag(-40.0)


def test_check_temperature():
    bench.check_temperature({"temp_c": 27.0}, 27.0, "run")
    for printed, wanted in ((27.0, 70.0), (70.0, 27.0)):
        with pytest.raises(bench.BenchError):
            bench.check_temperature({"temp_c": printed}, wanted, "run")
    with pytest.raises(bench.BenchError):
        bench.check_temperature({}, 27.0, "run")


def test_fit_chains_refuses_a_dead_conductance(tmp_path):
    values = bench.read_chain_values(CASES / "model_chain_good.txt")
    values["half_g_p"] = -1e-15
    laws = fit.Laws(WELL_CARD, PFET_CARD, GEOMETRY)
    (tmp_path / "transfer.txt").write_text("frequency p_re p_im n_re n_im\n0.01 1e-12 1e-15 1e-12 1e-15\n"
                                          "0.1 1e-12 1e-14 1e-12 1e-14\n")
    with pytest.raises(bench.BenchError, match="conductance"):
        bench.fit_chains(values, laws, tmp_path)


# Segment count from the netlist

def core_ports(p_segments, n_segments):
    ports = ["vdd", "vss", "vref"]
    for chain, segments in (("p", p_segments), ("n", n_segments)):
        ports += [f"{chain}a", f"{chain}b"] + [f"{chain}n{k}" for k in range(1, segments)]
        ports += [f"{chain}m{k}" for k in range(1, segments + 1)] + [f"{chain}g{k}" for k in range(1, segments + 1)]
    return ports


def write_cells(folder, p_segments, n_segments=None):
    """A core subcircuit and a pr_block that places it, as cells/gen_pr.py types them out."""
    ports = core_ports(p_segments, p_segments if n_segments is None else n_segments)
    core = folder / "pr_core.spice"
    core.write_text(f"* pr_core\n.subckt pr_core {' '.join(ports)}\n.ends pr_core\n")
    block = folder / "pr_block.spice"
    block.write_text("\n".join([".subckt pr_block vdd vss vref pa pb na nb",
                                f"Xcore {' '.join(ports)} pr_core",
                                ".ends pr_block"]) + "\n")
    return core, block


@pytest.mark.parametrize("segments", [6, 9])
def test_section_count_is_read_from_the_netlist(tmp_path, segments):
    core, block = write_cells(tmp_path, segments)
    assert bench.netlist_sections(core) == segments
    assert bench.block_sections(block) == segments


def test_section_count_of_the_cells():
    assert bench.block_sections() == bench.netlist_sections(ROOT / "cells" / "pr_core.spice")


def test_section_count_reads_continued_ports(tmp_path):
    ports = core_ports(9, 9)
    core = tmp_path / "pr_core.spice"
    core.write_text(f".subckt pr_core {' '.join(ports[:20])}\n+ {' '.join(ports[20:])}\n.ends pr_core\n")
    assert bench.netlist_sections(core) == 9


def test_chains_of_different_counts_fail(tmp_path):
    core, block = write_cells(tmp_path, 9, 6)
    with pytest.raises(bench.BenchError, match="chain p has 9 segments, chain n 6"):
        bench.netlist_sections(core)
    with pytest.raises(bench.BenchError, match="chain p has 9 segments, chain n 6"):
        bench.block_sections(block)


def test_a_netlist_without_segments_fails(tmp_path):
    core = tmp_path / "pr_core.spice"
    core.write_text(".subckt pr_core vdd vss vref pa pb na nb\n.ends pr_core\n")
    with pytest.raises(bench.BenchError, match="no segments"):
        bench.netlist_sections(core)
    core.write_text(".subckt ota vdd vss inp inn out ib\n.ends ota\n")
    with pytest.raises(bench.BenchError, match="0 subcircuits pr_core"):
        bench.netlist_sections(core)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.netlist_sections(tmp_path / "cells.spice")


def test_a_chain_with_a_missing_node_fails(tmp_path):
    ports = [port for port in core_ports(9, 9) if port != "nn4"]
    core = tmp_path / "pr_core.spice"
    core.write_text(f".subckt pr_core {' '.join(ports)}\n.ends pr_core\n")
    with pytest.raises(bench.BenchError, match="chain n"):
        bench.netlist_sections(core)


def test_model_sections_need_every_netlist_to_agree(tmp_path):
    # GEOMETRY holds the wells of six segments
    laws = fit.Laws(WELL_CARD, PFET_CARD, GEOMETRY)
    core, block = write_cells(tmp_path, 6)
    assert bench.model_sections({"netlist": core}, laws, block) == 6
    served = tmp_path / "served"
    served.mkdir()
    core, _ = write_cells(served, 9)
    with pytest.raises(bench.BenchError, match="9 in the run's netlist"):
        bench.model_sections({"netlist": core}, laws, block)
    _, block = write_cells(served, 9)
    with pytest.raises(bench.BenchError, match="6 in pr_wells.spice"):
        bench.model_sections({"netlist": core}, laws, block)


# The ladder netlist and its cards

@pytest.mark.parametrize("segments", [6, 9])
def test_model_netlist_has_a_section_for_every_segment(segments):
    lines = bench.model_netlist(segments).splitlines()
    for chain, start, end in (("p", "vcm", "ota_p"), ("n", "out", "ota_n")):
        sections = [line.split() for line in lines if line.startswith(f"Nsection_{chain}")]
        assert [fields[-1] for fields in sections] == [f"section_{chain}{k}" for k in range(1, segments + 1)]
        # the sections run in series from one end of the chain to the other
        assert sections[0][1] == start and sections[-1][2] == end
        assert all(sections[k][2] == sections[k + 1][1] for k in range(segments - 1))
    with pytest.raises(bench.BenchError):
        bench.model_netlist(0)


def test_section_cards_of_nine_segments():
    geometry = dict(GEOMETRY, wells=[(5.59, 15.0)] + [(11.12, 16.66)] * 8 + [(5.59, 15.0)])
    laws = fit.Laws(WELL_CARD, PFET_CARD, geometry)
    chain = {"ratio": 0.04, "slope": 2.0, "capacitances": {"c_node": 20e-15, "c_junction": 3e-15}}
    cards = bench.section_cards(laws, {"p": chain, "n": chain}, 9)
    assert sorted(cards) == sorted(f"{chain}{k}" for chain in "pn" for k in range(1, 10))
    # every inner node of the ladder holds c_node, as in the capacitance fit
    boundary = [cards[f"p{k}"]["c_b"] + cards[f"p{k + 1}"]["c_a"] for k in range(1, 9)]
    assert boundary == pytest.approx([20e-15] * 8)
    assert all(cards[f"p{k}"]["c_m"] == 20e-15 and cards[f"p{k}"]["c_am"] == 3e-15 for k in range(1, 10))
    # a boundary well is split between its two sections, the end wells are whole
    assert cards["p1"]["well_a_area_um2"] == pytest.approx(5.59)
    assert cards["p1"]["well_b_area_um2"] + cards["p2"]["well_a_area_um2"] == pytest.approx(11.12)
    with pytest.raises(bench.BenchError):
        bench.section_cards(laws, {"p": chain, "n": chain}, 6)
