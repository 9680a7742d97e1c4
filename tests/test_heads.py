# ----------------------------------------------------------------------------
# test_heads.py  rppd head share of the netlists
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from skydsa import MeasureError, heads

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NETLISTS = sorted((ROOT / "spice").glob("*.sp"))


def test_the_netlists_hold_rppd():
    assert sum(len(heads.resistors(path)) for path in NETLISTS) >= 12


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_every_rppd_keeps_its_heads_under_the_limit(path):
    over = [(name, round(share, 3)) for name, _, _, _, share in heads.resistors(path) if share > heads.LIMIT]
    assert not over


def test_known_resistors():
    found = {name: (ohm, share) for name, _, _, ohm, share in heads.resistors(CASES / "rppd_heads.sp")}
    assert found["xlong"][0] == pytest.approx(260 * 1.6 / 1.006 + 70, rel=1e-6)
    assert found["xlong"][1] == pytest.approx(0.1448, abs=5e-4)
    assert found["xshort"][1] == pytest.approx(0.3512, abs=5e-4)
    bent = 2 * 1.0 + 2 / 1.85 * 1.006 + 0.18
    assert found["xbent"][0] == pytest.approx(260 * bent / 1.006 + 70, rel=1e-6)


def test_the_command_flags_a_short_resistor(capsys):
    assert heads.main([CASES / "rppd_heads.sp"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[1] for line in lines if line.endswith("over")] == ["xshort"]


def test_a_garbled_line_fails():
    with pytest.raises(MeasureError, match="xcut"):
        heads.resistors(CASES / "rppd_garbled.sp")


def test_a_bad_number_fails(tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text("xr A B VSS rppd w=1u l=1.6x\n")
    with pytest.raises(MeasureError, match="not a number"):
        heads.resistors(path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        heads.resistors(tmp_path / "absent.sp")
