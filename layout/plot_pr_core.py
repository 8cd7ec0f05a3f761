#!/usr/bin/env python3
"""Plots the drawn pr_core to doc/plots/pr_core.png."""
import argparse
import os

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PatchCollection
from matplotlib.patches import Rectangle

import pr_core

# drawn bottom to top
STYLE = [
    ("dnwell", "#c9b8e8", 0.5),
    ("nwell", "#9fd39f", 0.5),
    ("diff", "#3a9a3a", 0.9),
    ("tap", "#d08a2e", 0.9),
    ("poly", "#d23c3c", 0.7),
    ("li", "#6a5acd", 0.35),
    ("met1", "#3d7fd6", 0.35),
    ("met2", "#e0b000", 0.35),
    ("met3", "#20b2aa", 0.30),
]


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(root, "doc", "plots", "pr_core.png"))
    args = parser.parse_args()

    drawing = pr_core.draw()
    figure, axes = plt.subplots(figsize=(12, 4.2))
    for layer, colour, alpha in STYLE:
        boxes = [Rectangle((x0, y0), x1 - x0, y1 - y0) for name, x0, y0, x1, y1 in drawing.shapes if name == layer]
        axes.add_collection(PatchCollection(boxes, facecolor=colour, edgecolor="none", alpha=alpha, label=layer))
    for net, layer, x, y in drawing.labels:
        axes.annotate(net, (x, y), fontsize=5, ha="center", va="center")

    xs = [v for shape in drawing.shapes for v in (shape[1], shape[3])]
    ys = [v for shape in drawing.shapes for v in (shape[2], shape[4])]
    axes.set_xlim(min(xs) - 0.5, max(xs) + 0.5)
    axes.set_ylim(min(ys) - 0.5, max(ys) + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("pr_core: chains p and n in mirrored columns, P_REF at the centre, each chain's followers in deep n-well beside it")
    handles = [Rectangle((0, 0), 1, 1, facecolor=c, alpha=a) for _, c, a in STYLE]
    axes.legend(handles, [s[0] for s in STYLE], loc="upper right", fontsize=6, ncol=3)
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    figure.tight_layout()
    figure.savefig(args.out, dpi=150)


if __name__ == "__main__":
    main()
