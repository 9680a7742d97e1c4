# ----------------------------------------------------------------------------
# test_results_table.py  generated tables from a made-up run
# ----------------------------------------------------------------------------
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402

CORNERS = results_table.CORNERS
LEAVES = results_table.LEAVES
SPREAD = [1.0, 2.0, 1.5, 1.2, 1.1]


def figures_of_run():
    """Every figure that the tables read, as {(bench, name): corners}."""
    wanted = {}
    for _, _, bench, name, _, corners in results_table.HEADLINE:
        wanted[(bench, name)] = corners
    for bench, name, *_ in results_table.CHARACTERISTICS:
        wanted.setdefault((bench, name), CORNERS)
    for _, _, *pairs in results_table.BESIDE:
        for bench, name in pairs:
            wanted.setdefault((bench, name), CORNERS)
    return wanted


def value(corner, order, sample=0):
    return SPREAD[::order][CORNERS.index(corner)] + 0.001 * sample


def fake_run(spec, order):
    """A run whose figures take SPREAD over the corners (reversed for order -1), a sample adding 1 mdB."""
    logs = {}
    for (bench, name), corners in figures_of_run().items():
        if name.endswith(" samples"):
            name = name.split()[0]
            folders = [(f"{corner}_sample_{sample}", corner, sample) for corner in corners for sample in range(1, 21)]
        else:
            folders = [(corner, corner, 0) for corner in corners]
        for folder, corner, sample in folders:
            logs.setdefault((bench, folder), []).append(f"{name} = {value(corner, order, sample):.6g}")
    for (bench, folder), lines in logs.items():
        place = spec / bench / folder
        place.mkdir(parents=True)
        if bench == "model":
            lines = [f"leaf {leaf}: extracted by Magic" for leaf in LEAVES] + ["leaf dsa_att4: schematic"] + lines
            (place / "command.log").write_text("\n".join(lines) + "\n")
            (place / "model.log").write_text("Circuit: * model bench block simulations")
        else:
            (place / "run.log").write_text("\n".join(lines) + "\n")
            (place / "cells.spice").write_text("* The cells of this bench\n" + "".join(
                f"* {leaf}, extracted by Magic\n.subckt {leaf} A VSS\n.ends {leaf}\n" for leaf in LEAVES))
    rows = [row for *_, row in results_table.CHARACTERISTICS if row]
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{corner},{value(corner, order)},dB,extracted\n" for row in rows for corner in CORNERS))
    return spec


@pytest.fixture(params=[1, -1], ids=["forward", "reversed"])
def run(request, tmp_path, monkeypatch):
    spec = fake_run(tmp_path / "spec", request.param)
    monkeypatch.setattr(results_table, "RUN", spec)
    results_table.source.cache_clear()
    return spec, request.param


def table(capsys):
    """The printed table's rows by their first column."""
    lines = capsys.readouterr().out.splitlines()
    return {cells[0]: cells[1:] for cells in ([cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:])}


# ---- headline -----------------------------------------------------------------

def test_headline_picks_each_worst_corner_with_its_run(run, capsys):
    _, order = run
    results_table.headline()
    rows = table(capsys)
    highest, lowest = ("slow_hot", "tt") if order == 1 else ("fast_cold", "cross_hot")
    assert len(rows) == len(results_table.HEADLINE)
    assert rows["reference insertion loss, worst over 10 to 18 GHz"] == ["dB", "2", highest, "extracted", f"sp64/{highest}"]
    assert rows["reference noise figure, worst over 10 to 18 GHz"] == ["dB", "2", highest, "extracted", f"nf/{highest}"]
    assert rows["return loss, both ports, all 64 states"] == ["dB", "1", lowest, "extracted", f"sp64/{lowest}"]
    assert rows["RMS amplitude error, worst of 20 mismatch samples"] == [
        "dB", "2.02", highest, "extracted", f"sp64/{highest}_sample_20"]
    assert rows["smallest step between adjacent codes"] == ["dB", "1", lowest, "model, extracted", f"model/{lowest}"]
    assert rows["settling to 0.1 dB after the 31 to 32 edge"][1:3] == ["2", highest]
    assert rows["quiescent supply current"] == ["uA", "1" if order == 1 else "1.1", "tt", "extracted", "iq/tt"]


def test_headline_source_is_the_runs_own_record(run, capsys):
    spec, order = run
    lowest = "tt" if order == 1 else "cross_hot"
    log = spec / "model" / lowest / "command.log"
    log.write_text(log.read_text().replace("extracted by Magic", "schematic"))
    cells = spec / "sp64" / "slow_hot" / "cells.spice"
    cells.write_text(cells.read_text().replace("* dsa_shunt05, extracted by Magic", "* dsa_shunt05")
                     .replace("* dsa_shunt2, extracted by Magic", "* dsa_shunt2"))
    results_table.headline()
    rows = table(capsys)
    assert rows["smallest step between adjacent codes"][3] == "model, schematic"
    kept = ", ".join(leaf for leaf in LEAVES if leaf not in ("dsa_shunt05", "dsa_shunt2"))
    sources = {"slow_hot": f"schematic with {kept} extracted", "fast_cold": "extracted"}
    assert rows["reference insertion loss, worst over 10 to 18 GHz"][3] == sources["slow_hot" if order == 1 else "fast_cold"]


def remove_corner(spec):
    for path in (spec / "nf" / "cross_hot").iterdir():
        path.unlink()
    (spec / "nf" / "cross_hot").rmdir()


def remove_figure(spec):
    log = spec / "settle" / "tt" / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("settle_ns")))


def garble_figure(spec):
    log = spec / "model" / "fast_cold" / "command.log"
    log.write_text(log.read_text().replace("model_min_step_db = ", "model_min_step_db = nan # "))


def remove_sample(spec):
    (spec / "sp64" / "cross_hot_sample_7" / "run.log").unlink()
    (spec / "sp64" / "cross_hot_sample_7" / "cells.spice").unlink()
    (spec / "sp64" / "cross_hot_sample_7").rmdir()


def remove_leaf_record(spec):
    for corner in CORNERS:
        log = spec / "model" / corner / "command.log"
        log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("leaf dsa_drv")))


def remove_cells(spec):
    for corner in CORNERS:
        (spec / "sp64" / corner / "cells.spice").unlink()


@pytest.mark.parametrize("damage, message", [(remove_corner, "no run of nf at cross_hot"),
                                             (remove_figure, "settle_ns missing from the settle run at tt"),
                                             (garble_figure, "model_min_step_db of the model run at fast_cold is nan"),
                                             (remove_sample, "no run of sp64 at cross_hot_sample_7"),
                                             (remove_leaf_record, "has no record of dsa_drv"),
                                             (remove_cells, "cells.spice is missing")])
def test_headline_fails_on_a_damaged_run(run, capsys, damage, message):
    spec, _ = run
    damage(spec)
    with pytest.raises(SystemExit) as stop:
        results_table.headline()
    assert message in str(stop.value.code)


def test_headline_fails_without_a_run(tmp_path, monkeypatch):
    monkeypatch.setattr(results_table, "RUN", tmp_path / "absent")
    with pytest.raises(SystemExit) as stop:
        results_table.headline()
    assert "absent is missing" in str(stop.value.code)


# ---- characteristics ----------------------------------------------------------

def test_characteristics_carry_the_state_error_and_steps_without_a_limit(run, capsys):
    _, order = run
    results_table.characteristics()
    lines = capsys.readouterr().out.splitlines()
    spread = " | ".join(f"{number:g}" for number in SPREAD[::order])
    for words in ("worst state error against code times 0.5 dB, 63 states", "largest step between adjacent codes"):
        assert f"| {words} | dB |  | extracted | {spread} |" in lines
    assert f"| smallest step between adjacent codes | dB |  | extracted | {spread} |" in lines
    assert f"| smallest step between adjacent codes | dB |  | model | {spread} |" in lines


# ---- slow corners at the top of the supply -----------------------------------

def supply_values(spec, first, second):
    """The two supply rows, the mismatch row's samples at slow_cold taking first then second."""
    lines = ["rms_amp_err_slow_vdd_high,slow_cold vdd=1.32,0.41,dB,configured",
             "rms_amp_err_slow_vdd_high,slow_hot vdd=1.32,0.37,dB,configured",
             f"rms_amp_err_slow_vdd_high_mismatch,slow_cold vdd=1.32 sample 1,{first},dB,configured",
             f"rms_amp_err_slow_vdd_high_mismatch,slow_cold vdd=1.32 sample 2,{second},dB,configured",
             "rms_amp_err_slow_vdd_high_mismatch,slow_hot vdd=1.32 sample 1,0.39,dB,configured"]
    values = spec / "values.csv"
    values.write_text(values.read_text() + "".join(line + "\n" for line in lines))


@pytest.mark.parametrize("first, second", [(0.43, 0.47), (0.47, 0.43)])
def test_supply_keeps_each_corner_and_the_worst_sample(run, capsys, first, second):
    spec, _ = run
    supply_values(spec, first, second)
    results_table.supply()
    rows = table(capsys)
    assert rows["RMS amplitude error, 63 states"] == ["dB", "at most 0.5", "extracted", "0.41", "0.37"]
    assert rows["RMS amplitude error, worst of 20 mismatch samples"] == ["dB", "at most 0.5", "extracted", "0.47", "0.39"]


def test_supply_fails_on_a_missing_corner(run, capsys):
    spec, _ = run
    supply_values(spec, 0.43, 0.47)
    values = spec / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines() if "slow_hot vdd=1.32 sample" not in line))
    with pytest.raises(SystemExit) as stop:
        results_table.supply()
    assert "no rms_amp_err_slow_vdd_high_mismatch at slow_hot vdd=1.32" in str(stop.value.code)
