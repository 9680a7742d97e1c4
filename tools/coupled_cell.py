#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# coupled_cell.py  16 dB cell with and without its spirals' coupling
# ----------------------------------------------------------------------------
"""Run as `python3 tools/coupled_cell.py` after `signoff sim signoff/skydsa.toml cell_att16`.

Each corner's deck of that run is simulated again from a copy, once as it is and once with
the coupling block of python3 -m skydsa.coupling inserted into dsa_att16, and the cell's
step error and attenuated phase are printed side by side.
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "skydsa.sim.cell_att16"
GDS = ROOT / "build" / "gds" / "dsa_att16.gds"
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "cross_hot"]
FIGURES = ["err_10", "err_14", "err_18", "dphi_10", "dphi_14", "dphi_18"]
SPIRALS = ["xlinl", "xlinr", "xlthl", "xlthr", "xlpil", "xlpir"]


def coupled_cell(text):
    """dsa_att16 with each spiral's LA node written k_NODE and the coupling block before .ends."""
    cell = re.search(r"(?ims)^\.subckt\s+dsa_att16\b.*?^\.ends\b[^\n]*", text)
    if not cell:
        sys.exit("coupled_cell: the deck holds no dsa_att16")
    lines = []
    for line in cell[0].splitlines():
        words = line.split()
        if words and words[0].lower() in SPIRALS:
            words[1] = f"k_{words[1]}"
            line = " ".join(words)
        lines.append(line)
    with tempfile.NamedTemporaryFile("w", suffix=".sp", delete=False) as handle:
        handle.write("\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, "-m", "skydsa.coupling", str(GDS), "--cell", "dsa_att16", "--netlist", handle.name],
                          cwd=ROOT, capture_output=True, text=True)
    os.unlink(handle.name)
    if done.returncode:
        sys.exit(f"coupled_cell: {done.stderr.strip()}")
    body = "\n".join(lines[:-1] + done.stdout.rstrip().splitlines() + lines[-1:])
    return text.replace(cell[0], body)


def simulate(folder, deck):
    work = Path(tempfile.mkdtemp(prefix="coupled_cell."))
    shutil.copytree(folder, work, dirs_exist_ok=True)
    (work / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(RUN / "spice"))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True, env=environment, timeout=600)
    shutil.rmtree(work)
    values = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", done.stdout))
    missing = [name for name in FIGURES if name not in values]
    if done.returncode or missing:
        sys.exit(f"coupled_cell: ngspice gave no {', '.join(missing) or 'result'} in {folder}")
    return {name: float(values[name]) for name in FIGURES}


def main():
    print(f"{'corner':10s} {'coupling':9s} " + " ".join(f"{name:>8s}" for name in FIGURES))
    for corner in CORNERS:
        folder = RUN / "spec" / "cell_att16" / corner
        if not (folder / "run.sp").is_file():
            sys.exit(f"coupled_cell: {folder} holds no run; run signoff sim signoff/skydsa.toml cell_att16 first")
        deck = (folder / "run.sp").read_text()
        for label, text in (("none", deck), ("placed", coupled_cell(deck))):
            values = simulate(folder, text)
            print(f"{corner:10s} {label:9s} " + " ".join(f"{values[name]:8.3f}" for name in FIGURES))


if __name__ == "__main__":
    main()
