import subprocess
import sys
from pathlib import Path

import pytest

import mcap

CASES = Path(__file__).parent / "cases"
TOOL = Path(__file__).resolve().parents[1] / "tools" / "mcap.py"


@pytest.mark.parametrize("text, farads", [("4.5f", 4.5e-15), ("10a", 1e-17), ("0.001p", 1e-15),
                                          ("3e-15", 3e-15), ("2.2fF", 2.2e-15), ("1meg", 1e6)])
def test_value_units(text, farads):
    assert mcap.value(text) == pytest.approx(farads)


def test_value_refuses_garbage():
    with pytest.raises(mcap.NetlistError):
        mcap.value("vdd")


def test_split_of_tiny_netlist():
    caps = mcap.capacitors((CASES / "mcap_tiny.spice").read_text())
    assert mcap.segment_count(caps) == 2
    table = mcap.split(caps, mcap.middle_nodes(2))
    pm1 = {key: 1e15 * farads for key, farads in table["pm1"].items()}
    assert pm1["own_g"] == pytest.approx(4.5)
    assert pm1["fixed"] == pytest.approx(0.51)
    assert pm1["m_same"] == pytest.approx(0.1)
    assert pm1["m_other"] == pytest.approx(0.05)
    assert pm1["g_other"] == pytest.approx(0.04)
    assert pm1["rest"] == pytest.approx(0.07)
    assert pm1["total"] == pytest.approx(5.27)
    pm2 = {key: 1e15 * farads for key, farads in table["pm2"].items()}
    assert pm2["own_g"] == pytest.approx(3.0)
    assert pm2["m_same"] == pytest.approx(0.1)
    assert pm2["rest"] == pytest.approx(1.0)
    assert table["nm1"]["total"] == 0
    assert table["nm2"]["m_other"] == pytest.approx(0.05e-15)


def test_netlist_without_capacitors_fails(tmp_path):
    netlist = tmp_path / "bare.spice"
    netlist.write_text(".subckt pr_core a b\nX1 a b c d nfet\n.ends\n")
    with pytest.raises(mcap.NetlistError):
        mcap.capacitors(netlist.read_text())


def test_command_prints_table():
    result = subprocess.run([sys.executable, str(TOOL), str(CASES / "mcap_tiny.spice")],
                            capture_output=True, text=True, check=True)
    assert "| pm1 | 5.27 | 4.50 | 0.51 | 0.10 | 0.05 | 0.04 | 0.07 |" in result.stdout
    assert "| nm2 |" in result.stdout


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode == 1
