#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout.py  drawn shunt leaves and bit driver, IHP SG13G2
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import gdstk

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


SPIRALS = ["dsa_ind_line", "dsa_ind_line2", "dsa_ind_port", "dsa_ind_arm"]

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
MIN_AREA = 0.144       # Metal2 to Metal5
LANDING = 3.00         # width of the RF landing on TopMetal1
FEED = 2.10            # TopMetal1 feed to the top plate, two TopVia1 wide
LEAD = 30.0            # inductor2 lead below the turn, as the PCell draws it
SHORT_LEAD = {         # tens of pH: the lead pair is part of the value
    "dsa_ind_line":  1.8,
    "dsa_ind_line2": 1.0,
}
LAND = 4.00            # spiral landing beyond the IND edge
IND_GAP = 2.00         # IND marker to the spiral's tie ring
RING_GAP = 4.00        # the spiral's tie ring is cut open, so it forms no shorted turn
WEST = 1.30            # driver's first stage, clear of the ring's wide Metal1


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
    pitch = size + space
    left = x0 + snap((x1 - x0 - nx * pitch + space) / 2)
    bottom = y0 + snap((y1 - y0 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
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


def spiral(name):
    """One-turn inductor2 on TopMetal2 as the kit's PCell draws it, its two leads ending on
    TopMetal2 and TopMetal1 landings below the IND marker, and a substrate-tie ring."""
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
    bend = snap(w * 0.4143) + PCELL_GRID
    lead = SHORT_LEAD.get(name, LEAD)
    y = lead
    half = [(s / 2, y), (s / 2, y + w), (side / 2, y + w), (d / 2, y + w + leg),
            (d / 2, y + w + leg + side), (side / 2, y + w + d), (x_via, y + w + d), (x_via, y + 2 * w + d),
            (side / 2 + bend, y + d + 2 * w), ((d + 2 * w) / 2, y + w + leg + side + bend),
            ((d + 2 * w) / 2, y + w + leg - bend), (side / 2 + bend, y)]
    layer, datatype = LAYER["TopMetal2"]
    for sign in (1, -1):
        cell.add(gdstk.Polygon([(sign * x, y) for x, y in half], layer=layer, datatype=datatype))
    box(cell, "TopMetal2", -x_via, y + w + d, x_via, y + 2 * w + d)

    # leads through the IND edge onto the landings
    lead_x = (w + s) / 2
    ports = {}
    for port, sign in (("LA", -1), ("LB", 1)):
        x0, x1 = sign * lead_x - w / 2, sign * lead_x + w / 2
        box(cell, "TopMetal2", x0, -1 - LAND, x1, lead + w)
        box(cell, "TopMetal1", x0, -1 - LAND, x1, -1)
        cuts(cell, "TopVia2", x0, -1 - LAND, x1, -1)
        cell.add(gdstk.rectangle((x0, -1), (x1, 1), layer=LAYER["IND"][0], datatype=PIN_DATATYPE))
        cell.add(gdstk.Label(port, (sign * lead_x, 0), layer=LAYER["IND"][0], texttype=TEXT_DATATYPE))
        ports[port] = (x0, -1 - LAND, x1, -1)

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
    for port, rect in ports.items():
        label(cell, "TopMetal2", port, rect)
    return cell


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    cells = [shunt("dsa_shunt05"), shunt("dsa_shunt1"), shunt("dsa_shunt2"), driver()]
    cells += [spiral(name) for name in SPIRALS]
    for cell in cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(OUT / f"{cell.name}.gds")
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{cell.name:12s} {x1 - x0:6.2f} x {y1 - y0:6.2f} um")


if __name__ == "__main__":
    main()
