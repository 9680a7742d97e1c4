# ----------------------------------------------------------------------------
# post.py  figures of the SKYDSA benches from their raw data
# ----------------------------------------------------------------------------
"""Run as `python3 -m skydsa.post BENCH [options]` in the bench's folder ($SIGNOFF_DIR).

Prints one "name = value" line a figure and exits non-zero on any missing or garbled input.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import STEP_DB, MeasureError
from . import envelope, noise, sparams
from .names import TONE_HZ
from .wrdata import complex_columns, read_blocks, real_columns

SETTLE_DB = 0.1
FINAL_WINDOW = 5e-9


def show(name, value):
    print(f"{name} = {value:.6g}")


def folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(place)


# ---- sp64 -----------------------------------------------------------------------

def sp64(arguments):
    here = folder()
    written = sparams.write_touchstone(sparams.read_states(here / "sp64.txt"), here / "touchstone")
    grid, s = sparams.stack(sparams.read_touchstone(written))
    show("rl_min_db", sparams.worst_return_loss_db(s))
    show("rms_amp_err_db", sparams.worst_rms_amplitude_db(s))
    show("rms_phase_err_deg", sparams.worst_rms_phase_deg(s))
    show("il_ref_max_db", float(np.max(-20 * np.log10(np.abs(s[0, :, 1, 0])))))
    show("range_min_db", float(np.min(sparams.relative_attenuation_db(s)[-1])))
    for bit, error in enumerate(sparams.bit_errors_db(s)):
        show(f"bit{bit}_err_db", error)
    for code in (4, 7, 39):
        show(f"rl_code{code}_db", sparams.worst_return_loss_db(s, [code]))
    show("nonmonotone_steps_sp64", sparams.nonmonotone_steps(sparams.relative_attenuation_db(s)))

    # worst state and steps, each with where it lies
    error, code, hertz = sparams.worst_state_error(s, grid)
    show("state_err_max_db", abs(error))
    print(f"# state_err_max_db is {error:+.4f} dB in code {code} at {hertz / 1e9:g} GHz")
    for name, largest in (("step_max_db", True), ("step_min_db", False)):
        step, code, hertz = sparams.extreme_step(s, grid, largest)
        show(name, step)
        print(f"# {name} is from code {code} to {code + 1} at {hertz / 1e9:g} GHz")


# ---- nf -------------------------------------------------------------------------

def nf(arguments):
    here = folder()
    frequency, gain = complex_columns(*read_blocks(here / "nf_gain.txt")[-1])
    noise_frequency, spectra = real_columns(*read_blocks(here / "nf_noise.txt")[-1])
    if "v(rfout)" not in gain or "onoise_spectrum" not in spectra:
        raise MeasureError("nf: v(rfout) or onoise_spectrum missing")
    if not np.allclose(frequency, noise_frequency):
        raise MeasureError("nf: AC and noise grids differ")
    figure = noise.noise_figure_db(spectra["onoise_spectrum"], gain["v(rfout)"])
    show("nf_max_db", float(np.max(figure)))
    show("nf_14_db", float(np.interp(TONE_HZ, frequency, figure)))
    show("il_ref_max_db", float(np.max(-20 * np.log10(2 * np.abs(gain["v(rfout)"])))))


# ---- transients -----------------------------------------------------------------

def transient(name, vector="v(rfout)"):
    time, vectors = real_columns(*read_blocks(folder() / name)[-1])
    if vector not in vectors:
        raise MeasureError(f"{name}: {vector} missing")
    return time, vectors


def settling(time, value, edge, final_window, stop=None):
    """Tone level in dB from 2 ns before the edge to stop (the end of the run), with the settling time and the final level."""
    centres, amplitude = envelope.envelope(time, value, TONE_HZ, edge - 2e-9, time[-1] if stop is None else stop)
    level = 20 * np.log10(amplitude)
    settled, final = envelope.settling_time(centres, level, edge, SETTLE_DB, final_window)
    return centres, level, settled, final


def settle(arguments):
    time, vectors = transient("settle.txt")
    centres, level, settled, final = settling(time, vectors["v(rfout)"], arguments.edge, arguments.final)
    before = envelope.tone_amplitude(time, vectors["v(rfout)"], TONE_HZ, arguments.edge - 1.5e-9, arguments.edge - 0.1e-9)
    show("settle_ns", settled * 1e9)
    show("step_31_32_db", 20 * np.log10(before) - final)
    show("excursion_31_32_db", envelope.excursion(centres, level, arguments.edge, final))


def output_dbm(amplitude, ohms=50.0):
    """Power of a sine of this peak amplitude into the load, in dBm."""
    return 10 * np.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


def held_levels(time, value, holds, window):
    """Output level in dB at the end of each hold, one window long."""
    return np.array([20 * np.log10(envelope.tone_amplitude(time, value, TONE_HZ, end - window, end)) for end in holds])


def func(arguments):
    time, vectors = transient("func.txt")
    ends = [(index + 1) * arguments.hold for index in range(len(arguments.codes))]
    levels = held_levels(time, vectors["v(rfout)"], ends, arguments.window)
    codes = np.array(arguments.codes)
    if codes[0] != 0:
        raise MeasureError("func: the first held state must be the reference")
    error = (levels[0] - levels) - STEP_DB * codes
    for code, value in zip(codes[1:], error[1:]):
        show(f"err_code{code}_db", value)
    show("state_err_db", float(np.max(np.abs(error[1:]))))


def serial(arguments):
    """Level at code 31 through the shift, settling after LE, and the code that RSTB applies."""
    time, vectors = transient("serial.txt")
    value = vectors["v(rfout)"]
    if not arguments.tone + 4e-9 < arguments.latch < arguments.reset < time[-1] - FINAL_WINDOW:
        raise MeasureError("serial: tone, latch and reset times out of order or outside the run")
    _, amplitude = envelope.envelope(time, value, TONE_HZ, arguments.tone + 1e-9, arguments.latch)
    level = 20 * np.log10(amplitude)
    start = 20 * np.log10(envelope.tone_amplitude(time, value, TONE_HZ, arguments.latch - 3e-9, arguments.latch))
    _, _, settled, final = settling(time, value, arguments.latch, FINAL_WINDOW, arguments.reset)
    reset = 20 * np.log10(envelope.tone_amplitude(time, value, TONE_HZ, time[-1] - FINAL_WINDOW, time[-1]))
    step_32, step_63 = start - final, start - reset
    show("shift_disturb_db", float(np.max(np.abs(level - start))))
    show("settle_ns", settled * 1e9)
    show("step_31_32_db", step_32)
    show("step_31_63_db", step_63)
    show("state_err_db", max(abs(step_32 - STEP_DB), abs(step_63 - 32 * STEP_DB)))


def p1db(arguments):
    time, vectors = transient("p1db.txt", "v(out_ref_low)")
    worst = -np.inf
    for state in ("ref", "fs"):
        levels = []
        for power in ("low", "high"):
            name = f"v(out_{state}_{power})"
            if name not in vectors:
                raise MeasureError(f"p1db: {name} missing")
            levels.append(output_dbm(envelope.tone_amplitude(time, vectors[name], TONE_HZ, time[-1] - arguments.window, time[-1])))
        compression = (levels[0] - arguments.low_dbm) - (levels[1] - arguments.high_dbm)
        show(f"comp_{state}_db", compression)
        worst = max(worst, compression)
    show("comp_5dbm_db", worst)


def compression_point(power_dbm, gain_db, compression_db=1.0):
    """Input power where the gain first falls compression_db below its value at the lowest power.

    Interpolated linearly between the two swept powers around it, None if the sweep never gets there.
    """
    power_dbm, gain_db = np.asarray(power_dbm, float), np.asarray(gain_db, float)
    compression = gain_db[0] - gain_db
    beyond = np.nonzero(compression >= compression_db)[0]
    if not len(beyond):
        return None
    first = beyond[0]
    return float(np.interp(compression_db, compression[first - 1:first + 1], power_dbm[first - 1:first + 1]))


def p1db_sweep(arguments):
    """Gain at each swept power, and the input 1 dB compression point of both states."""
    blocks = read_blocks(folder() / "p1db_sweep.txt")
    if len(blocks) != len(arguments.dbm):
        raise MeasureError(f"p1db_sweep: {len(blocks)} runs for {len(arguments.dbm)} powers")
    rows = []
    for power, block in zip(arguments.dbm, blocks):
        time, vectors = real_columns(*block)
        gains = [output_dbm(envelope.tone_amplitude(time, vectors[f"v(out_{state})"], TONE_HZ, time[-1] - arguments.window, time[-1])) - power
                 for state in ("ref", "fs")]
        rows.append([power, *gains])
    table = np.array(rows)
    np.savetxt(folder() / "p1db_sweep.csv", table, fmt="%.4f", delimiter=",", header="input_dbm,gain_ref_db,gain_fs_db", comments="")
    for column, state in ((1, "ref"), (2, "fs")):
        point = compression_point(table[:, 0], table[:, column])
        if point is None:
            show(f"ip1db_{state}_above_dbm", table[-1, 0])
        else:
            show(f"ip1db_{state}_dbm", point)
        show(f"comp_max_{state}_db", float(np.max(table[0, column] - table[:, column])))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skydsa.post")
    benches = parser.add_subparsers(dest="bench", required=True)
    benches.add_parser("sp64").set_defaults(run=sp64)
    benches.add_parser("nf").set_defaults(run=nf)
    one = benches.add_parser("settle")
    one.add_argument("--edge", type=float, required=True, help="control edge, s")
    one.add_argument("--final", type=float, default=FINAL_WINDOW, help="window that gives the final value, s")
    one.set_defaults(run=settle)
    one = benches.add_parser("func")
    one.add_argument("--hold", type=float, required=True, help="time each state is held, s")
    one.add_argument("--window", type=float, default=3e-9, help="measuring window at the end of each hold, s")
    one.add_argument("--codes", type=int, nargs="+", required=True)
    one.set_defaults(run=func)
    one = benches.add_parser("serial")
    one.add_argument("--tone", type=float, required=True, help="start of the tone, s")
    one.add_argument("--latch", type=float, required=True, help="rising edge of LE, s")
    one.add_argument("--reset", type=float, required=True, help="falling edge of RSTB, s")
    one.set_defaults(run=serial)
    one = benches.add_parser("p1db")
    one.add_argument("--low-dbm", type=float, required=True)
    one.add_argument("--high-dbm", type=float, required=True)
    one.add_argument("--window", type=float, default=1e-9)
    one.set_defaults(run=p1db)
    one = benches.add_parser("p1db_sweep")
    one.add_argument("--dbm", type=float, nargs="+", required=True)
    one.add_argument("--window", type=float, default=1e-9)
    one.set_defaults(run=p1db_sweep)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasureError as error:
        print(f"skydsa.post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
