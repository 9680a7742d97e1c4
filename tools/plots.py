#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet curves from a sign-off run
# ----------------------------------------------------------------------------
"""Reads the Touchstone files and noise data that a run of signoff left under build/signoff
and writes the datasheet's PNG curves into doc/plots. The plots are generated files."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from skydsa import CODES, noise, sparams  # noqa: E402
from skydsa.wrdata import complex_columns, read_blocks, real_columns  # noqa: E402


def bench_folder(run, bench, corner):
    folder = ROOT / "build" / "signoff" / run / "spec" / bench / corner
    if not folder.is_dir():
        sys.exit(f"plots: {folder} is missing; run signoff first")
    return folder


def states(run, corner):
    folder = bench_folder(run, "sp64", corner) / "touchstone"
    return sparams.stack(sparams.read_touchstone([folder / f"code{code:02d}.s2p" for code in range(CODES)]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="skydsa", help="folder under build/signoff")
    parser.add_argument("--label", required=True, help="names the run on every plot")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow_hot", "fast_cold"])
    arguments = parser.parse_args()
    out = ROOT / "doc" / "plots"
    out.mkdir(parents=True, exist_ok=True)
    note = f"small leaves extracted, spirals and large cells schematic estimates, {arguments.label}"

    tables = {corner: states(arguments.run, corner) for corner in dict.fromkeys(["tt", *arguments.corners])}
    grid, s = tables["tt"]
    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    for code in range(CODES):
        axes[0].plot(grid / 1e9, 20 * np.log10(np.abs(s[code, :, 1, 0])), lw=0.7)
    axes[0].set(xlabel="frequency (GHz)", ylabel="S21 (dB)", title="all 64 states, tt")
    for index, corner in enumerate(arguments.corners):
        grid, s = tables[corner]
        colour = f"C{index}"
        axes[1].plot(grid / 1e9, sparams.rms_over_states(sparams.amplitude_error_db(s)), color=colour, label=f"amplitude (dB), {corner}")
        axes[1].plot(grid / 1e9, sparams.rms_over_states(sparams.phase_error_deg(s)) / 10, "--", color=colour, label=f"phase (deg/10), {corner}")
    axes[1].set(xlabel="frequency (GHz)", ylabel="RMS error", title="RMS errors over 63 states")
    axes[1].legend(fontsize=7)
    figure.suptitle(note, fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "states_and_errors.png", dpi=90)

    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    for corner in arguments.corners:
        folder = bench_folder(arguments.run, "nf", corner)
        frequency, gain = complex_columns(*read_blocks(folder / "nf_gain.txt")[-1])
        _, spectra = real_columns(*read_blocks(folder / "nf_noise.txt")[-1])
        axes[0].plot(frequency / 1e9, noise.noise_figure_db(spectra["onoise_spectrum"], gain["v(rfout)"]), label=corner)
        grid, s = tables[corner]
        axes[1].plot(grid / 1e9, np.min(sparams.return_loss_db(s), axis=(0, 2)), label=corner)
    axes[0].set(xlabel="frequency (GHz)", ylabel="NF (dB)", title="reference-state noise figure")
    axes[1].set(xlabel="frequency (GHz)", ylabel="return loss (dB)", title="worst return loss over 64 states")
    for axis in axes:
        axis.legend(fontsize=7)
    figure.suptitle(note, fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "noise_and_match.png", dpi=90)


if __name__ == "__main__":
    main()
