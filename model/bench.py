#!/usr/bin/env python3
"""Model bench: one ladder fit at 27 C, and its corners against the transistors' where it was not fitted."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import measure  # noqa: E402

SETTINGS = (("full", 0, 0), ("half", 0, 1), ("third", 1, 0), ("quarter", 1, 1))
CHAINS = ("p", "n")
BLOCK = ROOT / "cells" / "pr_block.spice"
CORE_CELL = "pr_core"
FIT_TEMP = 27.0
# judged where the corner's own temperature is the fit's: the ends of the range
RANGE_ENDS = (0.0, 70.0)
LARGE_STEP = 0.1
RESISTANCE_FREQUENCY = 0.01
# the capacitance fit's band: the corner, its peaking and a decade above
SWEEP_START, SWEEP_STOP, SWEEP_POINTS = 0.01, 30, 5
OTA_FREQUENCY = 1e3
HOLD = 1e6
OSDI = ("pr_section", "ota_model")
# a running source gives 15 to 20 pA at the five corners; the stopped state sits near 1 pA
# (the start-up measurement uses the same floor)
RUNNING_LEAST_PA = 5.0
WELL_MODEL = "sky130_fd_pr__model__parasitic__diode_ps2nw"


class BenchError(Exception):
    pass


def require_running(label, current_pa):
    """Fail when an operating point holds the source at its zero-current state."""
    if not current_pa >= RUNNING_LEAST_PA:
        raise BenchError(f"{label} is {current_pa:.4g} pA, under {RUNNING_LEAST_PA:g} pA: "
                         "the source sits at its zero-current state")


def judged_temperatures(corner_temp):
    return RANGE_ENDS if corner_temp == FIT_TEMP else (corner_temp,)


def temperature_tag(temp):
    if temp != round(temp) or temp < 0:
        raise BenchError(f"no figure name for {temp:g} C")
    return f"t{int(round(temp))}"


# Decks and runs

def expand(path, seen=()):
    """A project file with its project-relative .include lines typed in, as signoff serves a deck."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            lines.append(expand(ROOT / match.group(1), seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def run_ngspice(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = re.search(r"^\s*error|simulation interrupted|no simulations run|timestep too small|"
                       r"doAnalyses:", log, re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit {result.returncode}"
        raise BenchError(f"ngspice {folder / name}.sp: {reason} (see {name}.log)")
    return log


def log_values(log, names):
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)} in the run's log")
    return values


def header(environment):
    return (f".include \"{environment['header']}\"\n.include \"{environment['netlist']}\"\n"
            "* gmin 1e-18 S, six decades under the 1.25 pS of one segment\n.option gmin=1e-18\n")


def set_temperature(temp):
    """Control lines that move every analysis after them to temp."""
    return [f"option temp={temp:g}"]


def read_temperature(device, name="temp_c"):
    """Control lines that print the temperature at which a diode instance was evaluated."""
    return [f"let {name} = @{device}[temp]", f"echo \"{name} = $&{name}\""]


def check_temperature(values, temp, label, name="temp_c"):
    if name not in values:
        raise BenchError(f"{label}: the run printed no temperature")
    if abs(values[name] - temp) > 1e-6:
        raise BenchError(f"{label} ran at {values[name]:g} C, not {temp:g} C")


def flat_block(path=BLOCK):
    """pr_block's body at the top level, so that every inner node of the chains can be driven."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    match = re.search(r"^\.subckt\s+pr_block\s+(.*?)$(.*?)^\.ends", path.read_text(), re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{path.name} has no pr_block")
    ports = match.group(1).split()
    if ports != ["vdd", "vss", "vref", "pa", "pb", "na", "nb"]:
        raise BenchError(f"pr_block's ports changed: {' '.join(ports)}")
    lines = []
    for line in match.group(2).splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        lines.append(" ".join("0" if token == "vss" else token for token in line.split()))
    return "\n".join(lines)


# Segment count

def segment_count(nodes, where):
    """Segments a chain from the chains' node names, middle nodes m1 to mN and boundary nodes n1 to
    n(N-1) in each; both chains must have the same count."""
    names = {node.lower() for node in nodes}
    counts = {}
    for chain in CHAINS:
        middle = sorted(int(name[len(chain) + 1:]) for name in names if re.fullmatch(rf"{chain}m\d+", name))
        boundary = sorted(int(name[len(chain) + 1:]) for name in names if re.fullmatch(rf"{chain}n\d+", name))
        if not middle:
            raise BenchError(f"{where}: chain {chain} has no segments")
        count = len(middle)
        if middle != list(range(1, count + 1)) or boundary != list(range(1, count)):
            raise BenchError(f"{where}: chain {chain}'s nodes are not m1 to m{count} and n1 to n{count - 1}")
        counts[chain] = count
    if len(set(counts.values())) != 1:
        raise BenchError(f"{where}: chain p has {counts['p']} segments, chain n {counts['n']}")
    return counts["p"]


def block_sections(path=BLOCK):
    """Segments a chain of the core that pr_block places, as the block runs simulate it."""
    return segment_count(flat_block(path).split(), Path(path).name)


def netlist_sections(path, cell=CORE_CELL):
    """Segments a chain from the ports of the core's subcircuit in a netlist."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    # a card may run on over + lines
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.findall(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"{path.name} holds {len(found)} subcircuits {cell}, one needed")
    return segment_count(found[0].split(), f"{path.name} ({cell})")


def model_sections(environment, laws, block=BLOCK):
    """The ladder's section count: the block runs' core, the core in the run's netlist and the drawn
    wells must agree on it."""
    counts = {Path(block).name: block_sections(block),
              "the run's netlist": netlist_sections(environment["netlist"]),
              "pr_wells.spice": laws.sections}
    if len(set(counts.values())) != 1:
        raise BenchError("the segment counts differ: " + ", ".join(f"{count} in {where}"
                                                                    for where, count in counts.items()))
    return counts[Path(block).name]


def chain_nodes(chain, sections):
    """Nodes of one chain from end a to end b, and its inner nodes in injection order."""
    order = [f"{chain}a"]
    for index in range(1, sections + 1):
        order.append(f"{chain}m{index}")
        order.append(f"{chain}n{index}" if index < sections else f"{chain}b")
    inner = order[1:-1]
    return order, inner


def echo(name, expression, target):
    return f"let {name} = {expression}\necho \"{name} = $&{name}\" >> {target}"


def kit_laws(environment):
    """The junction laws from the model cards that the run's header loads, on the drawn cells."""
    header_text = Path(environment["header"]).read_text()
    includes = re.findall(r"^\s*\.include\s+\"?([^\"\s]+)\"?", header_text, re.MULTILINE | re.IGNORECASE)
    found = {}
    for key, ending in (("fet", "models_fet.spice"), ("well", f"{WELL_MODEL}.model.spice")):
        paths = [path for path in includes if path.endswith(ending)]
        if len(paths) != 1:
            raise BenchError(f"the run's header includes {len(paths)} files ending in {ending}, one needed")
        found[key] = paths[0]
    return fit.Laws(fit.well_card(found["well"]), fit.pfet_card(found["fet"]), fit.drawn_geometry(ROOT / "cells"))


# Transistors: the whole IP at the four settings, as the ac bench runs it, at a judged temperature

def transistor_response(environment, folder, temp):
    body = expand(ROOT / "benches" / "ac.sp").split("\n", 1)[1]
    lines = body.rstrip().splitlines()
    if lines[-1].strip().lower() != ".end":
        raise BenchError("benches/ac.sp does not end in .end")
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        raise BenchError("benches/ac.sp has no .control block")
    lines[starts[0] + 1:starts[0] + 1] = set_temperature(temp)
    levels = "\n".join([".control", "setplot op1",
                        "let out_dc_v = v(out)", "echo \"out_dc_v = $&out_dc_v\"",
                        *read_temperature("d.xdut.xpr.xwells_p.dnw0"),
                        ".endc"])
    deck = f"turtau model bench: transistor response at the four settings, {temp:g} C\n" + header(environment) + \
        "\n".join(lines[:-1]) + "\n" + levels + "\n.end\n"
    log = run_ngspice(folder, "transistors", deck)
    levels = log_values(log, ("out_dc_v", "vinp_dc_v", "vinn_dc_v", "isrc_pa", "temp_c"))
    check_temperature(levels, temp, "the transistor run")
    require_running(f"the transistor run's source current at {temp:g} C", levels["isrc_pa"])
    figures = measure.post_ac(folder)
    return figures, levels


# Block runs: the bias core and the drawn core, both chains from vcm with the far ends floating

def block_lines(environment, title):
    vdd, vcm = environment["vdd"], environment["vcm"]
    lines = [title, header(environment),
             expand(ROOT / "cells" / "tune_decode.spice"), expand(ROOT / "cells" / "pr_wells.spice"),
             expand(ROOT / "cells" / "bias_core.spice"),
             ".option klu",
             f"vdd vdd 0 dc {vdd}",
             "vsel1 sel1_source 0 dc 0", "vsel0 sel0_source 0 dc 0",
             "rsel1 sel1_source sel1 1k", "rsel0 sel0_source sel0 1k",
             "xbias vdd 0 sel1 sel0 vref_mirror bias_core",
             "* Ibias into the core",
             "vibias vref_mirror vref dc 0",
             flat_block(),
             "* both chains from vcm; the far end floats on its own leakage, and 1 F takes it to AC ground",
             "* (held through 1 MOhm for the large drop: a smaller resistor leaves the fA currents at the",
             "* rounding of its two node voltages)"]
    for chain in CHAINS:
        lines += [f"v{chain}a {chain}a 0 dc {vcm} ac 0",
                  f"c{chain}b {chain}b {chain}b_ac 1",
                  f"v{chain}b_ac {chain}b_ac 0 dc 0",
                  f"r{chain}b {chain}b {chain}b_hold 1e16",
                  f"v{chain}b {chain}b_hold 0 dc {vcm}"]
    return lines


def select(setting_pins, vdd):
    sel1, sel0 = setting_pins
    return [f"alter vsel1 dc = {sel1 * vdd}", f"alter vsel0 dc = {sel0 * vdd}"]


def bias_block(environment, folder, temps):
    """Ibias of the transistors' bias block at each judged temperature; nothing here is fitted."""
    target = "bias.txt"
    lines = block_lines(environment, "turtau model bench: Ibias at the judged temperatures")
    control = [".control", "set num_threads=1", f"echo \"vdd_v = {environment['vdd']}\" > {target}"]
    for temp in temps:
        tag = temperature_tag(temp)
        control += set_temperature(temp)
        for setting, sel1, sel0 in SETTINGS:
            control += select((sel1, sel0), environment["vdd"])
            control += ["op", echo(f"{tag}_{setting}_ibias", "i(vibias)", target)]
        control.append(echo(f"{tag}_temp_c", "@d.xwells_p.dnw0[temp]", target))
    control += [".endc", ".end"]
    run_ngspice(folder, "bias", "\n".join(lines + control) + "\n")
    return read_bias_values(folder / target, temps)


def read_bias_values(path, temps):
    """Ibias (A) by judged temperature and setting from a bias run's file."""
    names = [f"{temperature_tag(temp)}_{setting}_ibias" for temp in temps for setting, _, _ in SETTINGS]
    values = measure.read_values(path, names + [f"{temperature_tag(temp)}_temp_c" for temp in temps])
    result = {}
    for temp in temps:
        tag = temperature_tag(temp)
        check_temperature(values, temp, "the bias run", f"{tag}_temp_c")
        result[temp] = {setting: values[f"{tag}_{setting}_ibias"] for setting, _, _ in SETTINGS}
        require_running(f"the bias run's full-setting Ibias at {temp:g} C", 1e12 * result[temp]["full"])
    return result


def chain_block(environment, folder):
    """Ibias, resistances, transfer admittance and large drop at the fit temperature."""
    vdd, vcm = environment["vdd"], environment["vcm"]
    target = "chain.txt"
    lines = block_lines(environment, "turtau model bench: bias core and pseudo-resistor core, four settings")

    # DC alone is not fine enough for the resistance: a default reltol leaves the node voltages
    # about 0.1 mV off, a few percent of a 5 mV step, so the resistance is taken from AC at 10 mHz
    control = [".control", "set num_threads=1", *set_temperature(FIT_TEMP), f"echo \"vcm_v = {vcm}\" > {target}"]
    for setting, sel1, sel0 in SETTINGS:
        control += [f"* {setting} setting", *select((sel1, sel0), vdd),
                    "op", echo(f"{setting}_ibias", "i(vibias)", target)]
        for chain in CHAINS:
            control.append(echo(f"{setting}_v_{chain}b", f"v({chain}b)", target))
        # the floating ends, read before an AC plot replaces the operating point's
        for chain in CHAINS:
            control += [f"let {chain}b_float = v({chain}b)", f"set {chain}b_float = \"$&{chain}b_float\""]
        # every ac run repeats the operating point, which costs most of this deck's time, so both
        # chains are driven at once: they share only vref, which passes no signal current
        control += [f"alter v{chain}a ac = 1" for chain in CHAINS]
        control.append(f"ac lin 1 {RESISTANCE_FREQUENCY} {RESISTANCE_FREQUENCY}")
        for chain in CHAINS:
            control += [echo(f"{setting}_g_{chain}", f"real(i(v{chain}b_ac))", target)]
        control += [f"alter v{chain}a ac = 0" for chain in CHAINS]
        if setting != "full":
            continue

        # transfer admittance of both chains over the band that sets the corner, for the capacitances
        control += [f"alter v{chain}a ac = 1" for chain in CHAINS]
        control += [f"ac dec {SWEEP_POINTS} {SWEEP_START} {SWEEP_STOP}", "set wr_singlescale", "set wr_vecnames"]
        columns = []
        for chain in CHAINS:
            control += [f"let {chain}_re = real(i(v{chain}b_ac))", f"let {chain}_im = imag(i(v{chain}b_ac))"]
            columns += [f"{chain}_re", f"{chain}_im"]
        control += [f"wrdata transfer.txt {' '.join(columns)}"]
        control += [f"alter v{chain}a ac = 0" for chain in CHAINS]

        # a large drop with the far end held where it floated
        for chain in CHAINS:
            control += [f"alter v{chain}b dc = ${chain}b_float", f"alter r{chain}b = {HOLD}",
                        f"alter v{chain}a dc = {vcm + LARGE_STEP}"]
        control.append("op")
        for chain in CHAINS:
            control += [echo(f"large_{chain}", f"i(v{chain}b)", target),
                        f"alter r{chain}b = 1e16", f"alter v{chain}a dc = {vcm}"]
    control += [echo("temp_c", "@d.xwells_p.dnw0[temp]", target), ".endc", ".end"]
    run_ngspice(folder, "chain", "\n".join(lines + control) + "\n")
    return read_chain_values(folder / target)


def read_chain_values(path):
    """The block run's figures at the fit temperature from its file."""
    names = ["vcm_v", "temp_c", "large_p", "large_n"]
    names += [f"{setting}_{part}" for setting, _, _ in SETTINGS
              for part in ("ibias", "v_pb", "v_nb", "g_p", "g_n")]
    values = measure.read_values(path, names)
    check_temperature(values, FIT_TEMP, "the block run")
    require_running("the block run's full-setting Ibias", 1e12 * values["full_ibias"])
    return values


def fit_chains(values, laws, folder):
    vcm = values["vcm_v"]
    columns = [f"{chain}_{part}" for chain in CHAINS for part in ("re", "im")]
    transfer = measure.read_table(folder / "transfer.txt", ["frequency"] + columns)
    result = {}
    for chain in CHAINS:
        settings = []
        for setting, _, _ in SETTINGS:
            conductance = values[f"{setting}_g_{chain}"]
            if not conductance > 0:
                raise BenchError(f"chain {chain} at the {setting} setting has a conductance of {conductance:.3g} S")
            settings.append((values[f"{setting}_ibias"], vcm, 1.0 / conductance))
        large = (values["full_ibias"], vcm + LARGE_STEP, values[f"full_v_{chain}b"], values[f"large_{chain}"])
        parameters = fit.fit_chain(laws, FIT_TEMP, settings, large)

        model = laws.chain(FIT_TEMP, parameters["ratio"], parameters["slope"])
        parameters["settings"] = [
            {"name": name, "ibias": ibias, "resistance": resistance,
             "resistance_model": model.resistance(vcm, ibias), "v_b": values[f"{name}_v_{chain}b"],
             "v_b_model": model.floating_end(vcm, ibias)}
            for (name, _, _), (ibias, _, resistance) in zip(SETTINGS, settings)]

        measured = transfer[f"{chain}_re"] + 1j * transfer[f"{chain}_im"]
        capacitances, residual = fit.fit_capacitances(model.conductances(vcm, values["full_ibias"]),
                                                      transfer["frequency"], measured)
        parameters["capacitances"] = capacitances
        parameters["capacitance_residual"] = residual
        result[chain] = parameters
    return result


# Block run: the OTA with C1 and C2 at the fit temperature, inputs where the chains float them and
# out at vcm

def ota_block(environment, folder, values):
    vdd, vcm = environment["vdd"], environment["vcm"]
    v_in, v_out = 0.5 * (values["full_v_pb"] + values["full_v_nb"]), vcm
    target = "ota.txt"
    low, high = 1.0, OTA_FREQUENCY
    omega = 2 * math.pi * high
    lines = ["turtau model bench: OTA with C1 and C2, inputs and output held", header(environment),
             expand(ROOT / "cells" / "amp_core.spice"), ".option klu",
             f"vdd vdd 0 dc {vdd}", "iota ib 0 dc 250n",
             "vinp inp 0 dc 0.9 ac 0", "vinn inn 0 dc 0.9 ac 0", f"vvcm vcm 0 dc {vcm} ac 0",
             f"vhp ota_p 0 dc {v_in} ac 0", f"vhn ota_n 0 dc {v_in} ac 0",
             f"vfb fb 0 dc {v_out} ac 0",
             "rout out out_hold 1", f"vout out_hold 0 dc {v_out} ac 0",
             "xamp vdd 0 inp inn vcm out fb ib ota_p ota_n amp_core",
             "* a well diode at zero bias, read for the temperature",
             f"dtemperature 0 temperature {WELL_MODEL} area=1 pj=4", "vtemperature temperature 0 dc 0"]
    control = [".control", "set num_threads=1", *set_temperature(FIT_TEMP), "op",
               f"echo \"omega = {omega}\" > {target}",
               echo("temp_c", "@dtemperature[temp]", target)]
    for label, source, probe in (("c1p", "vinp", "vhp"), ("c1n", "vinn", "vhn"), ("c2p", "vvcm", "vhp"),
                                 ("c2n", "vfb", "vhn")):
        control += [f"alter {source} ac = 1", f"ac lin 1 {high} {high}",
                    echo(label, f"imag(i({probe})) / {omega}", target), f"alter {source} ac = 0"]
    for source, figures in (("vhp", (("gm", "real(i(vout))", "low"), ("node_p", f"-imag(i(vhp)) / {omega}", "high"))),
                            ("vhn", (("gm_n", "-real(i(vout))", "low"), ("node_n", f"-imag(i(vhn)) / {omega}", "high"))),
                            ("vout", (("go", "-real(i(vout))", "low"), ("c_out", f"-imag(i(vout)) / {omega}", "high")))):
        control.append(f"alter {source} ac = 1")
        for name, expression, frequency in figures:
            frequency = low if frequency == "low" else high
            control += [f"ac lin 1 {frequency} {frequency}", echo(name, expression, target)]
        control.append(f"alter {source} ac = 0")
    # output current limits with out held, swing limits with out free
    for label, step in (("source", LARGE_STEP / 2), ("sink", -LARGE_STEP / 2)):
        control += [f"alter vhp dc = {v_in + step}", "op", echo(f"i_{label}", "i(vout)", target)]
    control.append("alter rout = 1e16")
    for label, step in (("high", LARGE_STEP / 2), ("low", -LARGE_STEP / 2)):
        control += [f"alter vhp dc = {v_in + step}", "op", echo(f"v_{label}", "v(out)", target)]
    control += [".endc", ".end"]
    run_ngspice(folder, "ota", "\n".join(lines + control) + "\n")
    values = measure.read_values(folder / target, ["temp_c", "c1p", "c1n", "c2p", "c2n", "node_p", "node_n", "gm", "gm_n",
                                                   "go", "c_out", "i_source", "i_sink", "v_high", "v_low"])
    check_temperature(values, FIT_TEMP, "the OTA block run")
    ota = {name: values[name] for name in ("c1p", "c1n", "c2p", "c2n", "gm", "go", "c_out", "v_high", "v_low")}
    ota["cin_p"] = values["node_p"] - values["c1p"] - values["c2p"]
    ota["cin_n"] = values["node_n"] - values["c1n"] - values["c2n"]
    ota["imax"] = min(abs(values["i_source"]), abs(values["i_sink"]))
    ota["vrest"] = v_out
    for name in ("c1p", "c1n", "c2p", "c2n", "gm", "go", "imax"):
        if not ota[name] > 0:
            raise BenchError(f"the OTA block run gives {name} = {ota[name]:.4g}")
    if not ota["v_low"] < v_out < ota["v_high"]:
        raise BenchError(f"the OTA's output limits {ota['v_low']:.3f} and {ota['v_high']:.3f} V do not hold "
                         f"its operating point {v_out:.3f} V")
    return ota


# The model

def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in OSDI:
        result = subprocess.run(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o", str(folder / f"{name}.osdi")],
                                capture_output=True, text=True)
        if result.returncode != 0 or not (folder / f"{name}.osdi").is_file():
            raise BenchError(f"openvaf {name}.va failed: {result.stdout}{result.stderr}")


def section_cards(laws, chains, sections):
    """Cards of every section: the fitted channel, the kit's junction laws and the drawn geometry. A
    boundary well is shared by two sections, so each takes half of it."""
    geometry, wells = laws.geometry, laws.geometry["wells"]
    if len(wells) != sections + 1:
        raise BenchError(f"{len(wells)} chain wells for {sections} sections")
    common = {"group_units": geometry["units"],
              "inner_area_um2": geometry["inner_area_um2"], "inner_perimeter_um": geometry["inner_perimeter_um"],
              "end_area_um2": geometry["end_area_um2"], "end_perimeter_um": geometry["end_perimeter_um"],
              "jss_a_per_um2": laws.pfet["jss_a_per_um2"], "jsws_a_per_um": laws.pfet["jsws_a_per_um"],
              "njs": laws.pfet["njs"], "xtis": laws.pfet["xtis"], "tnom_c": laws.pfet["tnom_c"],
              "js_well_a_per_um2": laws.well["js_a_per_um2"], "jsw_well_a_per_um": laws.well["jsw_a_per_um"],
              "n_well": laws.well["n"], "ns_well": laws.well["ns"], "eg_well_ev": laws.well["eg_ev"],
              "xti_well": laws.well["xti"], "tref_well_c": laws.well["tref_c"],
              "ref_well_area_um2": geometry["ref_well_area_um2"],
              "ref_well_perimeter_um": geometry["ref_well_perimeter_um"],
              "ref_drain_area_um2": geometry["ref_drain_area_um2"],
              "ref_drain_perimeter_um": geometry["ref_drain_perimeter_um"]}
    cards = {}
    for chain in CHAINS:
        parameters = chains[chain]
        capacitances = parameters["capacitances"]
        for number in range(sections):
            share_a = 1.0 if number == 0 else 0.5
            share_b = 1.0 if number == sections - 1 else 0.5
            cards[f"{chain}{number + 1}"] = {
                "ratio": parameters["ratio"], "slope": parameters["slope"], **common,
                "well_a_area_um2": share_a * wells[number][0], "well_a_perimeter_um": share_a * wells[number][1],
                "well_b_area_um2": share_b * wells[number + 1][0],
                "well_b_perimeter_um": share_b * wells[number + 1][1],
                "c_a": 0.5 * capacitances["c_node"], "c_b": 0.5 * capacitances["c_node"],
                "c_m": capacitances["c_node"],
                "c_am": capacitances["c_junction"], "c_bm": capacitances["c_junction"]}
    return cards


def params_text(cards, ota):
    lines = ["* model parameters: channel and capacitances fitted at 27 C, junctions from the kit's cards"]
    for name, card in cards.items():
        text = " ".join(f"{key}={value:.6g}" for key, value in card.items())
        lines.append(f".model section_{name} pr_section {text}")
    amp = {name: ota[name] for name in ("gm", "go", "imax", "vrest")}
    amp["vlow"], amp["vhigh"] = ota["v_low"], ota["v_high"]
    lines.append(".model ota_fit ota_model " + " ".join(f"{name}={value:.6g}" for name, value in amp.items()))
    lines.append(".param " + " ".join(f"{name}={max(ota[name], 0.0):.6g}"
                                       for name in ("c1p", "c1n", "c2p", "c2n", "cin_p", "cin_n", "c_out")))
    return "\n".join(lines) + "\n"


def model_netlist(sections):
    """The whole IP's model with a ladder of `sections` sections for each chain, one card each."""
    if sections < 1:
        raise BenchError(f"a ladder of {sections} sections")
    lines = [f"* turtau behavioural amplifier, typed out by model/bench.py for {sections} segments a chain:",
             "* the two pseudo-resistor ladders, C1 and C2, and the OTA as a transconductor. The cards",
             f"* section_p1 .. section_n{sections} and ota_fit and the capacitances are in params.spice beside it.",
             ".subckt turtau_model vss inp inn vcm out bias",
             "",
             "* chain p from vcm to the + input, chain n from out to the - input"]
    for chain, start, end in (("p", "vcm", "ota_p"), ("n", "out", "ota_n")):
        nodes = [start] + [f"{chain}_n{index}" for index in range(1, sections)] + [end]
        for index in range(sections):
            name = f"{chain}{index + 1}"
            lines.append(f"Nsection_{name} {nodes[index]} {nodes[index + 1]} bias vss section_{name}")
    lines += ["",
              "* C1 from the electrodes, C2 to vcm and to out",
              "C1p ota_p inp {c1p}", "C1n ota_n inn {c1n}", "C2p ota_p vcm {c2p}", "C2n ota_n out {c2n}",
              "",
              "* OTA input and output nodes, wiring included",
              "Cin_p ota_p vss {cin_p}", "Cin_n ota_n vss {cin_n}", "Cout out vss {c_out}",
              "Namp ota_p ota_n out vss ota_fit",
              ".ends turtau_model"]
    return "\n".join(lines) + "\n"


def model_fixture(vcm, bias_source):
    """The transistor benches' fixture around the model; bias_source is the line that sets Ibias in pA."""
    return "\n".join([
        "* skin electrodes, 51 kOhm || 47 nF each, vcm through its source resistance, 5 pF load",
        "rep sp ep 51k", "cep sp ep 47n", "ren sn en 51k", "cen sn en 47n",
        f"vvcm vcm_source 0 dc {vcm}", "rvcm vcm_source vcm 10k",
        bias_source,
        "xdut 0 ep en vcm out bias turtau_model",
        "cload out 0 5p",
        "* a diode at zero bias, read for the temperature",
        ".model temperature_probe d", "dtemperature 0 temperature temperature_probe",
        "vtemperature temperature 0 dc 0"])


def model_deck_head(title, folder, temp):
    return "\n".join([title, ".control"] + [f"pre_osdi {folder / name}.osdi" for name in OSDI] +
                     [".endc", "* the ladder's junctions and thermal voltage follow the simulator's temperature",
                      f".temp {temp:g}", f".include \"{folder / 'params.spice'}\"",
                      f".include \"{folder / 'turtau_model.spice'}\"",
                      "* gmin 1e-18 S, as in the transistor benches", ".option gmin=1e-18"])


def model_response(folder, name, vcm, ibias, temp):
    """The model's corners at the four settings at temp, each with its Ibias (A)."""
    lines = [model_deck_head(f"turtau model bench: model response at the four settings, {temp:g} C", folder, temp),
             "vsigp sp 0 dc 0.9 ac 0.5", "vsign sn 0 dc 0.9 ac 0.5 180",
             model_fixture(vcm, f"vbias bias 0 dc {1e12 * ibias['full']}"),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for setting, _, _ in SETTINGS:
        lines += [f"alter vbias dc = {1e12 * ibias[setting]}", "ac dec 20 0.01 100k",
                  "let gain = mag(v(out))", f"wrdata {name}_{setting}.txt gain"]
    lines += read_temperature("dtemperature")
    lines += [".endc", ".end"]
    log = run_ngspice(folder, name, "\n".join(lines) + "\n")
    check_temperature(log_values(log, ("temp_c",)), temp, "the model run")
    corners = {}
    for setting, _, _ in SETTINGS:
        curve = measure.read_table(folder / f"{name}_{setting}.txt", ("frequency", "gain"))
        corners[setting] = measure.lower_corner(curve["frequency"], curve["gain"])
    full = measure.read_table(folder / f"{name}_full.txt", ("frequency", "gain"))
    return corners, measure.gain_db(full["frequency"], full["gain"]), \
        measure.upper_corner(full["frequency"], full["gain"])


def environment_of(os_environ):
    try:
        environment = {"header": os_environ["SIGNOFF_HEADER"], "netlist": os_environ["SIGNOFF_NETLIST"],
                       "dir": Path(os_environ["SIGNOFF_DIR"]), "vdd": float(os_environ["SIGNOFF_VDD"]),
                       "temp": float(os_environ["SIGNOFF_TEMP"])}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; the model bench runs under signoff") from None
    except ValueError as error:
        raise BenchError(f"unreadable corner setting: {error}") from None
    environment["vcm"] = round(0.58 * environment["vdd"], 6)
    return environment


def group_junction(laws, temp):
    """A group's junctions as one zero-bias saturation current, weighted as the small signal sees them."""
    return sum(fraction ** 2 * saturation for fraction, saturation in laws.junctions(temp))


def run(environment):
    folder = environment["dir"]
    temps = judged_temperatures(environment["temp"])
    laws = kit_laws(environment)
    sections = model_sections(environment, laws)

    # fit at 27 C
    values = chain_block(environment, folder / "chain")
    chains = fit_chains(values, laws, folder / "chain")
    ota = ota_block(environment, folder / "ota", values)
    fitted_ibias = {setting: values[f"{setting}_ibias"] for setting, _, _ in SETTINGS}

    # judged temperatures: the transistors, and Ibias from their bias block
    judged_ibias = bias_block(environment, folder / "bias", temps)
    transistors = {}
    for temp in temps:
        transistors[temp] = transistor_response(environment, folder / f"transistors_{temperature_tag(temp)}", temp)

    model_folder = folder / "model"
    compile_model(model_folder)
    cards = section_cards(laws, chains, sections)
    (model_folder / "params.spice").write_text(params_text(cards, ota))
    (model_folder / "turtau_model.spice").write_text(model_netlist(sections))
    (model_folder / "fit.json").write_text(json.dumps(
        {"fit_temp": FIT_TEMP, "sections": sections, "vdd": environment["vdd"], "vcm": environment["vcm"],
         "ibias": {str(FIT_TEMP): fitted_ibias, **{str(temp): judged_ibias[temp] for temp in temps}},
         "chains": chains, "ota": ota,
         "transistors": {str(temp): {"figures": figures, "levels": levels}
                         for temp, (figures, levels) in transistors.items()}}, indent=1))

    figures = {"model_sections": sections}
    corners, gain, upper = model_response(model_folder, "model_fit", environment["vcm"], fitted_ibias, FIT_TEMP)
    figures["fc_model_full_hz"] = corners["full"]
    figures["gain_model_db"] = gain
    figures["fh_model_hz"] = upper
    errors = []
    for temp in temps:
        tag = temperature_tag(temp)
        measured, _ = transistors[temp]
        corners, _, _ = model_response(model_folder, f"model_{tag}", environment["vcm"], judged_ibias[temp], temp)
        for setting, _, _ in SETTINGS:
            error = 100 * (corners[setting] / measured[f"fc_{setting}_hz"] - 1)
            figures[f"fc_transistor_{tag}_{setting}_hz"] = measured[f"fc_{setting}_hz"]
            figures[f"fc_model_{tag}_{setting}_hz"] = corners[setting]
            figures[f"fc_error_{tag}_{setting}_pct"] = error
            errors.append(abs(error))
    figures["fc_error_pct"] = max(errors)

    for setting, _, _ in SETTINGS:
        figures[f"ibias_{setting}_pa"] = 1e12 * fitted_ibias[setting]
    for temp in temps:
        for setting, _, _ in SETTINGS:
            figures[f"ibias_{temperature_tag(temp)}_{setting}_pa"] = 1e12 * judged_ibias[temp][setting]
    for chain in CHAINS:
        figures[f"ratio_{chain}"] = chains[chain]["ratio"]
        figures[f"slope_{chain}"] = chains[chain]["slope"]
        figures[f"fit_residual_{chain}"] = chains[chain]["residual"]
        figures[f"resistance_{chain}_full_gohm"] = 1e-9 * chains[chain]["settings"][0]["resistance"]
        figures[f"c_node_{chain}_ff"] = 1e15 * chains[chain]["capacitances"]["c_node"]
        figures[f"c_junction_{chain}_ff"] = 1e15 * chains[chain]["capacitances"]["c_junction"]
    for temp in (FIT_TEMP, *temps):
        tag = temperature_tag(temp)
        figures[f"junction_{tag}_fa"] = 1e15 * group_junction(laws, temp)
        figures[f"well_leak_{tag}_fa"] = 1e15 * laws.leak(temp)[2]
        figures[f"ref_leak_{tag}_fa"] = 1e15 * laws.reference_leak(temp)
    figures["c2n_ff"] = 1e15 * ota["c2n"]
    return figures


def main():
    try:
        figures = run(environment_of(os.environ))
    except (BenchError, fit.FitError, measure.MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model bench: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
