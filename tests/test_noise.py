import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FOUR_KT_27C = 4 * measure.BOLTZMANN * 300.15


def excite(y, v_a, v_b):
    """Currents into a two-port of admittance matrix y for the port voltages v_a and v_b."""
    return v_a, v_b, y[0][0] * v_a + y[0][1] * v_b, y[1][0] * v_a + y[1][1] * v_b


# Two-port admittance

def test_admittance_from_two_excitations():
    y = [[2.0 + 0.1j, -1.5], [-1.4, 3.0 - 0.2j]]
    first = excite(y, np.array([95.0]), np.array([0.96]))
    second = excite(y, np.array([-2e8]), np.array([3e6]))
    assert measure.short_circuit_admittance(first, second)[0] == pytest.approx(3.0 - 0.2j)


@pytest.mark.parametrize("order", [0, 1])
def test_admittance_picks_the_quiet_end_in_either_order(order):
    y = [[2.0, -1.5], [-1.4, 3.0]]
    quiet = excite(y, np.array([1e-6]), np.array([1.0]))
    loud = excite(y, np.array([1.0]), np.array([0.5]))
    first, second = (loud, quiet) if order == 0 else (quiet, loud)
    result = measure.short_circuit_admittance(first, second)[0]
    # a quiet second excitation gives i_b / v_b; a loud one is solved with the first
    assert result == pytest.approx(3.0, rel=1e-5)


def test_dependent_excitations_fail():
    y = [[2.0, -1.5], [-1.4, 3.0]]
    first = excite(y, np.array([1.0]), np.array([0.5]))
    second = excite(y, np.array([2.0]), np.array([1.0]))
    with pytest.raises(MeasureError, match="not independent"):
        measure.short_circuit_admittance(first, second)


def test_thermal_noise_of_a_resistor_into_a_transimpedance():
    density = measure.thermal_noise_density(1 / 500e9, np.array([2e11]), np.array([95.0]), 27.0)
    assert density[0] == pytest.approx(FOUR_KT_27C / 500e9 * (2e11 / 95.0) ** 2, rel=1e-9)


def test_thermal_noise_of_a_negative_conductance_fails():
    with pytest.raises(MeasureError, match="not positive"):
        measure.thermal_noise_density(-1e-12, np.array([1.0]), np.array([1.0]), 27.0)


def test_noise_post_without_its_ac_runs_fails(tmp_path):
    freq = np.logspace(-0.3, 3.3, 73)
    (tmp_path / "noise.txt").write_text("frequency inoise_spectrum\n"
                                        + "\n".join(f"{f:.6e} 1e-7" for f in freq) + "\n")
    with pytest.raises(MeasureError, match="missing"):
        measure.post_noise(tmp_path, temp_c=27.0)


def test_noise_post_needs_a_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        measure.post_noise(tmp_path)


# One chain at zero bias, through ngspice and the kit

def test_chain_at_zero_bias_gives_4kt_over_r(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must name the kit's folder"
    deck = (CASES / "chain_noise.sp").read_text().replace("@PDK_ROOT@", pdk_root).replace("@ROOT@", str(ROOT))
    (tmp_path / "chain_noise.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    subprocess.run([ngspice, "-b", "chain_noise.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=300)

    kit = measure.read_table(tmp_path / "chain_noise.txt", ("frequency", "onoise_spectrum"))
    names = ("x", "va", "vb", "ia", "ib")
    ac = measure.read_table(tmp_path / "chain_ac.txt", ["frequency"] + [f"{n}_{p}" for n in names for p in ("re", "im")])
    resistance = measure.read_values(tmp_path / "chain_dc.txt", ("r_dc",))["r_dc"]
    transfer, v_a, v_b, i_a, i_b = (ac[f"{n}_re"] + 1j * ac[f"{n}_im"] for n in names)

    y_bb = measure.short_circuit_admittance((v_a, v_b, i_a, i_b), (v_a, v_b, i_a, i_b))
    added = measure.thermal_noise_density(float(np.real(y_bb[0])), transfer, np.ones_like(transfer), 27.0)
    kit_current = kit["onoise_spectrum"][0] ** 2 / abs(transfer[0]) ** 2
    total_current = kit_current + added[0] / abs(transfer[0]) ** 2

    assert 300e9 < resistance < 700e9
    # the kit alone gives a small part of the thermal noise, the corrected chain gives all of it
    assert kit_current < 0.2 * FOUR_KT_27C / resistance
    assert total_current == pytest.approx(FOUR_KT_27C / resistance, rel=0.10)
    assert math.isfinite(total_current)
