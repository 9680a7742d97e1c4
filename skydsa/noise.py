# ----------------------------------------------------------------------------
# noise.py  noise figure from .noise and AC data
# ----------------------------------------------------------------------------
import numpy as np

from . import BOLTZMANN, T0, Z0, MeasureError


def noise_factor(output_noise, gain, source_ohms=Z0):
    """F of a two-port whose ports are noiseless in the simulation.

    output_noise is the DUT's own output noise in V/sqrt(Hz), gain the voltage ratio from the
    source's open-circuit voltage to the output. The source is referred to exactly 290 K, whatever
    temperature the simulation ran at.
    """
    output_noise, gain = np.asarray(output_noise, float), np.abs(np.asarray(gain))
    if output_noise.shape != gain.shape or not output_noise.size:
        raise MeasureError("noise and gain on different grids")
    if np.any(gain <= 0) or np.any(output_noise < 0) or not np.all(np.isfinite(output_noise)):
        raise MeasureError("gain or noise out of range")
    return 1 + output_noise ** 2 / (gain ** 2 * 4 * BOLTZMANN * T0 * source_ohms)


def noise_figure_db(output_noise, gain, source_ohms=Z0):
    return 10 * np.log10(noise_factor(output_noise, gain, source_ohms))


def passive_noise_figure_db(s, kelvin):
    """NF of a passive two-port at one temperature, from Bosma's theorem C = kT(I - S S^H).

    The output noise wave of the network is C[1, 1]. With a matched source F = 1 + C22 / (k T0 |S21|^2).
    """
    s = np.asarray(s)
    eye = np.eye(2)
    correlation = BOLTZMANN * kelvin * (eye - s @ np.conj(np.swapaxes(s, -1, -2)))
    factor = 1 + np.real(correlation[..., 1, 1]) / (BOLTZMANN * T0 * np.abs(s[..., 1, 0]) ** 2)
    return 10 * np.log10(factor)
