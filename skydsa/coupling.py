# ----------------------------------------------------------------------------
# coupling.py  mutual inductance of the spirals placed in a cell
# ----------------------------------------------------------------------------
"""Run as `python3 -m skydsa.coupling build/gds/CELL.gds --cell CELL [--netlist spice/CELL.sp]`.

Every pair of spirals placed in the cell is solved by the spiral method's filament sum at
14 GHz, each pair on its own, and printed with its coupling factor k = M / sqrt(L1 L2).
With --netlist it prints the coupling block for that subcircuit instead.

ngspice's K element reaches only inductors of its own subcircuit, and a spiral's inductors
sit two levels down, so the block couples the spirals with sources instead. A spiral
instance whose LA node is written k_NODE is joined to NODE through a current sense and a
series source that carries the sum of M di/dt of every other coupled spiral. Each di/dt
is the voltage of a reference inductor that the spiral's sensed current flows through.
The block serves recorded AC runs: in a transient the sources stall ngspice's time step.
"""
import argparse
import itertools
import math
import re
import sys
from pathlib import Path

from . import MeasureError
from .spiral import FIT_HZ, mutual, placed_spirals

SPIRALS = ("dsa_ind_line", "dsa_ind_line2", "dsa_ind_trim", "dsa_ind_port", "dsa_ind_arm")
REFERENCE_H = 1e-9
MARK = "* coupling, written by python3 -m skydsa.coupling"


def couplings(path, cell, names=SPIRALS, hertz=FIT_HZ):
    """(instance, instance, L1, L2, M) in H for every pair of placed spirals."""
    placed = placed_spirals(path, cell, names)
    if len(placed) < 2:
        raise MeasureError(f"{cell} places {len(placed)} spirals, so nothing couples")
    rows = []
    for (one, _, bars_one), (two, _, bars_two) in itertools.combinations(placed, 2):
        rows.append((one, two, *mutual(bars_one, bars_two, hertz)))
    return rows


def coupled_nodes(netlist, cell):
    """LA node of every spiral instance of a subcircuit that is written k_NODE, by instance."""
    text = Path(netlist).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", text)
    if not found:
        raise MeasureError(f"{netlist}: no .subckt {cell}")
    nodes = {}
    for line in found[0].splitlines():
        words = line.split("$")[0].split()
        if len(words) >= 5 and words[0].lower().startswith("x") and words[4].lower() in SPIRALS and words[1].startswith("k_"):
            nodes[words[0].lower()] = words[1][2:]
    return nodes


def block(rows, nodes):
    """Netlist lines that couple the spirals of rows, for the instances in nodes."""
    shared = {}
    for one, two, _, _, mutual_h in rows:
        one, two = one.lower(), two.lower()
        missing = [name for name in (one, two) if name not in nodes]
        if missing:
            raise MeasureError(f"{', '.join(missing)} placed in the cell but not written with a k_ LA node")
        shared.setdefault(two, []).append((one, mutual_h))
        shared.setdefault(one, []).append((two, mutual_h))
    lines = [MARK, f"* M from the filament sum at {FIT_HZ / 1e9:g} GHz; reference inductors of {REFERENCE_H * 1e9:g} nH"]
    for name in sorted(nodes):
        node = nodes[name]
        terms = " + ".join(f"{mutual_h / REFERENCE_H:.6g}*v(kr_{other})" for other, mutual_h in sorted(shared.get(name, [])))
        lines += [f"vk_{name}  {node}  kb_{node}  0",
                  f"bk_{name}  kb_{node}  k_{node}  v = {terms or '0'}",
                  f"fk_{name}  0  kr_{name}  vk_{name}  1",
                  f"lk_{name}  kr_{name}  0  {REFERENCE_H * 1e9:g}n"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skydsa.coupling", description="mutual inductance of placed spirals")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", help="print the coupling block for this subcircuit file")
    args = parser.parse_args(argv)
    try:
        rows = couplings(args.gds, args.cell)
        if args.netlist:
            print("\n".join(block(rows, coupled_nodes(args.netlist, args.cell))))
            return 0
    except MeasureError as error:
        print(f"skydsa.coupling: {error}", file=sys.stderr)
        return 2
    print(f"{'one':8s} {'two':8s} {'L1_pH':>8s} {'L2_pH':>8s} {'M_pH':>8s} {'k':>9s}")
    for one, two, first, second, shared in rows:
        print(f"{one:8s} {two:8s} {first * 1e12:8.2f} {second * 1e12:8.2f} {shared * 1e12:8.3f} "
              f"{shared / math.sqrt(first * second):9.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
