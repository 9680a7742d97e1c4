# ----------------------------------------------------------------------------
# test_wiring.py  cascade order and bits read from the top netlist
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import CASES, ROOT
from skydsa import MeasureError, model, sparams, wiring


def read(name):
    return [(stage.name, stage.bit, stage.inverted) for stage in wiring.cascade(CASES / name)]


def variant(tmp_path, old, new, name="wiring_swapped.sp"):
    """A case netlist with one piece of text replaced, its includes made absolute."""
    text = (CASES / name).read_text().replace("../../spice/", f"{ROOT / 'spice'}/")
    assert old in text
    path = tmp_path / "variant.sp"
    path.write_text(text.replace(old, new))
    return path


def nominal_db(name):
    return {"dsa_att05": 0.5, "dsa_att1": 1, "dsa_att2": 2, "dsa_att4": 4, "dsa_att8": 8, "dsa_att16": 16}[name]


def pad_cells(order):
    cells = {}
    for stage in order:
        s = np.zeros((2, 3, 2, 2), complex)
        for state, loss_db in enumerate((0.0, nominal_db(stage.name))):
            s[state, :, 0, 1] = s[state, :, 1, 0] = 10 ** (-loss_db / 20)
        cells[stage.name] = s
    return cells


# ---- the design's netlist -----------------------------------------------------

def test_the_top_netlist_gives_the_rf_path_and_its_bits():
    assert [(stage.name, stage.bit, stage.inverted) for stage in wiring.cascade()] == [
        ("dsa_att4", 3, False), ("dsa_att1", 1, False), ("dsa_att16", 5, False),
        ("dsa_att2", 2, False), ("dsa_att8", 4, False), ("dsa_att05", 0, False)]


def test_pins_come_from_the_cells_own_subckt_lines():
    stages = {stage.name: stage.pins for stage in wiring.cascade()}
    assert stages["dsa_att16"] == ("a", "b", "en", "enb", "vss")
    assert stages["dsa_att05"] == ("a", "b", "en", "vss")


def test_the_model_of_the_top_netlist_steps_half_a_db_a_code():
    order = wiring.cascade()
    s = model.states(pad_cells(order), order)
    assert -20 * np.log10(np.abs(s[:, 0, 1, 0])) == pytest.approx(0.5 * np.arange(64), abs=1e-9)


# ---- cases ----------------------------------------------------------------------

def test_swapped_enables_are_read_as_swapped_whatever_the_line_order():
    assert read("wiring_swapped.sp") == [
        ("dsa_att4", 3, False), ("dsa_att1", 0, False), ("dsa_att16", 5, False),
        ("dsa_att2", 2, False), ("dsa_att8", 4, False), ("dsa_att05", 1, False)]


def test_the_model_of_swapped_enables_is_not_monotone():
    order = wiring.cascade(CASES / "wiring_swapped.sp")
    attenuation = sparams.relative_attenuation_db(model.states(pad_cells(order), order))
    assert sparams.nonmonotone_steps(attenuation) == 16


def test_a_cell_fed_from_enb_is_inverted():
    assert read("wiring_inverted.sp") == [
        ("dsa_att4", 3, False), ("dsa_att1", 1, False), ("dsa_att16", 5, True),
        ("dsa_att2", 2, True), ("dsa_att8", 4, False), ("dsa_att05", 0, False)]


def test_an_inverted_cell_attenuates_while_its_bit_is_low():
    order = wiring.cascade(CASES / "wiring_inverted.sp")
    loss = -20 * np.log10(np.abs(model.states(pad_cells(order), order)[:, 0, 1, 0]))
    codes = np.arange(64)
    expected = 0.5 * (codes ^ 0b100100)
    assert loss == pytest.approx(expected, abs=1e-9)
    assert loss[0] == pytest.approx(18.0)


@pytest.mark.parametrize("name, message", [
    ("wiring_broken.sp", "RF path breaks at net n4 after xatt2"),
    ("wiring_two_drivers.sp", "xatt8 takes EN from xdrv4 and ENB from xdrv3"),
    ("wiring_bit_twice.sp", "bit 1 drives both xatt1 and xatt05"),
])
def test_a_netlist_that_is_no_chain_of_six_bits_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        wiring.cascade(CASES / name)


@pytest.mark.parametrize("old, new, message", [
    ("xatt1   n1    n2     en0 ", "xatt1   n1    n2     enx ", "EN of xatt1 is on net enx, which no dsa_drv drives"),
    ("xatt8   n4    n5     en4  enb4", "xatt8   n4    n5     en4  en4 ", "xatt8 takes both EN and ENB from EN of xdrv4"),
    ("xatt2   n3    n4 ", "xatt2   n4    n3 ", "xatt2 is turned round"),
    ("xatt16  n2    n3 ", "xatt16  n1    n3 ", "branches at net n1"),
    ("xatt1   n1    n2     en0        VSS  dsa_att1", "xatt1   n1    n2     en0        VSS  dsa_att2",
     "dsa_att2 is placed twice"),
    ("xatt8 ", "xatt2 ", "xatt2 is named twice"),
    ("xdrv4  B4 ", "xdrv4  B7 ", "D of xdrv4 is on net b7"),
    ("xdrv1  B1  en1 ", "xdrv1  B1  en0 ", "net en0 is driven by both xdrv0 and xdrv1"),
    (".ends skydsa_rf", "cpad  n3  VSS  20f\n.ends skydsa_rf", "cpad is also on RF net n3"),
    ("xatt4   RFIN  n1     en3  enb3  VSS  dsa_att4", "xatt4   RFIN  n1     en3  enb3  dsa_att4", "xatt4 has 4 nodes, dsa_att4 has 5 pins"),
    (".subckt skydsa_rf", ".subckt skydsa_rf2", "no .subckt skydsa_rf"),
    ("dsa_drv.sp", "dsa_shunt1.sp", "xdrv0 is a dsa_drv, which no .subckt defines"),
])
def test_every_other_break_of_the_chain_fails_and_says_what(tmp_path, old, new, message):
    with pytest.raises(MeasureError, match=message):
        wiring.cascade(variant(tmp_path, old, new))


def test_an_absent_include_fails(tmp_path):
    with pytest.raises(MeasureError, match="included file .*absent.sp not found"):
        wiring.cascade(variant(tmp_path, "dsa_att16.sp", "absent.sp"))
