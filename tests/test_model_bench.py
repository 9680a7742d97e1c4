# ----------------------------------------------------------------------------
# test_model_bench.py  the model bench takes its cells from the run
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from skydsa import MeasureError, model, model_bench, model_states, sparams, wiring

ORDER = wiring.cascade()
NAMES = [stage.name for stage in ORDER]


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
    cells = {name: 0.3 * (rng.normal(size=(2, 5, 2, 2)) + 1j * rng.normal(size=(2, 5, 2, 2))) for name in NAMES}
    whole = model.states(cells, ORDER)[0]
    sources = {"dsa_shunt1": "extracted by Magic", "dsa_att4": "schematic"}
    paths = model_bench.save_cells(tmp_path, frequency, cells, whole, 378.15, sources)
    folder = tmp_path / "cells"
    assert sorted(path.name for path in paths) == sorted(
        [f"{name}_{state}.s2p" for name in NAMES for state in (0, 1)] + ["skydsa_ref.s2p", "corner.txt"])
    for name in NAMES:
        for state in (0, 1):
            (network,) = sparams.read_touchstone([folder / f"{name}_{state}.s2p"])
            assert np.array_equal(network.f, frequency)
            assert np.array_equal(network.s, cells[name][state])
    (network,) = sparams.read_touchstone([folder / "skydsa_ref.s2p"])
    assert np.array_equal(network.s, whole)
    assert model_states.read_corner(tmp_path) == (378.15, sources)


# ---- transistor states ----------------------------------------------------------

MODEL_GRID = np.linspace(10e9, 18e9, 33)
STATES_GRID = np.linspace(10e9, 18e9, 17)


def pad_cells(frequency):
    """Ideal matched cells of 0.5 * 2^bit dB, the attenuating state with 1 ps a dB of delay."""
    cells = {}
    for stage in ORDER:
        s = np.zeros((2, len(frequency), 2, 2), complex)
        for state, loss_db in enumerate((0.0, 0.5 * (1 << stage.bit))):
            s[state, :, 0, 1] = s[state, :, 1, 0] = 10 ** (-loss_db / 20) * np.exp(-2j * np.pi * frequency * 1e-12 * loss_db)
        cells[stage.name] = s
    return cells


def port_voltages(s):
    """Forward and reverse port voltages of S (frequency, 2, 2), each port a 1 V source behind 50 ohm."""
    return ((1 + s[:, 0, 0]) / 2, s[:, 1, 0] / 2), (s[:, 0, 1] / 2, (1 + s[:, 1, 1]) / 2)


def ac_table(frequency, vectors):
    """One wrdata table of complex vectors, as wr_singlescale and wr_vecnames write it."""
    names = ["frequency"] + [name for name in vectors for _ in (0, 1)]
    columns = np.column_stack([frequency] + [part for value in vectors.values() for part in (value.real, value.imag)])
    return " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in columns) + "\n"


def fake_ngspice(monkeypatch, transistor_states):
    """Stand in for ngspice: model.txt from ideal cells, sp64.txt from the given states (None writes none)."""
    cells = pad_cells(MODEL_GRID)
    whole = model.states(cells, ORDER)[0]

    def simulate(folder, name, deck):
        (folder / f"{name}.sp").write_text(deck)
        if name == "model":
            tables = []
            for direction in (0, 1):
                vectors = {}
                for cell, s in cells.items():
                    for state in (0, 1):
                        vectors[f"v(a_{cell}_{state})"], vectors[f"v(b_{cell}_{state})"] = port_voltages(s[state])[direction]
                vectors["v(rfin)"], vectors["v(rfout)"] = port_voltages(whole)[direction]
                tables.append(ac_table(MODEL_GRID, vectors))
            (folder / "model.txt").write_text("".join(tables))
        elif transistor_states is not None:
            tables = [ac_table(STATES_GRID, dict(zip(("rfin", "rfout"), voltages)))
                      for s in transistor_states for voltages in port_voltages(s)]
            (folder / "sp64.txt").write_text("".join(tables))

    monkeypatch.setattr(model_bench, "simulate", simulate)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist_without(tmp_path, None)))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return tmp_path


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line and not line.startswith("#"))


def test_the_states_deck_is_sp64_on_the_run_netlist():
    deck = model_bench.states_deck("/run/header.spice", "/run/cells.spice")
    source = model_bench.STATES_DECK.read_text().splitlines()
    lines = deck.splitlines()
    assert lines[0].startswith("* ") and lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert source[0] not in lines
    assert "skydsa.sp" not in deck
    assert deck.lower().count(".subckt skydsa_rf ") == 1
    assert "\n".join(line for line in source[1:] if "skydsa.sp" not in line) + "\n" in deck
    assert lines[-1] == ".end"


def test_states_compare_on_the_frequencies_of_both_grids():
    s = model.states(pad_cells(MODEL_GRID), ORDER)
    simulated = model.states(pad_cells(STATES_GRID), ORDER)
    simulated[37, 5, 1, 0] *= 10 ** (-0.2 / 20)
    error, code, hertz = model_bench.states_error(s, MODEL_GRID, simulated, STATES_GRID)
    assert error == pytest.approx(0.2, abs=1e-9)
    assert (code, hertz) == (37, pytest.approx(12.5e9))


def test_grids_without_a_common_point_fail():
    with pytest.raises(MeasureError, match="share no point"):
        model_bench.shared_points(MODEL_GRID, MODEL_GRID + 1e6)


def test_the_bench_prints_the_states_error_and_the_transistor_steps(bench, monkeypatch, capsys):
    transistor = model.states(pad_cells(STATES_GRID), ORDER)
    transistor[[1, 2]] = transistor[[2, 1]]
    fake_ngspice(monkeypatch, transistor)
    model_bench.main()
    figures = printed(capsys)
    assert float(figures["states_err_db"]) == pytest.approx(0.5, abs=1e-6)
    assert int(figures["nonmonotone_steps_transistor"]) == 1
    assert int(figures["nonmonotone_steps"]) == 0
    assert (bench / "sp64.sp").is_file()


def test_the_bench_fails_without_the_transistor_states(bench, monkeypatch):
    fake_ngspice(monkeypatch, None)
    with pytest.raises(MeasureError, match="sp64.txt: no such file"):
        model_bench.main()


def test_the_bench_fails_on_a_state_short(bench, monkeypatch):
    fake_ngspice(monkeypatch, model.states(pad_cells(STATES_GRID), ORDER)[:63])
    with pytest.raises(MeasureError, match="126 AC tables, expected 128"):
        model_bench.main()
