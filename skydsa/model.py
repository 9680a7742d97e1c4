# ----------------------------------------------------------------------------
# model.py  cascade model of the 64 states
# ----------------------------------------------------------------------------
"""Each cell is a two-state two-port. A code picks one state of every cell, and the
cells are cascaded as transfer matrices in the order of the RF path.

    T = [[-det(S) / S21, S11 / S21], [-S22 / S21, 1 / S21]],   T_total = T_1 T_2 ... T_6
    S11 = T12 / T22,  S12 = det(T) / T22,  S21 = 1 / T22,  S22 = -T21 / T22

`python3 -m skydsa.model --corner NAME` cascades the cells that a run left (model_states.py).
"""
import sys

import numpy as np

from . import MeasureError
from . import noise, sparams

# RF path from RFIN to RFOUT, with the bit that each cell carries
CASCADE = [("dsa_att4", 3), ("dsa_att1", 1), ("dsa_att16", 5), ("dsa_att2", 2), ("dsa_att8", 4), ("dsa_att05", 0)]


def s_to_t(s):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    if np.any(np.abs(s21) == 0):
        raise MeasureError("a cell with S21 = 0 can't be cascaded")
    t = np.empty_like(s)
    t[..., 0, 0] = -(s11 * s22 - s12 * s21) / s21
    t[..., 0, 1] = s11 / s21
    t[..., 1, 0] = -s22 / s21
    t[..., 1, 1] = 1 / s21
    return t


def t_to_s(t):
    t11, t12, t21, t22 = t[..., 0, 0], t[..., 0, 1], t[..., 1, 0], t[..., 1, 1]
    s = np.empty_like(t)
    s[..., 0, 0] = t12 / t22
    s[..., 0, 1] = (t11 * t22 - t12 * t21) / t22
    s[..., 1, 0] = 1 / t22
    s[..., 1, 1] = -t21 / t22
    return s


def cascade(parts):
    """S of two-ports in a row, each (frequency, 2, 2), first part at port 1."""
    total = None
    for part in parts:
        t = s_to_t(np.asarray(part, complex))
        total = t if total is None else total @ t
    if total is None:
        raise MeasureError("nothing to cascade")
    return t_to_s(total)


def states(cells, order=CASCADE):
    """S of all codes from each cell's two states, shape (code, frequency, 2, 2).

    cells maps a cell name to its S array (state, frequency, 2, 2), state 0 the reference.
    """
    missing = [name for name, _ in order if name not in cells]
    if missing:
        raise MeasureError(f"no S-parameters of {', '.join(missing)}")
    return np.stack([cascade([cells[name][(code >> bit) & 1] for name, bit in order]) for code in range(2 ** len(order))])


def figures(s, kelvin):
    """The model's figures of a state table."""
    attenuation = sparams.relative_attenuation_db(s)
    return {
        "nonmonotone_steps": sparams.nonmonotone_steps(attenuation),
        "model_rms_amp_err_db": sparams.worst_rms_amplitude_db(s),
        "model_rms_phase_err_deg": sparams.worst_rms_phase_deg(s),
        "model_rl_min_db": sparams.worst_return_loss_db(s),
        "model_nf_max_db": float(np.max(noise.passive_noise_figure_db(s[0], kelvin))),
        "model_min_step_db": float(np.min(np.diff(attenuation, axis=0))),
    }


if __name__ == "__main__":
    from .model_states import main
    sys.exit(main())
