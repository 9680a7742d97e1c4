# ----------------------------------------------------------------------------
# test_noise_model.py  noise figure and cascade model on known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest
import skrf

from skydsa import model, noise, post

PAD_105C_DB = 10 * np.log10(1 + (10 ** 0.3 - 1) * 378.15 / 290)


def pad(loss_db, frequencies=3):
    """An exact matched pad as an S array (frequency, 2, 2)."""
    s = np.zeros((frequencies, 2, 2), complex)
    s[:, 0, 1] = s[:, 1, 0] = 10 ** (-loss_db / 20)
    return s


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


def test_cascade_agrees_with_scikit_rf():
    rng = np.random.default_rng(7)
    frequency = skrf.Frequency(10, 18, 5, unit="GHz")
    parts = [skrf.Network(frequency=frequency, s=0.4 * (rng.normal(size=(5, 2, 2)) + 1j * rng.normal(size=(5, 2, 2))), z0=50)
             for _ in range(3)]
    expected = (parts[0] ** parts[1] ** parts[2]).s
    assert np.allclose(model.cascade([part.s for part in parts]), expected)
    assert not np.allclose(model.cascade([part.s for part in parts[::-1]]), expected)


def test_states_pick_each_bit_of_the_code():
    cells = {name: np.stack([pad(0.0), pad(0.5 * (1 << bit))]) for name, bit in model.CASCADE}
    s = model.states(cells)
    loss = -20 * np.log10(np.abs(s[:, 0, 1, 0]))
    assert loss == pytest.approx(0.5 * np.arange(64), abs=1e-9)
    assert model.figures(s, 300.0)["nonmonotone_steps"] == 0


def test_states_need_every_cell():
    with pytest.raises(Exception):
        model.states({"dsa_att4": np.stack([pad(0), pad(4)])})
