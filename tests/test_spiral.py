# ----------------------------------------------------------------------------
# test_spiral.py  extraction of drawn one-turn spirals
# ----------------------------------------------------------------------------
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys

import gdstk
import numpy as np
import pytest

from conftest import ROOT
from skydsa import MeasureError, spiral

MU0 = 4e-7 * math.pi
GRID = 0.005
UNSHRUNK = dataclasses.replace(spiral.TOPMETAL2_METAL, width_delta=0.0)


# ----------------------------------------------------------------------------
# drawn shapes
# ----------------------------------------------------------------------------
def floor(value):
    return math.floor(value / GRID + 1e-9) * GRID


def box(x0, y0, x1, y1, layer):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def draw(path, w=8.0, s=2.1, d=60.0, landings=(4.0, 4.0), ring="closed", labels="landing",
         quarter_turns=0, mirror=False, cell="dsa_ltest", paths=False, extra=()):
    """The kit's inductor2 for nr_r = 1 (inductors_code.py), with landings and a tie ring, into a GDS file."""
    var = 1 + math.sqrt(2)
    lat = floor(d / (2 * var)) * 2
    cateta = (d - lat) / 2
    x_via = floor(w / math.sqrt(2) + s / 2) + floor(s * 0.4143) + 0.02
    corner = floor(w * 0.4143) + 0.01
    y = 30.0
    half = np.array([(s / 2, y), (s / 2, y + w), (lat / 2, y + w), (d / 2, y + w + cateta),
                     (d / 2, y + w + cateta + lat), (lat / 2, y + w + d), (x_via, y + w + d),
                     (x_via, y + 2 * w + d), (lat / 2 + corner, y + d + 2 * w),
                     ((d + 2 * w) / 2, y + w + cateta + lat + corner), ((d + 2 * w) / 2, y + w + cateta - corner),
                     (lat / 2 + corner, y)])
    drawn = gdstk.Cell("raw")
    drawn.add(gdstk.Polygon(half, layer=134), gdstk.Polygon(half * [-1, 1], layer=134))
    drawn.add(box(-x_via, y + w + d, x_via, y + 2 * w + d, (134, 0)))

    # leads, landings and labels
    lead = (w + s) / 2
    for name, x, landing in (("LA", -lead, landings[0]), ("LB", lead, landings[1])):
        if paths:
            drawn.add(gdstk.FlexPath([(x, -1), (x, y + w)], w, layer=134))
        else:
            drawn.add(box(x - w / 2, -1, x + w / 2, y + w, (134, 0)))
        drawn.add(box(x - w / 2, -1, x + w / 2, 1, (27, 2)))
        drawn.add(gdstk.Label(name, (x, 0), layer=27, texttype=25))
        if landing:
            drawn.add(box(x - w / 2, -1 - landing, x + w / 2, -1, (134, 0)))
            drawn.add(box(x - w / 2, -1 - landing, x + w / 2, -1, (126, 0)))
            drawn.add(box(x - 0.45, -1 - landing / 2 - 0.45, x + 0.45, -1 - landing / 2 + 0.45, (133, 0)))
            if labels == "landing":
                drawn.add(gdstk.Label(name, (x, -1 - landing / 2), layer=134, texttype=25))

    # marker and tie ring
    size = d + 2 * w + 0.02 + 60
    side = floor(size / (2 * var)) * 2
    bevel = (size - side) / 2
    octagon = [(side / 2, 0), (size / 2, bevel), (size / 2, bevel + side), (side / 2, size),
               (-side / 2, size), (-size / 2, bevel + side), (-size / 2, bevel), (-side / 2, 0)]
    drawn.add(gdstk.Polygon(octagon, layer=27), gdstk.Polygon(octagon, layer=46, datatype=21))
    drawn.add(gdstk.Label("inductor2", (0, y + d / 2), layer=63))
    if ring:
        x0, y0, x1, y1 = -size / 2 - 5, -3 - max(landings) - 3, size / 2 + 5, size + 5
        slit = 2.0 if ring == "open" else 0.0
        for layer in ((8, 0), (1, 0)):
            drawn.add(box(x0, y0, x1, y0 + 2, layer), box(x0, y1 - 2, -slit / 2, y1, layer), box(slit / 2, y1 - 2, x1, y1, layer))
            drawn.add(box(x0, y0, x0 + 2, y1, layer), box(x1 - 2, y0, x1, y1, layer))
        drawn.add(gdstk.Label("VSS", (x0 + 1, y0 + 1), layer=8, texttype=25))
    for shape in extra:
        drawn.add(shape)

    top = gdstk.Cell(cell)
    top.add(gdstk.Reference(drawn, rotation=quarter_turns * math.pi / 2, x_reflection=mirror))
    library = gdstk.Library()
    library.add(top, drawn)
    library.write_gds(str(path))
    return path


def run_command(*args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "skydsa.spiral", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120, env=environment)


def figures(stdout):
    return {key: float(value) for key, value in (line.split() for line in stdout.splitlines())}


def inductance_dc(bars, metal=UNSHRUNK):
    filaments = spiral.mesh(bars, metal)
    return spiral.impedance(bars, filaments, spiral.partial_inductance(bars, filaments), [0.0])[0]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spiral")
    return spiral.extract(draw(folder / "dsa_ltest.gds"))


# ----------------------------------------------------------------------------
# partial inductance
# ----------------------------------------------------------------------------
def test_a_bar_matches_grover():
    length, width, thick = 100.0, 8.0, 3.0
    grover = MU0 / (2 * math.pi) * length * 1e-6 * (math.log(2 * length / (width + thick)) + 0.5 + 0.2235 * (width + thick) / length)
    found = inductance_dc(spiral.bars_along([(0, 0), (length, 0)], width))
    assert found.imag == pytest.approx(grover, rel=0.005)


@pytest.mark.parametrize("distance", [20.0, 40.0])
def test_parallel_bars_couple_by_grover_both_ways(distance):
    length = 100.0
    grover = MU0 / (2 * math.pi) * length * 1e-6 * (math.log(length / distance + math.sqrt(1 + (length / distance) ** 2))
                                                     - math.sqrt(1 + (distance / length) ** 2) + distance / length)
    one = spiral.bars_along([(0, 0), (length, 0)], 2.0)
    alone = inductance_dc(one).imag
    same = inductance_dc(one + spiral.bars_along([(0, distance), (length, distance)], 2.0)).imag
    opposite = inductance_dc(one + spiral.bars_along([(length, distance), (0, distance)], 2.0)).imag
    assert (same - 2 * alone) / 2 == pytest.approx(grover, rel=0.005)
    assert (opposite - 2 * alone) / 2 == pytest.approx(-grover, rel=0.005)


@pytest.mark.parametrize("side, width", [(100.0, 8.0), (200.0, 2.0), (60.0, 10.0)])
def test_a_square_loop_matches_grover(side, width):
    thick = spiral.TOPMETAL2_METAL.thickness
    grover = 2 * MU0 * side * 1e-6 / math.pi * (math.log(side / (width + thick)) + 0.2235 * (width + thick) / side + 0.726)
    loop = spiral.bars_along([(0, 0), (side, 0), (side, side), (0, side)], width, closed=True)
    assert inductance_dc(loop).imag == pytest.approx(grover, rel=0.025)


@pytest.mark.parametrize("turn_degrees", [45.0, 135.0, 90.0])
def test_filaments_at_an_angle_couple_by_grover(turn_degrees):
    first, second = 10.0, 20.0
    turn = math.radians(turn_degrees)
    far = second * np.array([math.cos(turn), math.sin(turn)])
    found = spiral.neumann(np.array([[(-first, 0.0), (0.0, 0.0)]]), np.array([[(0.0, 0.0), far]]), 0.0, 0.0)[0, 0]
    apart = math.hypot(far[0] + first, far[1])
    grover = MU0 / (4 * math.pi) * 1e-6 * 2 * math.cos(turn) * (first * math.atanh(second / (first + apart))
                                                                 + second * math.atanh(first / (second + apart)))
    assert found == pytest.approx(grover, rel=1e-5, abs=1e-20)


def test_the_geometric_mean_distance_of_a_square():
    assert math.exp(spiral.log_gmd(0.0, 0.0, 1.0, 1.0, 1.0, 1.0)) == pytest.approx(0.44705, abs=1e-5)
    assert math.exp(spiral.log_gmd(30.0, 4.0, 2.0, 3.0, 1.0, 0.5)) == pytest.approx(math.hypot(30, 4), rel=1e-3)


# ----------------------------------------------------------------------------
# resistance
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("length, width", [(100.0, 8.0), (37.0, 2.0)])
def test_the_dc_resistance_is_sheet_times_squares(length, width):
    found = inductance_dc(spiral.bars_along([(0, 0), (length, 0)], width), spiral.TOPMETAL2_METAL)
    assert found.real == pytest.approx(0.011 * length / (width - 0.14), rel=1e-9)


def test_wide_plates_reach_the_skin_limit():
    width, length, gap = 120.0, 4000.0, 0.3
    thick = UNSHRUNK.thickness
    bottom = spiral.bars_along([(0, 0), (length, 0)], width)
    top = spiral.bars_along([(length, 0), (0, 0)], width)
    bars = bottom + top
    filaments = spiral.join(spiral.mesh(bottom, UNSHRUNK, bottom=0.0), spiral.mesh(top, UNSHRUNK, bottom=thick + gap))
    inductance = spiral.partial_inductance(bars, filaments)
    resistivity = 0.011 * thick * 1e-6
    found = {}
    for hertz in (14e9, 30e9):
        skin = math.sqrt(resistivity / (math.pi * hertz * MU0))
        wave = (1 + 1j) / skin
        exact = 2 * (resistivity * wave / np.tanh(wave * thick * 1e-6) * length / width).real
        found[hertz] = spiral.impedance(bars, filaments, inductance, [hertz])[0].real
        assert found[hertz] == pytest.approx(exact, rel=0.06)
        assert found[hertz] > 3 * 2 * 0.011 * length / width
    assert found[30e9] / found[14e9] == pytest.approx(math.sqrt(30 / 14), rel=0.05)


def test_a_closed_tie_ring_adds_loss(tmp_path):
    closed = spiral.extract(draw(tmp_path / "closed.gds", w=12.0, d=100.0, ring="closed"))
    open_ring = spiral.extract(draw(tmp_path / "open.gds", w=12.0, d=100.0, ring="open"))
    assert len(closed.spiral.loops) == 1 and not open_ring.spiral.loops
    assert closed.at(0.0) == pytest.approx(open_ring.at(0.0), rel=1e-9)
    assert closed.at(14e9).real > 1.1 * open_ring.at(14e9).real
    assert closed.at(14e9).imag < 0.995 * open_ring.at(14e9).imag


def test_a_ring_with_a_tab_still_closes(tmp_path):
    plain = spiral.extract(draw(tmp_path / "plain.gds", w=12.0, d=100.0))
    tabbed = spiral.extract(draw(tmp_path / "tab.gds", w=12.0, d=100.0, extra=[box(-20.0, 180.0, -10.0, 189.0, (8, 0))]))
    assert len(tabbed.spiral.loops) == 1
    assert tabbed.at(14e9).real == pytest.approx(plain.at(14e9).real, rel=0.02)


# ----------------------------------------------------------------------------
# drawn spirals
# ----------------------------------------------------------------------------
def test_the_kit_parameters_are_read_back(drawn):
    assert (drawn.spiral.width, drawn.spiral.space, drawn.spiral.diameter) == pytest.approx((8.0, 2.1, 60.0), abs=1e-6)
    assert [bar.landing for bar in drawn.spiral.bars].count("LA") == 1
    assert [bar.landing for bar in drawn.spiral.bars].count("LB") == 1
    assert len(drawn.spiral.bars) == 13


def test_the_figures_of_a_drawn_spiral(drawn):
    values = drawn.figures()
    assert 100 < values["l_dc_ph"] < 160
    assert values["l_14_ph"] < values["l_dc_ph"]
    assert values["r_14_ohm"] > 1.5 * values["r_dc_ohm"]
    assert values["q_14"] == pytest.approx(2 * math.pi * 14e9 * values["l_14_ph"] * 1e-12 / values["r_14_ohm"])


@pytest.mark.parametrize("quarter_turns, mirror", [(1, False), (2, True), (3, False)])
def test_turned_and_mirrored_spirals_agree(tmp_path, drawn, quarter_turns, mirror):
    turned = spiral.extract(draw(tmp_path / "turned.gds", quarter_turns=quarter_turns, mirror=mirror))
    for key, value in drawn.figures().items():
        assert turned.figures()[key] == pytest.approx(value, rel=1e-6), key


def test_paths_and_pin_labels_read_as_polygons(tmp_path, drawn):
    kit_way = spiral.extract(draw(tmp_path / "paths.gds", paths=True, labels="pin"))
    assert kit_way.figures()["l_14_ph"] == pytest.approx(drawn.figures()["l_14_ph"], rel=1e-6)


def test_the_ladder_follows_the_band(drawn):
    for hertz in (10e9, 14e9, 18e9):
        expected = drawn.at(hertz)
        found = spiral.ladder_impedance(drawn.ladder, hertz)
        assert found.real == pytest.approx(expected.real, rel=0.01)
        assert found.imag / (2 * math.pi * hertz) == pytest.approx(expected.imag, rel=0.005)


# ----------------------------------------------------------------------------
# capacitance and substrate
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("metal, magic", [(spiral.TOPMETAL2_METAL, spiral.MAGIC_TM2), (spiral.TOPMETAL1_METAL, spiral.MAGIC_TM1)])
def test_the_stack_gives_magics_area_coefficient(metal, magic):
    assert spiral.area_capacitance(metal) * 1e18 == pytest.approx(magic[0], rel=0.002)


def test_magics_count_of_a_bar():
    bar = spiral.bars_along([(0, 0), (100, 0)], 8.0)[0]
    assert bar.edge_length == pytest.approx(200.0)
    assert spiral.bar_capacitance(bar) == pytest.approx((3.233 * 800 + 31.175 * 200) * 1e-18)


def test_the_oxide_capacitance_holds_magics_count(drawn):
    oxide = sum(end[0] for end in drawn.ends)
    assert drawn.ends[0] == pytest.approx(drawn.ends[1], rel=1e-6)
    assert 0.8 * drawn.magic < oxide < 1.2 * drawn.magic


def test_the_field_spreads_beyond_the_metal(drawn):
    footprint = sum(bar.area for bar in drawn.spiral.bars) * spiral.area_capacitance(spiral.TOPMETAL2_METAL)
    assert sum(end[0] for end in drawn.ends) > 1.3 * footprint


def test_a_grounded_back_side_adds_capacitance(drawn):
    grounded, floating = drawn.effective("grounded"), drawn.effective("floating")
    assert 1.03 * floating[0] < grounded[0] < 1.3 * floating[0]
    assert drawn.backside == spiral.INTEGRATION == "grounded"


def test_the_end_networks_follow_the_field_over_the_band(drawn):
    assert drawn.fit_error_pct() < 1.0
    for end, values in enumerate(drawn.ends):
        solved = drawn.shunt["grounded"][end]
        fitted = spiral.network_admittance(values, drawn.shunt_hz)
        assert fitted == pytest.approx(solved, rel=0.01)


def test_an_end_network_gives_back_its_admittance():
    values = (20e-15, 1500.0, 40e-15)
    admittance = spiral.network_admittance(values, spiral.FIT_HZ)
    assert spiral.fit_port(admittance, values[0]) == pytest.approx(values, rel=1e-9)
    with pytest.raises(MeasureError, match="no silicon"):
        spiral.fit_port(1j * 2 * math.pi * spiral.FIT_HZ * 30e-15, 20e-15)


def test_unequal_landings_go_to_their_own_port(tmp_path):
    long_a = spiral.extract(draw(tmp_path / "a.gds", landings=(12.0, 3.0)))
    long_b = spiral.extract(draw(tmp_path / "b.gds", landings=(3.0, 12.0)))
    ends_a, ends_b = long_a.shunt["grounded"], long_b.shunt["grounded"]
    assert abs(ends_a[0, 1]) > abs(ends_a[1, 1])
    assert abs(ends_b[1, 1]) > abs(ends_b[0, 1])
    assert ends_a[0] == pytest.approx(ends_b[1], rel=1e-6)


def test_the_tie_ring_is_read_as_drawn(drawn):
    (x0, y0), (x1, y1) = drawn.spiral.tie_box
    assert drawn.spiral.tie_width == pytest.approx(2.0, rel=0.02)
    assert x1 - x0 == pytest.approx(60 + 8 * 2 + 0.02 + 60 + 10 - 2, abs=0.05)
    far = spiral.tie_distance(drawn.spiral, np.array([0.0, (y0 + y1) / 2]), np.array([1.0, 0.0]))
    assert far == pytest.approx(x1, abs=1e-6)


def test_the_turn_sees_the_tie(tmp_path):
    near = spiral.extract(draw(tmp_path / "near.gds", w=6.0, d=80.0))
    alone = spiral.shunt(near.spiral, "floating")[1].sum(axis=0)
    shape = dataclasses.replace(near.spiral, tie_box=((-400.0, -400.0), (400.0, 600.0)))
    far = spiral.shunt(shape, "floating")[1].sum(axis=0)
    assert far[1].imag < 0.95 * alone[1].imag


# ----------------------------------------------------------------------------
# command and ngspice
# ----------------------------------------------------------------------------
def test_the_command_writes_the_netlist(tmp_path):
    gds = draw(tmp_path / "dsa_ltest.gds")
    out = tmp_path / "spirals" / "dsa_ltest.spice"
    done = run_command(gds, "--out", out)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert list(values) == ["l_dc_ph", "l_14_ph", "r_dc_ohm", "r_14_ohm", "q_14", "c_total_ff", "c_magic_ff",
                            "c14_grounded_ff", "g14_grounded_us", "c14_floating_ff", "g14_floating_us", "fit_err_pct",
                            "l_bound_pct", "r_bound_pct", "c_bound_pct"]
    lines = out.read_text().splitlines()
    assert lines[0] == f"* dsa_ltest  written by python3 -m skydsa.spiral from {gds}"
    assert lines[1] == ".subckt dsa_ltest LA LB VSS"
    assert re.match(r"xl1\s+LA\s+LB\s+VSS\s+inductor2\s+w=8u s=2.1u d=60u nr_r=1 ls=\S+p rs=\S+ lp=\S+p rp=\S+$", lines[2])
    assert [line.split()[:3] for line in lines[3:9]] == [["cla", "LA", "suba"], ["rsa", "suba", "VSS"], ["csa", "suba", "VSS"],
                                                         ["clb", "LB", "subb"], ["rsb", "subb", "VSS"], ["csb", "subb", "VSS"]]
    assert lines[9] == ".ends dsa_ltest"
    capacitors = sum(float(line.split()[3].rstrip("f")) for line in lines if line.startswith(("cla", "clb")))
    assert capacitors == pytest.approx(values["c_total_ff"], rel=1e-3)
    assert capacitors >= 0.5 * values["c_magic_ff"]


def ngspice(folder, deck):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    (folder / "deck.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)


def deck(instance):
    return "\n".join([
        "ladder: the inductor2 ladder of a drawn spiral alone",
        f".include {ROOT / 'spice' / 'inductor2.lib'}",
        instance,
        "i1 0 a dc 1 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 14e9 14e9",
        "let zr = real(v(a))",
        "let zi = imag(v(a))",
        'echo "ac $&zr $&zi"',
        "op",
        'echo "cold $&v(a)"',
        "set temp=105",
        "op",
        'echo "hot $&v(a)"',
        ".endc",
        ".end",
        "",
    ])


def test_the_ladder_runs_in_ngspice(tmp_path):
    gds = draw(tmp_path / "dsa_ltest.gds")
    done = run_command(gds, "--out", tmp_path / "dsa_ltest.spice")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    instance = next(line for line in (tmp_path / "dsa_ltest.spice").read_text().splitlines() if line.startswith("xl1"))
    words = instance.split()
    words[1:4] = ["a", "0", "0"]
    run = ngspice(tmp_path, deck(" ".join(words)))
    assert run.returncode == 0, run.stdout + run.stderr
    found = {line.split()[0]: [float(word) for word in line.split()[1:]] for line in run.stdout.splitlines()
             if line.startswith(("ac ", "cold ", "hot "))}
    assert found["ac"][0] == pytest.approx(values["r_14_ohm"], rel=0.02)
    assert found["ac"][1] / (2 * math.pi * 14e9) * 1e12 == pytest.approx(values["l_14_ph"], rel=0.02)
    rs = float(re.search(r"rs=(\S+)", instance)[1])
    assert found["cold"][0] == pytest.approx(rs, rel=1e-4)
    assert found["hot"][0] == pytest.approx(rs * (1 + spiral.TM2_TC1 * 78), rel=1e-4)


def test_a_ladder_without_values_stops_ngspice(tmp_path):
    run = ngspice(tmp_path, deck("xl1 a 0 0 inductor2 w=8u s=2.1u d=60u nr_r=1 ls=120p rs=0.5 lp=8p"))
    assert run.returncode != 0
    assert "inductor2_needs_rp" in run.stdout + run.stderr
    assert "ac " not in run.stdout


# ----------------------------------------------------------------------------
# failures
# ----------------------------------------------------------------------------
def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        spiral.read_spiral(tmp_path / "absent.gds")


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a library")
    with pytest.raises(MeasureError, match="not a readable GDS"):
        spiral.read_spiral(path)


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(MeasureError, match="no cell dsa_lother"):
        spiral.read_spiral(draw(tmp_path / "dsa_ltest.gds"), "dsa_lother")


def test_a_cell_without_marker_fails(tmp_path):
    path = draw(tmp_path / "dsa_ltest.gds")
    library = gdstk.read_gds(str(path))
    raw = next(cell for cell in library.cells if cell.name == "raw")
    raw.remove(*[polygon for polygon in raw.polygons if polygon.layer == 27 and polygon.datatype == 0])
    library.write_gds(str(path))
    with pytest.raises(MeasureError, match="no IND marker"):
        spiral.read_spiral(path)


def test_a_cell_without_lb_fails(tmp_path):
    path = draw(tmp_path / "dsa_ltest.gds")
    library = gdstk.read_gds(str(path))
    raw = next(cell for cell in library.cells if cell.name == "raw")
    raw.remove(*[label for label in raw.labels if label.text == "LB"])
    library.write_gds(str(path))
    with pytest.raises(MeasureError, match="no LB label"):
        spiral.read_spiral(path)


def test_a_shape_that_is_not_bars_fails(tmp_path):
    notch = box(-40.0, 60.0, -30.0, 62.0, (134, 0))
    with pytest.raises(MeasureError, match="can't be split into bars"):
        spiral.read_spiral(draw(tmp_path / "dsa_ltest.gds", extra=[notch]))


def test_leads_joined_across_the_gap_fail(tmp_path):
    bridge = box(-2.0, 10.0, 2.0, 12.0, (134, 0))
    with pytest.raises(MeasureError):
        spiral.read_spiral(draw(tmp_path / "dsa_ltest.gds", extra=[bridge]))


def test_a_failed_command_leaves_no_netlist(tmp_path):
    out = tmp_path / "dsa_ltest.spice"
    out.write_text("* stale\n")
    done = run_command(tmp_path / "absent.gds", "--out", out)
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1 and "no such file" in done.stderr
    assert not out.exists()
    assert done.stdout == ""


def test_a_non_finite_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spiral, "ladder", lambda frequencies, values: (math.nan, 1e-10, 1e-11, 1.0))
    with pytest.raises(MeasureError, match="not finite"):
        spiral.extract(draw(tmp_path / "dsa_ltest.gds"))


# ----------------------------------------------------------------------------
# kit constants
# ----------------------------------------------------------------------------
def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    path = None if not root else os.path.join(root, "ihp-sg13g2", relative)
    if not path or not os.path.isfile(path):
        pytest.fail(f"{relative} is not under $PDK_ROOT/ihp-sg13g2")
    return open(path).read()


def test_the_constants_match_the_itf():
    itf = kit_file("libs.tech/parasitics/itf/sg13g2_typ.itf")
    conductors = {name: (float(thick), float(sheet)) for name, thick, sheet in
                  re.findall(r"CONDUCTOR\s+(\w+)\s*\{THICKNESS=([\d.]+).*?RPSQ=([\d.]+)", itf)}
    for metal in (spiral.TOPMETAL2_METAL, spiral.TOPMETAL1_METAL, spiral.METAL1_METAL):
        assert conductors[metal.name] == (metal.thickness, metal.sheet)
    dielectrics = dict((name, (float(thick), float(er))) for name, thick, er in
                       re.findall(r"DIELECTRIC\s+(\w+)\s*\{THICKNESS=([\d.]+)\s+ER=([\d.]+)", itf))
    for name, thick, permittivity in spiral.STACK:
        assert dielectrics[name] == (thick, permittivity)
    assert spiral.TOPMETAL2_METAL.bottom == pytest.approx(11.23)
    assert spiral.TOPMETAL1_METAL.bottom == pytest.approx(6.43)


def test_the_constants_match_magic():
    tech = kit_file("libs.tech/magic/ihp-sg13g2-extract.tech")
    nominal = tech.split("variants (hrhc),(lrhc)")[0]
    for plane, (area, perimeter) in (("metal7", spiral.MAGIC_TM2), ("metal6", spiral.MAGIC_TM1)):
        assert float(re.search(rf"defaultareacap\s+\S+\s+{plane}\s+([\d.]+)", nominal)[1]) == area
        assert float(re.search(rf"defaultperimeter\s+\S+\s+{plane}\s+([\d.]+)", nominal)[1]) == perimeter
