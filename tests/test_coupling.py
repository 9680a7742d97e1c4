# ----------------------------------------------------------------------------
# test_coupling.py  mutual inductance of placed spirals
# ----------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys

import gdstk
import pytest

from conftest import CASES, ROOT
from skydsa import MeasureError, coupling, spiral

sys.path.insert(0, str(ROOT / "tools"))
import layout  # noqa: E402


def placed(path, spirals):
    """A cell holding the given (instance, cell, turn, origin) references."""
    top = gdstk.Cell("dsa_pair")
    for instance, cell, turn, origin in spirals:
        angle, mirror = layout.TURNS[turn]
        reference = gdstk.Reference(cell, origin, rotation=angle, x_reflection=mirror)
        if instance:
            reference.set_gds_property(1, instance)
        top.add(reference)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(path)
    return path


@pytest.fixture(scope="module")
def port():
    return layout.spiral("dsa_ind_port")


def k_of(path):
    [(_, _, first, second, shared)] = coupling.couplings(path, "dsa_pair")
    return shared / math.sqrt(first * second)


# ---- the filament sum --------------------------------------------------------
def test_coupling_falls_with_distance(tmp_path, port):
    near = k_of(placed(tmp_path / "near.gds", [("xa", port, "as drawn", (0, 0)), ("xb", port, "as drawn", (175, 0))]))
    far = k_of(placed(tmp_path / "far.gds", [("xa", port, "as drawn", (0, 0)), ("xb", port, "as drawn", (1000, 0))]))
    assert abs(far) < abs(near) / 10
    assert abs(far) < 1e-3


def test_the_mutual_is_reciprocal(tmp_path, port):
    path = placed(tmp_path / "pair.gds", [("xa", port, "as drawn", (0, 0)), ("xb", port, "mirror x", (40, -60))])
    [(_, one, bars_one), (_, two, bars_two)] = spiral.placed_spirals(path, "dsa_pair", ("dsa_ind_port",))
    first = spiral.mutual(bars_one, bars_two)
    second = spiral.mutual(bars_two, bars_one)
    assert second[2] == pytest.approx(first[2], rel=1e-6)
    assert first[0] == pytest.approx(second[1], rel=1e-6)


def test_a_mirror_image_couples_alike(tmp_path, port):
    plain = k_of(placed(tmp_path / "plain.gds", [("xa", port, "as drawn", (0, 0)), ("xb", port, "as drawn", (175, 30))]))
    mirrored = k_of(placed(tmp_path / "mirrored.gds", [("xa", port, "mirror y", (0, 0)), ("xb", port, "mirror y", (-175, 30))]))
    assert mirrored == pytest.approx(plain, rel=1e-6)


def test_a_placed_spiral_keeps_its_own_inductance(tmp_path, port):
    path = placed(tmp_path / "turned.gds", [("xa", port, "body west", (10, 20)), ("xb", port, "as drawn", (500, 0))])
    [(_, _, first, second, _)] = coupling.couplings(path, "dsa_pair")
    assert first == pytest.approx(second, rel=1e-6)


# ---- what is refused ---------------------------------------------------------
def test_a_reference_without_an_instance_name_fails(tmp_path, port):
    path = placed(tmp_path / "unnamed.gds", [("xa", port, "as drawn", (0, 0)), ("", port, "as drawn", (175, 0))])
    with pytest.raises(MeasureError, match="no instance name"):
        coupling.couplings(path, "dsa_pair")


def test_a_single_spiral_fails(tmp_path, port):
    path = placed(tmp_path / "single.gds", [("xa", port, "as drawn", (0, 0))])
    with pytest.raises(MeasureError, match="places 1 spirals"):
        coupling.couplings(path, "dsa_pair")


def test_a_spiral_not_written_with_a_k_node_fails():
    rows = [("xa", "xb", 2e-10, 2e-10, 1e-12)]
    with pytest.raises(MeasureError, match="xb"):
        coupling.block(rows, {"xa": "in"})


# ---- the block in ngspice and in the cell ------------------------------------
def test_the_sources_act_as_a_k_element(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = (CASES / "coupling_sources.sp").read_text().replace("INDUCTOR_LIB", str(ROOT / "spice" / "inductor2.lib"))
    (tmp_path / "coupling_sources.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "coupling_sources.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    words = (tmp_path / "coupling_sources.out").read_text().split()
    assert words[0] == "gap"
    assert float(words[1]) < 1e-6
