# ----------------------------------------------------------------------------
# test_model_states.py  the model command on a run of ideal pads
# ----------------------------------------------------------------------------
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from skydsa import model, model_bench, model_states, sparams, wiring

FREQUENCY = np.linspace(10e9, 18e9, 9)
KELVIN = 378.15
ORDER = wiring.cascade()


def pad(loss_db):
    """An exact matched pad on FREQUENCY, with a delay of 2 ps a dB."""
    s = np.zeros((len(FREQUENCY), 2, 2), complex)
    s[:, 0, 1] = s[:, 1, 0] = 10 ** (-loss_db / 20) * np.exp(-2j * np.pi * FREQUENCY * 2e-12 * loss_db)
    return s


@pytest.fixture
def run(tmp_path):
    """A model bench folder of one corner, tt, whose cells are ideal pads of 0.5 * 2^bit dB."""
    cells = {stage.name: np.stack([pad(0.0), pad(0.5 * (1 << stage.bit))]) for stage in ORDER}
    model_bench.save_cells(tmp_path / "run" / "tt", FREQUENCY, cells, model.states(cells, ORDER)[0], KELVIN, {"dsa_att4": "schematic"})
    return tmp_path / "run"


def command(*args):
    return subprocess.run([sys.executable, "-m", "skydsa.model", *map(str, args)], cwd=ROOT, capture_output=True, text=True, timeout=120)


def model_main(argv):
    return model.main([str(arg) for arg in argv])


def table(path):
    """The table's rows as dictionaries of floats, by column name."""
    lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    names = lines[0]
    return [dict(zip(names, map(float, row))) for row in lines[1:]]


def test_the_command_writes_every_state_and_the_table(run, tmp_path):
    done = command("--corner", "tt", "--run", run, "--out", tmp_path / "out")
    assert done.returncode == 0, done.stderr
    folder = tmp_path / "out" / "tt"
    assert sorted(path.name for path in folder.iterdir()) == sorted([f"code{code:02d}.s2p" for code in range(64)] + ["table.txt"])
    assert [path.name for path in (tmp_path / "out").iterdir()] == ["tt"]
    grid, s = sparams.stack(sparams.read_touchstone(sorted(folder.glob("code*.s2p"))))
    assert np.array_equal(grid, FREQUENCY)
    assert -20 * np.log10(np.abs(s[:, 4, 1, 0])) == pytest.approx(0.5 * np.arange(64), abs=1e-9)
    rows = table(folder / "table.txt")
    assert [row["code"] for row in rows] == list(range(64))
    for ghz in (10, 14, 18):
        assert [row[f"att{ghz}_db"] for row in rows] == pytest.approx(0.5 * np.arange(64), abs=1e-4)
        expected = np.degrees(np.angle(np.exp(-2j * np.pi * ghz * 1e9 * 1e-12 * np.arange(64))))
        assert [row[f"phase{ghz}_deg"] for row in rows] == pytest.approx(expected, abs=1e-3)
        assert min(row[f"rl{ghz}_db"] for row in rows) > 200
    figures = dict(line.strip().split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert "cascade model" in done.stdout
    assert float(figures["il_ref_model_db"]) == pytest.approx(0.0, abs=1e-9)
    assert float(figures["model_min_step_db"]) == pytest.approx(0.5, abs=1e-6)
    assert float(figures["model_nf_max_db"]) == pytest.approx(0.0, abs=1e-6)


def test_a_new_output_replaces_an_old_one(run, tmp_path):
    old = tmp_path / "out" / "tt"
    old.mkdir(parents=True)
    (old / "stale.txt").write_text("from before\n")
    assert model_main(["--corner", "tt", "--run", run, "--out", tmp_path / "out"]) == 0
    assert not (old / "stale.txt").exists()
    assert len(list(old.glob("code*.s2p"))) == 64
    assert [path.name for path in (tmp_path / "out").iterdir()] == ["tt"]


def complete_output(tmp_path, run):
    """A complete earlier output, and a copy of it to compare with."""
    assert model_main(["--corner", "tt", "--run", run, "--out", tmp_path / "out"]) == 0
    shutil.copytree(tmp_path / "out" / "tt", tmp_path / "before")
    return tmp_path / "out" / "tt"


def unchanged(folder, copy):
    names = sorted(path.name for path in folder.iterdir())
    return names == sorted(path.name for path in copy.iterdir()) and all(
        (folder / name).read_bytes() == (copy / name).read_bytes() for name in names)


def break_one_missing(cells):
    (cells / "dsa_att16_1.s2p").unlink()


def break_one_garbled(cells):
    shutil.copy(CASES / "garbled.s2p", cells / "dsa_att2_0.s2p")


def break_one_nonfinite(cells):
    shutil.copy(CASES / "nonfinite.s2p", cells / "dsa_att8_1.s2p")


def break_the_corner(cells):
    (cells / "corner.txt").unlink()


@pytest.mark.parametrize("damage, message", [(break_one_missing, "dsa_att16_1.s2p: no such file"),
                                             (break_one_garbled, "dsa_att2_0.s2p: not a readable Touchstone file"),
                                             (break_one_nonfinite, "dsa_att8_1.s2p: not a finite two-port"),
                                             (break_the_corner, "corner.txt: no such file")])
def test_a_bad_cell_file_fails_and_writes_nothing(run, tmp_path, capsys, damage, message):
    damage(run / "tt" / "cells")
    assert model_main(["--corner", "tt", "--run", run, "--out", tmp_path / "out"]) == 1
    error = capsys.readouterr().err
    assert message in error and error.count("\n") == 1
    assert not (tmp_path / "out" / "tt").exists()
    assert not (tmp_path / "out").exists() or not list((tmp_path / "out").iterdir())


@pytest.mark.parametrize("damage", [break_one_missing, break_one_garbled])
def test_a_bad_cell_file_keeps_the_earlier_output(run, tmp_path, capsys, damage):
    folder = complete_output(tmp_path, run)
    damage(run / "tt" / "cells")
    assert model_main(["--corner", "tt", "--run", run, "--out", tmp_path / "out"]) == 1
    assert "skydsa.model:" in capsys.readouterr().err
    assert unchanged(folder, tmp_path / "before")
    assert [path.name for path in (tmp_path / "out").iterdir()] == ["tt"]


def test_a_missing_run_folder_fails_from_the_command_line(tmp_path):
    done = command("--corner", "tt", "--run", tmp_path / "absent", "--out", tmp_path / "out")
    assert done.returncode == 1
    assert done.stderr.startswith("skydsa.model: ") and "no such run folder" in done.stderr
    assert done.stderr.count("\n") == 1
    assert not (tmp_path / "out").exists()


def test_a_missing_corner_fails(run, tmp_path, capsys):
    assert model_main(["--corner", "slow_hot", "--run", run, "--out", tmp_path / "out"]) == 1
    assert "no such corner folder" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_a_table_frequency_off_the_grid_fails(tmp_path, capsys):
    frequency = np.linspace(10e9, 18e9, 6)
    s = np.zeros((6, 2, 2), complex)
    s[:, 0, 1] = s[:, 1, 0] = 1
    cells = {stage.name: np.stack([s, s]) for stage in ORDER}
    model_bench.save_cells(tmp_path / "run" / "tt", frequency, cells, s, 300.0, {})
    assert model_main(["--corner", "tt", "--run", tmp_path / "run", "--out", tmp_path / "out"]) == 1
    assert "no point at 14 GHz" in capsys.readouterr().err
    assert not (tmp_path / "out" / "tt").exists()


def test_a_write_that_fails_halfway_keeps_the_earlier_output(run, tmp_path, capsys, monkeypatch):
    folder = complete_output(tmp_path, run)

    def halfway(building, *args):
        (building / "code00.s2p").write_text("half a state\n")
        raise OSError("no space left on the device")

    monkeypatch.setattr(model_states, "write_states", halfway)
    assert model_main(["--corner", "tt", "--run", run, "--out", tmp_path / "out"]) == 1
    assert "no space left" in capsys.readouterr().err
    assert unchanged(folder, tmp_path / "before")
    assert [path.name for path in (tmp_path / "out").iterdir()] == ["tt"]
