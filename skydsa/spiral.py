# ----------------------------------------------------------------------------
# spiral.py  extracted netlist of a drawn one-turn spiral
# ----------------------------------------------------------------------------
"""Run as `python3 -m skydsa.spiral build/gds/CELL.gds [--cell CELL] [--out OUT]`.

A Metal1 tie ring that closes around the turn is solved with it as a shorted loop, because
it costs up to a third of Q at 14 GHz on the largest spiral. A failed run also removes any
earlier netlist at OUT, so that no stale spiral reaches the benches.
"""
import argparse
import functools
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
from .field import Conductor, Layer, Section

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

# Above the bottom of TopMetal2, from the same file: oxide beside the metal, the
# nitride passivation over it, then air.
ABOVE_STACK = (
    ("oxTopMetal2",  3.000, 4.10),
    ("nitTop",       0.400, 6.60),
)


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

# SG13G2 Process Specification, Section 2.13, RSBLK 37.5 to 62.5 ohm cm. The chip
# is 280 um thick, as in the kit's own openEMS stack for SG13G2. Its back side is
# grounded through a conductive die attach in the netlists that CI simulates, and
# floating in the bound run.
SUBSTRATE_OHM_M = 0.50
SILICON_PERMITTIVITY = 11.9
SUBSTRATE_UM = 280.0
BACKSIDES = ("grounded", "floating")
INTEGRATION = "grounded"
TIE_WIDTH_UM = 2.0
TAP_DEPTH_UM = 0.2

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
SHUNT_HZ = (10e9, 14e9, 18e9)
OXIDE_HZ = 1e6
FIELD_CELL_UM = 0.1
FIELD_MARGIN_UM = 300.0
ALONE_SPACE_UM = 150.0
INSTANCE_PROPERTY = 1
AIR_UM = 300.0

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
# C: the shunt admittance at 14 GHz. Placing the ring tie at the drawn tie's flats
# instead of its mean distance moves it by up to 7 %, halving or doubling the tie's
# distance beside the leads and landings by under 2 %, and the field solve holds its
# known answers to 2 %. The back side, floating instead of grounded, lowers it by 7
# to 15 % and is a bound run of its own (make spiral_bounds).
C_BOUND_PCT = 15.0
# rsa and rsb scale with the substrate resistivity, 37.5 to 62.5 ohm cm, which moves
# the shunt capacitance at 14 GHz by under 1 %.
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
    tie_box: tuple
    tie_width: float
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


def port_point(cell, name, layers=(TOPMETAL2_TEXT, IND_TEXT)):
    """Where a port label sits, from TopMetal2 text on the landing or else IND text at the pin."""
    for layer in layers:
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


def end_edge(points, port, centre):
    """Index of the outline edge that closes the conductor nearest a port.

    An end edge turns back at both of its corners, faces away from the turn's centre, and
    the port's label lies across it. The inner sides of a lead pair also turn back at both
    corners, but they face the other lead.
    """
    before, following = np.roll(points, 1, axis=0), np.roll(points, -1, axis=0)
    after = np.roll(points, -2, axis=0)
    best, nearest_gap = None, math.inf
    for index, (a, b) in enumerate(zip(points, following)):
        run = b - a
        length = np.hypot(*run)
        incoming, outgoing = a - before[index], after[index] - b
        if length < 1e-9 or incoming @ outgoing >= 0 or abs(incoming[0] * outgoing[1] - incoming[1] * outgoing[0]) > 1e-6 * np.hypot(*incoming) * np.hypot(*outgoing):
            continue
        along = (port - a) @ run / length
        if not -1e-6 <= along <= length + 1e-6:
            continue
        outward = np.array([run[1], -run[0]]) / length
        if outward @ ((a + b) / 2 - centre) <= 0:
            continue
        gap = abs(run[0] * (port - a)[1] - run[1] * (port - a)[0]) / length
        if gap < nearest_gap:
            best, nearest_gap = index, gap
    if best is None:
        raise MeasureError("no end of the conductor across a port label")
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
    pin_a, pin_b = port_point(cell, "LA", (IND_TEXT, TOPMETAL2_TEXT)), port_point(cell, "LB", (IND_TEXT, TOPMETAL2_TEXT))
    low, high = marker[0].bounding_box()
    matrix = frame((np.array(low) + np.array(high)) / 2, pin_a, pin_b)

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
    bars = split_path(outline, end_edge(outline, port_a, centre), end_edge(outline, port_b, centre))
    bars = [piece for bar in bars for piece in cut(bar, my0)]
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

    # The tie's centre line is the rectangle midway through the Activ ring's width.
    # Without a ring the tie is taken at the marker's edge.
    ring = [polygon for polygon in gdstk.boolean(placed(ACTIV), [], "or") if encloses(polygon)]
    if ring:
        perimeter = sum(polygon.perimeter() for polygon in ring) / 2
        tie_width = area_of(ring) / perimeter
        (x0, y0), (x1, y1) = gdstk.Polygon(np.vstack([polygon.points for polygon in ring])).bounding_box()
        tie_box = ((x0 + tie_width / 2, y0 + tie_width / 2), (x1 - tie_width / 2, y1 - tie_width / 2))
    else:
        tie_width = TIE_WIDTH_UM
        tie_box = ((mx0 - tie_width / 2, my0 - tie_width / 2), (mx1 + tie_width / 2, my1 + tie_width / 2))
    loops = [loop for polygon in gdstk.boolean(placed(METAL1), [], "or") if encloses(polygon)
             for loop in [tie_loop(polygon, centre)] if loop]
    return Spiral(cell.name, bars, width, space, diameter, tie_box, tie_width, loops, landing_tm1)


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
# substrate field
# ----------------------------------------------------------------------------
def area_capacitance(metal):
    """Parallel-plate capacitance of the stack under a metal, F/um2."""
    names = [name for name, _, _ in STACK]
    return EPSILON0_F_UM / sum(thickness / permittivity for _, thickness, permittivity in STACK[:names.index(metal.below) + 1])


def bar_capacitance(bar, tm1_share=0.0):
    """Magic's count of a bar's capacitance to substrate, its TopMetal1 share counted as TopMetal1, F."""
    magic = [(area * bar.area + perimeter * bar.edge_length) * 1e-18 for area, perimeter in (MAGIC_TM2, MAGIC_TM1)]
    return float(np.dot((1 - tm1_share, tm1_share), magic))


def field_layers():
    """The kit's stack from the back side of the chip to the air above the passivation."""
    layers = [Layer("substrate", -SUBSTRATE_UM, 0.0, SILICON_PERMITTIVITY, 1 / SUBSTRATE_OHM_M)]
    for name, thickness, permittivity in STACK + ABOVE_STACK:
        layers.append(Layer(name, layers[-1].top, layers[-1].top + thickness, permittivity))
    layers.append(Layer("air", layers[-1].top, layers[-1].top + AIR_UM, 1.0))
    return layers


def tie_post(centre, width):
    """The tie ring in section, its p+ tap and Metal1 held at ground."""
    return Conductor(centre - width / 2, centre + width / 2, -TAP_DEPTH_UM, METAL1_METAL.bottom + METAL1_METAL.thickness, 0.0)


def metal_span(tm1_share):
    """Bottom and top of a TopMetal2 conductor, from TopMetal1 where the landing holds it."""
    top = TOPMETAL2_METAL.bottom + TOPMETAL2_METAL.thickness
    return (TOPMETAL1_METAL.bottom if tm1_share > 0.5 else TOPMETAL2_METAL.bottom), top


@functools.lru_cache(maxsize=None)
def turn_admittance(radius, width, tie_radius, tie_width, backside, frequencies):
    """The turn as a ring about its centre inside a ring tie, S at each frequency."""
    bottom, top = metal_span(0.0)
    conductors = [Conductor(radius - width / 2, radius + width / 2, bottom, top, 1.0), tie_post(tie_radius, tie_width)]
    section = Section(field_layers(), conductors, (0.0, tie_radius + FIELD_MARGIN_UM), backside == "grounded",
                      axisymmetric=True, fine=FIELD_CELL_UM)
    return np.array([section.admittance(hertz) for hertz in frequencies])


@functools.lru_cache(maxsize=None)
def pair_admittance(width, space, tie_space, tie_width, tm1_share, backside, frequencies):
    """The two leads side by side, each strip's admittance, S per um at each frequency."""
    bottom, top = metal_span(tm1_share)
    centre = (width + space) / 2
    tie = centre + width / 2 + tie_space + tie_width / 2
    conductors = [Conductor(-centre - width / 2, -centre + width / 2, bottom, top, 1.0),
                  Conductor(centre - width / 2, centre + width / 2, bottom, top, 1.0),
                  tie_post(-tie, tie_width), tie_post(tie, tie_width)]
    section = Section(field_layers(), conductors, (-tie - FIELD_MARGIN_UM, tie + FIELD_MARGIN_UM),
                      backside == "grounded", fine=FIELD_CELL_UM)
    return np.array([section.admittance(hertz) for hertz in frequencies]) / 2


def tie_distance(spiral, point, away, missing=None):
    """Distance from a point to the tie ring's centre line along a direction, or missing if
    given and no side of the ring lies ahead."""
    (x0, y0), (x1, y1) = spiral.tie_box
    reach = []
    for axis, low, high in ((0, x0, x1), (1, y0, y1)):
        if abs(away[axis]) > 1e-9:
            reach += [(edge - point[axis]) / away[axis] for edge in (low, high)]
    ahead = [value for value in reach if value > 1e-9]
    if not ahead and missing is not None:
        return missing
    if not ahead:
        raise MeasureError("the tie ring does not close around the turn")
    return min(ahead)


def shunt(spiral, backside, frequencies=SHUNT_HZ):
    """Admittance from LA and from LB to the tie at each frequency, S.

    The octagon is solved as a ring of its own centre-line length in a ring tie at the mean
    distance of the drawn tie along the turn's normals. The leads and landings are solved as
    the drawn pair of strips, with the tie beside each strip at the distance of the nearest
    tie from the bar's middle, but never under 1 um.
    """
    frequencies = tuple(float(hertz) for hertz in frequencies)
    turn = [index for index, bar in enumerate(spiral.bars) if not bar.landing]
    leads = {turn[0], turn[-1]}
    octagon = [spiral.bars[index] for index in turn if index not in leads]
    width = spiral.width + TOPMETAL2_METAL.width_delta
    radius = 8 * math.tan(math.pi / 8) * (spiral.diameter + spiral.width) / (2 * math.pi)
    centre = np.mean([bar.outline.mean(axis=0) for bar in octagon], axis=0)
    lengths = np.array([bar.length for bar in octagon])
    gaps = []
    for bar in octagon:
        middle = bar.outline.mean(axis=0)
        normal = np.array([-bar.direction[1], bar.direction[0]])
        normal = normal if normal @ (middle - centre) > 0 else -normal
        gaps.append(tie_distance(spiral, middle, normal))
    gap = float(np.dot(lengths, gaps) / lengths.sum())
    tie_width = spiral.tie_width
    if gap < spiral.width / 2 + tie_width / 2 + 0.5:
        raise MeasureError(f"the tie ring sits {gap:.3g} um from the turn's centre line, on the turn")
    ports = turn_admittance(round(radius, 3), round(width, 3), round(radius + gap, 3), round(tie_width, 3), backside, frequencies)[None, :] / 2
    ports = np.repeat(ports, 2, axis=0)
    for index in [*leads, *(index for index, bar in enumerate(spiral.bars) if bar.landing)]:
        bar = spiral.bars[index]
        middle = bar.outline.mean(axis=0)
        nearest = min(tie_distance(spiral, middle, np.array(away, float), missing=math.inf)
                      for away in ((1, 0), (-1, 0), (0, 1), (0, -1)))
        if not math.isfinite(nearest):
            raise MeasureError("no side of the tie ring faces a lead")
        space = max(nearest - spiral.width / 2 - tie_width / 2, 1.0)
        share = spiral.landing_tm1.get(index, 0.0)
        port = 0 if index == turn[0] or bar.landing == "LA" else 1
        paired = paired_shares(spiral, index) if bar.landing else {spiral.space: 1.0}
        for gap, weight in (*paired.items(), (ALONE_SPACE_UM, 1 - sum(paired.values()))):
            if weight > 1e-9:
                strip = pair_admittance(round(width, 3), round(gap - TOPMETAL2_METAL.width_delta, 3), round(space, 1),
                                        round(tie_width, 3), round(share), backside, frequencies)
                ports[port] += weight * strip * bar.area / bar.width
    return np.array(frequencies), ports


def paired_shares(spiral, index):
    """Shares of a landing bar's length that run beside the other lead, by the space
    between them; a lead jogged outward runs beside the other at a wider space."""
    bar = spiral.bars[index]
    axis = bar.direction
    normal = np.array([-axis[1], axis[0]])
    ends = sorted(float(point @ axis) for point in (bar.outline[0], bar.outline[1]))
    shares = {}
    for other in spiral.bars:
        if other is bar or not other.landing or other.landing == bar.landing or abs(abs(other.direction @ axis) - 1) > 1e-6:
            continue
        lateral = abs(float((other.outline.mean(axis=0) - bar.outline.mean(axis=0)) @ normal))
        gap = lateral - (bar.width + other.width) / 2
        gap = spiral.space if abs(gap - spiral.space) <= 0.1 else round(gap, 3)
        if not spiral.space <= gap < ALONE_SPACE_UM:
            continue
        span = sorted(float(point @ axis) for point in other.outline)
        beside = max(0.0, min(ends[1], span[-1]) - max(ends[0], span[0])) / max(bar.length, 1e-9)
        if beside > 0:
            shares[gap] = shares.get(gap, 0.0) + beside
    total = sum(shares.values())
    return {gap: share / max(total, 1.0) for gap, share in shares.items()}


def fit_port(admittance, oxide, hertz=FIT_HZ):
    """rsa and csa of one end, ohm and F, that give its admittance at one frequency behind cla.

    cla is the end's capacitance with the silicon as a conductor, which the field gives
    at OXIDE_HZ, so the silicon branch takes the rest of the admittance at 14 GHz.
    """
    omega = 2 * math.pi * hertz
    rest = 1 / (1 / complex(admittance) - 1 / (1j * omega * oxide))
    if rest.real <= 0 or rest.imag <= 0:
        raise MeasureError(f"an end's admittance of {admittance:.4g} S at {hertz / 1e9:g} GHz behind "
                           f"{oxide * 1e15:.4g} fF of oxide leaves no silicon resistance and capacitance")
    return oxide, 1 / rest.real, rest.imag / omega


def network_admittance(values, hertz):
    oxide, resistance, silicon = values
    omega = 2 * math.pi * np.asarray(hertz, float)
    return 1 / (1 / (1j * omega * oxide) + 1 / (1 / resistance + 1j * omega * silicon))


# ----------------------------------------------------------------------------
# extraction
# ----------------------------------------------------------------------------
def nearest(grid, hertz):
    return int(np.argmin(np.abs(np.asarray(grid) - hertz)))


@dataclass
class Extraction:
    spiral: Spiral
    frequencies: np.ndarray
    impedance: np.ndarray
    ladder: tuple
    magic: float
    backside: str
    shunt_hz: np.ndarray
    shunt: dict                    # back side: admittance of each end, (2, frequency)
    ends: list                     # cla, rsa, csa of each end, for this back side

    def at(self, hertz):
        return self.impedance[nearest(self.frequencies, hertz)]

    def effective(self, backside):
        """Shunt capacitance (F) and conductance (S) of both ends together at 14 GHz."""
        total = self.shunt[backside][:, nearest(self.shunt_hz, FIT_HZ)].sum()
        return total.imag / (2 * math.pi * FIT_HZ), total.real

    def fit_error_pct(self):
        """Largest error of the ends' networks against the field over the band, capacitance or conductance."""
        worst = 0.0
        for end, values in enumerate(self.ends):
            solved = self.shunt[self.backside][end]
            fitted = network_admittance(values, self.shunt_hz)
            worst = max(worst, *np.abs(fitted.imag / solved.imag - 1), *np.abs(fitted.real / solved.real - 1))
        return 100 * worst

    def figures(self):
        dc, fit = self.at(0.0), self.at(FIT_HZ)
        values = {
            "l_dc_ph":     dc.imag * 1e12,
            "l_14_ph":     fit.imag * 1e12,
            "r_dc_ohm":    dc.real,
            "r_14_ohm":    fit.real,
            "q_14":        2 * math.pi * FIT_HZ * fit.imag / fit.real,
            "c_total_ff":  sum(values[0] for values in self.ends) * 1e15,
            "c_magic_ff":  self.magic * 1e15,
        }
        for backside in BACKSIDES:
            capacitance, conductance = self.effective(backside)
            values[f"c14_{backside}_ff"] = capacitance * 1e15
            values[f"g14_{backside}_us"] = conductance * 1e6
        values["fit_err_pct"] = self.fit_error_pct()
        values.update(l_bound_pct=L_BOUND_PCT, r_bound_pct=R_BOUND_PCT, c_bound_pct=C_BOUND_PCT)
        return values


def solve(spiral, frequencies=FREQUENCIES_HZ):
    """R and L of the path over frequency, with any closed tie loop shorted around it."""
    if len(spiral.loops) > 1:
        raise MeasureError(f"{len(spiral.loops)} Metal1 rings close around the turn, the method solves one")
    loop = [bar for bars in spiral.loops for bar in bars]
    bars = spiral.bars + loop
    filaments = join(mesh(spiral.bars), *(mesh(bars, METAL1_METAL) for bars in spiral.loops))
    return impedance(bars, filaments, partial_inductance(bars, filaments), frequencies, len(loop))



# ----------------------------------------------------------------------------
# coupling between placed spirals
# ----------------------------------------------------------------------------
def spiral_frame(cell):
    """The rotation and mirror that spiral_of applies to a cell's own coordinates."""
    marker = gdstk.boolean([gdstk.Polygon(points) for points in shapes(cell, IND)], [], "or")
    low, high = marker[0].bounding_box()
    pin_a = port_point(cell, "LA", (IND_TEXT, TOPMETAL2_TEXT))
    pin_b = port_point(cell, "LB", (IND_TEXT, TOPMETAL2_TEXT))
    return frame((np.array(low) + np.array(high)) / 2, pin_a, pin_b)


def reference_matrix(reference):
    """Linear part of a GDS reference's placement: mirror about x first, then rotation."""
    turn = reference.rotation or 0.0
    rotation = np.array([[math.cos(turn), -math.sin(turn)], [math.sin(turn), math.cos(turn)]])
    mirror = np.diag([1.0, -1.0]) if reference.x_reflection else np.eye(2)
    return np.round(rotation @ mirror, 12)


def placed_spirals(path, cell_name, names):
    """(instance, spiral with its bars in the placing cell's coordinates) for every reference to a spiral cell."""
    library = gdstk.read_gds(str(path))
    top = pick_cell(library, cell_name, path)
    found = []
    for reference in top.references:
        cell = reference.cell
        if cell.name not in names:
            continue
        if (reference.magnification or 1.0) != 1.0 or reference.repetition.size > 1:
            raise MeasureError(f"{cell.name} is placed scaled or repeated in {top.name}")
        spiral = spiral_of(cell)
        matrix = reference_matrix(reference) @ spiral_frame(cell).T
        origin = np.array(reference.origin, float)
        bars = [Bar(bar.start @ matrix.T + origin, bar.end @ matrix.T + origin, bar.landing) for bar in spiral.bars]
        instance = (reference.get_gds_property(INSTANCE_PROPERTY) or "").strip("\x00 ")
        if not instance:
            raise MeasureError(f"a reference to {cell.name} in {top.name} has no instance name (GDS property {INSTANCE_PROPERTY})")
        found.append((instance, spiral, bars))
    return found


def mutual(bars_one, bars_two, hertz=FIT_HZ):
    """Self and mutual inductance of two conductors from LA to LB, H: L1, L2, M."""
    bars = bars_one + bars_two
    filaments = join(mesh(bars_one), mesh(bars_two))
    inductance = partial_inductance(bars, filaments)
    incidence = np.zeros((len(filaments.resistance), len(bars)))
    incidence[np.arange(len(filaments.resistance)), filaments.bar] = 1.0
    omega = 2 * math.pi * hertz
    matrix = np.diag(filaments.resistance).astype(complex) + 1j * omega * inductance
    bar_impedance = np.linalg.inv(incidence.T @ np.linalg.solve(matrix, incidence))
    paths = np.zeros((len(bars), 2))
    paths[:len(bars_one), 0] = 1.0
    paths[len(bars_one):, 1] = 1.0
    ports = paths.T @ bar_impedance @ paths
    return ports[0, 0].imag / omega, ports[1, 1].imag / omega, ports[0, 1].imag / omega

def extract(path, cell=None, frequencies=FREQUENCIES_HZ, backside=INTEGRATION):
    if backside not in BACKSIDES:
        raise MeasureError(f"'{backside}' is not a back side; give {' or '.join(BACKSIDES)}")
    spiral = read_spiral(path, cell)
    frequencies = np.array(frequencies, float)
    values = solve(spiral, frequencies)
    magic = sum(bar_capacitance(bar, spiral.landing_tm1.get(index, 0.0)) for index, bar in enumerate(spiral.bars))
    shunts = {}
    for side in BACKSIDES:
        shunt_hz, shunts[side] = shunt(spiral, side)
    _, oxide = shunt(spiral, backside, (OXIDE_HZ,))
    fit = nearest(shunt_hz, FIT_HZ)
    ends = [fit_port(shunts[backside][end][fit], oxide[end][0].imag / (2 * math.pi * OXIDE_HZ)) for end in (0, 1)]
    result = Extraction(spiral, frequencies, values, ladder(frequencies, values), magic, backside, shunt_hz, shunts, ends)
    numbers = [*result.figures().values(), *result.ladder, *(value for end in ends for value in end)]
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
    """The spiral's subcircuit. A move of C scales each end's whole shunt admittance."""
    spiral = result.spiral
    scale = factors(moves)
    rs, ls, lp, rp = result.ladder
    rs, rp = rs * scale["r"], rp * scale["r"]
    ls, lp = ls * scale["l"], lp * scale["l"]
    geometry = f"w={spiral.width:.4g}u s={spiral.space:.4g}u d={spiral.diameter:.4g}u nr_r=1"
    values = f"ls={ls * 1e12:.5g}p rs={rs:.5g} lp={lp * 1e12:.5g}p rp={rp:.5g}"
    notes = [f"moved {' '.join(moves)}"] if moves else []
    if result.backside != INTEGRATION:
        notes.append(f"back side {result.backside}")
    lines = [f"* {spiral.cell}  written by python3 -m skydsa.spiral from {source}" + "".join(f", {note}" for note in notes),
             f".subckt {spiral.cell} LA LB VSS",
             f"xl1   LA    LB    VSS  inductor2  {geometry} {values}"]
    for end, (oxide, resistance, silicon) in zip("ab", result.ends):
        port = f"L{end.upper()}"
        lines += [f"cl{end}   {port}    sub{end}  {oxide * scale['c'] * 1e15:.5g}f",
                  f"rs{end}   sub{end}  VSS   {resistance / scale['c']:.5g}",
                  f"cs{end}   sub{end}  VSS   {silicon * scale['c'] * 1e15:.5g}f"]
    return "\n".join(lines + [f".ends {spiral.cell}", ""])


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
    parser.add_argument("--backside", default=INTEGRATION, help=f"the chip's back side, {' or '.join(BACKSIDES)} (default {INTEGRATION})")
    args = parser.parse_args(argv)
    out = Path(args.out) if args.out else OUT / f"{args.cell or Path(args.gds).stem}.spice"
    try:
        factors(args.move)
        result = extract(args.gds, args.cell, backside=args.backside)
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
