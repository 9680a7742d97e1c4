# ----------------------------------------------------------------------------
# model.py  cascade model of the 64 states
# ----------------------------------------------------------------------------
"""Each cell is a two-state two-port. A code picks one state of every cell, and the
cells are cascaded as transfer matrices in the order of the RF path.

    T = [[-det(S) / S21, S11 / S21], [-S22 / S21, 1 / S21]],   T_total = T_1 T_2 ... T_6
    S11 = T12 / T22,  S12 = det(T) / T22,  S21 = 1 / T22,  S22 = -T21 / T22

Run as `python3 -m skydsa.model --corner slow_hot [--run RUN] [--out OUT]` to cascade the
cells that a run left into the 64 states of one corner.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import CODES, MeasureError
from . import model_states, noise, sparams, wiring
from .names import CELLS, OUT, ROOT, RUN, TABLE, TONE_HZ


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


def states(cells, order):
    """S of all codes from each cell's two states, shape (code, frequency, 2, 2).

    cells maps a cell name to its S array (state, frequency, 2, 2), state 0 with EN low.
    order is the RF path as wiring.cascade() reads it. A cell driven from ENB takes
    state 1 when its bit is 0.
    """
    missing = [stage.name for stage in order if stage.name not in cells]
    if missing:
        raise MeasureError(f"no S-parameters of {', '.join(missing)}")
    return np.stack([cascade([cells[stage.name][((code >> stage.bit) & 1) ^ stage.inverted] for stage in order])
                     for code in range(2 ** len(order))])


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


# ---- command ------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m skydsa.model",
                                     description="Cascade a run's cells into the 64 states of one corner.")
    parser.add_argument("--corner", required=True, help="corner folder of the run, e.g. slow_hot")
    parser.add_argument("--run", type=Path, default=RUN, help=f"the model bench's folder of corners (default {RUN.relative_to(ROOT)})")
    parser.add_argument("--out", type=Path, default=OUT, help=f"where OUT/CORNER is written (default {OUT.relative_to(ROOT)})")
    return parser.parse_args(argv)


def run(corner, run_folder, out):
    if not re.fullmatch(r"[A-Za-z0-9_][A-Za-z0-9_.-]*", corner):
        raise MeasureError(f"{corner!r} is not a corner's name")
    if not Path(run_folder).is_dir():
        raise MeasureError(f"{run_folder}: no such run folder; run the model bench first")
    folder = Path(run_folder) / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such corner folder in the run")
    order = wiring.cascade()
    kelvin, sources = model_states.read_corner(folder)
    grid, cells = model_states.read_cells(folder, order)
    s = states(cells, order)
    if len(s) != CODES or not np.all(np.isfinite(s)):
        raise MeasureError(f"the cascade of {folder / CELLS} gives no finite S of {CODES} codes")
    found = figures(s, kelvin)
    tone = model_states.grid_index(grid, TONE_HZ)
    found["il_ref_model_db"] = float(-20 * np.log10(abs(s[0, tone, 1, 0])))
    title = [f"cascade model of {CODES} codes at {corner}, {kelvin:g} K, from {folder / CELLS}",
             "leaves: " + (", ".join(f"{name} {source}" for name, source in sources.items()) or "not recorded"),
             "att: attenuation against code 0 (dB); phase: insertion phase against code 0 (deg); "
             "rl: return loss of the worse port (dB)"]
    target = model_states.publish(out, corner, lambda building: model_states.write_states(building, grid, s, title))
    print(f"cascade model at {corner} ({kelvin:g} K) from {folder / CELLS}: "
          f"{CODES} states and {TABLE} in {target}")
    print(f"RF path from {wiring.TOP.relative_to(ROOT)}: {wiring.describe(order)}")
    print("figures of the cascade model, not of the whole circuit:")
    for name, value in found.items():
        print(f"  {name} = {value:.6g}")
    return target


def main(argv=None):
    options = arguments(argv)
    try:
        run(options.corner, options.run, options.out)
    except (MeasureError, OSError) as error:
        print(f"skydsa.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
