# ----------------------------------------------------------------------------
# model_bench.py  block simulations and the cascade model at one corner
# ----------------------------------------------------------------------------
"""Run as `python3 -m skydsa.model_bench` by the sign-off tool, once per corner.

The leaf cells come only from $SIGNOFF_NETLIST, the netlist that the transistor benches of
the same run simulate, so a leaf drawn and extracted there is extracted here too. A leaf
missing from it stops the bench rather than fall back to a schematic. The small cells are
levels above their drawn branches and are read from spice/, as the decks include them.
The cells' S-parameters are left in cells/ for `python3 -m skydsa.model`.

The transistor circuit's 64 states are simulated here as well, from the body of
benches/sp64.sp on the same netlist, so that the cascade can be compared with them
state by state.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import CODES, MeasureError, model, sparams, wiring
from .names import CELLS, CORNER_FILE, ROOT, TONE_HZ, WHOLE, cell_file
from .wrdata import complex_columns, read_blocks

SPICE = ROOT / "spice"
PINS = ROOT / "benches" / "parallel_pins.inc"
STATES_DECK = ROOT / "benches" / "sp64.sp"
LEVELS = ["dsa_att05", "dsa_att1", "dsa_att2", "dsa_att4", "dsa_att8", "dsa_att16"]
NEEDED = ["dsa_shunt05", "dsa_shunt1", "dsa_shunt2", "dsa_pi4", "dsa_pi8", "dsa_spdt16", "dsa_thru16", "dsa_pad16", "dsa_ind_line", "dsa_ind_line2", "dsa_ind_trim", "dsa_ind_port", "dsa_ind_arm", "dsa_drv"]
FREQUENCIES = "lin 33 10e9 18e9"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; this bench runs under the sign-off tool")
    return value


def defined_cells(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text())}


def netlist_sources(netlist):
    """Where each leaf of the run's netlist came from, from the tool's comment above it."""
    found = dict(re.findall(r"(?im)^\*\s*(\S+),\s*(extracted by .+?)\s*$", Path(netlist).read_text()))
    return {name: found.get(name, "schematic") for name in NEEDED}


def own_subcircuit(name, file=None):
    """One level's own subcircuit from spice/, without its includes, so that its leaves come from the run's netlist."""
    path = SPICE / f"{file or name}.sp"
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", path.read_text())
    if not found:
        raise MeasureError(f"{path}: no .subckt {name}")
    return found[0]


def levels():
    return [own_subcircuit(name) for name in LEVELS + ["dsa_ctrl", "skydsa"]] + [own_subcircuit("skydsa_rf", "skydsa")]


def cell_deck(header, netlist, vdd, order):
    """Each cell in both states as its own circuit, with 50 ohm ports and control through 1 kohm."""
    lines = [f"* model bench block simulations", f'.include "{header}"', f'.include "{netlist}"'] + levels()
    probes, sources = [], []
    for stage in order:
        for state in (0, 1):
            tag = f"{stage.name}_{state}"
            nodes = {"a": f"a_{tag}", "b": f"b_{tag}", "en": f"en_{tag}", "enb": f"enb_{tag}", "vss": "0"}
            unknown = [pin.upper() for pin in stage.pins if pin not in nodes]
            if unknown:
                raise MeasureError(f"{stage.name} has pins {', '.join(unknown)}, which the block simulation does not drive")
            enable, disable = (vdd, 0) if state else (0, vdd)
            lines += [f"ven_{tag} cen_{tag} 0 {enable}", f"ren_{tag} cen_{tag} en_{tag} 1k"]
            if "enb" in stage.pins:
                lines += [f"venb_{tag} cenb_{tag} 0 {disable}", f"renb_{tag} cenb_{tag} enb_{tag} 1k"]
            lines += [f"x_{tag} {' '.join(nodes[pin] for pin in stage.pins)} {stage.name}",
                      f"vp1_{tag} p1_{tag} 0 dc 0 ac 1", f"rp1_{tag} p1_{tag} a_{tag} 50",
                      f"vp2_{tag} p2_{tag} 0 dc 0 ac 0", f"rp2_{tag} p2_{tag} b_{tag} 50"]
            probes += [f"v(a_{tag})", f"v(b_{tag})"]
            sources.append(tag)
    lines += [f"vvdd vdd 0 {vdd}", *(f"vd{bit} cd{bit} 0 0" for bit in range(6)), *(f"rd{bit} cd{bit} d{bit} 1k" for bit in range(6)),
              "xdut rfin rfout d0 d1 d2 d3 d4 d5 ps si sclk le so rstb vdd 0 skydsa", f'.include "{PINS}"',
              "vp1_top p1_top 0 dc 0 ac 1", "rp1_top p1_top rfin 50", "vp2_top p2_top 0 dc 0 ac 0", "rp2_top p2_top rfout 50"]
    probes += ["v(rfin)", "v(rfout)"]
    sources.append("top")
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "shell rm -f model.txt"]
    for driven, idle in ((1, 2), (2, 1)):
        control += [f"alter vp{driven}_{tag} ac = 1" for tag in sources] + [f"alter vp{idle}_{tag} ac = 0" for tag in sources]
        control += [f"ac {FREQUENCIES}", "set appendwrite", f"wrdata model.txt {' '.join(probes)}", "destroy"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def states_deck(header, netlist):
    """benches/sp64.sp on this run's netlist: its body, without title and top-level include, after the levels."""
    lines = STATES_DECK.read_text().splitlines()
    body = lines[1:]
    top = [line for line in body if re.fullmatch(r"(?i)\s*\.include\s+[\"']?\S*/spice/skydsa\.sp[\"']?\s*", line)]
    if len(top) != 1:
        raise MeasureError(f"{STATES_DECK}: {len(top)} lines include spice/skydsa.sp, expected 1 to replace")
    if not re.search(r"(?im)^\s*wrdata\s+sp64\.txt\b", "\n".join(body)):
        raise MeasureError(f"{STATES_DECK}: writes no sp64.txt")
    head = [f"* model bench transistor states from {STATES_DECK.relative_to(ROOT)}", f'.include "{header}"', f'.include "{netlist}"']
    return "\n".join(head + levels() + [line for line in body if line not in top]) + "\n"


def simulate(folder, name, deck):
    """Run folder/NAME.sp in batch mode, its output in NAME.log."""
    (folder / f"{name}.sp").write_text(deck)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=1200)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    problems = re.findall(r"(?im)^.*\berror\b.*$", done.stdout + done.stderr)
    if done.returncode or problems:
        raise MeasureError(f"ngspice failed on {name}.sp ({done.returncode}): {problems[:2]}")


def two_port(blocks, port1, port2):
    (frequency, forward), (_, reverse) = (complex_columns(*block) for block in blocks)
    return frequency, sparams.from_port_voltages((forward[port1], forward[port2]), (reverse[port1], reverse[port2]))


def save_cells(folder, frequency, cells, whole, kelvin, sources):
    """Write each cell's two states, the whole circuit's reference state and the corner into folder/cells/.

    cells maps a cell name to its S (state, frequency, 2, 2), whole is the circuit's S at code 0.
    """
    target = Path(folder) / CELLS
    networks = [sparams.network(frequency, cells[name][state], cell_file(name, state)[:-4])
                for name in cells for state in (0, 1)]
    networks.append(sparams.network(frequency, whole, WHOLE))
    paths = sparams.write_touchstone(networks, target)
    lines = [f"kelvin = {float(kelvin)!r}"] + [f"leaf {name} = {source}" for name, source in sources.items()]
    (target / CORNER_FILE).write_text("\n".join(lines) + "\n")
    return paths + [target / CORNER_FILE]


def shared_points(grid, other):
    """Indices into grid and into other of the frequencies that both hold."""
    grid, other = np.asarray(grid, float), np.asarray(other, float)
    pairs = [(int(np.argmin(np.abs(grid - hertz))), index) for index, hertz in enumerate(other)]
    pairs = [(mine, theirs) for mine, theirs in pairs if abs(grid[mine] - other[theirs]) <= 1e-6 * other[theirs]]
    if not pairs:
        raise MeasureError("the model's and the transistor states' frequency grids share no point")
    return tuple(np.array(side) for side in zip(*pairs))


def states_error(modelled, model_grid, simulated, simulated_grid):
    """Largest absolute insertion-loss difference over the codes and shared frequencies, as (dB, code, Hz)."""
    if len(modelled) != len(simulated):
        raise MeasureError(f"{len(modelled)} modelled states against {len(simulated)} simulated")
    mine, theirs = shared_points(model_grid, simulated_grid)
    loss = [-20 * np.log10(np.abs(s[:, points, 1, 0])) for s, points in ((modelled, mine), (simulated, theirs))]
    difference = np.abs(loss[0] - loss[1])
    code, point = np.unravel_index(np.argmax(difference), difference.shape)
    return float(difference[code, point]), int(code), float(np.asarray(simulated_grid)[theirs][point])


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    netlist, header = environment("SIGNOFF_NETLIST"), environment("SIGNOFF_HEADER")
    kelvin = float(environment("SIGNOFF_TEMP")) + 273.15
    missing = [name for name in NEEDED if name not in defined_cells(netlist)]
    if missing:
        raise MeasureError(f"$SIGNOFF_NETLIST lacks {', '.join(missing)}, so the model would not be this run's circuit")
    order = wiring.cascade()
    print(f"RF path from {wiring.TOP.relative_to(ROOT)}: {wiring.describe(order)}")
    sources = netlist_sources(netlist)
    for name, source in sources.items():
        print(f"leaf {name}: {source}")

    # cells, whole circuit at code 0, then the 64 transistor states
    simulate(folder, "model", cell_deck(header, netlist, float(environment("SIGNOFF_VDD")), order))
    blocks = read_blocks(folder / "model.txt")
    if len(blocks) != 2:
        raise MeasureError(f"model.txt holds {len(blocks)} tables, expected 2")
    simulate(folder, "sp64", states_deck(header, netlist))
    grid, transistor_states = sparams.stack(sparams.read_states(folder / "sp64.txt"))

    cells = {}
    for stage in order:
        parts = [two_port(blocks, f"v(a_{stage.name}_{state})", f"v(b_{stage.name}_{state})") for state in (0, 1)]
        frequency = parts[0][0]
        cells[stage.name] = np.stack([s for _, s in parts])
    frequency, transistor = two_port(blocks, "v(rfin)", "v(rfout)")
    save_cells(folder, frequency, cells, transistor, kelvin, sources)

    # figures
    s = model.states(cells, order)
    if len(s) != CODES:
        raise MeasureError(f"the cascade gives {len(s)} states, not {CODES}")
    tone = int(np.argmin(np.abs(frequency - TONE_HZ)))
    modelled = -20 * np.log10(abs(s[0, tone, 1, 0]))
    simulated = -20 * np.log10(abs(transistor[tone, 1, 0]))
    for name, value in model.figures(s, kelvin).items():
        print(f"{name} = {value:.6g}")
    print(f"il_ref_model_db = {modelled:.6g}")
    print(f"il_ref_transistor_db = {simulated:.6g}")
    print(f"il_ref_err_db = {abs(modelled - simulated):.6g}")
    error, code, hertz = states_error(s, frequency, transistor_states, grid)
    print(f"states_err_db = {error:.6g}")
    print(f"# states_err_db is in code {code} at {hertz / 1e9:g} GHz")
    print(f"nonmonotone_steps_transistor = {sparams.nonmonotone_steps(sparams.relative_attenuation_db(transistor_states))}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"skydsa.model_bench: {error}", file=sys.stderr)
        sys.exit(1)
