"""The bias probe that every deck includes looks at every follower of the core as drawn."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def core_ports():
    text = (ROOT / "cells" / "pr_core.spice").read_text()
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt pr_core "))
    return header.split()[2:]


def core_nodes():
    text = (ROOT / "cells" / "pr_core.spice").read_text()
    return set(re.findall(r"\b([pn]x\d+)\b", text))


def probe_foreach(name):
    """Nodes of the foreach loop that sets the named figure."""
    lines = (ROOT / "benches" / "bias_probe.inc").read_text().splitlines()
    start = lines.index(f"let {name} = 10")
    loop = lines[start + 1]
    assert loop.startswith("foreach node "), loop
    return loop.split()[2:]


def test_probe_names_every_g_port():
    g_ports = [port for port in core_ports() if re.fullmatch(r"[pn]g\d+", port)]
    assert len(g_ports) >= 2
    probed = probe_foreach("g_min_v")
    assert sorted(probed) == sorted(f"xdut.xpr.{port}" for port in g_ports)


def test_probe_names_every_follower_drain():
    nodes = core_nodes()
    assert nodes, "no ND1 drain nodes in cells/pr_core.spice"
    probed = probe_foreach("nd1_vds_min_v")
    assert sorted(probed) == sorted(f"xdut.xpr.xcore.{node}" for node in nodes)


def test_probe_counts_match_segments():
    g_ports = [port for port in core_ports() if re.fullmatch(r"[pn]g\d+", port)]
    m_ports = [port for port in core_ports() if re.fullmatch(r"[pn]m\d+", port)]
    assert len(g_ports) == len(m_ports)
