# ----------------------------------------------------------------------------
# test_noise_model.py  noise figure and cascade model on known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest
import skrf

from skydsa import model, noise, post, wiring

PAD_105C_DB = 10 * np.log10(1 + (10 ** 0.3 - 1) * 378.15 / 290)
PAD_6DB_MINUS40C_DB = 10 * np.log10(1 + (10 ** 0.6 - 1) * 233.15 / 290)
Z0 = 50.0


def pad(loss_db, frequencies=3, phase_deg=0.0):
    """An exact matched pad as an S array (frequency, 2, 2)."""
    s = np.zeros((frequencies, 2, 2), complex)
    s[:, 0, 1] = s[:, 1, 0] = 10 ** (-loss_db / 20) * np.exp(1j * np.radians(phase_deg))
    return s


def two_port(s11, s21, s22, frequencies=3):
    """A reciprocal two-port as an S array (frequency, 2, 2)."""
    s = np.zeros((frequencies, 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s21, s22
    return s


def parallel(a, b):
    return a * b / (a + b)


def reflection(z):
    return (z - Z0) / (z + Z0)


def test_nf_bench_reads_a_hot_pad_against_290_kelvin(ngspice_case, monkeypatch, capsys):
    folder = ngspice_case("pad_noise.sp")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["nf"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["nf_max_db"]) == pytest.approx(PAD_105C_DB, abs=0.01)
    assert PAD_105C_DB == pytest.approx(3.613, abs=0.002)


def test_nf_bench_fails_without_its_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["nf"]) == 1


def test_noise_factor_of_a_noiseless_network_is_one():
    assert noise.noise_factor(np.zeros(2), np.full(2, 0.5)) == pytest.approx([1, 1])


def test_bosma_pad_at_105c():
    assert noise.passive_noise_figure_db(pad(3.0), 378.15) == pytest.approx([PAD_105C_DB] * 3, abs=1e-3)
    assert noise.passive_noise_figure_db(pad(3.0), 290.0) == pytest.approx([3.0] * 3, abs=1e-3)


def test_a_cold_6_db_pad_is_below_its_loss():
    assert PAD_6DB_MINUS40C_DB == pytest.approx(5.311, abs=0.002)
    assert noise.passive_noise_figure_db(pad(6.0), 233.15) == pytest.approx([PAD_6DB_MINUS40C_DB] * 3, abs=1e-9)


# ---- cascades in closed form --------------------------------------------------

def test_matched_pads_add_loss_and_phase():
    s = model.cascade([pad(1.5, phase_deg=-20.0), pad(4.0, phase_deg=-35.0)])
    assert -20 * np.log10(np.abs(s[:, 1, 0])) == pytest.approx([5.5] * 3, abs=1e-12)
    assert np.degrees(np.angle(s[:, 1, 0])) == pytest.approx([-55.0] * 3, abs=1e-9)
    assert np.allclose(s[:, 0, 1], s[:, 1, 0], atol=1e-15)
    assert np.allclose(s[:, 0, 0], 0, atol=1e-15) and np.allclose(s[:, 1, 1], 0, atol=1e-15)


SERIES_OHMS, SHUNT_OHMS = 30.0, 80.0


def series():
    """A resistor between the ports."""
    return two_port(SERIES_OHMS / (SERIES_OHMS + 2 * Z0), 2 * Z0 / (SERIES_OHMS + 2 * Z0), SERIES_OHMS / (SERIES_OHMS + 2 * Z0))


def shunt():
    """A resistor from the through line to ground."""
    return two_port(-Z0 / (2 * SHUNT_OHMS + Z0), 2 * SHUNT_OHMS / (2 * SHUNT_OHMS + Z0), -Z0 / (2 * SHUNT_OHMS + Z0))


def test_series_then_shunt_is_its_l_section():
    s = model.cascade([series(), shunt()])
    load = parallel(SHUNT_OHMS, Z0)
    assert s[:, 0, 0] == pytest.approx([reflection(SERIES_OHMS + load)] * 3, abs=1e-12)
    assert s[:, 1, 1] == pytest.approx([reflection(parallel(SHUNT_OHMS, SERIES_OHMS + Z0))] * 3, abs=1e-12)
    assert s[:, 1, 0] == pytest.approx([2 * load / (Z0 + SERIES_OHMS + load)] * 3, abs=1e-12)
    assert s[:, 0, 1] == pytest.approx(s[:, 1, 0], abs=1e-12)


def test_shunt_then_series_is_the_mirrored_l_section():
    s = model.cascade([shunt(), series()])
    into = parallel(SHUNT_OHMS, SERIES_OHMS + Z0)
    assert s[:, 0, 0] == pytest.approx([reflection(into)] * 3, abs=1e-12)
    assert s[:, 1, 1] == pytest.approx([reflection(SERIES_OHMS + parallel(SHUNT_OHMS, Z0))] * 3, abs=1e-12)
    assert s[:, 1, 0] == pytest.approx([2 * into / (Z0 + into) * Z0 / (SERIES_OHMS + Z0)] * 3, abs=1e-12)


def test_the_order_of_mismatched_cells_changes_s11_not_s21():
    forward, backward = model.cascade([series(), shunt()]), model.cascade([shunt(), series()])
    assert np.all(np.abs(forward[:, 0, 0] - backward[:, 0, 0]) > 0.15)
    assert forward[:, 0, 0] == pytest.approx(backward[:, 1, 1], abs=1e-12)
    assert forward[:, 1, 0] == pytest.approx(backward[:, 1, 0], abs=1e-12)


def test_cascade_agrees_with_scikit_rf():
    rng = np.random.default_rng(7)
    frequency = skrf.Frequency(10, 18, 5, unit="GHz")
    parts = [skrf.Network(frequency=frequency, s=0.4 * (rng.normal(size=(5, 2, 2)) + 1j * rng.normal(size=(5, 2, 2))), z0=50)
             for _ in range(3)]
    expected = (parts[0] ** parts[1] ** parts[2]).s
    assert np.allclose(model.cascade([part.s for part in parts]), expected)
    assert not np.allclose(model.cascade([part.s for part in parts[::-1]]), expected)


def test_states_pick_each_bit_of_the_code():
    order = wiring.cascade()
    cells = {stage.name: np.stack([pad(0.0), pad(0.5 * (1 << stage.bit))]) for stage in order}
    s = model.states(cells, order)
    loss = -20 * np.log10(np.abs(s[:, 0, 1, 0]))
    assert loss == pytest.approx(0.5 * np.arange(64), abs=1e-9)
    assert model.figures(s, 300.0)["nonmonotone_steps"] == 0


def test_states_need_every_cell():
    with pytest.raises(Exception):
        model.states({"dsa_att4": np.stack([pad(0), pad(4)])}, wiring.cascade())
