import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

TEMPERATURES = (0, 27, 50, 70)
REVERSE = 0.5
# The laws meet the kit within 0.2% from 27 to 70 C. At 0 C the pfet's body current
# holds about 8 aA besides its junctions whatever their size, so there the pfet is held to 10 aA.
TOLERANCE = 0.02
COLD_PFET_SLACK = 10e-18

PFET = {"w": 0.42, "ad": 1.218, "pd": 6.22, "as": 0.0441, "ps": 0.63}
WELL = {"area": 184.0, "pj": 62.0}


def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "sky130A" / "libs.tech"


def kit_currents(tmp_path):
    """Reverse currents of a pfet's source and drain to its well and of a well diode, by temperature."""
    libs = kit()
    combined = libs / "combined"
    includes = [combined / "continuous" / f"{name}.spice" for name in
                ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet")]
    includes += [combined / "corners" / "tt.spice",
                 libs / "ngspice" / "parasitics" / "sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice"]
    lines = ["junction law against the kit",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include \"{path}\"" for path in includes]
    lines += [".param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=1"
              " sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=1",
              "* gmin far under the aA currents at 0 C",
              ".option gmin=1e-22",
              f"vbody body 0 dc {REVERSE}",
              "* drain, gate and source at 0, so no channel current flows",
              f"xunit 0 0 0 body sky130_fd_pr__pfet_01v8 w={PFET['w']} l=1.5 ad={PFET['ad']} as={PFET['as']}"
              f" pd={PFET['pd']} ps={PFET['ps']}",
              f"vwell well 0 dc {REVERSE}",
              f"dwell 0 well sky130_fd_pr__model__parasitic__diode_ps2nw area={WELL['area']} pj={WELL['pj']}",
              ".control", "set num_threads=1"]
    for temp in TEMPERATURES:
        lines += [f"option temp={temp}", "op", "let pfet = -i(vbody)", "let nwell = -i(vwell)",
                  "let probe = @dwell[temp]",
                  f"echo \"at {temp}: $&probe $&pfet $&nwell\""]
    lines += [".endc", ".end"]
    deck = tmp_path / "junction.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    currents = {}
    for temp, probe, pfet, well in re.findall(r"^at (\d+): (\S+) (\S+) (\S+)$", result.stdout, re.MULTILINE):
        assert float(probe) == pytest.approx(float(temp))
        currents[int(temp)] = (float(pfet), float(well))
    assert sorted(currents) == list(TEMPERATURES), result.stdout
    return currents


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return kit_currents(tmp_path_factory.mktemp("junction"))


def law_currents(temp):
    libs = kit()
    well = fit.well_card(libs / "ngspice" / "parasitics" / "sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice")
    pfet = fit.pfet_card(libs / "combined" / "continuous" / "models_fet.spice")
    junctions = fit.pfet_saturation(pfet, temp, PFET["ad"], PFET["pd"] - PFET["w"]) + \
        fit.pfet_saturation(pfet, temp, PFET["as"], PFET["ps"] - PFET["w"])
    return junctions, fit.well_current(well, temp, WELL["area"], WELL["pj"], REVERSE)


@pytest.mark.parametrize("temp", TEMPERATURES[1:])
def test_pfet_junction_law_follows_the_kit(measured, temp):
    assert law_currents(temp)[0] == pytest.approx(measured[temp][0], rel=TOLERANCE, abs=0)


def test_pfet_junction_law_at_0c(measured):
    assert law_currents(0)[0] == pytest.approx(measured[0][0], rel=0, abs=COLD_PFET_SLACK)


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_well_law_follows_the_kit(measured, temp):
    assert law_currents(temp)[1] == pytest.approx(measured[temp][1], rel=TOLERANCE, abs=0)


def test_the_laws_miss_a_doubled_junction(measured):
    for temp in TEMPERATURES[1:]:
        assert 2 * law_currents(temp)[0] != pytest.approx(measured[temp][0], rel=TOLERANCE, abs=0)
    for temp in TEMPERATURES:
        assert 2 * law_currents(temp)[1] != pytest.approx(measured[temp][1], rel=TOLERANCE, abs=0)
    assert 2 * law_currents(0)[0] != pytest.approx(measured[0][0], rel=0, abs=COLD_PFET_SLACK)
