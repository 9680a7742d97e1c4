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


GRID = np.linspace(10e9, 18e9, 17)


def ideal(planted):
    """An ideal 64-state table on GRID with errors planted as {(code, point): dB}."""
    attenuation = 0.5 * np.arange(64)[:, None] + np.zeros(len(GRID))
    for (code, point), error in planted.items():
        attenuation[code, point] += error
    return table(attenuation, -3.0 * attenuation)


@pytest.mark.parametrize("errors", [(-0.3, 0.2), (-0.2, 0.3)])
def test_worst_state_error_is_found_with_its_sign_code_and_frequency(errors):
    s = ideal({(37, 5): errors[0], (12, 14): errors[1]})
    error, code, hertz = sparams.worst_state_error(s, GRID)
    if abs(errors[0]) > abs(errors[1]):
        assert (code, hertz) == (37, pytest.approx(12.5e9)) and error == pytest.approx(-0.3, abs=1e-9)
    else:
        assert (code, hertz) == (12, pytest.approx(17e9)) and error == pytest.approx(0.3, abs=1e-9)


def test_state_error_ignores_points_outside_the_band():
    grid = np.linspace(8e9, 20e9, 25)
    attenuation = 0.5 * np.arange(4)[:, None] + np.zeros(len(grid))
    attenuation[2, 0] += 0.9
    attenuation[3, 10] -= 0.1
    error, code, hertz = sparams.worst_state_error(table(attenuation, 0 * attenuation), grid)
    assert (error, code, hertz) == (pytest.approx(-0.1), 3, pytest.approx(13e9))
    with pytest.raises(MeasureError):
        sparams.worst_state_error(table(attenuation, 0 * attenuation), grid[-2:])


@pytest.mark.parametrize("errors", [(0.3, 0.1), (0.1, 0.3)])
def test_largest_and_smallest_steps_are_found_in_either_order(errors):
    s = ideal({(20, 3): errors[0], (50, 9): errors[1]})
    code, point = (20, 3) if errors[0] > errors[1] else (50, 9)
    assert sparams.extreme_step(s, GRID, largest=True) == (pytest.approx(0.8), code - 1, pytest.approx(GRID[point]))
    assert sparams.extreme_step(s, GRID, largest=False) == (pytest.approx(0.2), code, pytest.approx(GRID[point]))


def test_a_lost_step_is_the_smallest_with_its_sign():
    s = ideal({(32, 16): -0.7, (31, 16): 0.1})
    assert sparams.extreme_step(s, GRID, largest=False) == (pytest.approx(-0.3), 31, pytest.approx(18e9))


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
