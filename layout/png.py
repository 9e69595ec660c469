#------------------------------------------------------------------------------
# png.py   Picture of the drawn core blocks
#------------------------------------------------------------------------------
# Generates doc/core_layout.png from build/gds (run `make layout-png`).

import argparse
import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ["rl_cell", "rl_bias", "rl_gterm", "rl_dterm", "rl_dcblock"]
GAP = 25.0
ZOOM = 2.5

# Layer, colour and opacity, drawn bottom up. Cuts are left out.
LAYERS = [
    ((1, 0), "#3cb043", 0.5),    # Activ
    ((5, 0), "#d62728", 0.7),    # GatPoly
    ((8, 0), "#1f5fbf", 0.5),    # Metal1
    ((10, 0), "#9467bd", 0.5),   # Metal2
    ((30, 0), "#17becf", 0.5),   # Metal3
    ((50, 0), "#8c564b", 0.5),   # Metal4
    ((67, 0), "#ff9f1c", 0.45),  # Metal5
    ((36, 0), "#e377c2", 0.5),   # MIM
    ((126, 0), "#bcbd22", 0.35), # TopMetal1
]


def top_cell(path, name):
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.top_level()}
    if name not in cells:
        raise RuntimeError(f"{path}: no top cell {name}")
    return cells[name]


def draw(axes, cell, shift, scale=1.0):
    for (layer, datatype), colour, alpha in LAYERS:
        shapes = [polygon.points * scale + shift
                  for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=alpha))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/png.py",
                                     description="Draw the core blocks side by side.")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "core_layout.png"))
    args = parser.parse_args(argv)

    cells = []
    for name in BLOCKS:
        path = pathlib.Path(args.gds) / f"{name}.gds"
        if not path.is_file():
            print(f"error: {path} is missing; run `make layout` first", file=sys.stderr)
            return 1
        cells.append(top_cell(path, name))

    figure, axes = plt.subplots(figsize=(13, 4.2), dpi=150)
    x = 0.0
    for cell in cells:
        (x0, y0), (x1, y1) = cell.bounding_box()
        draw(axes, cell, (x - x0, -y0))
        axes.text(x + (x1 - x0) / 2, -12, f"{cell.name}\n{x1 - x0:.0f} x {y1 - y0:.0f} um",
                  ha="center", va="top", fontsize=8)
        last = x
        x += x1 - x0 + GAP

    # Gain cell again, larger, in the free space over the last block
    (x0, y0), (x1, y1) = cells[0].bounding_box()
    (_, _), (_, top) = cells[-1].bounding_box()
    left = last + (x - GAP - last - (x1 - x0) * ZOOM) / 2
    bottom = top - cells[-1].bounding_box()[0][1] + 25
    draw(axes, cells[0], (left - x0 * ZOOM, bottom - y0 * ZOOM), ZOOM)
    axes.text(left - 8, bottom + (y1 - y0) * ZOOM / 2, f"rl_cell,\n{ZOOM:g} x", ha="right",
              va="center", fontsize=8)

    axes.set_xlim(-GAP / 2, x - GAP / 2)
    axes.set_ylim(-45, 240)
    axes.set_aspect("equal")
    axes.axis("off")
    axes.set_title("Drawn core layout, build/gds from `make layout`", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)
    print(pathlib.Path(args.out).relative_to(ROOT) if pathlib.Path(args.out).resolve()
          .is_relative_to(ROOT) else args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
