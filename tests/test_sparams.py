# ----------------------------------------------------------------------------
# test_sparams.py  S-parameter reduction on known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import CASES
from skydsa import MeasureError, sparams


def table(attenuation_db, phase_deg, match=0.0):
    """A state table with given attenuation and phase per state, shape (state, frequency, 2, 2)."""
    attenuation_db, phase_deg = np.atleast_2d(attenuation_db), np.atleast_2d(phase_deg)
    s = np.zeros(attenuation_db.shape + (2, 2), complex)
    s21 = 10 ** (-attenuation_db / 20) * np.exp(1j * np.radians(phase_deg))
    s[..., 1, 0] = s[..., 0, 1] = s21
    s[..., 0, 0] = s[..., 1, 1] = match
    return s


# ---- pad through ngspice ------------------------------------------------------

def test_pad_reads_its_loss_and_phase(ngspice_case):
    folder = ngspice_case("pad_states.sp")
    networks = sparams.read_states(folder / "pad_states.txt", "vin", "vout", states=2)
    grid, s = sparams.stack(networks)
    loss = sparams.relative_attenuation_db(s)[1]
    phase = sparams.phase_error_deg(s)[1]
    assert np.allclose(loss, 3.000, atol=1e-3)
    assert np.allclose(phase, np.degrees(np.angle(np.exp(-2j * np.pi * grid * 5e-12))), atol=0.01)
    assert phase[0] == pytest.approx(-18.0, abs=0.01)
    assert np.all(sparams.return_loss_db(s) > 60)


def test_pad_survives_touchstone(ngspice_case, tmp_path):
    folder = ngspice_case("pad_states.sp")
    networks = sparams.read_states(folder / "pad_states.txt", "vin", "vout", states=2)
    back = sparams.read_touchstone(sparams.write_touchstone(networks, tmp_path / "touchstone"))
    assert np.allclose(sparams.stack(back)[1], sparams.stack(networks)[1], atol=1e-9)


# ---- errors and worst picks ---------------------------------------------------

def test_amplitude_error_has_its_sign():
    codes = np.arange(4)[:, None]
    s = table(0.5 * codes + 0.1 * (codes > 0) + 2.0, 0 * codes)
    assert sparams.worst_rms_amplitude_db(s) == pytest.approx(0.1, abs=1e-9)
    assert sparams.bit_errors_db(s) == pytest.approx([0.1, 0.1], abs=1e-9)


def test_phase_error_has_its_sign():
    s = table(np.array([[1.0], [1.5]]), np.array([[-30.0], [-33.0]]))
    assert sparams.phase_error_deg(s)[1, 0] == pytest.approx(-3.0)
    assert sparams.worst_rms_phase_deg(s) == pytest.approx(3.0)


@pytest.mark.parametrize("order", [(0.2, 0.4), (0.4, 0.2)])
def test_worst_rms_is_the_larger_frequency_in_either_order(order):
    low, high = order
    attenuation = np.array([[0, 0], [0.5 + low, 0.5 + high]])
    s = table(attenuation, 0 * attenuation)
    assert sparams.worst_rms_amplitude_db(s) == pytest.approx(0.4)


@pytest.mark.parametrize("order", [(0.1, 0.3), (0.3, 0.1)])
def test_worst_return_loss_is_the_worse_state_in_either_order(order):
    attenuation = np.zeros((3, 1))
    s = table(attenuation, attenuation)
    s[1, :, 0, 0], s[2, :, 1, 1] = order
    assert sparams.worst_return_loss_db(s) == pytest.approx(-20 * np.log10(0.3))
    assert sparams.worst_return_loss_db(s, [1]) == pytest.approx(-20 * np.log10(order[0]))


@pytest.mark.parametrize("values", [[0.05, -0.2], [-0.2, 0.05]])
def test_signed_worst_keeps_the_sign_in_either_order(values):
    assert sparams.signed_worst(values) == pytest.approx(-0.2)


def test_nonmonotone_counts_pairs_not_frequencies():
    attenuation = np.array([[0, 0, 0], [0.5, 0.5, 0.5], [1.0, 0.4, 0.5], [1.5, 1.5, 1.5]])
    assert sparams.nonmonotone_steps(attenuation) == 1
    assert sparams.nonmonotone_steps(attenuation[::-1] * -1) == 1


# ---- bad input ----------------------------------------------------------------

def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        sparams.read_states(tmp_path / "absent.txt")
    with pytest.raises(MeasureError):
        sparams.read_touchstone([tmp_path / "absent.s2p"])


def test_garbled_touchstone_fails():
    with pytest.raises(MeasureError):
        sparams.read_touchstone([CASES / "garbled.s2p"])


def test_short_state_table_fails(ngspice_case):
    folder = ngspice_case("pad_states.sp")
    with pytest.raises(MeasureError):
        sparams.read_states(folder / "pad_states.txt", "vin", "vout", states=64)


def test_from_port_voltages_on_a_thru():
    half = np.full(3, 0.5 + 0j)
    s = sparams.from_port_voltages((half, half), (half, half))
    assert np.allclose(s[:, 1, 0], 1) and np.allclose(s[:, 0, 0], 0)
