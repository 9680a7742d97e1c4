#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout.py  drawn leaves, spirals and large cells, IHP SG13G2
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from skydsa import MeasureError  # noqa: E402
from skydsa.heads import value  # noqa: E402

OUT = ROOT / "build" / "gds"
SPICE = ROOT / "spice"

# ---- device sizes (um), read from spice/{cell}.sp --------------------------
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim", "inductor2")


def sizes(cell):
    """Parameters of every kit device of a cell's netlist, by instance name, lengths in um."""
    path = SPICE / f"{cell}.sp"
    if not path.is_file():
        raise SystemExit(f"layout: {path} is missing")
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        kind = next((word for word in words[1:] if word.lower() in DEVICES), None)
        if not words or not words[0].lower().startswith("x") or kind is None:
            continue
        params = {}
        for word in words[words.index(kind) + 1:]:
            key, sign, text = word.partition("=")
            if not sign:
                raise SystemExit(f"layout: {path}: '{word}' is not a parameter")
            try:
                number = value(text)
            except MeasureError as error:
                raise SystemExit(f"layout: {path}: {error}") from error
            params[key.lower()] = number * (1e6 if key.lower() in ("w", "l", "s", "d") else 1)
        devices[words[0].lower()] = params
    if not devices:
        raise SystemExit(f"layout: {path} holds no kit device")
    return devices


def size(devices, cell, name):
    """(w, l, ng) of one device."""
    if name not in devices:
        raise SystemExit(f"layout: {cell} has no device {name}")
    params = devices[name]
    return params["w"], params["l"], round(params.get("ng", 1))


SPIRALS = ["dsa_ind_line", "dsa_ind_line2", "dsa_ind_trim", "dsa_ind_port", "dsa_ind_arm"]

# ---- layers ----------------------------------------------------------------
LAYER = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "SalBlock":  (28, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "MIM":       (36, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "EXTBlock":  (111, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes":   (128, 0),
    "Vmim":      (129, 0),
    "IND":       (27, 0),
    "PWellBlock": (46, 21),
    "TEXT":      (63, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
    "NoRCX":     (148, 0),
}
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]
TEXT_DATATYPE = 25
PIN_DATATYPE = 2
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# ---- rules (um), SG13G2 Layout Rules sections 5 and 6 ----------------------
GRID = 0.005
PCELL_GRID = 0.01       # the grid that the inductor2 PCell adds in its formulas
#   cut        size   space  space in large arrays  large above  enclosure
CUT = {
    "Cont":    (0.16,  0.18,  0.20,                  4,           0.07),
    "Via1":    (0.19,  0.22,  0.29,                  3,           0.05),
    "Via2":    (0.19,  0.22,  0.29,                  3,           0.05),
    "Via3":    (0.19,  0.22,  0.29,                  3,           0.05),
    "Via4":    (0.19,  0.22,  0.29,                  3,           0.05),
    "TopVia1": (0.42,  0.42,  0.42,                  99,          0.42),
    "TopVia2": (0.90,  1.06,  1.06,                  99,          0.50),
    "Vmim":    (0.42,  0.84,  0.84,                  99,          0.36),
}
RING = 0.42            # tap ring pSD width; Activ and Metal1 sit 0.03 inside it
EXT_SPACE = 0.31       # EXTBlock to the ring's pSD
SAL_SPACE = 0.42
OUTER = 0.34           # outer source/drain length
INNER = 0.38           # inner source/drain length
ENDCAP = 0.18
STRIP = 0.22           # Metal1 over a contact column
HEAD = 0.43            # resistor head beyond the body
IMPLANT = 0.61         # resistor implant beyond the body, along it
SIDE = 0.20            # resistor implant and SalBlock beside the body
MIM_M5 = 0.60
TM1_SPACE = 1.64
TM2_WIDE = 5.00        # TM2.bR: beside a TopMetal2 line wider than this,
TM2_RUN = 50.0         # over a parallel run longer than this outside IND,
TM2_WIDE_SPACE = 5.00  # the space is at least this
MIN_AREA = 0.144       # Metal2 to Metal5
LANDING = 3.00         # width of the RF landing on TopMetal1
FEED = 2.10            # TopMetal1 feed to the top plate, two TopVia1 wide
LEAD = 30.0            # inductor2 lead below the turn, as the PCell draws it
SHORT_LEAD = {         # tens of pH: the lead pair is part of the value
    "dsa_ind_line":  1.8,
    "dsa_ind_line2": 1.0,
    "dsa_ind_trim":  1.8,
}
LAND = 4.00            # spiral landing beyond the IND edge
IND_GAP = 2.00         # IND marker to the spiral's tie ring
RING_GAP = 4.00        # the spiral's tie ring is cut open, so it forms no shorted turn
WEST = 1.30            # driver's first stage, clear of the ring's wide Metal1
ARM_CLEAR = 3.0        # arm spiral's LB lead above the SPDT's top edge
ABUT = 0.06            # two tie rings' Activ insets
TRIM_CLEAR = 0.80      # trim spiral's ring beyond the port spirals' rings


def snap(value):
    return math.floor(value / GRID + 1e-6) * GRID


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def pin(cell, layer, name, rect):
    number, _ = LAYER[layer]
    x0, y0, x1, y1 = rect
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=PIN_DATATYPE))
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=PIN_DATATYPE))


def label(cell, layer, name, rect):
    """Port label for both extractors: Magic reads the pin datatype, the kit's LVS deck the text one."""
    pin(cell, layer, name, rect)
    number, _ = LAYER[layer]
    x0, y0, x1, y1 = rect
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=TEXT_DATATYPE))


def cuts(cell, layer, x0, y0, x1, y1, enclosure=None):
    """Fills a rectangle with as many cuts as fit, centred on it."""
    size, space, large_space, large, default = CUT[layer]
    inset = default if enclosure is None else enclosure
    x0, y0, x1, y1 = x0 + inset, y0 + inset, x1 - inset, y1 - inset

    def count(span, gap):
        return max(1, int((span + gap) / (size + gap) + 1e-6))

    nx, ny = count(x1 - x0, space), count(y1 - y0, space)
    if nx > large and ny > large:
        space = large_space
        nx, ny = count(x1 - x0, space), count(y1 - y0, space)
    array(cell, layer, (x0, y0, x1, y1), nx, ny, space, space)


def array(cell, layer, rect, nx, ny, gap_x, gap_y):
    """nx by ny cuts of a layer, gap_x and gap_y apart, centred on rect."""
    size = CUT[layer][0]
    x0, y0, x1, y1 = rect
    left = x0 + snap((x1 - x0 - nx * (size + gap_x) + gap_x) / 2)
    bottom = y0 + snap((y1 - y0 - ny * (size + gap_y) + gap_y) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * (size + gap_x), bottom + j * (size + gap_y)
            box(cell, layer, x, y, x + size, y + size)


def stack(cell, rect, low, high):
    """Metal pads on one rectangle from metal low to metal high, with Via1 to Via4 between."""
    x0, y0, x1, y1 = rect
    if (x1 - x0) * (y1 - y0) < MIN_AREA:
        rect = (x0, y0, x1, y0 + snap(MIN_AREA / (x1 - x0)) + GRID)
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for index, metal in enumerate(levels):
        box(cell, metal, *rect)
        if index:
            cuts(cell, f"Via{METALS.index(metal)}", *rect)


# ---- devices ---------------------------------------------------------------
def mos(cell, x, y, w, l, ng, gate_low, gate_high, kind="nmos"):
    """Finger array with its Activ's lower left corner at (x, y). Returns the centres of the
    source/drain regions, left to right, and the Metal1 strip's bottom and top."""
    finger = w / ng
    width = 2 * OUTER + ng * l + (ng - 1) * INNER
    box(cell, "Activ", x, y, x + width, y + finger)
    centres = [x + 0.15]
    for k in range(ng):
        gate = x + OUTER + k * (l + INNER)
        box(cell, "GatPoly", gate, gate_low, gate + l, gate_high)
        centres.append(gate + l + 0.19)
    size, space = CUT["Cont"][:2]
    rows = int((finger - 2 * 0.07 + space) / (size + space) + 1e-6)
    first = y + snap((finger - rows * (size + space) + space) / 2)
    last = first + (rows - 1) * (size + space) + size
    for centre in centres:
        for row in range(rows):
            bottom = first + row * (size + space)
            box(cell, "Cont", centre - 0.08, bottom, centre + 0.08, bottom + size)
        box(cell, "Metal1", centre - STRIP / 2, first - 0.05, centre + STRIP / 2, last + 0.05)
    if kind == "pmos":
        box(cell, "pSD", x - 0.18, y - 0.30, x + width + 0.18, y + finger + 0.30)
    return centres, first - 0.05, last + 0.05


def mos_width(l, ng):
    return 2 * OUTER + ng * l + (ng - 1) * INNER


def poly_resistor(cell, x, y, w, l, kind):
    """Straight rppd or rhigh bar, body from (x, y) to (x + w, y + l). Returns its two heads'
    Metal1, bottom first."""
    box(cell, "PolyRes", x, y, x + w, y + l)
    box(cell, "SalBlock", x - SIDE, y, x + w + SIDE, y + l)
    implants = ["pSD", "EXTBlock"] + (["nSD"] if kind == "rhigh" else [])
    for layer in implants:
        box(cell, layer, x - SIDE, y - IMPLANT, x + w + SIDE, y + l + IMPLANT)
    heads = []
    for low, sign in ((y, -1), (y + l, 1)):
        box(cell, "GatPoly", x, min(low, low + sign * HEAD), x + w, max(low, low + sign * HEAD))
        bar = sorted((low + sign * 0.20, low + sign * 0.36))
        box(cell, "Cont", x + 0.07, bar[0], x + w - 0.07, bar[1])
        metal = sorted((low + sign * 0.13, low + sign * 0.43))
        heads.append(box(cell, "Metal1", x + 0.02, metal[0], x + w - 0.02, metal[1]))
    return heads


def cmim(cell, x, y, w, l):
    """MIM capacitor with its Metal5 bottom plate; returns the TopMetal1 over the top plate."""
    box(cell, "MIM", x, y, x + w, y + l)
    box(cell, "Metal5", x - MIM_M5, y - MIM_M5, x + w + MIM_M5, y + l + MIM_M5)
    size, space, _, _, enclosure = CUT["Vmim"]
    nx = int((w - 2 * enclosure + space) / (size + space) + 1e-6)
    ny = int((l - 2 * enclosure + space) / (size + space) + 1e-6)
    left = x + snap((w - nx * (size + space) + space) / 2)
    bottom = y + snap((l - ny * (size + space) + space) / 2)
    cuts(cell, "Vmim", left, bottom, left + nx * (size + space) - space,
         bottom + ny * (size + space) - space, enclosure=0)
    reach = CUT["TopVia1"][4]
    return box(cell, "TopMetal1", left - reach, bottom - reach,
               left + nx * (size + space) - space + reach, bottom + ny * (size + space) - space + reach)


def tap_ring(cell, width, height, gap=0.0):
    """p+ substrate tie around the cell, open by gap in the middle of its north side; returns
    its Metal1 bottom side."""
    edge, inside = 0.03, RING - 0.03
    north = [(0, width)]
    if gap:
        west = snap((width - gap) / 2)
        north = [(0, west), (west + snap(gap), width)]
    sides = [(0, 0, width, RING), (0, 0, RING, height), (width - RING, 0, width, height)]
    sides += [(x0, height - RING, x1, height) for x0, x1 in north]
    for x0, y0, x1, y1 in sides:
        box(cell, "pSD", x0, y0, x1, y1)
    north = [(x0 + edge, x1 - edge) for x0, x1 in north]
    strips = [(edge, edge, width - edge, inside), (edge, edge, inside, height - edge),
              (width - inside, edge, width - edge, height - edge)]
    strips += [(x0, height - inside, x1, height - edge) for x0, x1 in north]
    for x0, y0, x1, y1 in strips:
        box(cell, "Activ", x0, y0, x1, y1)
        box(cell, "Metal1", x0, y0, x1, y1)
    cuts(cell, "Cont", edge, edge, width - edge, inside, enclosure=0.10)
    for x0, x1 in north:
        cuts(cell, "Cont", x0, height - inside, x1, height - edge, enclosure=0.10)
    for x in (edge, width - inside):
        cuts(cell, "Cont", x, inside + 0.08, x + inside - edge, height - inside - 0.08, enclosure=0.10)
    return (edge, edge, width - edge, inside)


# ---- shunt leaf ------------------------------------------------------------
def shunt(name):
    """Shunt branch: R_G and EN on the west side, the switch on the south tie, R_sh and C_B
    side by side above it, and the A landing on the east edge."""
    cell = gdstk.Cell(name)
    devices = sizes(name)
    rsh_w, rsh_l, _ = size(devices, name, "xrsh")
    cb_w, cb_l, _ = size(devices, name, "xcb")
    sw_w, sw_l, sw_ng = size(devices, name, "xsw")
    rg_w, rg_l, _ = size(devices, name, "xrg")
    ret = size(devices, name, "xret") if "xret" in devices else None

    # gate feed
    rg_x = RING + EXT_SPACE + SIDE
    rg_y = RING + EXT_SPACE + IMPLANT
    g_head, en_head = poly_resistor(cell, rg_x, rg_y, rg_w, rg_l, "rhigh")

    # switch, gate bar on the tie side
    bar_x, bar_low, bar_high = rg_x + rg_w + SIDE + 0.22, 0.60, 0.90
    act_x, act_y = bar_x + 0.45, bar_high + 0.20
    act_top = act_y + sw_w / sw_ng
    act_right = act_x + mos_width(sw_l, sw_ng)
    centres, strip_low, strip_high = mos(cell, act_x, act_y, sw_w, sw_l, sw_ng, bar_low, act_top + ENDCAP)
    box(cell, "GatPoly", bar_x, bar_low, act_right - OUTER, bar_high)
    box(cell, "Cont", bar_x + 0.07, bar_low + 0.07, bar_x + 0.23, bar_low + 0.23)
    box(cell, "Metal1", g_head[0], bar_low + 0.02, bar_x + 0.28, bar_high - 0.02)
    box(cell, "Metal1", g_head[0], bar_low + 0.02, g_head[2], g_head[3])

    # R_sh over the switch
    rsh_x = max(act_x + snap((act_right - act_x - rsh_w) / 2), rg_x + rg_w + 2 * SIDE + SAL_SPACE)
    rsh_y = act_top + 0.32 + IMPLANT
    m_head, a_head = poly_resistor(cell, rsh_x, rsh_y, rsh_w, rsh_l, "rppd")

    # C_B beside R_sh
    bus_low, bus_high = act_top + 0.20, act_top + 0.90
    cb_x = rsh_x + rsh_w + SIDE + 0.20
    cb_y = bus_high + 0.40 + MIM_M5
    plate = cmim(cell, cb_x, cb_y, cb_w, cb_l)

    # m: drains and R_sh on one Metal1 bus, stacked up to the top plate under C_B's corner.
    # The netlist puts m on the top plate, so the feed rises on TopMetal1 and A keeps Metal5.
    cx = plate[0] + FEED / 2
    m_stack = (cx - 0.73, bus_low, cx + 0.73, bus_high)
    for k, centre in enumerate(centres):
        if k % 2:
            box(cell, "Metal1", centre - STRIP / 2, strip_low, centre + STRIP / 2, bus_low + 0.05)
        else:
            box(cell, "Metal1", centre - STRIP / 2, 0.03, centre + STRIP / 2, strip_high)
    box(cell, "Metal1", min(centres[1] - STRIP / 2, m_head[0]), bus_low, m_stack[2], bus_high)
    stack(cell, m_stack, "Metal1", "Metal5")
    via_y = bus_low + 0.14
    cuts(cell, "TopVia1", cx - 0.63, via_y, cx + 0.63, via_y + 0.42, enclosure=0)
    box(cell, "TopMetal1", plate[0], via_y - 0.42, plate[0] + FEED, plate[3])

    # A: R_sh head up to the bottom plate, which runs east under the landing
    stack(cell, a_head, "Metal1", "Metal5")
    box(cell, "Metal5", a_head[0], a_head[1], cb_x, a_head[3])
    land_x = max(plate[2], plate[0] + FEED) + TM1_SPACE
    width = land_x + LANDING
    land = (land_x, cb_y - MIM_M5, width, cb_y + cb_l + MIM_M5)
    box(cell, "Metal5", cb_x, land[1], width, land[3])
    box(cell, "TopMetal1", *land)
    cuts(cell, "TopVia1", *land)

    # line DC return under the landing
    tops = [rg_y + rg_l, rsh_y + rsh_l]
    if ret:
        ret_w, ret_l, _ = ret
        ret_x = width - RING - EXT_SPACE - SIDE - ret_w
        vss_head, a_end = poly_resistor(cell, ret_x, rg_y, ret_w, ret_l, "rhigh")
        box(cell, "Metal1", vss_head[0], 0.03, vss_head[2], vss_head[3])
        stack(cell, a_end, "Metal1", "Metal5")
        box(cell, "Metal5", a_end[0], land[1], a_end[2], a_end[3])
        tops.append(rg_y + ret_l)
    height = snap(max(max(tops) + IMPLANT + EXT_SPACE + RING, land[3]) + GRID - 1e-9)

    vss = tap_ring(cell, width, height)
    pin(cell, "Metal1", "VSS", (vss[0] + 0.5, vss[1], vss[0] + 1.5, vss[3]))
    pin(cell, "Metal1", "EN", en_head)
    pin(cell, "TopMetal1", "A", land)
    return cell


# ---- bit driver ------------------------------------------------------------
def driver(name="dsa_drv"):
    """Two inverters side by side, NMOS on the south tie, PMOS in one NWell under the VDD tie."""
    cell = gdstk.Cell(name)
    stages = [("xn1", "xp1"), ("xn2", "xp2")]
    devices = sizes(name)
    n_finger = max(size(devices, name, n)[0] / size(devices, name, n)[2] for n, _ in stages)
    p_finger = max(size(devices, name, p)[0] / size(devices, name, p)[2] for _, p in stages)
    n_y = RING + 0.33
    p_y = n_y + n_finger + 0.70
    p_top = p_y + p_finger
    bar = (n_y + n_finger + ENDCAP, p_y - 0.14)
    rail = (p_top + 0.20, p_top + 0.71)

    x = WEST
    links, pads, right = [], [], x
    for n_dev, p_dev in stages:
        n_w, n_l, n_ng = size(devices, name, n_dev)
        p_w, p_l, p_ng = size(devices, name, p_dev)
        n_c, n_low, n_high = mos(cell, x, n_y, n_w, n_l, n_ng, n_y - ENDCAP, bar[1])
        p_c, p_low, p_high = mos(cell, x, p_y, p_w, p_l, p_ng, bar[0], p_top + ENDCAP, "pmos")
        right = x + max(mos_width(n_l, n_ng), mos_width(p_l, p_ng))
        box(cell, "GatPoly", x - 0.47, bar[0], right - OUTER, bar[1])
        box(cell, "Cont", x - 0.40, bar[0] + 0.07, x - 0.24, bar[0] + 0.23)
        pads.append(box(cell, "Metal1", x - 0.45, bar[0] + 0.02, x - 0.19, bar[1] - 0.02))

        link = (p_y - 0.40, p_y - 0.20)
        for k, centre in enumerate(n_c):
            low, high = (0.03, n_high) if k % 2 == 0 else (n_low, link[1])
            box(cell, "Metal1", centre - STRIP / 2, low, centre + STRIP / 2, high)
        for k, centre in enumerate(p_c):
            low, high = (p_low, rail[0] + 0.05) if k % 2 == 0 else (link[0], p_high)
            box(cell, "Metal1", centre - STRIP / 2, low, centre + STRIP / 2, high)
        drain_x = [c for k, c in enumerate(n_c) if k % 2] + [c for k, c in enumerate(p_c) if k % 2]
        links.append([min(drain_x) - STRIP / 2, link[0], max(drain_x) + STRIP / 2, link[1]])
        x = right + 0.90

    # stage 1 output feeds stage 2's gate; stage 2 output runs east to its label
    links[0][2] = pads[1][0]
    links[1][2] = right + 0.25
    for link in links:
        box(cell, "Metal1", *link)
    d_pad = box(cell, "Metal1", pads[0][0] - 0.20, pads[0][1], pads[0][2], pads[0][3])

    # VDD tie and NWell
    well_right = right + 0.31
    box(cell, "Activ", WEST, rail[0] + 0.15, right, rail[1])
    box(cell, "Metal1", WEST, rail[0], right, rail[1])
    cuts(cell, "Cont", WEST, rail[0] + 0.15, right, rail[1], enclosure=0.10)
    box(cell, "NWell", WEST - 0.31, p_y - 0.31, well_right, rail[1] + 0.24)

    width = snap(well_right + 0.30 + RING + GRID - 1e-9)
    height = snap(rail[1] + 0.24 + 0.30 + RING + GRID - 1e-9)
    vss = tap_ring(cell, width, height)
    pin(cell, "Metal1", "VSS", (vss[0] + 0.5, vss[1], vss[0] + 1.5, vss[3]))
    pin(cell, "Metal1", "VDD", (WEST, rail[0], WEST + 1.0, rail[1]))
    pin(cell, "Metal1", "D", d_pad)
    pin(cell, "Metal1", "ENB", tuple(links[0]))
    pin(cell, "Metal1", "EN", tuple(links[1]))
    return cell


# ---- pi leaves of the 4 and 8 dB cells -------------------------------------
LINE_BUS = 1.50             # line bus, room for two TopVia1 rows
GROW = 0.32            # TopMetal1 beyond a Metal5 bus, so that its TopVia1 keep 0.42
BAR = (0.30, 0.60)     # gate bar, measured from the edge of the bus it faces
KEEP = 3.00            # depth of a landing, and of the keep-out at a foreign lead
LEG_GAP = 1.00         # legs to the bypass switch
SWITCH_GAP = 0.60      # bypass to series switch
PAD = 0.73             # half width of a stack under two TopVia1
NORTH = 1.90           # L bus stack beyond the strips' bus, under the landing
STACK_GAP = 0.30       # L strips' stacks to the R strips', along the fingers
SEAM = 0.25            # bus array to the array under the L landing
CAP = 0.05             # strip end beyond its last cut (V1.c1, Mn.c1)
STRIP_CLEAR = 0.20           # strip's last cut to the edge of its bus, 0.24 from the bus's first row
COLUMN_SPACE = 0.23    # cuts along a strip
EDGE = 0.04            # bus edge to its via rows, the 0.05 endcap being met along the bus
TOP_SPACE = 0.44       # TopVia1 on a bus


# ---- helpers ---------------------------------------------------------------
def leads(spiral):
    """Lead width and centre pitch of a spiral, from its netlist."""
    params = next(p for p in sizes(spiral).values() if "nr_r" in p)
    return snap(params["w"]), snap(params["w"] + params["s"])


def moved(rect, move):
    (a, b), (c, d) = move(rect[0], rect[1]), move(rect[2], rect[3])
    return (min(a, c), min(b, d), max(a, c), max(b, d))


def place(cell, part, move):
    for polygon in part.polygons:
        points = [move(x, y) for x, y in polygon.points]
        cell.add(gdstk.Polygon(points, layer=polygon.layer, datatype=polygon.datatype))


def strip(cell, centre, bus_end, far_end, stack_end, stop=None):
    """Source/drain strip on Metal1 from its bus to its far end, stacked up to Metal5 from
    its bus to stack_end. Metal4 ends at stop if a route crosses the strip. Via1 to Via4 run
    along the stack wherever both of their metals are.

    The cuts are 0.23 um apart, not 0.22, which leaves their number unchanged on these
    strips. Magic joins cuts 0.22 apart into one contact with a single node at its centre,
    which would leave the far part of each strip on Metal1 alone in the extracted network."""
    low, high = sorted((bus_end, far_end))
    box(cell, "Metal1", centre - STRIP / 2, low, centre + STRIP / 2, high)
    span = sorted((bus_end, stack_end))
    crossed = span if stop is None else [span[0], min(span[1], stop)]
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        y0, y1 = crossed if metal == "Metal4" else span
        box(cell, metal, centre - STRIP / 2, y0, centre + STRIP / 2, y1)

    # cut column, its last cut clear of the bus's array
    if bus_end < stack_end:
        low, high = span[0] + STRIP_CLEAR, span[1] - CAP
    else:
        low, high = span[0] + CAP, span[1] - STRIP_CLEAR
    size = CUT["Via1"][0]
    count = int((high - low + COLUMN_SPACE) / (size + COLUMN_SPACE) + 1e-6)
    first = low + snap((high - low - count * (size + COLUMN_SPACE) + COLUMN_SPACE) / 2)
    for row in range(count):
        y = first + row * (size + COLUMN_SPACE)
        vias = ["Via1", "Via2"]
        if crossed[0] + CAP <= y and y + size <= crossed[1] - CAP:
            vias += ["Via3", "Via4"]
        for via in vias:
            box(cell, via, centre - size / 2, y, centre + size / 2, y + size)


def strip_grid(cell, layer, rect, space, along, edge):
    """Cuts over rect, space apart in y and along apart in x, kept edge = (x, y) inside it."""
    size = CUT[layer][0]
    x0, y0, x1, y1 = rect[0] + edge[0], rect[1] + edge[1], rect[2] - edge[0], rect[3] - edge[1]
    columns = int((x1 - x0 + along) / (size + along) + 1e-6)
    rows = int((y1 - y0 + space) / (size + space) + 1e-6)
    array(cell, layer, (x0, y0, x1, y1), columns, rows, along, space)


def bus(cell, rect, low="Metal1", reach=None):
    """Stack from metal low to Metal5 on rect, its cuts over reach (default rect). Via rows
    are 0.22 apart across the bus and 0.29 along it, because V1.b1 asks the wider space in
    one direction only."""
    for metal in METALS[METALS.index(low):METALS.index("Metal5") + 1]:
        box(cell, metal, *rect)
    for index in range(METALS.index(low) + 1, METALS.index("Metal5") + 1):
        space, along = CUT[f"Via{index}"][1:3]
        strip_grid(cell, f"Via{index}", reach or rect, space, along, (CUT["Via1"][4], EDGE))


def top_cuts(cell, rect, edge=(0.10, 0.10)):
    """TopVia1 over rect, 0.44 apart so that Magic keeps them apart (see strip)."""
    strip_grid(cell, "TopVia1", rect, TOP_SPACE, TOP_SPACE, edge)


def rise(cell, rect, centre):
    """Metal1 to Metal5 on rect and two TopVia1 near its bottom; returns the TopMetal1 they need."""
    stack(cell, rect, "Metal1", "Metal5")
    cuts(cell, "TopVia1", centre - 0.63, rect[1] + 0.14, centre + 0.63, rect[1] + 0.56, enclosure=0)
    return (centre - FEED / 2, rect[1] - 0.28, centre + FEED / 2, rect[1] + 0.98)


def clear(cell, spot):
    """Stops if top metal of the cell reaches into the spot where a spiral's other lead lands."""
    layers = {LAYER["TopMetal1"], LAYER["TopMetal2"]}
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) in layers]
    if gdstk.boolean(shapes, gdstk.rectangle(spot[:2], spot[2:]), "and"):
        raise SystemExit(f"layout: {cell.name}: top metal in the lead spot {spot}")


# ---- shunt leg -------------------------------------------------------------
def leg_height(switch, resistor):
    """Bus edge to the ring's pSD, with R_p stacked over the switch."""
    w, _, ng = switch
    return BAR[1] + 0.20 + w / ng + 0.32 + 2 * IMPLANT + resistor[1] + EXT_SPACE


def leg(switch, resistor, cap, height):
    """Shunt leg for the north side: the drains end at y = 0 on the line bus, and R_p is strapped
    to the ring, whose pSD begins at y = height. The MIM, if any, stands west of the switch
    with its bottom plate on the ring. Returns the part, the gate pad and the drain centres."""
    part = gdstk.Cell("leg")
    w, l, ng = switch
    r_w, r_l = resistor
    r_y = height - EXT_SPACE - IMPLANT - r_l
    bar_x = 0.0
    if cap:
        span = cap + 2 * MIM_M5
        plate = cmim(part, MIM_M5, height + RING - 0.03 - MIM_M5 - cap, cap, cap)
        stack(part, (0, height + 0.03, span, height + RING - 0.03), "Metal1", "Metal5")
        centre = span + 0.30 + PAD
        node = (centre - PAD, r_y - 0.83, centre + PAD, r_y - 0.13)
        feed = rise(part, node, centre)
        box(part, "TopMetal1", plate[0], feed[1], feed[2], plate[3])
        bar_x = node[2] + 0.30

    # switch, gate bar on the bus side
    act_x, act_y = bar_x + 0.45, BAR[1] + 0.20
    right = act_x + mos_width(l, ng)
    centres, low, high = mos(part, act_x, act_y, w, l, ng, BAR[0], act_y + w / ng + ENDCAP)
    box(part, "GatPoly", bar_x, BAR[0], right - OUTER, BAR[1])
    box(part, "Cont", bar_x + 0.07, BAR[0] + 0.07, bar_x + 0.23, BAR[0] + 0.23)
    gate = box(part, "Metal1", bar_x, BAR[0] + 0.02, bar_x + 0.28, BAR[1] - 0.02)

    # R_p over the switch, strapped to the ring
    r_x = snap(act_x + (right - act_x - r_w) / 2)
    south, north = poly_resistor(part, r_x, r_y, r_w, r_l, "rppd")
    box(part, "Metal1", north[0], north[1], north[2], height + 0.10)
    sources = [c for k, c in enumerate(centres) if k % 2 == 0]
    drains = [c for k, c in enumerate(centres) if k % 2]
    for centre in sources:
        box(part, "Metal1", centre - STRIP / 2, low, centre + STRIP / 2, south[3])
    for centre in drains:
        box(part, "Metal1", centre - STRIP / 2, 0, centre + STRIP / 2, high)
    west = node[0] if cap else min(sources[0] - STRIP / 2, south[0])
    box(part, "Metal1", west, south[1], max(sources[-1] + STRIP / 2, south[2]), south[3])
    return part, gate, drains


# ---- pi leaf ---------------------------------------------------------------
def pi_leaf(name):
    """Bypass switch between the L bus (north) and the R bus (south), the series branch east
    of it, the two shunt legs west of it mirrored about the middle, and the gate feeds in a
    band along the west edge."""
    cell = gdstk.Cell(name)
    devices = sizes(name)

    def switch(key):
        w, l, ng = size(devices, name, key)
        return round(w / ng / GRID) * GRID * ng, snap(l), ng

    def bar(key):
        return tuple(snap(value) for value in size(devices, name, key)[:2])

    def cap(key):
        return snap(size(devices, name, key)[0]) if key in devices else None

    lead_w, pitch = leads("dsa_ind_port")
    line_w, line_pitch = leads("dsa_ind_line")
    half = lead_w / 2
    byp, ser, shl, shr = (switch(key) for key in ("xbyp", "xser", "xshl", "xshr"))
    r_w, r_l = bar("xrser")
    c_ser = cap("xcser")
    trim = "xcpl" in devices
    ret = bar("xret") if "xret" in devices else None

    # rows, bottom up
    reach = max(leg_height(shl, bar("xrpl")), leg_height(shr, bar("xrpr")))
    y_r0 = RING + reach
    y_r1 = y_r0 + LINE_BUS
    y_act = y_r1 + BAR[1] + 0.20
    act_top = y_act + max(byp[0] / byp[2], ser[0] / ser[2])
    y_l0 = act_top + BAR[1] + 0.20
    y_l1 = y_l0 + LINE_BUS
    height = y_l1 + reach + RING
    y_mid = y_r0 + LINE_BUS / 2
    rows = {"xrgshl": y_l1 + 0.45, "xrgser": y_l0 - 0.45, "xrgbyp": y_r1 + 0.45, "xrgshr": y_r0 - 0.45}

    # gate feed band, east ends aligned
    feeds = {key: bar(key) for key in rows}
    band_x0 = RING + EXT_SPACE + 0.85
    band_x1 = band_x0 + max(l for _, l in feeds.values()) + 2 * IMPLANT
    heads = {}
    for key, (w, l) in feeds.items():
        heads[key] = turned(cell, band_x1 - IMPLANT - l, rows[key] - w / 2, w, l, "rhigh")

    # legs, the R leg a mirror image of its own drawing for the north side
    legs = [leg(shl, bar("xrpl"), cap("xcpl"), reach), leg(shr, bar("xrpr"), cap("xcpr"), reach)]
    boxes = [part.bounding_box() for part, _, _ in legs]
    origin = band_x1 + 0.60 - min(b[0][0] for b in boxes)
    bx = origin + max(b[1][0] for b in boxes) + LEG_GAP
    moves = [lambda x, y: (origin + x, y_l1 + y), lambda x, y: (origin + x, y_r0 - y)]
    pads, drains = [], []
    for (part, gate, centres), move in zip(legs, moves):
        place(cell, part, move)
        pads.append(moved(gate, move))
        drains.append([origin + c for c in centres])

    # bypass and series switch, drains up to the L bus, sources down to R and the series node.
    # Each strip is stacked only over the half nearest its own bus, where it carries most of
    # the current, and no plate of one net covers the switches. Stacks of two nets must never
    # run side by side, because the coupling across the bypass lies across the series arm in
    # the attenuating state and sets the cell's phase error.
    bw = mos_width(byp[1], byp[2])
    sx = bx + bw + SWITCH_GAP
    s_right = sx + mos_width(ser[1], ser[2])
    s_bar = (act_top + 0.20, act_top + 0.50)
    crossing = rows["xrgser"] - 0.13 - 0.21   # Metal4 space under the series gate's route
    gates = [(bx, byp, y_r1 + BAR[0], y_act + byp[0] / byp[2] + ENDCAP), (sx, ser, y_act - ENDCAP, s_bar[1])]
    for x, device, gate_low, gate_high in gates:
        centres, low, high = mos(cell, x, y_act, *device, gate_low, gate_high)
        middle = snap(y_act + device[0] / device[2] / 2)
        for k, centre in enumerate(centres):
            if k % 2:
                strip(cell, centre, y_l0, low, middle + STACK_GAP / 2, crossing if x == bx else None)
            else:
                strip(cell, centre, y_r1, high, middle - STACK_GAP / 2)
    box(cell, "GatPoly", bx - 0.45, y_r1 + BAR[0], bx + bw - OUTER, y_r1 + BAR[1])
    box(cell, "Cont", bx - 0.38, y_r1 + BAR[0] + 0.07, bx - 0.22, y_r1 + BAR[0] + 0.23)
    box(cell, "GatPoly", sx - 0.45, s_bar[0], s_right - OUTER, s_bar[1])
    box(cell, "Cont", sx - 0.38, s_bar[0] + 0.07, sx - 0.22, s_bar[0] + 0.23)
    box(cell, "Metal1", sx - 0.80, s_bar[0] + 0.02, sx - 0.17, s_bar[1] - 0.02)

    # gate routes, the series gate on Metal4 across the bypass's drains
    for key, end in (("xrgshl", pads[0][2]), ("xrgbyp", bx - 0.17), ("xrgshr", pads[1][2])):
        box(cell, "Metal1", heads[key][1][0], rows[key] - 0.13, end, rows[key] + 0.13)
    y = rows["xrgser"]
    east = heads["xrgser"][1]
    stack(cell, (east[0], y - 0.25, east[2], y + 0.25), "Metal1", "Metal4")
    stack(cell, (sx - 0.81, act_top + 0.15, sx - 0.48, act_top + 0.59), "Metal1", "Metal4")
    box(cell, "Metal4", east[0], y - 0.13, sx - 0.48, y + 0.13)

    # EN and ENB out to the west edge
    rail = (RING + 0.23, RING + 0.49)
    enable = [key for key in rows if key != "xrgbyp"]
    box(cell, "Metal1", rail[0], min(rows[k] for k in enable) - 0.13, rail[1], max(rows[k] for k in enable) + 0.13)
    for key in enable:
        box(cell, "Metal1", rail[0], rows[key] - 0.13, heads[key][0][2], rows[key] + 0.13)
    y = rows["xrgser"]
    box(cell, "Via1", rail[0] + 0.035, y - 0.095, rail[0] + 0.225, y + 0.095)
    en = box(cell, "Metal2", 0, y - 0.13, rail[1] + 0.05, y + 0.13)
    y, west = rows["xrgbyp"], heads["xrgbyp"][0]
    box(cell, "Via1", west[0] + 0.055, y - 0.095, west[0] + 0.245, y + 0.095)
    enb = box(cell, "Metal2", 0, y - 0.13, west[2], y + 0.13)

    # L bus, deepened under the landing
    y_l2 = y_l1 + NORTH
    box(cell, "Metal1", min(drains[0]) - STRIP / 2, y_l1 - 0.40, bx, y_l1)
    bus(cell, (bx, y_l0, bx + bw, y_l2))
    bus(cell, (bx + bw, y_l0, s_right, y_l1), reach=(sx, y_l0, s_right, y_l1))
    top_cuts(cell, (bx, y_l0, bx + bw, y_l2))
    box(cell, "TopMetal1", bx - GROW, y_l0 - GROW, bx + bw + GROW, y_l2 + GROW)

    # L landing over the bypass's east end, the bus stacked on under it
    xl = bx + bw - half
    land_l = box(cell, "TopMetal1", xl - half, y_l1, xl + half, height)
    under = (xl - half, y_l2 + SEAM, xl + half, height - KEEP)
    bus(cell, (xl - half, y_l2, xl + half, height - KEEP), reach=under)
    top_cuts(cell, under, (CUT["TopVia1"][4], 0.10))

    # R bus, landing under the bypass's west end
    xr = bx + half
    m_x0 = bx + bw + GROW + TM1_SPACE if trim else s_right - 2.20
    r_east = min(bx + bw + GROW, m_x0 - TM1_SPACE)
    box(cell, "Metal1", min(drains[1]) - STRIP / 2, y_r0, bx, y_r0 + 0.40)
    bus(cell, (bx, y_r0, bx + bw, y_r1))
    box(cell, "TopMetal1", bx - GROW, y_r0 - GROW, r_east, y_r1 + GROW)
    box(cell, "TopMetal1", xr - half, 0, xr + half, y_r1 + GROW)

    # line spiral's leads
    # The line spiral's ring is centred between its leads, so the pair is centred on the leaf
    # to keep that ring clear of the port spirals' rings above and below.
    y_m = snap(height / 2 + line_pitch / 2)
    y_t = y_m - line_pitch

    # series node, from its bus up to the MIM's top plate
    m_x1 = m_x0 + FEED if trim else s_right + GROW
    m_low = y_mid - 1.0
    cap_y = y_m if trim else y_mid
    bus(cell, (sx, y_r0, s_right, y_r1))
    cuts(cell, "TopVia1", m_x0 + 0.42, y_mid - 0.58, m_x1 - 0.42, y_mid + 0.58, enclosure=0)
    plate_x0 = s_right + 0.60
    plate_x1 = plate_x0 + c_ser + 2 * MIM_M5
    top_plate = cmim(cell, plate_x0 + MIM_M5, cap_y - c_ser / 2, c_ser, c_ser)

    # R_ser below, its south head joining R and the MIM's bottom plate.
    # With the trim spiral T's run, a lead width tall from the foot of the north head's feed,
    # ends a TopMetal1 space under M's riser. Otherwise the north head runs just under the
    # series node's bus.
    x0 = max(bx, plate_x1 - r_w)
    r_top = m_low - TM1_SPACE - line_w + 0.15 if trim else y_r0 - 0.68
    south, north = poly_resistor(cell, x0, r_top - r_l, r_w, r_l, "rppd")
    low = south[1] - 0.40
    box(cell, "Metal1", min(xr - half, x0), south[1], max(x0 + r_w, plate_x1), south[3])
    stack(cell, (plate_x0, low, plate_x1, south[3]), "Metal1", "Metal5")

    # Metal2 to Metal5 over R_ser, south head to R bus
    box(cell, "Metal1", xr - half, low, xr + half, south[3])
    cuts(cell, "Via1", xr - half, low, xr + half, south[3])
    bus(cell, (bx, low, bx + bw, y_r0), "Metal2", (bx, low, bx + bw, y_r0 - 0.25))
    top_cuts(cell, (bx, low, r_east - GROW, y_r1))
    box(cell, "TopMetal1", bx - GROW, low - GROW, r_east, y_r0)
    box(cell, "Metal5", plate_x0, low, plate_x1, cap_y - c_ser / 2)
    width = snap(max(x0 + r_w + SIDE + EXT_SPACE, plate_x1 + 0.50) + RING + GRID - 1e-9)
    if trim:
        box(cell, "TopMetal1", m_x0, m_low, m_x1, y_m + line_w / 2)
        box(cell, "TopMetal1", m_x0, y_m - line_w / 2, width, y_m + line_w / 2)

        # T rises east of M's riser, its stack kept off the Metal5 down to the MIM
        t_x0 = m_x1 + TM1_SPACE
        centre = plate_x0 - 0.30 - PAD
        feed = rise(cell, (centre - PAD, north[1], centre + PAD, north[1] + 0.70), centre)
        box(cell, "TopMetal1", feed[0], feed[1], t_x0 + line_w, feed[1] + line_w)
        box(cell, "TopMetal1", t_x0, feed[1], t_x0 + line_w, y_t + line_w / 2)
        box(cell, "TopMetal1", t_x0, y_t - line_w / 2, width, y_t + line_w / 2)
    else:
        box(cell, "TopMetal1", m_x0, m_low, top_plate[2], y_mid + 1.0)
        box(cell, "Metal1", sx, north[1], s_right, y_r0)

    # line DC return, A to the north ring
    xa = xl - pitch
    if ret:
        ret_w, ret_l = ret
        ret_y = height - RING - EXT_SPACE - IMPLANT - ret_l
        a_head, vss_head = poly_resistor(cell, xa - ret_w / 2, ret_y, ret_w, ret_l, "rhigh")
        box(cell, "Metal1", vss_head[0], vss_head[1], vss_head[2], height - RING + 0.10)
        feed = rise(cell, (xa - PAD, a_head[1] - 0.40, xa + PAD, a_head[3]), xa)
        land_a = box(cell, "TopMetal1", xa - half, feed[1], xa + half, height)

    # ring, ports and the other leads' spots
    vss = tap_ring(cell, width, height)
    label(cell, "Metal1", "VSS", (vss[0] + 0.5, vss[1], vss[0] + 1.5, vss[3]))
    label(cell, "Metal2", "EN", en)
    label(cell, "Metal2", "ENB", enb)
    label(cell, "TopMetal1", "L", (land_l[0], height - KEEP, land_l[2], height))
    label(cell, "TopMetal1", "R", (xr - half, 0, xr + half, KEEP))
    if ret:
        label(cell, "TopMetal1", "A", (land_a[0], height - KEEP, land_a[2], height))
    else:
        clear(cell, (xa - half - TM1_SPACE, height - KEEP, xa + half + TM1_SPACE, height))
    clear(cell, (xr + pitch - half - TM1_SPACE, 0, xr + pitch + half + TM1_SPACE, KEEP))
    if trim:
        label(cell, "TopMetal1", "M", (width - KEEP, y_m - line_w / 2, width, y_m + line_w / 2))
        label(cell, "TopMetal1", "T", (width - KEEP, y_t - line_w / 2, width, y_t + line_w / 2))
    return cell


def landings(cell):
    """Pin rectangles of the ports on TopMetal1, by name."""
    layer = LAYER["TopMetal1"][0]
    pins = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (layer, PIN_DATATYPE)]
    found = {}
    for text in cell.labels:
        if (text.layer, text.texttype) == (layer, TEXT_DATATYPE):
            x, y = text.origin
            (x0, y0), (x1, y1) = next(b for b in pins if b[0][0] <= x <= b[1][0] and b[0][1] <= y <= b[1][1])
            found[text.text] = (x0, y0, x1, y1)
    return found


# ---- SPDT, through-arm middle and pad of the 16 dB cell --------------------
PORT_LEAD = 6.00       # port spiral lead, the C landing
ARM_LEAD = 10.00       # arm spiral lead, the T, P, PL and PR landings
ARM_GAP = 3.00             # through leaf's T bus, and the SPDT switches' spacing about the C line
TIE = RING + EXT_SPACE + IMPLANT   # resistor body next to the tie ring
FEED_GAP = 0.84        # Activ to the gate feed's body, past the bar's contact
COLUMN = 2 * SIDE + SAL_SPACE      # body edge to body edge of side-by-side resistors
RISE = 1.00            # resistor head risen to TopMetal1, one TopVia1 row
GAP = TM1_SPACE / 2 + 0.18        # half the TopMetal1 gap between PL and PR
ARM_BUS = 4.50         # SPDT arm bus, Metal1 to TopMetal1, five TopVia1 rows
TIE_DEPTH = 5.00       # substrate tie block under each SPDT landing
WIDE_SPACE = 0.22      # Metal1 next to a wide bus (M1.e)
VIA_END = 0.05         # strip end beyond its last Via1 and Via2 (V1.c1, Vn.c1, Mn.c1)
BUS_CLEAR = CUT["Via1"][2] - CUT["Via1"][4]   # strip's last cut to a bus edge, the bus array's spacing
REACH = CUT["TopVia1"][4]          # TopMetal1 beyond a TopVia1 (TV1.d)
UNDER = 0.10           # Metal5 beyond a TopVia1 (TV1.c)


def up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def turned(cell, x, y, w, l, kind):
    """Poly resistor lying along x, body from (x, y) to (x + l, y + w); returns its west and
    east heads' Metal1."""
    scratch = gdstk.Cell("turned_sw")
    heads = poly_resistor(scratch, 0, 0, w, l, kind)
    for polygon in scratch.polygons:
        cell.add(polygon.rotate(-math.pi / 2).translate(x, y + w))
    return [(x + y0, y + w - x1, x + y1, y + w - x0) for x0, y0, x1, y1 in heads]


def gate_bar(cell, x0, right, low):
    """Gate bar from x0 to its contact east of the Activ; returns the contact's Metal1."""
    box(cell, "GatPoly", x0, low, right + 0.42, low + 0.30)
    box(cell, "Cont", right + 0.19, low + 0.07, right + 0.35, low + 0.23)
    return box(cell, "Metal1", right + 0.14, low + 0.02, right + 0.40, low + 0.28)


def columns(cell, centres, odd, even):
    """Metal over every source/drain column, odd and even ones each given as (low, high, span).
    A span (low, high) stacks the strip on Metal1 to Metal3 with a Via1 and Via2 column over it;
    None leaves it on Metal1."""
    size, space = CUT["Via1"][:2]
    for k, centre in enumerate(centres):
        low, high, span = odd if k % 2 else even
        metals = ("Metal1", "Metal2", "Metal3") if span else ("Metal1",)
        for metal in metals:
            box(cell, metal, centre - STRIP / 2, low, centre + STRIP / 2, high)
        if not span:
            continue
        count = int((span[1] - span[0] + space) / (size + space) + 1e-6)
        first = span[0] + snap((span[1] - span[0] - count * (size + space) + space) / 2)
        for row in range(count):
            bottom = first + row * (size + space)
            for via in ("Via1", "Via2"):
                box(cell, via, centre - size / 2, bottom, centre + size / 2, bottom + size)


def dense_grid(cell, layer, rect):
    """Fills a wide pad with cuts, at the large-array space one way and the plain space the
    other, which is as dense as V1.b1 and Vn.b1 allow."""
    size, space, wide, _, inset = CUT[layer]
    x0, y0, x1, y1 = rect[0] + inset, rect[1] + inset, rect[2] - inset, rect[3] - inset

    def count(span, gap):
        return max(1, int((span + gap) / (size + gap) + 1e-6))

    plain = (count(x1 - x0, space), count(y1 - y0, space))
    if min(plain) <= 3:
        pitches = [(space, space)]
    else:
        pitches = [(wide, space), (space, wide)]
    gap_x, gap_y = max(pitches, key=lambda gaps: count(x1 - x0, gaps[0]) * count(y1 - y0, gaps[1]))
    array(cell, layer, (x0, y0, x1, y1), count(x1 - x0, gap_x), count(y1 - y0, gap_y), gap_x, gap_y)


def bus_stack(cell, rect, metal1=None):
    """Metal1 to Metal5 bus with dense Via1 to Via4 arrays; metal1 trims the Metal1 pad."""
    box(cell, "Metal1", *(metal1 or rect))
    for level in range(2, 6):
        box(cell, f"Metal{level}", *rect)
        dense_grid(cell, f"Via{level - 1}", metal1 if level == 2 and metal1 else rect)


# ---- SPDT ------------------------------------------------------------------
def spdt_side(devices, name, switch, feed, cap, ground, x, land, head, bus, top):
    """One SPDT side drawn upward from the C line at y = 0 to the tie at y = top: the series
    switch, its arm's bus and landing, and the shunt C and grounding switch above that bus.
    head is the grounding switch's feed head and bus the control bus's x span. Returns the
    cell, the gate feed's far head and the half depth of the C bus."""
    cell = gdstk.Cell(switch)
    sw_w, sw_l, sw_ng = size(devices, name, switch)
    rg_w, rg_l, _ = size(devices, name, feed)
    c_w, c_l, _ = size(devices, name, cap)
    g_w, g_l, g_ng = size(devices, name, ground)

    # series switch, C columns stacked into the C bus, arm columns over the gate bar.
    # Only the C columns are stacked. Stacking both nets puts their Metal2 and Metal3 side by
    # side, which triples the off switch's C to P coupling and costs more loss than it saves.
    act_y = ARM_GAP / 2 + 0.25
    act_top = act_y + sw_w / sw_ng
    right = x + mos_width(sw_l, sw_ng)
    centres, low, high = mos(cell, x, act_y, sw_w, sw_l, sw_ng, act_y - ENDCAP, act_top + 0.50)
    gate = gate_bar(cell, x + OUTER, right, act_top + 0.20)
    depth = low - WIDE_SPACE
    bus_low = act_top + 0.75
    bus_high = bus_low + ARM_BUS
    columns(cell, centres, (depth - 0.50, high, (depth + BUS_CLEAR, high - VIA_END)), (low, bus_low + 0.50, None))
    bus_stack(cell, (x, bus_low, right, bus_high))
    cuts(cell, "TopVia1", land[0] + REACH, bus_low + REACH, min(right - UNDER, land[1] - REACH), bus_high - UNDER,
         enclosure=0)
    box(cell, "TopMetal1", land[0], bus_low, land[1], top)

    # gate feed, its far head out to the control bus
    feed_x = right + FEED_GAP
    far, near = poly_resistor(cell, feed_x, gate[1] - 0.13 - rg_l, rg_w, rg_l, "rhigh")
    box(cell, "Metal1", gate[0], gate[1], near[2], gate[3])
    box(cell, "Metal1", far[0], far[1], bus[1], far[3])
    cuts(cell, "Via1", bus[0], far[1], bus[1], far[3])

    # grounding switch on the arm bus, sources up to the tie. Its columns stay on Metal1, since
    # at 31 ohm and more stacking would only add capacitance to the arm.
    g_right = right - 0.50
    g_x = g_right - mos_width(g_l, g_ng)
    g_y = bus_high + 0.30
    g_top = g_y + g_w / g_ng
    strap = g_top + 0.77
    if strap + 1.0 > top - RING:
        raise SystemExit(f"layout: {name}: {ground} does not fit under the tie")
    centres, low, high = mos(cell, g_x, g_y, g_w, g_l, g_ng, g_y - ENDCAP, g_top + 0.50)
    g_gate = gate_bar(cell, g_x + OUTER, g_right, g_top + 0.20)
    columns(cell, centres, (bus_high - 0.10, high, None), (low, strap, None))
    box(cell, "Metal1", centres[0] - STRIP / 2, strap, centres[-1] + STRIP / 2, top - 0.03)
    box(cell, "Metal1", g_gate[0], g_gate[1], head[2], g_gate[3])
    box(cell, "Metal1", head[0], g_gate[1], head[2], head[3])

    # shunt C beside it, bottom plate up to the tie
    c_x, c_y = land[0] + 0.20 + MIM_M5, bus_high + 0.30 + MIM_M5
    cmim(cell, c_x, c_y, c_w, c_l)
    tie = (c_x, top - 1.20, c_x + 1.00, top - 0.03)
    box(cell, "Metal5", c_x, c_y + c_l, tie[2], tie[3])
    stack(cell, tie, "Metal1", "Metal5")

    # substrate tie under the landing, west of the grounding switch. The switches' junction
    # currents return through it rather than along the narrow ring.
    block = (0.03, top - TIE_DEPTH, g_x - 0.70, top - 0.03)
    box(cell, "pSD", block[0] - 0.03, block[1] - 0.03, block[2] + 0.03, block[3] + 0.03)
    box(cell, "Activ", *block)
    box(cell, "Metal1", *block)
    cuts(cell, "Cont", RING, block[1], block[2], top - RING, enclosure=0.10)
    return cell, far, depth


def spdt_leaf(name="dsa_spdt16"):
    """Through switch above the C bus and pi switch below it, mirrored about the C line; the
    two long grounding feeds and the EN/ENB bus run up the east side."""
    cell = gdstk.Cell(name)
    devices = sizes(name)
    sw_w, sw_l, sw_ng = size(devices, name, "xth")
    thg_w, thg_l, _ = size(devices, name, "xrgthg")
    pg_w, pg_l, _ = size(devices, name, "xrgpg")
    feed_w = max(size(devices, name, feed)[0] for feed in ("xrgth", "xrgpi"))
    x = RING + 0.58
    right = x + mos_width(sw_l, sw_ng)
    land = (KEEP, KEEP + ARM_LEAD)

    # long grounding feeds, tie to tie
    pg_x = right + FEED_GAP + feed_w + COLUMN
    thg_x = pg_x + pg_w + COLUMN
    width = up(thg_x + thg_w + SIDE + EXT_SPACE + RING)
    middle = up(TIE + thg_l / 2)
    height = 2 * middle
    en_low, thg_head = poly_resistor(cell, thg_x, TIE, thg_w, thg_l, "rhigh")
    pg_head, enb_low = poly_resistor(cell, pg_x, TIE, pg_w, pg_l, "rhigh")
    bus = (thg_x, thg_x + thg_w)

    # both sides, the pi side mirrored
    x0, y0, x1, y1 = thg_head
    through, enb_high, depth = spdt_side(devices, name, "xth", "xrgth", "xct", "xthg", x, land,
                                         (x0, y0 - middle, x1, y1 - middle), bus, height - middle)
    x0, y0, x1, y1 = pg_head
    pi, en_high, _ = spdt_side(devices, name, "xpi", "xrgpi", "xcp", "xpg", x, land,
                               (x0, middle - y1, x1, middle - y0), bus, middle)
    for polygon in through.polygons:
        cell.add(polygon.translate(0, middle))
    for polygon in pi.polygons:
        cell.add(polygon.mirror((0, 0), (1, 0)).translate(0, middle))

    # C bus between the switches, its Metal5 out under the whole lead for TopVia1 rows
    bus_stack(cell, (x, middle - depth, right, middle + depth))
    reach = PORT_LEAD / 2 - REACH + UNDER
    box(cell, "Metal5", x, middle - reach, right, middle + reach)
    cuts(cell, "TopVia1", x + UNDER, middle - reach + UNDER, right - REACH, middle + reach - UNDER, enclosure=0)
    box(cell, "TopMetal1", 0, middle - PORT_LEAD / 2, right, middle + PORT_LEAD / 2)

    # EN below the C line, ENB above it, both on Metal2 over the long feed
    en = (bus[0], middle - en_high[3], width, middle - en_high[1])
    enb = (bus[0], middle + enb_high[1], width, middle + enb_high[3])
    box(cell, "Metal2", bus[0], en_low[1], bus[1], en[3])
    cuts(cell, "Via1", bus[0], en_low[1], bus[1], en_low[3])
    box(cell, "Metal1", enb_low[0], enb_low[1], bus[1], enb_low[3])
    box(cell, "Metal2", bus[0], enb_low[1], bus[1], enb[3])
    cuts(cell, "Via1", bus[0], enb_low[1], bus[1], enb_low[3])

    vss = tap_ring(cell, width, height)
    label(cell, "Metal1", "VSS", (vss[0] + 0.5, vss[1], vss[0] + 1.5, vss[3]))
    label(cell, "Metal2", "EN", box(cell, "Metal2", *en))
    label(cell, "Metal2", "ENB", box(cell, "Metal2", *enb))
    label(cell, "TopMetal1", "C", (0, middle - PORT_LEAD / 2, LANDING, middle + PORT_LEAD / 2))
    label(cell, "TopMetal1", "T", (land[0], height - LANDING, land[1], height))
    label(cell, "TopMetal1", "P", (land[0], 0, land[1], LANDING))
    return cell


# ---- through arm's middle --------------------------------------------------
def thru_leaf(name="dsa_thru16", least=0.0):
    """Grounding switch on the south tie with its bus under the T line, the gate feed and the
    DC return east of it, and the shunt C over both feeds."""
    cell = gdstk.Cell(name)
    devices = sizes(name)
    sw_w, sw_l, sw_ng = size(devices, name, "xg")
    rg_w, rg_l, _ = size(devices, name, "xrg")
    ret_w, ret_l, _ = size(devices, name, "xret")
    c_w, c_l, _ = size(devices, name, "xct")

    # switch, sources down to the tie, drains stacked up to the T bus. The bus reaches down
    # over the gate bar, its Metal1 clear of the bar's contact.
    act_x = act_y = RING + 0.33
    act_top = act_y + sw_w / sw_ng
    right = act_x + mos_width(sw_l, sw_ng)
    centres, low, high = mos(cell, act_x, act_y, sw_w, sw_l, sw_ng, act_y - ENDCAP, act_top + 0.50)
    gate = gate_bar(cell, act_x + OUTER, right, act_top + 0.20)
    bus = (act_x, high + WIDE_SPACE, right, act_top + 0.75 + ARM_GAP)
    columns(cell, centres, (low, bus[1] + 0.50, (low + VIA_END, bus[1] - BUS_CLEAR)), (0.03, high, None))
    bus_stack(cell, bus, (bus[0], bus[1], gate[0] - 0.18, bus[3]))
    cuts(cell, "TopVia1", *bus, enclosure=UNDER)

    # gate feed, EN down to the south edge
    rg_x = right + FEED_GAP
    en_head, g_head = poly_resistor(cell, rg_x, TIE, rg_w, rg_l, "rhigh")
    box(cell, "Metal1", gate[0], gate[1], g_head[2], gate[3])
    box(cell, "Metal1", g_head[0], min(gate[1], g_head[1]), g_head[2], max(gate[3], g_head[3]))
    cuts(cell, "Via1", *en_head)
    en = box(cell, "Metal2", en_head[0], 0, en_head[2], en_head[3])

    # DC return, T head bridged to the bus
    ret_x = rg_x + rg_w + COLUMN
    vss_head, t_head = poly_resistor(cell, ret_x, TIE, ret_w, ret_l, "rhigh")
    if not bus[1] <= t_head[1] < t_head[3] <= bus[3]:
        raise SystemExit(f"layout: {name}: xret's head misses the T bus")
    box(cell, "Metal1", vss_head[0], 0.03, vss_head[2], vss_head[3])
    box(cell, "Metal1", right - 0.50, t_head[1], t_head[2], t_head[3])

    # shunt C over the feeds, bottom plate down to the tie
    c_x, c_y = right + 0.30 + MIM_M5, 1.00 + MIM_M5
    cmim(cell, c_x, c_y, c_w, c_l)
    plate = c_x + c_w + MIM_M5
    stack(cell, (plate - 1.00, 0.03, plate, c_y), "Metal1", "Metal5")

    width = max(up(plate + 0.20 + RING), least)
    height = up(max(bus[3] + 0.25 + RING, ARM_LEAD))
    middle = snap(height / 2)
    box(cell, "TopMetal1", 0, middle - ARM_LEAD / 2, width, middle + ARM_LEAD / 2)

    vss = tap_ring(cell, width, height)
    label(cell, "Metal1", "VSS", (vss[0] + 0.5, vss[1], vss[0] + 1.5, vss[3]))
    label(cell, "Metal2", "EN", en)
    label(cell, "TopMetal1", "T", (0, middle - ARM_LEAD / 2, LANDING, middle + ARM_LEAD / 2))
    label(cell, "TopMetal1", "T", (width - LANDING, middle - ARM_LEAD / 2, width, middle + ARM_LEAD / 2))
    return cell


# ---- pi pad ----------------------------------------------------------------
def pad_leg(devices, name, resistor, cap):
    """West shunt leg: R from the south tie, its upper head risen to TopMetal1, and C above it
    with its bottom plate on the west tie. Returns the cell, the riser and the leg's east edges
    (resistor implant, bottom plate)."""
    cell = gdstk.Cell(resistor)
    r_w, r_l, _ = size(devices, name, resistor)
    c_w, c_l, _ = size(devices, name, cap)
    x = RING + EXT_SPACE + SIDE
    vss, node = poly_resistor(cell, x, TIE, r_w, r_l, "rppd")
    box(cell, "Metal1", vss[0], 0.03, vss[2], vss[3])
    rise = (node[0], node[1], node[2], node[1] + RISE)
    stack(cell, rise, "Metal1", "Metal5")
    cuts(cell, "TopVia1", *rise, enclosure=0.10)

    c_x, c_y = 0.60 + MIM_M5, rise[3] + 0.30 + MIM_M5
    cmim(cell, c_x, c_y, c_w, c_l)
    box(cell, "Metal5", 0.03, c_y - MIM_M5, c_x, c_y + c_l + MIM_M5)
    stack(cell, (0.03, c_y, 0.60, c_y + c_l), "Metal1", "Metal5")
    return cell, rise, (x + r_w + SIDE, c_x + c_w + MIM_M5, c_y + c_l + MIM_M5)


def pad_leaf(name="dsa_pad16"):
    """Two legs mirrored about the middle, the series R across the TopMetal1 gap between them,
    and the series C under PL's TopMetal1 with its bottom plate reaching PR's riser."""
    cell = gdstk.Cell(name)
    devices = sizes(name)
    s_w, s_l, _ = size(devices, name, "xrser")
    c_w, c_l, _ = size(devices, name, "xcser")
    west, rise, reach = pad_leg(devices, name, "xrpl", "xcpl")
    east = pad_leg(devices, name, "xrpr", "xcpr")[0]

    middle = up(max(reach[0] + EXT_SPACE + IMPLANT + s_l / 2,
                    reach[1] + 0.30 + 2 * MIM_M5 + c_w + 0.10 + GAP))
    width = 2 * middle
    height = up(max(reach[2] + 0.48, ARM_LEAD))
    for polygon in west.polygons:
        cell.add(polygon)
    for polygon in east.polygons:
        cell.add(polygon.mirror((middle, 0), (middle, 1)))

    # series R, heads bridged to the legs' risers
    west_head, east_head = turned(cell, middle - s_l / 2, RING + EXT_SPACE + SIDE, s_w, s_l, "rppd")
    box(cell, "Metal1", rise[2] - 0.10, rise[1], west_head[2], rise[3])
    box(cell, "Metal1", east_head[0], rise[1], width - rise[2] + 0.10, rise[3])

    # series C, bottom plate over to PR's riser
    c_x, c_y = middle - GAP - 0.10 - c_w, rise[3] + 0.30 + MIM_M5
    cmim(cell, c_x, c_y, c_w, c_l)
    box(cell, "Metal5", middle - GAP, rise[1], width - rise[2] + 0.50, c_y)

    yp = snap(height / 2)
    box(cell, "TopMetal1", 0, yp - ARM_LEAD / 2, middle - GAP, yp + ARM_LEAD / 2)
    box(cell, "TopMetal1", middle + GAP, yp - ARM_LEAD / 2, width, yp + ARM_LEAD / 2)

    vss = tap_ring(cell, width, height)
    label(cell, "Metal1", "VSS", (vss[0] + 0.5, vss[1], vss[0] + 1.5, vss[3]))
    label(cell, "TopMetal1", "PL", (0, yp - ARM_LEAD / 2, LANDING, yp + ARM_LEAD / 2))
    label(cell, "TopMetal1", "PR", (width - LANDING, yp - ARM_LEAD / 2, width, yp + ARM_LEAD / 2))
    return cell

# ---- spiral leaf -----------------------------------------------------------
def inductor_min_d(w, s):
    """Smallest inner diameter of a one-turn inductor2, as the kit's PCell computes it."""
    return snap((s + 2 * w) * (1 + math.sqrt(2)) / 2 + 2 * PCELL_GRID) * 2


def octagon(d, y=0.0):
    """Octagon of inner width d across flats, standing on y, as the PCell draws its marker."""
    side = snap(d / (2 * (1 + math.sqrt(2)))) * 2
    leg = (d - side) / 2
    return [(side / 2, y), (d / 2, y + leg), (d / 2, y + leg + side), (side / 2, y + d),
            (-side / 2, y + d), (-d / 2, y + leg + side), (-d / 2, y + leg), (-side / 2, y)]


def lead_path(cell, x0, x1, bottom, top, jog):
    """A lead from the turn down to bottom. A jog moves it toward +x by 45 degrees just
    below the IND edge, so that a wide lead pair that runs long outside the marker stands
    TM2_WIDE_SPACE apart (TM2.bR); the two sides turn at heights that keep the width."""
    if not jog:
        box(cell, "TopMetal2", x0, bottom, x1, top)
        return
    high = -1.0                                   # the outer side turns just below the pin
    low = high - snap((x1 - x0) * (math.sqrt(2) - 1))
    layer, datatype = LAYER["TopMetal2"]
    cell.add(gdstk.Polygon([(x0, top), (x0, low), (x0 + jog, low - jog), (x0 + jog, bottom),
                            (x1 + jog, bottom), (x1 + jog, high - jog), (x1, high), (x1, top)],
                           layer=layer, datatype=datatype))


def spiral(name, drop=0.0, bend=None):
    """One-turn inductor2 on TopMetal2 as the kit's PCell draws it, its two leads ending on
    TopMetal2 and TopMetal1 landings below the IND marker, and a substrate-tie ring.

    drop runs both leads further down, below the ring. bend = (depth, reach) runs LB down
    by depth below the ring and then reach along x, outward for a positive reach. A wide
    pair whose leads run more than TM2_RUN outside the marker has LB jogged outward.
    """
    devices = sizes(name)
    inductors = [params for params in devices.values() if "nr_r" in params]
    if len(inductors) != 1:
        raise SystemExit(f"layout: {name} must hold exactly one inductor2")
    params = inductors[0]
    w, s, d, turns = params["w"], params["s"], params["d"], round(params["nr_r"])
    if turns != 1:
        raise SystemExit(f"layout: {name}: only one-turn spirals are drawn, not nr_r = {turns}")
    if d < inductor_min_d(w, s) - 1e-6:
        raise SystemExit(f"layout: {name}: d = {d:.3f} um is under the PCell's smallest "
                         f"{inductor_min_d(w, s):.3f} um for w = {w} um and s = {s} um")
    cell = gdstk.Cell(name)
    root2 = math.sqrt(2)
    var = 1 + root2

    # turn, two halves and the top bar, PCell coordinates
    side = snap(d / (2 * var)) * 2
    leg = (d - side) / 2
    cross = snap(w / root2 + s / 2)
    x_via = cross + snap(s * 0.4143) + 2 * PCELL_GRID
    bend_in = snap(w * 0.4143) + PCELL_GRID
    lead = SHORT_LEAD.get(name, LEAD)
    y = lead
    half = [(s / 2, y), (s / 2, y + w), (side / 2, y + w), (d / 2, y + w + leg),
            (d / 2, y + w + leg + side), (side / 2, y + w + d), (x_via, y + w + d), (x_via, y + 2 * w + d),
            (side / 2 + bend_in, y + d + 2 * w), ((d + 2 * w) / 2, y + w + leg + side + bend_in),
            ((d + 2 * w) / 2, y + w + leg - bend_in), (side / 2 + bend_in, y)]
    layer, datatype = LAYER["TopMetal2"]
    for sign in (1, -1):
        cell.add(gdstk.Polygon([(sign * x, y) for x, y in half], layer=layer, datatype=datatype))
    box(cell, "TopMetal2", -x_via, y + w + d, x_via, y + 2 * w + d)

    # leads through the IND edge onto the landings, TopMetal1 under each landing's last LAND
    lead_x = (w + s) / 2
    run = 1 + LAND + min(drop, bend[0] if bend else drop)
    jog = TM2_WIDE_SPACE - s if w > TM2_WIDE and run > TM2_RUN and s < TM2_WIDE_SPACE else 0.0
    ports = {}
    for port, sign in (("LA", -1), ("LB", 1)):
        x0, x1 = sign * lead_x - w / 2, sign * lead_x + w / 2
        step = jog if port == "LB" else 0.0      # only LB steps, away from LA
        bottom = -1 - LAND - (bend[0] if port == "LB" and bend else drop)
        lead_path(cell, x0, x1, bottom, lead + w, step)
        if port == "LB" and bend:
            reach = bend[1]
            end = x1 + reach if reach > 0 else x0 + reach
            box(cell, "TopMetal2", min(x0 + step, end), bottom, max(x1 + step, end), bottom + w)
            landing = (end - LAND, bottom, end, bottom + w) if reach > 0 else (end, bottom, end + LAND, bottom + w)
            inside = (end - 0.1 if reach > 0 else end + 0.1, bottom + w / 2)
        else:
            landing = (x0 + step, bottom, x1 + step, bottom + LAND)
            inside = (sign * lead_x + step, bottom + 0.1)
        box(cell, "TopMetal1", *landing)
        cuts(cell, "TopVia2", *landing)
        cell.add(gdstk.rectangle((x0, -1), (x1, 1), layer=LAYER["IND"][0], datatype=PIN_DATATYPE))
        cell.add(gdstk.Label(port, (sign * lead_x, 0), layer=LAYER["IND"][0], texttype=TEXT_DATATYPE))
        ports[port] = (landing, inside)

    # marker and fill blocking over turn and leads
    outline = octagon(d + 2 * w + 2 * PCELL_GRID + 2 * lead)
    for number, datatype in [LAYER["IND"], LAYER["PWellBlock"], LAYER["NoRCX"]] + NOFILL:
        cell.add(gdstk.Polygon(outline, layer=number, datatype=datatype))
    cell.add(gdstk.Label("inductor2", (0, lead + w + d / 2), layer=LAYER["TEXT"][0], texttype=LAYER["TEXT"][1]))

    # tie ring around the marker, the landings crossing its south side
    span = max(x for x, _ in outline)
    left, bottom = -span - IND_GAP - RING, -1 - LAND
    right, top = span + IND_GAP + RING, max(y for _, y in outline) + IND_GAP + RING
    ring = gdstk.Cell(f"{name}_ring")
    vss = tap_ring(ring, snap(right - left + GRID - 1e-9), snap(top - bottom + GRID - 1e-9), RING_GAP)
    for polygon in ring.polygons:
        cell.add(polygon.translate(left, bottom))
    vss = (vss[0] + left, vss[1] + bottom, vss[2] + left, vss[3] + bottom)
    label(cell, "Metal1", "VSS", (vss[0] + 0.5, vss[1], vss[0] + 1.5, vss[3]))

    # The text sits just inside the landing's end, which the spiral method takes as the port.
    number = LAYER["TopMetal2"][0]
    for port, (rect, inside) in ports.items():
        pin(cell, "TopMetal2", port, rect)
        cell.add(gdstk.Label(port, inside, layer=number, texttype=TEXT_DATATYPE))
    return cell


# ---- cells as abutted leaves -----------------------------------------------
# Each transform maps a leaf's own coordinates as x_reflection, then rotation.
TURNS = {
    "as drawn":     (0.0, False),
    "mirror x":     (0.0, True),           # about the x axis: y -> -y
    "mirror y":     (math.pi, True),       # about the y axis: x -> -x
    "half turn":    (math.pi, False),
    "leads west":   (-math.pi / 2, False), # (x, y) -> (y, -x)
    "body west":    (-math.pi / 2, True),  # (x, y) -> (-y, -x)
    "body east":    (math.pi / 2, True),   # (x, y) -> (y, x)
}


def linear(turn):
    angle, mirror = TURNS[turn]
    rotation = np.array([[math.cos(angle), -math.sin(angle)], [math.sin(angle), math.cos(angle)]])
    return np.round(rotation @ np.diag([1.0, -1.0 if mirror else 1.0]), 12)


def pin_rect(cell, layer, name):
    number = LAYER[layer][0]
    texts = [label.origin for label in cell.get_labels(layer=number, texttype=PIN_DATATYPE) if label.text == name]
    for polygon in cell.get_polygons(layer=number, datatype=PIN_DATATYPE):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if any(x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6 for x, y in texts):
            return x0, y0, x1, y1
    raise SystemExit(f"layout: {cell.name} has no {layer} pin {name}")


def edge(rect, side, inward=0.0):
    """Middle of one side of a rectangle, west, east, south or north, moved inward."""
    x0, y0, x1, y1 = rect
    return np.array({"west": (x0 + inward, (y0 + y1) / 2), "east": (x1 - inward, (y0 + y1) / 2),
                     "south": ((x0 + x1) / 2, y0 + inward), "north": ((x0 + x1) / 2, y1 - inward)}[side])


def landing_edge(rect, side):
    """Where a spiral's landing meets a leaf's: the two tie rings overlap by their insets, so
    that their Activ and Metal1 join instead of leaving a sliver between them."""
    return edge(rect, side, ABUT)


def put(top, cell, turn, own, target, instance):
    """References cell so that its own point lands on target, and names the instance."""
    origin = np.asarray(target, float) - linear(turn) @ np.asarray(own, float)
    origin = (round(origin[0], 4), round(origin[1], 4))
    angle, mirror = TURNS[turn]
    reference = gdstk.Reference(cell, origin, rotation=angle, x_reflection=mirror)
    reference.set_gds_property(1, instance)
    top.add(reference)
    return origin


def span(cell, turn, origin):
    """Bounding box of a placed cell."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    corners = np.array([(x0, y0), (x1, y0), (x0, y1), (x1, y1)]) @ linear(turn).T + origin
    return corners.min(axis=0), corners.max(axis=0)


def pi_cell(name, leaf, port, line=None):
    """A pi leaf between two port spirals, one above and one mirrored below, and the small
    series spiral on the leaf's east side."""
    top = gdstk.Cell(name)
    (_, _), (width, height) = leaf.bounding_box()
    put(top, leaf, "as drawn", (0, 0), (0, 0), "xpi")
    lead_end = {end: edge(pin_rect(port, "TopMetal2", end), "south") for end in ("LA", "LB")}
    put(top, port, "as drawn", lead_end["LB"], landing_edge(pin_rect(leaf, "TopMetal1", "L"), "north"), "xlinl")
    put(top, port, "mirror x", lead_end["LA"], landing_edge(pin_rect(leaf, "TopMetal1", "R"), "south"), "xlinr")
    if line:
        put(top, line, "leads west", edge(pin_rect(line, "TopMetal2", "LA"), "south"),
              landing_edge(pin_rect(leaf, "TopMetal1", "M"), "east"), "xlser")
    return top


def trim_drop(leaf, port, line):
    """Lead length that carries the series spiral of a pi leaf past both port spirals' rings,
    through the gap that the leaf leaves between them."""
    (_, _), (width, _) = leaf.bounding_box()
    reach = 0.0
    for end, side, turn in (("L", "north", "as drawn"), ("R", "south", "mirror x")):
        own = edge(pin_rect(port, "TopMetal2", "LB" if end == "L" else "LA"), "south")
        origin = landing_edge(pin_rect(leaf, "TopMetal1", end), side) - linear(turn) @ own
        reach = max(reach, span(port, turn, origin)[1][0])
    (_, ring_bottom), _ = line.bounding_box()
    return snap(reach + TRIM_CLEAR - (width - ABUT) - (-1 - LAND - ring_bottom) + GRID - 1e-9)


def arm_bend(spdt, port, arm_plain, middle):
    """Drop and bend of the arm spirals' leads for the 16 dB cell: the arms clear the port
    spiral beside the SPDT, and LB runs along the SPDT's top to the middle leaf."""
    (_, _), (_, height) = spdt.bounding_box()
    port_end = edge(pin_rect(port, "TopMetal2", "LB"), "south")
    origin = -linear("body west") @ port_end + landing_edge(pin_rect(spdt, "TopMetal1", "C"), "west")
    low, high = span(port, "body west", origin)
    drop = max(high[1] - height, -low[1], 0.0)
    (rx0, _), (rx1, _) = arm_plain.bounding_box()
    la = pin_rect(arm_plain, "TopMetal2", "LA")
    lb = pin_rect(arm_plain, "TopMetal2", "LB")
    arm_x = (pin_rect(spdt, "TopMetal1", "T")[0] + pin_rect(spdt, "TopMetal1", "T")[2]) / 2 - (la[0] + la[2]) / 2
    axis = arm_x + rx1 - ABUT / 2
    (_, _), (middle_width, _) = middle.bounding_box()
    reach = axis - middle_width / 2 - arm_x - lb[2]
    return drop, (drop - ARM_CLEAR, reach), axis


def switched_cell(name, spdt, thru, pad, port, arm, axis):
    """The 16 dB cell: an SPDT on each side of the mirror axis, the arms above and below,
    the port spirals outside and the arms' middle leaves on the axis."""
    top = gdstk.Cell(name)
    put(top, spdt, "as drawn", (0, 0), (0, 0), "xspl")
    put(top, spdt, "mirror y", (0, 0), (2 * axis, 0), "xspr")
    pins = {end: pin_rect(spdt, "TopMetal1", end) for end in ("C", "T", "P")}
    port_end = {end: edge(pin_rect(port, "TopMetal2", end), "south") for end in ("LA", "LB")}
    arm_la = edge(pin_rect(arm, "TopMetal2", "LA"), "south")
    arm_lb = edge(pin_rect(arm, "TopMetal2", "LB"), "east")
    mirrored = np.array([2 * axis, 0.0])

    # ports
    put(top, port, "body west", port_end["LB"], landing_edge(pins["C"], "west"), "xlinl")
    put(top, port, "body east", port_end["LA"], mirrored + landing_edge(pins["C"], "west") * [-1, 1], "xlinr")

    # arms, each LB ending on its middle leaf
    through = put(top, arm, "as drawn", arm_la, landing_edge(pins["T"], "north"), "xlthl")
    put(top, arm, "mirror y", arm_la, mirrored + landing_edge(pins["T"], "north") * [-1, 1], "xlthr")
    shunt_arm = put(top, arm, "mirror x", arm_la, landing_edge(pins["P"], "south"), "xlpil")
    put(top, arm, "half turn", arm_la, mirrored + landing_edge(pins["P"], "south") * [-1, 1], "xlpir")
    for leaf, end, origin, turn, instance in ((thru, "T", through, "as drawn", "xthru"),
                                              (pad, "PL", shunt_arm, "mirror x", "xpad")):
        west = linear(turn) @ arm_lb + origin
        start = put(top, leaf, "as drawn", edge(pin_rect(leaf, "TopMetal1", end), "west"), west, instance)
        (_, _), (width, _) = leaf.bounding_box()
        if abs(start[0] + width - (2 * axis - west[0])) > 1e-3:
            raise SystemExit(f"layout: {name}: {leaf.name} is {width:.3f} um wide, but the arms' leads "
                             f"end {2 * axis - 2 * west[0]:.3f} um apart")
    return top


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{cell.name:12s} {x1 - x0:7.2f} x {y1 - y0:7.2f} um")


def drawn():
    """Every drawn leaf and the large cells abutted from them, by name."""
    # leaves
    spdt, pad = spdt_leaf(), pad_leaf()
    (_, _), (pad_width, _) = pad.bounding_box()
    thru = thru_leaf(least=pad_width)
    pi4, pi8 = pi_leaf("dsa_pi4"), pi_leaf("dsa_pi8")
    port, line = spiral("dsa_ind_port"), spiral("dsa_ind_line")
    trim = spiral("dsa_ind_trim", trim_drop(pi8, port, spiral("dsa_ind_trim")))
    drop, bend, axis = arm_bend(spdt, port, spiral("dsa_ind_arm"), thru)
    arm = spiral("dsa_ind_arm", drop, bend)
    leaves = [shunt("dsa_shunt05"), shunt("dsa_shunt1"), shunt("dsa_shunt2"), driver(),
              pi4, pi8, spdt, thru, pad, line, spiral("dsa_ind_line2"), trim, port, arm]

    # the large cells
    cells = [pi_cell("dsa_att4", pi4, port), pi_cell("dsa_att8", pi8, port, trim),
             switched_cell("dsa_att16", spdt, thru, pad, port, arm, axis)]
    return {cell.name: cell for cell in leaves + cells}


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for name, cell in drawn().items():
        write(cell, OUT / f"{name}.gds")


if __name__ == "__main__":
    main()
