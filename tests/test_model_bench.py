# ----------------------------------------------------------------------------
# test_model_bench.py  the model bench takes its cells from the run
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from skydsa import MeasureError, model, model_bench, model_states, sparams


def netlist_without(tmp_path, absent):
    cells = [name for name in model_bench.NEEDED if name != absent]
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {name} A B VSS\n.ends {name}\n" for name in cells))
    return path


@pytest.mark.parametrize("absent", ["dsa_shunt05", "dsa_shunt1", "dsa_shunt2"])
def test_a_small_cell_missing_from_the_run_stops_the_bench(tmp_path, monkeypatch, absent):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist_without(tmp_path, absent)))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError, match=absent):
        model_bench.main()
    assert not (tmp_path / "model.sp").exists()


def test_the_bench_needs_the_tool_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        model_bench.main()


@pytest.mark.parametrize("level", model_bench.LEVELS + ["skydsa"])
def test_a_level_brings_no_leaves_of_its_own(level):
    text = model_bench.own_subcircuit(level).lower()
    assert text.startswith(f".subckt {level}")
    assert ".include" not in text
    assert text.count(".subckt") == 1


def test_the_log_names_each_leaf_source(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* dsa_shunt1, extracted by Magic\n.subckt dsa_shunt1 A EN VSS\n.ends\n"
                    "* dsa_ind_port\n.subckt dsa_ind_port LA LB VSS\n.ends\n")
    sources = model_bench.netlist_sources(path)
    assert sources["dsa_shunt1"] == "extracted by Magic"
    assert sources["dsa_ind_port"] == "schematic"
    assert sources["dsa_shunt2"] == "schematic"


def test_the_bench_saves_each_cell_state_and_the_corner(tmp_path):
    frequency = np.linspace(10e9, 18e9, 5)
    rng = np.random.default_rng(3)
    cells = {name: 0.3 * (rng.normal(size=(2, 5, 2, 2)) + 1j * rng.normal(size=(2, 5, 2, 2))) for name, _ in model.CASCADE}
    whole = model.states(cells)[0]
    sources = {"dsa_shunt1": "extracted by Magic", "dsa_att4": "schematic"}
    paths = model_bench.save_cells(tmp_path, frequency, cells, whole, 378.15, sources)
    folder = tmp_path / "cells"
    assert sorted(path.name for path in paths) == sorted(
        [f"{name}_{state}.s2p" for name, _ in model.CASCADE for state in (0, 1)] + ["skydsa_ref.s2p", "corner.txt"])
    for name, _ in model.CASCADE:
        for state in (0, 1):
            (network,) = sparams.read_touchstone([folder / f"{name}_{state}.s2p"])
            assert np.array_equal(network.f, frequency)
            assert np.array_equal(network.s, cells[name][state])
    (network,) = sparams.read_touchstone([folder / "skydsa_ref.s2p"])
    assert np.array_equal(network.s, whole)
    assert model_states.read_corner(tmp_path) == (378.15, sources)
