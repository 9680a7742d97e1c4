# ----------------------------------------------------------------------------
# sparams.py  two-port S-parameters and state-table figures
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import skrf

from . import CODES, STEP_DB, Z0, MeasureError
from .wrdata import complex_columns, read_blocks

BAND_HZ = (10e9, 18e9)


def from_port_voltages(forward, reverse):
    """S of a two-port from its port voltages, each port a 1 V source behind Z0.

    forward: (v1, v2) with port 1 driven, reverse: (v1, v2) with port 2 driven.
    """
    (v1f, v2f), (v1r, v2r) = forward, reverse
    s = np.empty((len(v1f), 2, 2), complex)
    s[:, 0, 0] = 2 * v1f - 1
    s[:, 1, 0] = 2 * v2f
    s[:, 0, 1] = 2 * v1r
    s[:, 1, 1] = 2 * v2r - 1
    return s


def read_states(path, port1="rfin", port2="rfout", states=CODES):
    """Networks of each state from a wrdata file of forward and reverse AC runs, state by state."""
    blocks = read_blocks(path)
    if len(blocks) != 2 * states:
        raise MeasureError(f"{path}: {len(blocks)} AC tables, expected {2 * states}")
    networks = []
    for state in range(states):
        (f1, forward), (f2, reverse) = (complex_columns(*block) for block in blocks[2 * state:2 * state + 2])
        for vectors in (forward, reverse):
            if port1 not in vectors or port2 not in vectors:
                raise MeasureError(f"{path}: state {state} lacks {port1} or {port2}")
        if not np.array_equal(f1, f2):
            raise MeasureError(f"{path}: state {state} has unequal frequency grids")
        s = from_port_voltages((forward[port1], forward[port2]), (reverse[port1], reverse[port2]))
        networks.append(network(f1, s, f"code{state:02d}"))
    return networks


def network(frequency, s, name):
    """A named two-port of S (frequency, 2, 2) on a grid in Hz, referred to Z0."""
    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(frequency, float), unit="hz"), s=s, z0=Z0, name=name)


def write_touchstone(networks, folder):
    """One .s2p file a state, through scikit-rf."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for network in networks:
        network.write_touchstone(network.name, dir=str(folder))
    return [folder / f"{network.name}.s2p" for network in networks]


def read_touchstone(paths):
    """Networks read back through scikit-rf. A missing or garbled file raises MeasureError."""
    networks = []
    for path in map(Path, paths):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        try:
            network = skrf.Network(str(path))
        except Exception as error:
            raise MeasureError(f"{path}: not a readable Touchstone file ({error})") from error
        if network.nports != 2 or not len(network.f) or not np.all(np.isfinite(network.s)):
            raise MeasureError(f"{path}: not a finite two-port")
        networks.append(network)
    return networks


def stack(networks):
    """S of every state as one array (state, frequency, 2, 2), on one frequency grid."""
    if not networks:
        raise MeasureError("no states")
    grid = networks[0].f
    if any(not np.array_equal(network.f, grid) for network in networks):
        raise MeasureError("states on unequal frequency grids")
    return grid, np.stack([network.s for network in networks])


# ---- figures ------------------------------------------------------------------

def relative_attenuation_db(s):
    """Attenuation of each state over state 0, in dB, shape (state, frequency)."""
    s21 = np.abs(s[:, :, 1, 0])
    return 20 * np.log10(s21[0] / s21)


def amplitude_error_db(s, step_db=STEP_DB):
    """Signed error of each state's attenuation against code times step, shape (state, frequency)."""
    codes = np.arange(len(s))[:, None]
    return relative_attenuation_db(s) - step_db * codes


def phase_error_deg(s):
    """Insertion phase of each state relative to state 0, wrapped to +-180 degrees."""
    return np.degrees(np.angle(s[:, :, 1, 0] / s[0, :, 1, 0]))


def rms_over_states(error):
    """RMS over the attenuated states (1 onwards) at each frequency."""
    if len(error) < 2:
        raise MeasureError("an RMS error needs attenuated states")
    return np.sqrt(np.mean(error[1:] ** 2, axis=0))


def worst_rms_amplitude_db(s):
    return float(np.max(rms_over_states(amplitude_error_db(s))))


def worst_rms_phase_deg(s):
    return float(np.max(rms_over_states(phase_error_deg(s))))


def return_loss_db(s):
    """Return loss of both ports, shape (state, frequency, 2)."""
    gamma = np.stack([np.abs(s[:, :, 0, 0]), np.abs(s[:, :, 1, 1])], axis=-1)
    return -20 * np.log10(np.maximum(gamma, 1e-15))


def worst_return_loss_db(s, states=None):
    loss = return_loss_db(s)
    return float(np.min(loss if states is None else loss[list(states)]))


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.ravel(values)
    if not len(values):
        raise MeasureError("no values")
    return float(values[np.argmax(np.abs(values))])


def bit_errors_db(s, step_db=STEP_DB):
    """Each single bit's signed worst attenuation error over frequency, bit 0 first."""
    error = amplitude_error_db(s, step_db)
    bits = int(np.log2(len(s)))
    return [signed_worst(error[1 << bit]) for bit in range(bits)]


def band(grid, limits=BAND_HZ):
    """Mask of the grid points inside the band, ends included."""
    grid = np.asarray(grid, float)
    inside = (grid >= limits[0] * (1 - 1e-9)) & (grid <= limits[1] * (1 + 1e-9))
    if not np.any(inside):
        raise MeasureError(f"no frequency between {limits[0] / 1e9:g} and {limits[1] / 1e9:g} GHz")
    return inside


def worst_state_error(s, grid, step_db=STEP_DB):
    """The attenuated state's error of largest magnitude in the band, as (signed error, code, Hz)."""
    inside = band(grid)
    error = amplitude_error_db(s, step_db)[1:, inside]
    if not error.size:
        raise MeasureError("no attenuated states")
    code, point = np.unravel_index(np.argmax(np.abs(error)), error.shape)
    return float(error[code, point]), int(code) + 1, float(np.asarray(grid)[inside][point])


def extreme_step(s, grid, largest):
    """The largest or smallest step between adjacent codes in the band, as (step, lower code, Hz)."""
    inside = band(grid)
    step = np.diff(relative_attenuation_db(s), axis=0)[:, inside]
    if not step.size:
        raise MeasureError("no steps between codes")
    pick = np.argmax if largest else np.argmin
    code, point = np.unravel_index(pick(step), step.shape)
    return float(step[code, point]), int(code), float(np.asarray(grid)[inside][point])


def nonmonotone_steps(attenuation_db):
    """Adjacent code pairs whose attenuation does not rise strictly at some frequency."""
    return int(np.sum(np.any(np.diff(attenuation_db, axis=0) <= 0, axis=1)))
