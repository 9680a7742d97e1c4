# ----------------------------------------------------------------------------
# spiral.py  extracted netlist of a drawn one-turn spiral
# ----------------------------------------------------------------------------
"""Run as `python3 -m skydsa.spiral build/gds/CELL.gds [--cell CELL] [--out OUT]`.

A Metal1 tie ring that closes around the turn is solved with it as a shorted loop, because
it costs up to a third of Q at 14 GHz on the largest spiral. A failed run also removes any
earlier netlist at OUT, so that no stale spiral reaches the benches.
"""
import argparse
import math
import os
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

# One BLAS thread, set before numpy loads. The matrices hold about a thousand
# filaments, and on a shared machine idle BLAS threads spin ten times longer.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import gdstk
import numpy as np

from . import MeasureError

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "spirals"

# ----------------------------------------------------------------------------
# process
# ----------------------------------------------------------------------------
# Dielectrics of libs.tech/parasitics/itf/sg13g2_typ.itf from the substrate up to
# the bottom of TopMetal2. The substrate surface is taken at the bottom of Activ,
# above the STI trench, which gives Magic's area coefficients of metal6 and metal7
# to 0.2 %.
STACK = (
    ("fox",          0.400, 3.95),
    ("nitride",      0.040, 6.50),
    ("dummyOx",      0.640, 4.10),
    ("ox1",          0.920, 4.10),
    ("ox2",          1.030, 4.10),
    ("ox3",          1.030, 4.10),
    ("ox4",          1.030, 4.10),
    ("ox5",          1.340, 4.10),
    ("oxTopMetal1",  4.800, 4.10),
)
OXIDE_PERMITTIVITY = 4.1


@dataclass(frozen=True)
class Metal:
    name: str
    below: str
    thickness: float
    sheet: float
    width_delta: float = 0.0

    @property
    def bottom(self):
        names = [name for name, _, _ in STACK]
        return sum(thickness for _, thickness, _ in STACK[:names.index(self.below) + 1])


# Thickness and sheet resistance from the CONDUCTOR lines of sg13g2_typ.itf. The
# width delta of TopMetal2 is DWTM2 of the SG13G2 Process Specification, Section
# 2.13. Metal1 of the tie ring keeps its drawn width, since DWMET1 is 24 nm.
TOPMETAL2_METAL = Metal("TopMetal2", "oxTopMetal1", 3.0, 0.011, -0.14)
TOPMETAL1_METAL = Metal("TopMetal1", "ox5", 2.0, 0.018)
METAL1_METAL = Metal("Metal1", "dummyOx", 0.42, 0.110)

# SG13G2 Process Specification, Section 2.13, TC1RSTM2, referred to 27 C
# (Section 1.2). The itf gives no temperature coefficient.
TM2_TC1 = 3.8e-3

# libs.tech/magic/ihp-sg13g2-extract.tech, nominal defaultareacap (aF/um2) and
# defaultperimeter (aF/um) to substrate
MAGIC_TM2 = (3.233, 31.175)
MAGIC_TM1 = (5.649, 37.383)

# SG13G2 Process Specification, Section 2.13, RSBLK 37.5 to 62.5 ohm cm
SUBSTRATE_OHM_M = 0.50
SILICON_PERMITTIVITY = 11.9
TIE_WIDTH_UM = 2.0

EPSILON0_F_UM = 8.8541878128e-18
MU0_4PI_H_UM = 1e-13

# ----------------------------------------------------------------------------
# layers
# ----------------------------------------------------------------------------
TOPMETAL2 = (134, 0)
TOPMETAL2_TEXT = (134, 25)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
METAL1 = (8, 0)
IND = (27, 0)
IND_TEXT = (27, 25)
ACTIV = (1, 0)

# ----------------------------------------------------------------------------
# method
# ----------------------------------------------------------------------------
EDGE_CELL_UM = 0.25
CELL_GROWTH = 2.0
LARGEST_CELL_UM = 3.0
NEAR_PAIR = 4.0
ANGLE_TOLERANCE = 0.01
FREQUENCIES_HZ = (0.0, 2e9, 6e9, 10e9, 14e9, 18e9, 24e9, 30e9)
FIT_HZ = 14e9
BAND_HZ = (10e9, 18e9)

# Error bounds of the method, in percent, for moving every spiral both ways.
# L: the mitered corners (a square loop lands up to 2 % from Grover's bars
# jointed on the centre line), bars at 45 degrees coupled strip by strip at
# mid-thickness, and no eddy return in the substrate, whose skin depth of 2.6 mm
# at 18 GHz is ten times the largest turn. The ladder adds 0.2 % in the band.
L_BOUND_PCT = 5.0
# R: the filament mesh (wide go-return plates come within 4 % of the exact skin
# solution), current crowding in the corners, the ladder's fit (0.5 % in the
# band) and the TopVia2 arrays and TopMetal1 under the landings, left out.
R_BOUND_PCT = 10.0
# C: Sakurai and Tamaru's fringe outside its stated range (w/h and t/h below
# 0.3), TopMetal2 over the landings' TopMetal1 taken as shielded, and the turn
# and tie taken as concentric rings for csa and csb, which move the shunt
# capacitance at 14 GHz by up to a fifth.
C_BOUND_PCT = 20.0
# rsa and rsb scale with the substrate resistivity, 37.5 to 62.5 ohm cm. The
# shunt capacitance at 14 GHz moves under 1 % over that spread.
SUBSTRATE_BOUND_PCT = 25.0


# ----------------------------------------------------------------------------
# bars
# ----------------------------------------------------------------------------
@dataclass
class Bar:
    """A straight piece of a path between two cross lines, each given by its points on either side."""
    start: np.ndarray
    end: np.ndarray
    landing: str = ""
    first: bool = False
    last: bool = False

    @property
    def direction(self):
        run = self.end[0] - self.start[0]
        return run / np.hypot(*run)

    @property
    def width(self):
        normal = np.array([-self.direction[1], self.direction[0]])
        return abs(float(np.dot(self.start[1] - self.start[0], normal)))

    @property
    def length(self):
        return float(np.hypot(*((self.end[0] + self.end[1]) - (self.start[0] + self.start[1])) / 2))

    @property
    def outline(self):
        return np.array([self.start[0], self.end[0], self.end[1], self.start[1]])

    @property
    def area(self):
        x, y = self.outline.T
        return abs(float(np.dot(x, np.roll(y, -1)) - np.dot(y, np.roll(x, -1)))) / 2

    @property
    def ends(self):
        """Length of the conductor's open ends that this bar holds."""
        return ((np.hypot(*(self.start[1] - self.start[0])) if self.first else 0.0)
                + (np.hypot(*(self.end[1] - self.end[0])) if self.last else 0.0))

    @property
    def edge_length(self):
        """Length of the conductor's own outline that this bar holds."""
        sides = np.hypot(*(self.end[0] - self.start[0])) + np.hypot(*(self.end[1] - self.start[1]))
        return float(sides + self.ends)


def bars_along(points, width, closed=False):
    """Mitered bars of one width along a centre line, as a loop if closed."""
    points = np.asarray(points, float)
    count = len(points)
    runs = count if closed else count - 1
    normals = []
    for index in range(runs):
        step = points[(index + 1) % count] - points[index]
        normals.append(np.array([-step[1], step[0]]) / np.hypot(*step))

    def cross_line(index):
        if closed or 0 < index < count - 1:
            before, after = normals[index - 1], normals[index % runs]
            offset = (before + after) / (1 + before @ after) * width / 2
        else:
            offset = normals[min(index, runs - 1)] * width / 2
        return np.array([points[index % count] + offset, points[index % count] - offset])

    return [Bar(cross_line(index), cross_line(index + 1)) for index in range(runs)]


def pair_chains(one, other, what):
    """Bars between two outlines that run side by side, vertex for vertex."""
    if len(one) != len(other) or len(one) < 2:
        raise MeasureError(f"{what} can't be split into bars: its two edges hold {len(one) - 1} and {len(other) - 1} segments")
    bars = []
    for index in range(len(one) - 1):
        first, second = one[index + 1] - one[index], other[index + 1] - other[index]
        cross = (first[0] * second[1] - first[1] * second[0]) / (np.hypot(*first) * np.hypot(*second))
        if abs(cross) > ANGLE_TOLERANCE or np.dot(first, second) <= 0:
            raise MeasureError(f"{what} can't be split into bars: segment {index + 1} of its two edges is not parallel")
        bar = Bar(np.array([one[index], other[index]]), np.array([one[index + 1], other[index + 1]]))
        if bar.width < 0.1:
            raise MeasureError(f"{what} can't be split into bars: bar {index + 1} is {bar.width:.3g} um wide")
        bars.append(bar)
    return bars


# ----------------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------------
@dataclass
class Spiral:
    cell: str
    bars: list
    width: float
    space: float
    diameter: float
    tie: tuple
    loops: list = field(default_factory=list)
    landing_tm1: dict = field(default_factory=dict)


def pick_cell(library, name, path):
    cells = {cell.name: cell for cell in library.cells}
    if name:
        if name not in cells:
            raise MeasureError(f"{path}: no cell {name}")
        return cells[name]
    if path.stem in cells:
        return cells[path.stem]
    tops = [cell for cell in library.top_level() if not cell.name.startswith("$$$")]
    if len(tops) != 1:
        raise MeasureError(f"{path}: {len(tops)} top cells, name one with --cell")
    return tops[0]


def shapes(cell, layer):
    return [polygon.points for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]


def port_point(cell, name):
    """Where a port label sits, from TopMetal2 text on the landing or else IND text at the pin."""
    for layer in (TOPMETAL2_TEXT, IND_TEXT):
        found = {tuple(np.round(label.origin, 4)) for label in cell.get_labels(layer=layer[0], texttype=layer[1])
                 if label.text.strip() == name}
        if len(found) > 1:
            raise MeasureError(f"{len(found)} {name} labels on {layer[0]}/{layer[1]}")
        if found:
            return np.array(found.pop(), float)
    raise MeasureError(f"no {name} label on TopMetal2 text (134/25) or IND text (27/25)")


def frame(marker_centre, port_a, port_b):
    """Rotation and mirror that put the leads below the turn and LA on the left."""
    toward = (port_a + port_b) / 2 - marker_centre
    if np.hypot(*toward) == 0 or np.hypot(*(port_a - port_b)) == 0:
        raise MeasureError("LA and LB do not sit apart on one edge of the IND marker")
    major = int(np.argmax(np.abs(toward)))
    if abs(toward[1 - major]) > 0.2 * abs(toward[major]):
        raise MeasureError("the leads do not leave the IND marker along an axis")
    rotations = {
        (1, -1): np.array([[1, 0], [0, 1]]),
        (1, 1):  np.array([[-1, 0], [0, -1]]),
        (0, -1): np.array([[0, -1], [1, 0]]),
        (0, 1):  np.array([[0, 1], [-1, 0]]),
    }
    matrix = rotations[(major, int(np.sign(toward[major])))]
    if (matrix @ port_a)[0] > (matrix @ port_b)[0]:
        matrix = np.array([[-1, 0], [0, 1]]) @ matrix
    return matrix


def counterclockwise(points):
    x, y = points.T
    area = np.dot(x, np.roll(y, -1)) - np.dot(y, np.roll(x, -1))
    return points if area > 0 else points[::-1]


def simplify(points):
    """Drop repeated and collinear vertices of a closed outline."""
    points = np.asarray(points, float)
    changed = True
    while changed and len(points) > 3:
        before, after = np.roll(points, 1, axis=0), np.roll(points, -1, axis=0)
        incoming, outgoing = points - before, after - points
        short = np.hypot(*incoming.T) < 1e-6
        cross = incoming[:, 0] * outgoing[:, 1] - incoming[:, 1] * outgoing[:, 0]
        straight = ((np.abs(cross) <= 1e-9 * np.hypot(*incoming.T) * np.hypot(*outgoing.T))
                    & (np.sum(incoming * outgoing, axis=1) > 0))
        changed = bool((short | straight).any())
        points = points[~(short | straight)]
    return points


def end_edge(points, port):
    """Index of the outline edge that closes the conductor below a port."""
    following = np.roll(points, -1, axis=0)
    best = None
    for index, (a, b) in enumerate(zip(points, following)):
        if abs(a[1] - b[1]) > 1e-6 or a[1] > port[1] + 1e-6:
            continue
        if min(a[0], b[0]) - 1e-6 <= port[0] <= max(a[0], b[0]) + 1e-6 and (best is None or a[1] < points[best][1]):
            best = index
    if best is None:
        raise MeasureError("no end of the conductor below a port label")
    return best


def split_path(points, start_index, end_index):
    """Bars of the conductor from the LA end edge to the LB end edge of its outline."""
    if start_index == end_index:
        raise MeasureError("LA and LB end on one edge of the conductor")
    count = len(points)
    one = [points[(start_index + 1 + step) % count] for step in range((end_index - start_index) % count)]
    other = [points[(start_index - step) % count] for step in range((start_index - end_index) % count)]
    bars = pair_chains(one, other, "the conductor")
    bars[0].first = bars[-1].last = True
    return bars


def cut(bar, height):
    """Split a bar that crosses a horizontal line into two."""
    low, high = bar.outline[:, 1].min(), bar.outline[:, 1].max()
    if abs(bar.direction[1]) < 0.99 or not low + 1e-3 < height < high - 1e-3:
        return [bar]
    points = np.array([start + (height - start[1]) / (end[1] - start[1]) * (end - start) for start, end in zip(bar.start, bar.end)])
    return [Bar(bar.start, points, first=bar.first), Bar(points, bar.end, last=bar.last)]


def area_of(polygons):
    return sum(abs(polygon.area()) for polygon in polygons)


def tie_loop(polygon, centre):
    """Bars of a ring that closes around the turn, or None if it is open."""
    (x0, y0), (x1, y1) = polygon.bounding_box()
    around = gdstk.rectangle((x0 - 1, y0 - 1), (x1 + 1, y1 + 1))
    holes = [piece for piece in gdstk.boolean(around, polygon, "not") if piece.contain(centre)]
    if not holes:
        return None
    (h0, k0), (h1, k1) = holes[0].bounding_box()
    if h0 <= x0 or k0 <= y0 or h1 >= x1 or k1 >= y1:
        return None
    outer = simplify(counterclockwise(gdstk.boolean(polygon, holes[0], "or")[0].points))
    inner = simplify(counterclockwise(holes[0].points))
    if len(outer) == len(inner):
        heading = outer[1] - outer[0]
        for shift in range(len(inner)):
            turned = np.roll(inner, -shift, axis=0)
            step = turned[1] - turned[0]
            if abs(heading[0] * step[1] - heading[1] * step[0]) < ANGLE_TOLERANCE * np.hypot(*heading) * np.hypot(*step) and heading @ step > 0:
                try:
                    return pair_chains(np.vstack([outer, outer[:1]]), np.vstack([turned, turned[:1]]), "the tie ring")
                except MeasureError:
                    break

    # A ring with tabs or notches is taken as the rectangle midway between its
    # outer and inner bounding boxes, at the width that keeps its area.
    middle = np.array([[(x0 + h0) / 2, (y0 + k0) / 2], [(x1 + h1) / 2, (y1 + k1) / 2]])
    perimeter = 2 * np.sum(middle[1] - middle[0])
    corners = [middle[0], (middle[1][0], middle[0][1]), middle[1], (middle[0][0], middle[1][1])]
    return bars_along(corners, polygon.area() / perimeter, closed=True)


def read_spiral(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: not a readable GDS file ({error})") from error
    cell = pick_cell(library, cell_name, path)
    try:
        return spiral_of(cell)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from error


def spiral_of(cell):
    # frame
    marker = gdstk.boolean([gdstk.Polygon(points) for points in shapes(cell, IND)], [], "or")
    if not marker:
        raise MeasureError(f"cell {cell.name} has no IND marker (27/0)")
    if len(marker) > 1:
        raise MeasureError(f"cell {cell.name} has {len(marker)} IND markers")
    port_a, port_b = port_point(cell, "LA"), port_point(cell, "LB")
    low, high = marker[0].bounding_box()
    matrix = frame((np.array(low) + np.array(high)) / 2, port_a, port_b)

    def placed(layer):
        return [gdstk.Polygon(counterclockwise(points @ matrix.T)) for points in shapes(cell, layer)]

    marker = gdstk.Polygon(counterclockwise(marker[0].points @ matrix.T))
    port_a, port_b = matrix @ port_a, matrix @ port_b
    (mx0, my0), (mx1, my1) = marker.bounding_box()
    centre = ((mx0 + mx1) / 2, (my0 + my1) / 2)

    # conductor
    metal = gdstk.boolean(placed(TOPMETAL2), [], "or")
    holding = [polygon for polygon in metal if polygon.contain(port_a) and polygon.contain(port_b)]
    if not holding:
        missing = [name for name, port in (("LA", port_a), ("LB", port_b)) if not any(polygon.contain(port) for polygon in metal)]
        if missing:
            raise MeasureError(f"{' and '.join(missing)} not on TopMetal2")
        raise MeasureError("LA and LB are not joined on TopMetal2")
    outline = simplify(counterclockwise(holding[0].points))
    bars = split_path(outline, end_edge(outline, port_a), end_edge(outline, port_b))
    bars = [piece for index, bar in enumerate(bars) for piece in (cut(bar, my0) if index in (0, len(bars) - 1) else [bar])]
    for index, bar in enumerate(bars):
        if bar.outline[:, 1].mean() < my0:
            bar.landing = "LA" if index < len(bars) / 2 else "LB"
    turn = [bar for bar in bars if not bar.landing]
    if len(turn) < 5:
        raise MeasureError(f"the conductor inside the IND marker holds {len(turn)} bars, not a turn")
    width, space, diameter = kit_parameters(turn)

    # landings
    tm1, vias = placed(TOPMETAL1), placed(TOPVIA2)
    landing_tm1 = {}
    for index, bar in enumerate(bars):
        footprint = gdstk.Polygon(bar.outline)
        if bar.landing and tm1 and vias and gdstk.boolean(vias, footprint, "and"):
            landing_tm1[index] = area_of(gdstk.boolean(tm1, footprint, "and")) / bar.area

    # tie
    def encloses(polygon):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        return x0 <= mx0 + 1e-6 and y0 <= my0 + 1e-6 and x1 >= mx1 - 1e-6 and y1 >= my1 - 1e-6

    ring = [polygon for polygon in gdstk.boolean(placed(ACTIV), [], "or") if encloses(polygon)]
    if ring:
        perimeter = sum(polygon.perimeter() for polygon in ring) / 2
        tie = (perimeter / (2 * math.pi), area_of(ring) / perimeter)
    else:
        tie = (marker.perimeter() / (2 * math.pi), TIE_WIDTH_UM)
    loops = [loop for polygon in gdstk.boolean(placed(METAL1), [], "or") if encloses(polygon)
             for loop in [tie_loop(polygon, centre)] if loop]
    return Spiral(cell.name, bars, width, space, diameter, tie, loops, landing_tm1)


def kit_parameters(turn):
    """w, s and d of the kit's inductor2 from the bars inside the marker."""
    lead_a, lead_b = turn[0], turn[-1]
    space = lead_b.outline[:, 0].min() - lead_a.outline[:, 0].max()
    flats = [bar for bar in turn[1:-1] if abs(bar.direction[1]) > 0.999]
    if len(flats) < 2:
        raise MeasureError("the turn has no flats parallel to its leads")
    left = min(flats, key=lambda bar: bar.outline[:, 0].mean())
    right = max(flats, key=lambda bar: bar.outline[:, 0].mean())
    diameter = right.outline[:, 0].min() - left.outline[:, 0].max()
    if space <= 0 or diameter <= 0 or left is right:
        raise MeasureError("the turn is not a one-turn octagon around its leads")
    return (left.width + right.width) / 2, space, diameter


# ----------------------------------------------------------------------------
# partial inductance
# ----------------------------------------------------------------------------
def graded(length, edge=EDGE_CELL_UM, growth=CELL_GROWTH, largest=LARGEST_CELL_UM):
    """Cell boundaries across a length, finest at both faces."""
    cells, size = [], edge
    while sum(cells) < length / 2:
        cells.append(min(size, largest))
        size *= growth
    cells = np.array(cells) * (length / 2) / sum(cells)
    left = np.concatenate([[0.0], np.cumsum(cells)])
    return np.concatenate([left, length - left[::-1][1:]])


def phi(x, y):
    """Fourth antiderivative of ln(x^2 + y^2), twice in x and twice in y."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    x2, y2 = x * x, y * y
    with np.errstate(divide="ignore", invalid="ignore"):
        logs = np.where(x2 + y2 > 0, (x2 * y2 / 4 - x2 * x2 / 24 - y2 * y2 / 24) * np.log(x2 + y2), 0.0)
        along_x = np.where(x != 0, x * x2 * y / 3 * np.arctan(y / x), 0.0)
        along_y = np.where(y != 0, x * y * y2 / 3 * np.arctan(x / y), 0.0)
    return logs + along_x + along_y - 25 / 24 * x2 * y2


def log_gmd(lateral, vertical, width1, thick1, width2, thick2):
    """ln of the geometric mean distance of two rectangles, the second offset by (lateral, vertical)."""
    signs = (1, -1, -1, 1)
    across = (lateral + (width2 + width1) / 2, lateral + (width2 - width1) / 2,
              lateral - (width2 - width1) / 2, lateral - (width2 + width1) / 2)
    up = (vertical + (thick2 + thick1) / 2, vertical + (thick2 - thick1) / 2,
          vertical - (thick2 - thick1) / 2, vertical - (thick2 + thick1) / 2)
    total = sum(sx * sz * phi(x, z) for sx, x in zip(signs, across) for sz, z in zip(signs, up))
    return total / (2 * width1 * thick1 * width2 * thick2)


def grover(x, rho):
    return x * np.arcsinh(x / rho) - np.sqrt(x * x + rho * rho)


@dataclass
class Filaments:
    bar: np.ndarray
    strip: np.ndarray
    start: np.ndarray
    end: np.ndarray
    width: np.ndarray
    thick: np.ndarray
    height: np.ndarray
    resistance: np.ndarray
    strips: list
    levels: list


def mesh(bars, metal=TOPMETAL2_METAL, bottom=None):
    """Filaments of every bar on one metal, each running between the bar's two cross lines."""
    bottom = metal.bottom if bottom is None else bottom
    layers = bottom + graded(metal.thickness)
    rows = {key: [] for key in ("bar", "strip", "start", "end", "width", "thick", "height")}
    strips, first_strip = [], 0
    for index, bar in enumerate(bars):
        drawn = bar.width
        edges = -metal.width_delta / 2 / drawn + graded(drawn + metal.width_delta) / drawn
        strip_rows = []
        for left, right in zip(edges[:-1], edges[1:]):
            middle = (left + right) / 2
            start = bar.start[0] + middle * (bar.start[1] - bar.start[0])
            end = bar.end[0] + middle * (bar.end[1] - bar.end[0])
            for low, high in zip(layers[:-1], layers[1:]):
                rows["bar"].append(index)
                rows["strip"].append(first_strip + len(strip_rows))
                rows["start"].append(start)
                rows["end"].append(end)
                rows["width"].append((right - left) * drawn)
                rows["thick"].append(high - low)
                rows["height"].append((low + high) / 2)
            strip_rows.append((start, end))
        strips.append(np.array(strip_rows))
        first_strip += len(strip_rows)
    arrays = {key: np.array(value) for key, value in rows.items()}
    length = np.hypot(*(arrays["end"] - arrays["start"]).T)
    resistance = metal.sheet * metal.thickness * length / (arrays["width"] * arrays["thick"])
    return Filaments(resistance=resistance, strips=strips, levels=[bottom + metal.thickness / 2] * len(bars), **arrays)


def join(*parts):
    """One filament set from several, bars and strips numbered on."""
    bars = strips = 0
    columns = {key: [] for key in ("bar", "strip", "start", "end", "width", "thick", "height", "resistance")}
    for part in parts:
        for key, value in columns.items():
            value.append(getattr(part, key) + (bars if key == "bar" else strips if key == "strip" else 0))
        bars += len(part.levels)
        strips += sum(map(len, part.strips))
    return Filaments(**{key: np.concatenate(value) for key, value in columns.items()},
                     strips=[strip for part in parts for strip in part.strips],
                     levels=[level for part in parts for level in part.levels])


def axis_groups(bars):
    groups = {}
    for index, bar in enumerate(bars):
        angle = math.atan2(bar.direction[1], bar.direction[0]) % math.pi
        key = next((known for known in groups if min(abs(known - angle), math.pi - abs(known - angle)) < ANGLE_TOLERANCE), angle)
        groups.setdefault(key, []).append(index)
    return groups


def parallel_block(filaments, members, axis):
    """Mutual inductance of every pair of filaments that run along one axis, Grover's form at the GMD."""
    normal = np.array([-axis[1], axis[0]])
    ends = np.stack([filaments.start[members] @ axis, filaments.end[members] @ axis])
    sign = np.where(ends[1] > ends[0], 1.0, -1.0)
    low, high = ends.min(axis=0), ends.max(axis=0)
    lateral = ((filaments.start[members] + filaments.end[members]) / 2) @ normal
    height, width, thick = filaments.height[members], filaments.width[members], filaments.thick[members]

    across = lateral[None, :] - lateral[:, None]
    up = height[None, :] - height[:, None]
    rho = np.hypot(across, up)
    size = np.maximum.outer(np.maximum(width, thick), np.maximum(width, thick))
    rows, cols = np.nonzero(rho < NEAR_PAIR * size)
    rho[rows, cols] = np.exp(log_gmd(across[rows, cols], up[rows, cols], width[rows], thick[rows], width[cols], thick[cols]))

    a1, b1 = low[:, None], high[:, None]
    a2, b2 = low[None, :], high[None, :]
    mutual = grover(b1 - a2, rho) + grover(a1 - b2, rho) - grover(b1 - b2, rho) - grover(a1 - a2, rho)
    return MU0_4PI_H_UM * np.outer(sign, sign) * mutual


def quadrature(ratio=0.25, levels=8, order=6):
    """Gauss-Legendre nodes on [0, 1], graded towards both ends for the corner singularity."""
    half = np.concatenate([[0.0], 0.5 * ratio ** np.arange(levels, -1, -1)])
    breaks = np.concatenate([half, 1 - half[::-1][1:]])
    nodes, weights = np.polynomial.legendre.leggauss(order)
    span = np.diff(breaks)
    points = (breaks[:-1, None] + span[:, None] * (nodes + 1) / 2).ravel()
    return points, (span[:, None] * weights / 2).ravel()


def neumann(first, second, height1, height2):
    """Mutual inductance of the strips of two non-parallel bars, Neumann's integral with the inner one in closed form."""
    nodes, weights = quadrature()
    start1 = np.column_stack([first[:, 0], np.full(len(first), height1)])
    start2 = np.column_stack([second[:, 0], np.full(len(second), height2)])
    run1 = np.column_stack([first[:, 1] - first[:, 0], np.zeros(len(first))])
    run2 = np.column_stack([second[:, 1] - second[:, 0], np.zeros(len(second))])
    length1, length2 = np.linalg.norm(run1, axis=1), np.linalg.norm(run2, axis=1)
    unit1, unit2 = run1[0] / length1[0], run2[0] / length2[0]

    points = start1[:, None, :] + nodes[None, :, None] * run1[:, None, :]
    offset = points[:, :, None, :] - start2[None, None, :, :]
    along = offset @ unit2
    rho = np.sqrt(np.maximum(np.sum(offset * offset, axis=-1) - along * along, 1e-18))
    inner = np.arcsinh((length2[None, None, :] - along) / rho) + np.arcsinh(along / rho)
    integral = np.einsum("k,ikj->ij", weights, inner) * length1[:, None]
    return MU0_4PI_H_UM * float(unit1 @ unit2) * integral


def partial_inductance(bars, filaments):
    """Partial inductance matrix of all filaments, H."""
    count = len(filaments.resistance)
    inductance = np.zeros((count, count))
    groups = axis_groups(bars)
    for key, indices in groups.items():
        found = np.nonzero(np.isin(filaments.bar, indices))[0]
        inductance[np.ix_(found, found)] = parallel_block(filaments, found, np.array([math.cos(key), math.sin(key)]))

    # Bars at an angle couple strip by strip at mid-thickness. Square ones do not couple at all.
    keys = list(groups)
    for position, key1 in enumerate(keys):
        for key2 in keys[position + 1:]:
            if abs(math.cos(key1 - key2)) < 1e-6:
                continue
            for bar1 in groups[key1]:
                rows = np.nonzero(filaments.bar == bar1)[0]
                for bar2 in groups[key2]:
                    cols = np.nonzero(filaments.bar == bar2)[0]
                    strips = neumann(filaments.strips[bar1], filaments.strips[bar2], filaments.levels[bar1], filaments.levels[bar2])
                    block = strips[np.ix_(filaments.strip[rows] - filaments.strip[rows].min(), filaments.strip[cols] - filaments.strip[cols].min())]
                    inductance[np.ix_(rows, cols)] = block
                    inductance[np.ix_(cols, rows)] = block.T
    return inductance


def impedance(bars, filaments, inductance, frequencies=FREQUENCIES_HZ, loop=0):
    """R and L in series along the bars, each bar's filaments in parallel between its cross lines.

    The last `loop` bars form a closed loop that carries only what is induced in it.
    """
    path = len(bars) - loop
    incidence = np.zeros((len(filaments.resistance), len(bars)))
    incidence[np.arange(len(filaments.resistance)), filaments.bar] = 1.0
    along = np.r_[np.ones(path), np.zeros(loop)]
    around = 1 - along
    result = []
    for hertz in frequencies:
        if hertz == 0:
            conductance = np.where(filaments.bar < path, 1 / filaments.resistance, 0.0)
            per_bar = incidence.T @ conductance
            share = conductance / np.maximum(incidence @ per_bar, 1e-300)
            result.append(complex(float(np.sum(1 / per_bar[:path])), float(share @ inductance @ share)))
            continue
        omega = 2 * math.pi * hertz
        matrix = np.diag(filaments.resistance).astype(complex) + 1j * omega * inductance
        bar_impedance = np.linalg.inv(incidence.T @ np.linalg.solve(matrix, incidence))
        total = along @ bar_impedance @ along
        if loop:
            total -= (along @ bar_impedance @ around) * (around @ bar_impedance @ along) / (around @ bar_impedance @ around)
        result.append(complex(total.real, total.imag / omega))
    return np.array(result)


# ----------------------------------------------------------------------------
# ladder
# ----------------------------------------------------------------------------
def ladder_impedance(values, hertz):
    rs, ls, lp, rp = values
    omega = 2 * math.pi * np.asarray(hertz, float)
    return rs + 1j * omega * ls + rp * 1j * omega * lp / (rp + 1j * omega * lp)


def ladder_residual(hertz, resistance, inductance, corner):
    """Best rs, ls, lp and rp for one corner frequency rp / (2 pi lp), and their squared relative error."""
    ratio = (hertz / corner) ** 2
    rising = ratio / (1 + ratio)
    weighted = np.column_stack([np.ones_like(rising), rising]) / resistance[:, None]
    rs, rp = np.linalg.lstsq(weighted, np.ones_like(resistance), rcond=None)[0]
    lp = rp / (2 * math.pi * corner)
    ls = np.sum((inductance - lp / (1 + ratio)) / inductance ** 2) / np.sum(inductance ** -2)
    values = (rs, ls, lp, rp)
    if min(values) <= 0:
        return math.inf, values
    model = ladder_impedance(values, hertz)
    error = np.sum((model.real / resistance - 1) ** 2) + np.sum((model.imag / (2 * math.pi * hertz) / inductance - 1) ** 2)
    return float(error), values


def ladder(frequencies, values, band=BAND_HZ):
    """rs, ls, lp and rp of the two-branch ladder, fitted to R and L over the band."""
    frequencies = np.asarray(frequencies, float)
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    if inside.sum() < 3:
        raise MeasureError(f"the sweep holds {inside.sum()} frequencies in the band, the ladder needs 3")
    hertz, resistance, inductance = frequencies[inside], values[inside].real, values[inside].imag

    def error(log_corner):
        return ladder_residual(hertz, resistance, inductance, math.exp(log_corner))[0]

    grid = np.linspace(math.log(1e8), math.log(1e13), 201)
    errors = [error(point) for point in grid]
    best = int(np.argmin(errors))
    if not math.isfinite(errors[best]):
        raise MeasureError("no ladder with positive elements follows R and L over the band")
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    for _ in range(60):
        first, second = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if error(first) < error(second):
            high = second
        else:
            low = first
    return ladder_residual(hertz, resistance, inductance, math.exp((low + high) / 2))[1]


# ----------------------------------------------------------------------------
# capacitance and substrate
# ----------------------------------------------------------------------------
def area_capacitance(metal):
    """Parallel-plate capacitance of the stack under a metal, F/um2."""
    names = [name for name, _, _ in STACK]
    return EPSILON0_F_UM / sum(thickness / permittivity for _, thickness, permittivity in STACK[:names.index(metal.below) + 1])


def line_capacitance(length, width, metal, ends=0.0):
    """Sakurai and Tamaru's line over a plane, C/l = e (1.15 w/h + 2.80 (t/h)^0.222), half the fringe at open ends."""
    permittivity = OXIDE_PERMITTIVITY * EPSILON0_F_UM
    height = permittivity / area_capacitance(metal)
    fringe = 2.80 * (metal.thickness / height) ** 0.222
    return permittivity * (length * (1.15 * width / height + fringe) + ends * fringe / 2)


def bar_capacitance(bar, tm1_share=0.0):
    """A bar's capacitance to substrate and Magic's count of the same metal, F."""
    length = bar.area / bar.width
    drawn = [line_capacitance(length, bar.width, metal, bar.ends) for metal in (TOPMETAL2_METAL, TOPMETAL1_METAL)]
    magic = [(area * bar.area + perimeter * bar.edge_length) * 1e-18 for area, perimeter in (MAGIC_TM2, MAGIC_TM1)]
    shares = (1 - tm1_share, tm1_share)
    drawn, magic = np.dot(shares, drawn), np.dot(shares, magic)
    return max(drawn, magic), magic


def capacitance(spiral):
    """Capacitance to substrate at LA and at LB, and Magic's count of the same metal, F."""
    turn = [index for index, bar in enumerate(spiral.bars) if not bar.landing]
    lengths = np.array([spiral.bars[index].length for index in turn])
    toward_b = dict(zip(turn, (np.cumsum(lengths) - lengths / 2) / lengths.sum()))
    ports, magic = np.zeros(2), 0.0
    for index, bar in enumerate(spiral.bars):
        value, counted = bar_capacitance(bar, spiral.landing_tm1.get(index, 0.0))
        magic += counted
        if bar.landing:
            ports[0 if bar.landing == "LA" else 1] += value
        else:
            ports += value * np.array([1 - toward_b[index], toward_b[index]])
    return ports, magic


def elliptic_k(modulus):
    a, b = 1.0, math.sqrt(1 - modulus * modulus)
    while abs(a - b) > 1e-15 * a:
        a, b = (a + b) / 2, math.sqrt(a * b)
    return math.pi / (2 * a)


def ring_resistance(radius, width):
    """Spreading resistance of a thin ring on a half-space, from Smythe's ring capacitance 4 pi^2 e b / ln(8b/a), a = w/4."""
    return SUBSTRATE_OHM_M * math.log(8 * radius / (width / 4)) / (2 * math.pi ** 2 * radius * 1e-6)


def substrate(spiral):
    """Resistance and silicon capacitance from each port's half of the turn to the tie, ohm and F.

    Turn and tie are taken as concentric rings on a half-space, R = R11 + R22 - 2 R12, with
    R12 = rho / (2 pi) * 2 K(k) / (pi (b1 + b2)). The silicon capacitance follows from R C = rho e.
    """
    turn = 8 * math.tan(math.pi / 8) * (spiral.diameter + spiral.width) / (2 * math.pi)
    tie, tie_width = spiral.tie
    modulus = 2 * math.sqrt(turn * tie) / (turn + tie)
    mutual = SUBSTRATE_OHM_M / (2 * math.pi) * 2 / math.pi * elliptic_k(modulus) / ((turn + tie) * 1e-6)
    total = ring_resistance(turn, spiral.width) + ring_resistance(tie, tie_width) - 2 * mutual
    if not total > 0:
        raise MeasureError(f"the tie ({tie:.3g} um) sits on the turn ({turn:.3g} um), so no substrate resistance follows")
    port = 2 * total
    return port, SUBSTRATE_OHM_M * SILICON_PERMITTIVITY * EPSILON0_F_UM * 1e6 / port


# ----------------------------------------------------------------------------
# extraction
# ----------------------------------------------------------------------------
@dataclass
class Extraction:
    spiral: Spiral
    frequencies: np.ndarray
    impedance: np.ndarray
    ladder: tuple
    ports: np.ndarray
    magic: float
    substrate: tuple

    def at(self, hertz):
        return self.impedance[int(np.argmin(np.abs(self.frequencies - hertz)))]

    def figures(self):
        dc, fit = self.at(0.0), self.at(FIT_HZ)
        return {
            "l_dc_ph":     dc.imag * 1e12,
            "l_14_ph":     fit.imag * 1e12,
            "r_dc_ohm":    dc.real,
            "r_14_ohm":    fit.real,
            "q_14":        2 * math.pi * FIT_HZ * fit.imag / fit.real,
            "c_total_ff":  self.ports.sum() * 1e15,
            "c_magic_ff":  self.magic * 1e15,
            "l_bound_pct": L_BOUND_PCT,
            "r_bound_pct": R_BOUND_PCT,
            "c_bound_pct": C_BOUND_PCT,
        }


def solve(spiral, frequencies=FREQUENCIES_HZ):
    """R and L of the path over frequency, with any closed tie loop shorted around it."""
    if len(spiral.loops) > 1:
        raise MeasureError(f"{len(spiral.loops)} Metal1 rings close around the turn, the method solves one")
    loop = [bar for bars in spiral.loops for bar in bars]
    bars = spiral.bars + loop
    filaments = join(mesh(spiral.bars), *(mesh(bars, METAL1_METAL) for bars in spiral.loops))
    return impedance(bars, filaments, partial_inductance(bars, filaments), frequencies, len(loop))


def extract(path, cell=None, frequencies=FREQUENCIES_HZ):
    spiral = read_spiral(path, cell)
    frequencies = np.array(frequencies, float)
    values = solve(spiral, frequencies)
    result = Extraction(spiral, frequencies, values, ladder(frequencies, values), *capacitance(spiral), substrate(spiral))
    numbers = [*result.figures().values(), *result.ladder, *result.ports, *result.substrate]
    if not all(math.isfinite(number) for number in numbers):
        raise MeasureError(f"{path}: a figure of the extraction is not finite")
    return result


MOVES = {"l": L_BOUND_PCT, "r": R_BOUND_PCT, "c": C_BOUND_PCT}


def factors(moves):
    """Scale of L, R and C for moves such as ['l+', 'c-'], each by the method's own bound."""
    scale = {"l": 1.0, "r": 1.0, "c": 1.0}
    for move in moves:
        if len(move) != 2 or move[0] not in MOVES or move[1] not in "+-":
            raise MeasureError(f"'{move}' is not a move; give l, r or c followed by + or -")
        sign = 1 if move[1] == "+" else -1
        scale[move[0]] *= 1 + sign * MOVES[move[0]] / 100
    return scale


def netlist(result, source, moves=()):
    spiral = result.spiral
    scale = factors(moves)
    rs, ls, lp, rp = result.ladder
    rs, rp = rs * scale["r"], rp * scale["r"]
    ls, lp = ls * scale["l"], lp * scale["l"]
    resistance, silicon = result.substrate
    silicon *= scale["c"]
    ca, cb = (port * scale["c"] for port in result.ports)
    geometry = f"w={spiral.width:.4g}u s={spiral.space:.4g}u d={spiral.diameter:.4g}u nr_r=1"
    values = f"ls={ls * 1e12:.5g}p rs={rs:.5g} lp={lp * 1e12:.5g}p rp={rp:.5g}"
    return "\n".join([
        f"* {spiral.cell}  written by python3 -m skydsa.spiral from {source}" + (f", moved {' '.join(moves)}" if moves else ""),
        f".subckt {spiral.cell} LA LB VSS",
        f"xl1   LA    LB    VSS  inductor2  {geometry} {values}",
        f"cla   LA    suba  {ca * 1e15:.5g}f",
        f"rsa   suba  VSS   {resistance:.5g}",
        f"csa   suba  VSS   {silicon * 1e15:.5g}f",
        f"clb   LB    subb  {cb * 1e15:.5g}f",
        f"rsb   subb  VSS   {resistance:.5g}",
        f"csb   subb  VSS   {silicon * 1e15:.5g}f",
        f".ends {spiral.cell}",
        "",
    ])


def write(text, out):
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skydsa.spiral", description="extracted netlist of a drawn one-turn spiral")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--out")
    parser.add_argument("--move", action="append", default=[], help="l, r or c with + or -: move by the method's error bound")
    args = parser.parse_args(argv)
    out = Path(args.out) if args.out else OUT / f"{args.cell or Path(args.gds).stem}.spice"
    try:
        factors(args.move)
        result = extract(args.gds, args.cell)
        write(netlist(result, args.gds, args.move), out)
    except MeasureError as error:
        out.unlink(missing_ok=True)
        print(f"skydsa.spiral: {error}", file=sys.stderr)
        return 2
    for key, value in result.figures().items():
        print(f"{key:12s} {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
