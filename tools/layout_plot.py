#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_plot.py  generates the leaf layout plots in doc/plots
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Patch, Polygon

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
PLOTS = ROOT / "doc" / "plots"

#   name         layer       colour     alpha
LAYERS = [
    ("NWell",     (31, 0),   "#f2d98c", 0.35),
    ("Activ",     (1, 0),    "#3cb043", 0.45),
    ("GatPoly",   (5, 0),    "#d62728", 0.70),
    ("PolyRes",   (128, 0),  "#8c564b", 0.70),
    ("Cont",      (6, 0),    "#000000", 0.80),
    ("Metal1",    (8, 0),    "#1f77b4", 0.35),
    ("Metal5",    (67, 0),   "#9467bd", 0.25),
    ("MIM",       (36, 0),   "#e377c2", 0.45),
    ("TopMetal1", (126, 0),  "#ff7f0e", 0.35),
    ("TopMetal2", (134, 0),  "#7f7f7f", 0.45),
    ("IND",       (27, 0),   "#17becf", 0.08),
]
SPIRALS = ["dsa_ind_line", "dsa_ind_line2", "dsa_ind_trim", "dsa_ind_port", "dsa_ind_arm"]
LEAVES = ["dsa_pi4", "dsa_pi8", "dsa_spdt16", "dsa_thru16", "dsa_pad16"]
LARGE = ["dsa_att4", "dsa_att8", "dsa_att16"]
# the large cells at the scale of their spirals, without cuts and implants
COARSE = [row for row in LAYERS if row[0] not in ("Cont", "GatPoly", "NWell")]
PIN_DATATYPE = 2


def top_cell(name):
    return gdstk.read_gds(GDS / f"{name}.gds").top_level()[0]


def draw(axis, name, offset, layers=LAYERS):
    cell = top_cell(name)
    for _, (layer, datatype), colour, alpha in layers:
        for polygon in cell.get_polygons(layer=layer, datatype=datatype):
            points = polygon.points + offset
            axis.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor=colour,
                                   alpha=alpha, linewidth=0.3))
    for label in cell.labels:
        if label.texttype == PIN_DATATYPE:
            x, y = label.origin
            axis.text(x + offset[0], y + offset[1], label.text, fontsize=7, weight="bold",
                      ha="center", va="center", color="black")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axis.text(offset[0] + (x0 + x1) / 2, offset[1] + y1 + 0.03 * (y1 - y0), f"{name}  {x1 - x0:.2f} x {y1 - y0:.2f} um",
              fontsize=8, ha="center", va="bottom")
    return x1 - x0, y1 - y0


def plot(names, path, width_in, gap=2.0, height_in=4.2, layers=LAYERS):
    figure, axis = plt.subplots(figsize=(width_in, height_in), dpi=110)
    x = 0.0
    for name in names:
        (x0, y0), _ = top_cell(name).bounding_box()
        width, _ = draw(axis, name, (x - x0, -y0), layers)
        x += width + gap
    axis.set_aspect("equal")
    axis.autoscale_view()
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.tick_params(labelsize=7)
    handles = [Patch(facecolor=colour, alpha=alpha, label=layer) for layer, _, colour, alpha in layers]
    axis.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def main():
    missing = [name for name in ["dsa_shunt05", "dsa_shunt1", "dsa_shunt2", "dsa_drv"] + SPIRALS + LEAVES + LARGE
               if not (GDS / f"{name}.gds").is_file()]
    if missing:
        sys.exit(f"layout_plot: {', '.join(missing)} not drawn; run make gds first")
    PLOTS.mkdir(parents=True, exist_ok=True)
    plot(["dsa_shunt05", "dsa_shunt1", "dsa_shunt2"], PLOTS / "layout_shunt.png", 10.0)
    plot(["dsa_drv"], PLOTS / "layout_driver.png", 6.0)
    plot(SPIRALS, PLOTS / "layout_spirals.png", 11.0, gap=15.0)
    plot(["dsa_pi4", "dsa_pi8"], PLOTS / "layout_pi.png", 11.0, gap=4.0)
    plot(["dsa_spdt16", "dsa_thru16", "dsa_pad16"], PLOTS / "layout_switched.png", 10.0, gap=4.0)
    plot(["dsa_att4", "dsa_att8"], PLOTS / "layout_att4_att8.png", 7.0, gap=30.0, height_in=6.5, layers=COARSE)
    plot(["dsa_att16"], PLOTS / "layout_att16.png", 8.0, height_in=7.0, layers=COARSE)


if __name__ == "__main__":
    main()
