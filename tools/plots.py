#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet curves from a sign-off run
# ----------------------------------------------------------------------------
"""Reads the Touchstone files, noise data and transients that a run of signoff left under
build/signoff, and the recorded compression sweep, and writes the datasheet's PNG curves into
doc/plots. The plots are generated files."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from skydsa import CODES, MeasureError, envelope, noise, post, sparams  # noqa: E402
from skydsa.wrdata import complex_columns, read_blocks, real_columns  # noqa: E402

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "cross_hot"]
COLOURS = dict(zip(CORNERS, ["C0", "C3", "C2", "C1", "C4"]))
SETTLE_EDGE = 20e-9         # the settle bench's tedge, as its post line gives it
STRETCH_DBM = 5.0           # drive of the compression_stretch row
SWEEP_HEADER = ["input_dbm", "gain_ref_db", "gain_fs_db"]
SERIAL_TONE, SERIAL_LATCH = 100e-9, 120.5e-9    # the serial bench's tone start and LE edge
SERIAL_TRACES = ["v(sclk)", "v(si)", "v(len)", "v(ps)", "v(rstb)", "v(xdut.b0)", "v(xdut.b5)", "v(so)"]


# ---- inputs ------------------------------------------------------------------

def bench_folder(run, bench, corner):
    folder = ROOT / "build" / "signoff" / run / "spec" / bench / corner
    if not folder.is_dir():
        sys.exit(f"plots: {folder} is missing; run signoff first")
    return folder


def states(run, corner):
    folder = bench_folder(run, "sp64", corner) / "touchstone"
    return sparams.stack(sparams.read_touchstone([folder / f"code{code:02d}.s2p" for code in range(CODES)]))


def noise_figure(run, corner):
    folder = bench_folder(run, "nf", corner)
    frequency, gain = complex_columns(*read_blocks(folder / "nf_gain.txt")[-1])
    _, spectra = real_columns(*read_blocks(folder / "nf_noise.txt")[-1])
    if "v(rfout)" not in gain or "onoise_spectrum" not in spectra:
        raise MeasureError(f"{folder}: v(rfout) or onoise_spectrum missing")
    return frequency, noise.noise_figure_db(spectra["onoise_spectrum"], gain["v(rfout)"])


def settle_curve(run, corner):
    """Tone level, settling time and final level, reduced as the settle bench's post does it."""
    path = bench_folder(run, "settle", corner) / "settle.txt"
    time, vectors = real_columns(*read_blocks(path)[-1])
    if "v(rfout)" not in vectors:
        raise MeasureError(f"{path}: v(rfout) missing")
    return post.settling(time, vectors["v(rfout)"], SETTLE_EDGE, post.FINAL_WINDOW)


def sweep_table(run, corner):
    """Swept input powers and the gain of codes 0 and 63, as the sweep's post wrote them."""
    folder = ROOT / "build" / "signoff" / run / "spec" / "p1db_sweep" / corner
    if not folder.is_dir():
        sys.exit(f"plots: {folder} is missing; run make p1db_sweep first, or give --no-sweep")
    path = folder / "p1db_sweep.csv"
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; the sweep's post did not finish")
    lines = path.read_text().splitlines()
    try:
        table = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    except ValueError:
        sys.exit(f"plots: {path} holds a line that is not three numbers")
    if not lines or lines[0].split(",") != SWEEP_HEADER or table.ndim != 2 or table.shape[0] < 2 \
            or table.shape[1] != 3 or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        sys.exit(f"plots: {path} is not a table of {', '.join(SWEEP_HEADER)} over two rising powers or more")
    return table


# ---- states, errors, noise and match -----------------------------------------

def finish(figure, note, path):
    figure.suptitle(note, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def states_and_errors(tables, corners, note, path):
    figure, axes = plt.subplots(1, 3, figsize=(12, 3.8))
    grid, s = tables["tt"]
    for code in range(CODES):
        axes[0].plot(grid / 1e9, 20 * np.log10(np.abs(s[code, :, 1, 0])), color="C0", lw=0.6)
    axes[0].set(xlabel="frequency (GHz)", ylabel="S21 (dB)", title="S21 of all 64 states, tt")
    for corner in corners:
        grid, s = tables[corner]
        axes[1].plot(grid / 1e9, sparams.rms_over_states(sparams.amplitude_error_db(s)), color=COLOURS[corner], label=corner)
        axes[2].plot(grid / 1e9, sparams.rms_over_states(sparams.phase_error_deg(s)), color=COLOURS[corner], label=corner)
    axes[1].set(xlabel="frequency (GHz)", ylabel="RMS amplitude error (dB)", title="RMS amplitude error, 63 states")
    axes[2].set(xlabel="frequency (GHz)", ylabel="RMS phase error (deg)", title="RMS phase error, 63 states")
    for axis in axes[1:]:
        axis.set_ylim(bottom=0)
        axis.legend(fontsize=7)
    for axis in axes:
        axis.grid(color="0.9")
    finish(figure, note, path)


def noise_and_match(figures, tables, note, path):
    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    for corner, (frequency, figure_db) in figures.items():
        axes[0].plot(frequency / 1e9, figure_db, color=COLOURS[corner], label=corner)
        grid, s = tables[corner]
        axes[1].plot(grid / 1e9, np.min(sparams.return_loss_db(s), axis=(0, 2)), color=COLOURS[corner], label=corner)
    axes[0].set(xlabel="frequency (GHz)", ylabel="NF (dB)", title="reference-state noise figure")
    axes[1].set(xlabel="frequency (GHz)", ylabel="return loss (dB)", title="worst return loss over 64 states and both ports")
    for axis in axes:
        axis.grid(color="0.9")
        axis.legend(fontsize=7)
    finish(figure, note, path)


# ---- settling ----------------------------------------------------------------

def settling(curves, note, path):
    figure, axes = plt.subplots(1, 2, figsize=(11, 4))
    for corner, (centres, level, settled, final) in curves.items():
        label = f"{corner}, {settled * 1e9:.1f} ns"
        for axis in axes:
            axis.plot(centres * 1e9, level - final, color=COLOURS[corner], lw=0.9, label=label)
            axis.plot((SETTLE_EDGE + settled) * 1e9, np.interp(SETTLE_EDGE + settled, centres, level - final),
                      "o", color=COLOURS[corner], ms=4)
    for axis in axes:
        axis.axhspan(-post.SETTLE_DB, post.SETTLE_DB, color="0.85", zorder=0)
        axis.axvline(SETTLE_EDGE * 1e9, color="0.4", ls=":", lw=0.8)
        axis.set(xlabel="time (ns)", ylabel="14 GHz output level re final (dB)")
        axis.grid(color="0.9")
    axes[0].set_xlim(SETTLE_EDGE * 1e9 - 2, SETTLE_EDGE * 1e9 + 25)
    axes[0].set_title(f"code 31 to 32 at {SETTLE_EDGE * 1e9:g} ns, re mean of the last {post.FINAL_WINDOW * 1e9:g} ns")
    axes[1].set(xlim=(SETTLE_EDGE * 1e9 - 2, SETTLE_EDGE * 1e9 + 25), ylim=(-5 * post.SETTLE_DB, 5 * post.SETTLE_DB))
    axes[1].set_title(f"band +-{post.SETTLE_DB:g} dB, dot at the settling time")
    axes[1].legend(fontsize=7, loc="lower right", title="settling time", title_fontsize=7)
    finish(figure, note, path)


# ---- serial load ---------------------------------------------------------------

def serial_run(run):
    path = bench_folder(run, "serial", "tt") / "serial.txt"
    time, vectors = real_columns(*read_blocks(path)[-1])
    missing = [name for name in ["v(rfout)", *SERIAL_TRACES] if name not in vectors]
    if missing:
        raise MeasureError(f"{path}: {', '.join(missing)} missing")
    return time, vectors


def serial_timing(time, vectors, note, path):
    figure, axes = plt.subplots(1, 2, figsize=(11, 4.5), gridspec_kw={"width_ratios": [3, 2]})
    for index, name in enumerate(SERIAL_TRACES):
        offset = 1.5 * (len(SERIAL_TRACES) - 1 - index)
        trace = vectors[name] / max(vectors[name].max(), 1e-3)
        axes[0].plot(time * 1e9, trace + offset, color="C0" if index < 5 else "C3", lw=0.9)
        label = {"v(len)": "LE"}.get(name, name[2:-1].replace("xdut.", "").upper())
        axes[0].text(-2, offset + 0.4, label, ha="right", va="center", fontsize=8)
    axes[0].set(xlabel="time (ns)", yticks=[], xlim=(0, time[-1] * 1e9))
    axes[0].set_title("pins through 1 kohm (blue) and bits of dsa_ctrl (red), tt", fontsize=9)
    axes[0].grid(axis="x", color="0.9")

    centres, amplitude = envelope.envelope(time, vectors["v(rfout)"], post.TONE_HZ, SERIAL_TONE + 1e-9, time[-1])
    level = 20 * np.log10(amplitude)
    code31 = np.interp(SERIAL_LATCH - 1e-9, centres, level)
    axes[1].plot(centres * 1e9, code31 - level, color="C0", lw=0.9)
    axes[1].axvline(SERIAL_LATCH * 1e9, color="0.4", ls=":", lw=0.8)
    axes[1].set(xlabel="time (ns)", ylabel="attenuation re code 31 (dB)")
    axes[1].set_title("14 GHz tone: code 31, 32 after LE, 63 after RSTB", fontsize=9)
    axes[1].grid(color="0.9")
    finish(figure, note, path)


# ---- compression sweep -------------------------------------------------------

def compression(sweeps, note, path):
    figure, axes = plt.subplots(1, 2, figsize=(11, 4))
    for corner, table in sweeps.items():
        power = table[:, 0]
        for column, code, style in ((1, 0, "-"), (2, 63, "--")):
            gain = table[:, column]
            point = post.compression_point(power, gain)
            reached = "above the sweep" if point is None else f"{point:+.1f} dBm"
            axes[0].plot(power, power + gain, style, marker=".", color=COLOURS[corner], label=f"code {code}, {corner}")
            axes[1].plot(power, gain - gain[0], style, marker=".", color=COLOURS[corner],
                         label=f"code {code}, {corner}, P1dB {reached}")
            if point is not None:
                axes[1].plot(point, -1.0, "o", mfc="none", color=COLOURS[corner], ms=7)
    axes[0].set(xlabel="input power (dBm)", ylabel="output power (dBm)", title="14 GHz output power")
    axes[1].axhline(-1.0, color="0.4", ls=":", lw=0.8)
    axes[1].set(xlabel="input power (dBm)", ylabel="gain change from -20 dBm (dB)",
                title="compression, circle at input P1dB")
    for axis in axes:
        axis.axvline(STRETCH_DBM, color="0.4", ls="-.", lw=0.8)
        axis.grid(color="0.9")
    axes[1].text(STRETCH_DBM, 0.02, " +5 dBm stretch row", transform=axes[1].get_xaxis_transform(), fontsize=7)
    axes[0].legend(fontsize=7, loc="upper left")
    axes[1].legend(fontsize=7, loc="lower left")
    finish(figure, note, path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="skydsa", help="folder under build/signoff")
    parser.add_argument("--label", required=True, help="names the run on every plot")
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--sweep", default="p1db_sweep", help="folder of the recorded compression sweep under build/signoff")
    parser.add_argument("--sweep-label", default="", help="names the sweep's run on its plot")
    parser.add_argument("--sweep-corners", nargs="+", default=["tt", "slow_hot"], choices=CORNERS)
    parser.add_argument("--no-sweep", action="store_true", help="leave out the compression plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    arguments = parser.parse_args()
    if not arguments.label.strip():
        sys.exit("plots: --label is empty; name the run that made the data (make plots LABEL=...)")
    if not arguments.no_sweep and not arguments.sweep_label.strip():
        sys.exit("plots: --sweep-label is empty; name the sweep's run (make plots SWEEP_LABEL=...) or give --no-sweep")
    arguments.out.mkdir(parents=True, exist_ok=True)
    source = "leaves extracted, spirals by the project's own method, large cells schematic estimates"
    note = f"{source}, {arguments.label}"

    # every input first, so that a missing one leaves no mixed set of plots
    try:
        tables = {corner: states(arguments.run, corner) for corner in dict.fromkeys(["tt", *arguments.corners])}
        figures = {corner: noise_figure(arguments.run, corner) for corner in arguments.corners}
        curves = {corner: settle_curve(arguments.run, corner) for corner in arguments.corners}
        serial = serial_run(arguments.run)
    except MeasureError as error:
        sys.exit(f"plots: {error}")
    sweeps = {} if arguments.no_sweep else {corner: sweep_table(arguments.sweep, corner) for corner in arguments.sweep_corners}

    states_and_errors(tables, arguments.corners, note, arguments.out / "states_and_errors.png")
    noise_and_match(figures, tables, note, arguments.out / "noise_and_match.png")
    settling(curves, note, arguments.out / "settling.png")
    serial_timing(*serial, f"whole circuit, dsa_ctrl at transistor level, {arguments.label}", arguments.out / "serial.png")
    if arguments.no_sweep:
        print("plots: compression.png not drawn (--no-sweep)")
    else:
        compression(sweeps, f"{source}, {arguments.sweep_label}", arguments.out / "compression.png")


if __name__ == "__main__":
    main()
