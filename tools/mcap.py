#!/usr/bin/env python3
"""Wiring capacitance of each chain's middle nodes in an extracted pr_core netlist, by what it couples to."""

import argparse
import re
import sys
from pathlib import Path

CHAINS = ("p", "n")
FIXED = ("vss", "vdd", "vref")
GROUPS = ("own_g", "fixed", "m_same", "m_other", "g_other", "rest")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def capacitors(text, subckt="pr_core"):
    """(node, node, farads) for every capacitor of the subcircuit, or of the whole file if it has none."""
    lines = logical_lines(text)
    heads = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", subckt.lower()]]
    if heads:
        start = heads[0] + 1
        end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
        lines = lines[start:end]
    caps = []
    for line in lines:
        if line[0] in "cC":
            fields = line.split()
            if len(fields) < 4:
                raise NetlistError(f"short capacitor line: {line}")
            caps.append((fields[1], fields[2], value(fields[3])))
    if not caps:
        raise NetlistError("no capacitors found")
    return caps


def middle_nodes(segments):
    return [f"{chain}m{k}" for chain in CHAINS for k in range(1, segments + 1)]


def group_of(node, other):
    chain, segment = node[0], node[2:]
    if other == f"{chain}g{segment}":
        return "own_g"
    if other in FIXED:
        return "fixed"
    if re.fullmatch(r"[pn]m\d+", other):
        return "m_same" if other[0] == chain else "m_other"
    if re.fullmatch(r"[pn]g\d+", other):
        return "g_other"
    return "rest"


def split(caps, nodes):
    """For every node its total capacitance and its share in each group, in farads."""
    table = {node: dict.fromkeys(GROUPS, 0.0) for node in nodes}
    for a, b, farads in caps:
        if a == b:
            continue
        for node, other in ((a, b), (b, a)):
            if node in table:
                table[node][group_of(node, other)] += farads
    for row in table.values():
        row["total"] = sum(row[group] for group in GROUPS)
    return table


def segment_count(caps):
    found = [int(node[2:]) for a, b, _ in caps for node in (a, b) if re.fullmatch(r"[pn]m\d+", node)]
    if not found:
        raise NetlistError("no middle node pm1 or nm1 in the netlist")
    return max(found)


def markdown(table):
    head = ["node", "total"] + list(GROUPS)
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for node, row in table.items():
        lines.append("| " + " | ".join([node] + [f"{1e15 * row[key]:.2f}" for key in head[1:]]) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--subckt", default="pr_core")
    parser.add_argument("--segments", type=int, help="default: the highest pmK or nmK in the netlist")
    args = parser.parse_args()
    try:
        caps = capacitors(args.netlist.read_text(), args.subckt)
        segments = args.segments or segment_count(caps)
    except (OSError, NetlistError) as error:
        print(f"mcap: {error}", file=sys.stderr)
        return 1
    print(f"# {args.netlist}, capacitance in fF")
    print(markdown(split(caps, middle_nodes(segments))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
