# ----------------------------------------------------------------------------
# test_envelope.py  tone amplitude and settling on known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from skydsa import MeasureError, envelope

TONE = 14e9


def tone(stop, amplitude, step=2e-12):
    time = np.arange(0, stop, step)
    return time, amplitude(time) * np.sin(2 * np.pi * TONE * time + 0.3)


def test_amplitude_of_a_steady_tone():
    time, value = tone(2e-9, lambda t: 0.25 + 0 * t)
    assert envelope.tone_amplitude(time, value, TONE, 0.5e-9, 1.5e-9) == pytest.approx(0.25, rel=1e-4)


def test_settling_of_an_exponential_step():
    edge, tau, jump = 5e-9, 2e-9, 0.3
    decay = lambda t: 0.1 * (1 + jump * np.exp(-np.clip(t - edge, 0, None) / tau) * (t > edge))
    time, value = tone(40e-9, decay)
    centres, amplitude = envelope.envelope(time, value, TONE, 3e-9, time[-1])
    settled, final = envelope.settling_time(centres, 20 * np.log10(amplitude), edge, 0.1, 5e-9)
    expected = tau * np.log(jump / (10 ** (0.1 / 20) - 1))
    assert settled == pytest.approx(expected, abs=0.2e-9)
    assert final == pytest.approx(-20.0, abs=1e-3)


def test_settling_needs_a_long_enough_run():
    edge = 5e-9
    time, value = tone(12e-9, lambda t: 0.1 * (1 + 0.3 * np.exp(-np.clip(t - edge, 0, None) / 4e-9) * (t > edge)))
    centres, amplitude = envelope.envelope(time, value, TONE, 3e-9, time[-1])
    with pytest.raises(MeasureError):
        envelope.settling_time(centres, 20 * np.log10(amplitude), edge, 0.1, 5e-9)


def test_window_outside_the_run_fails():
    time, value = tone(1e-9, lambda t: 0.1 + 0 * t)
    with pytest.raises(MeasureError):
        envelope.tone_amplitude(time, value, TONE, 0.5e-9, 2e-9)


def test_output_power_of_a_known_sine():
    from skydsa.post import output_dbm
    assert output_dbm(np.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-9)
    assert output_dbm(1.0) == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("dip, peak", [(-3.0, 1.0), (-1.0, 3.0)])
def test_excursion_keeps_the_larger_side_with_its_sign(dip, peak):
    centres = np.linspace(0, 20e-9, 201)
    level = np.full_like(centres, -10.0)
    level[60] += dip
    level[70] += peak
    level[20] += 9.0
    expected = dip if abs(dip) > abs(peak) else peak
    assert envelope.excursion(centres, level, 5e-9, -10.0) == pytest.approx(expected, abs=1e-12)


def test_excursion_needs_a_level_after_the_edge():
    with pytest.raises(MeasureError):
        envelope.excursion([1e-9, 2e-9], [-10.0, -10.0], 5e-9, -10.0)
