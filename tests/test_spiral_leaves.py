# ----------------------------------------------------------------------------
# test_spiral_leaves.py  drawn spiral leaves against their schematics
# ----------------------------------------------------------------------------
import re
import sys

import gdstk
import pytest

from conftest import ROOT
from skydsa import MeasureError, spiral

sys.path.insert(0, str(ROOT / "tools"))
import layout  # noqa: E402

LEAVES = layout.SPIRALS
SCALE = {"p": 1e-12, "u": 1e-6, "": 1.0}


def schematic_device(name):
    text = (ROOT / "spice" / f"{name}.sp").read_text()
    found = re.search(r"(?m)^xl1\s+LA\s+LB\s+VSS\s+inductor2\s+(.*)$", text)
    assert found, f"{name}: no inductor2 line"
    values = {}
    for word in found[1].split("$")[0].split():
        key, _, number = word.partition("=")
        unit = re.fullmatch(r"([-+.\de]+)([pu]?)", number)
        assert unit, f"{name}: {word} is not a number"
        values[key] = float(unit[1]) * SCALE[unit[2]]
    return values


@pytest.fixture(scope="module")
def cells():
    return layout.drawn()


def drawn(name, folder, cells):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cells[name])
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return spiral.extract(path, name)


# ---- schematic figures are the method's -------------------------------------
@pytest.mark.parametrize("name", LEAVES)
def test_the_schematic_carries_the_drawn_shape(tmp_path, cells, name):
    result = drawn(name, tmp_path, cells)
    device = schematic_device(name)
    shape = result.spiral
    assert device["w"] == pytest.approx(shape.width * 1e-6, rel=1e-3)
    assert device["s"] == pytest.approx(shape.space * 1e-6, rel=1e-3)
    assert device["d"] == pytest.approx(shape.diameter * 1e-6, rel=1e-3)
    assert device["nr_r"] == 1
    rs, ls, lp, rp = result.ladder
    for key, value in (("ls", ls), ("rs", rs), ("lp", lp), ("rp", rp)):
        assert device[key] == pytest.approx(value, rel=0.01), f"{name}: {key} is not the method's"


# ---- the layout refuses what the PCell would not draw -------------------------
def one_spiral(tmp_path, monkeypatch, line):
    (tmp_path / "dsa_ind_test.sp").write_text(f".subckt dsa_ind_test LA LB VSS\n{line}\n.ends\n")
    monkeypatch.setattr(layout, "SPICE", tmp_path)
    return layout.spiral("dsa_ind_test")


def test_the_smallest_diameter_is_the_pcells():
    assert layout.inductor_min_d(8.0, 2.1) == pytest.approx(43.7, abs=0.05)
    assert layout.inductor_min_d(2.0, 2.1) == pytest.approx(14.76, abs=0.01)


def test_an_octagon_at_the_smallest_diameter_is_drawn(tmp_path, monkeypatch):
    cell = one_spiral(tmp_path, monkeypatch, "xl1 LA LB VSS inductor2 w=2u s=2.1u d=14.76u nr_r=1")
    assert any(polygon.layer == 134 for polygon in cell.polygons)


def test_an_octagon_under_the_smallest_diameter_is_refused(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="under the PCell's smallest"):
        one_spiral(tmp_path, monkeypatch, "xl1 LA LB VSS inductor2 w=8u s=2.1u d=40u nr_r=1")


def test_two_turns_are_refused(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="only one-turn"):
        one_spiral(tmp_path, monkeypatch, "xl1 LA LB VSS inductor2 w=2u s=2.1u d=30u nr_r=2")


# ---- moves by the method's error bounds ---------------------------------------
def test_a_move_scales_by_the_bound():
    assert spiral.factors(["l+"]) == {"l": 1 + spiral.L_BOUND_PCT / 100, "r": 1.0, "c": 1.0}
    assert spiral.factors(["c-", "r+"]) == {"l": 1.0, "r": 1 + spiral.R_BOUND_PCT / 100, "c": 1 - spiral.C_BOUND_PCT / 100}


@pytest.mark.parametrize("move", ["x+", "l", "l*", "lr+", ""])
def test_a_garbled_move_fails(move):
    with pytest.raises(MeasureError):
        spiral.factors([move])


def test_a_moved_netlist_carries_the_moved_values(tmp_path, cells):
    result = drawn("dsa_ind_line", tmp_path, cells)
    plain, moved = spiral.netlist(result, "x"), spiral.netlist(result, "x", ["l+", "c-"])

    def number(text, key):
        return float(re.search(rf"\b{key}=([-.\de]+)", text)[1])

    def capacitor(text, name):
        return float(re.search(rf"(?m)^{name}\s+\S+\s+\S+\s+([-.\de]+)f", text)[1])

    assert number(moved, "ls") == pytest.approx(number(plain, "ls") * 1.05, rel=1e-4)
    assert number(moved, "rs") == pytest.approx(number(plain, "rs"), rel=1e-4)
    scale = 1 - spiral.C_BOUND_PCT / 100
    assert capacitor(moved, "cla") == pytest.approx(capacitor(plain, "cla") * scale, rel=1e-4)
    assert capacitor(moved, "csa") == pytest.approx(capacitor(plain, "csa") * scale, rel=1e-4)
    assert "moved l+ c-" in moved.splitlines()[0]


# ---- leads that run on below the ring ----------------------------------------
def extract_cell(cell, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = folder / f"{cell.name}.gds"
    library.write_gds(path)
    return spiral.extract(path, cell.name)


def test_a_bent_lead_is_read_as_its_bars(tmp_path):
    straight = extract_cell(layout.spiral("dsa_ind_port"), tmp_path)
    bent = extract_cell(layout.spiral("dsa_ind_port", 40.0, (30.0, 60.0)), tmp_path)
    landings = {bar.landing: [] for bar in bent.spiral.bars if bar.landing}
    for bar in bent.spiral.bars:
        if bar.landing:
            landings[bar.landing].append(bar)
    assert len(landings["LA"]) == 1 and len(landings["LB"]) == 2
    assert abs(landings["LB"][-1].direction[0]) == pytest.approx(1.0)
    assert bent.figures()["l_14_ph"] > straight.figures()["l_14_ph"] + 20
    assert bent.figures()["c14_grounded_ff"] > straight.figures()["c14_grounded_ff"]


def test_only_the_leads_side_by_side_are_solved_as_a_pair(tmp_path):
    shape = extract_cell(layout.spiral("dsa_ind_port", 40.0, (30.0, 60.0)), tmp_path).spiral
    shares = {(bar.landing, round(abs(bar.direction[0]))): spiral.paired_shares(shape, index)
              for index, bar in enumerate(shape.bars) if bar.landing}
    assert shares[("LB", 1)] == {}
    assert list(shares[("LA", 0)]) == [shape.space] and 0.0 < shares[("LA", 0)][shape.space] < 1.0
    assert shares[("LB", 0)] == {shape.space: pytest.approx(1.0)}


def test_a_wide_lead_pair_that_runs_long_stands_apart(tmp_path):
    # TM2.bR: beside a TopMetal2 line over 5 um wide, 5 um of space over a run past 50 um
    plain = layout.spiral("dsa_ind_arm")
    assert layout.pin_rect(plain, "TopMetal2", "LB")[0] == pytest.approx(-layout.pin_rect(plain, "TopMetal2", "LA")[2])
    shape = extract_cell(layout.spiral("dsa_ind_arm", 70.0, (67.0, 80.0)), tmp_path).spiral
    assert shape.width > layout.TM2_WIDE
    (lead,) = [index for index, bar in enumerate(shape.bars) if bar.landing == "LA"]
    shares = spiral.paired_shares(shape, lead)
    near = [gap for gap in shares if gap < layout.TM2_WIDE_SPACE]
    assert near == [shape.space]
    assert shares[shape.space] * shape.bars[lead].length < layout.TM2_RUN
    assert shares[layout.TM2_WIDE_SPACE] * shape.bars[lead].length > layout.TM2_RUN


def test_the_thinnest_landing_is_read_at_its_end(tmp_path):
    result = extract_cell(layout.spiral("dsa_ind_line", 10.0), tmp_path)
    assert sum(1 for bar in result.spiral.bars if bar.landing) == 2
