#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results_table.py  datasheet tables from a sign-off run
# ----------------------------------------------------------------------------
"""Prints the datasheet's Markdown tables from build/signoff, or regenerates them in place
with --fill. Those tables are generated files and are not edited by hand."""
import csv
import io
import math
import re
import sys
import tomllib
from contextlib import redirect_stdout
from functools import cache
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "skydsa" / "spec"
LIMITS = ROOT / "signoff" / "skydsa.limits.toml"
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "cross_hot"]
SPIRALS = ["dsa_ind_line", "dsa_ind_line2", "dsa_ind_trim", "dsa_ind_port", "dsa_ind_arm"]
LEAVES = ["dsa_shunt05", "dsa_shunt1", "dsa_shunt2", "dsa_pi4", "dsa_pi8", "dsa_spdt16", "dsa_thru16", "dsa_pad16", "dsa_drv"] + SPIRALS
BUILD = ROOT / "build" / "signoff"

# characteristics: bench, figure, words, unit, row of the limits or None
CHARACTERISTICS = [
    ("sp64", "il_ref_max_db", "reference insertion loss, worst over 10 to 18 GHz", "dB", None),
    ("model", "il_ref_transistor_db", "reference insertion loss at 14 GHz", "dB", None),
    ("nf", "nf_max_db", "reference noise figure, worst over 10 to 18 GHz", "dB", "nf_ref"),
    ("nf", "nf_14_db", "reference noise figure at 14 GHz", "dB", None),
    ("sp64", "rl_min_db", "return loss, both ports, all 64 states", "dB", "return_loss"),
    ("sp64", "range_min_db", "attenuation range of code 63, least over the band", "dB", None),
    ("sp64", "rms_amp_err_db", "RMS amplitude error, 63 states", "dB", "rms_amp_err"),
    ("sp64", "rms_amp_err_db", "RMS amplitude error, worst of 20 mismatch samples", "dB", "rms_amp_err_mismatch"),
    ("sp64", "rms_phase_err_deg", "RMS phase error, 63 states", "deg", "rms_phase_err"),
    ("sp64", "rms_phase_err_deg samples", "RMS phase error, worst of 20 mismatch samples", "deg", None),
    ("sp64", "state_err_max_db", "worst state error against code times 0.5 dB, 63 states", "dB", None),
    ("sp64", "step_max_db", "largest step between adjacent codes", "dB", None),
    ("sp64", "step_min_db", "smallest step between adjacent codes", "dB", None),
    ("sp64", "nonmonotone_steps_sp64", "non-monotone code pairs", "count", "sp64_monotonic"),
    ("model", "nonmonotone_steps", "non-monotone code pairs", "count", "monotonic"),
    ("model", "model_min_step_db", "smallest step between adjacent codes", "dB", None),
    ("settle", "settle_ns", "settling to 0.1 dB after the 31 to 32 edge", "ns", "settling"),
    ("settle", "step_31_32_db", "step from code 31 to 32 at 14 GHz", "dB", None),
    ("settle", "excursion_31_32_db", "largest output excursion after that edge", "dB", None),
    ("iq", "idd_ua", "quiescent supply current", "uA", "quiescent_current"),
    ("func", "state_err_db", "held-state error of codes 21, 42, 63", "dB", "function"),
    ("p1db", "comp_5dbm_db", "compression at +5 dBm input, codes 0 and 63", "dB", "compression_stretch"),
    ("model", "il_ref_err_db", "model against transistors, reference loss at 14 GHz", "dB", "model_agreement"),
    ("model", "states_err_db", "model against transistors, insertion loss of all 64 states", "dB", "model_states_agreement"),
]

# model and transistor figures side by side: words, unit, (bench, figure) of each
BESIDE = [
    ("reference noise figure, worst", "dB", ("nf", "nf_max_db"), ("model", "model_nf_max_db")),
    ("RMS amplitude error", "dB", ("sp64", "rms_amp_err_db"), ("model", "model_rms_amp_err_db")),
    ("RMS phase error", "deg", ("sp64", "rms_phase_err_deg"), ("model", "model_rms_phase_err_deg")),
    ("return loss, all states", "dB", ("sp64", "rl_min_db"), ("model", "model_rl_min_db")),
    ("reference insertion loss at 14 GHz", "dB", ("model", "il_ref_transistor_db"), ("model", "il_ref_model_db")),
]

# headline figures: words, unit, bench, figure, pick of the worst, corners
HEADLINE = [
    ("reference insertion loss, worst over 10 to 18 GHz", "dB", "sp64", "il_ref_max_db", max, CORNERS),
    ("reference noise figure, worst over 10 to 18 GHz", "dB", "nf", "nf_max_db", max, CORNERS),
    ("return loss, both ports, all 64 states", "dB", "sp64", "rl_min_db", min, CORNERS),
    ("RMS amplitude error, 63 states", "dB", "sp64", "rms_amp_err_db", max, CORNERS),
    ("RMS amplitude error, worst of 20 mismatch samples", "dB", "sp64", "rms_amp_err_db samples", max, CORNERS),
    ("RMS phase error, 63 states", "deg", "sp64", "rms_phase_err_deg", max, CORNERS),
    ("smallest step between adjacent codes", "dB", "model", "model_min_step_db", min, CORNERS),
    ("settling to 0.1 dB after the 31 to 32 edge", "ns", "settle", "settle_ns", max, CORNERS),
    ("quiescent supply current", "uA", "iq", "idd_ua", max, ["tt"]),
]

# control block: words, unit, bench, figure, source; every figure from the run at tt
CONTROL = [
    ("testbench failures", "count", "ctrl_logic", "failures", "RTL, Icarus"),
    ("testbench checks", "count", "ctrl_logic", "checks", "RTL, Icarus"),
    ("unknown output bits from RSTB on", "count", "ctrl_logic", "unknown_outputs", "RTL, Icarus"),
    ("code while RSTB is low", "code", "ctrl_logic", "reset_code", "RTL, Icarus"),
    ("testbench failures", "count", "ctrl_flow", "gate_failures", "routed netlist, Icarus"),
    ("unknown output bits from RSTB on", "count", "ctrl_flow", "gate_unknown_outputs", "routed netlist, Icarus"),
    ("detailed-route violations", "count", "ctrl_flow", "route_violations", "stock flow"),
    ("DRC errors, density rules left out", "count", "ctrl_flow", "drc_errors", "routed GDS, kit's KLayout deck"),
    ("density errors of the block alone", "count", "ctrl_flow", "density_errors", "routed GDS, kit's KLayout deck"),
    ("setup slack, slow corner", "ns", "ctrl_flow", "setup_slack_slow_ns", "OpenSTA, routed, 5 % derate"),
    ("hold slack, slow corner", "ns", "ctrl_flow", "hold_slack_slow_ns", "OpenSTA, routed, 5 % derate"),
    ("setup slack, fast corner", "ns", "ctrl_flow", "setup_slack_fast_ns", "OpenSTA, routed, 5 % derate"),
    ("hold slack, fast corner", "ns", "ctrl_flow", "hold_slack_fast_ns", "OpenSTA, routed, 5 % derate"),
    ("SCLK falling to SO, slow corner", "ns", "ctrl_flow", "so_delay_max_slow_ns", "OpenSTA, routed, 5 % derate"),
    ("SCLK falling to SO, fast corner", "ns", "ctrl_flow", "so_delay_min_fast_ns", "OpenSTA, routed, 5 % derate"),
    ("LE rising to B0 to B5, slow corner", "ns", "ctrl_flow", "bits_delay_max_slow_ns", "OpenSTA, routed, 5 % derate"),
    ("LE rising to B0 to B5, fast corner", "ns", "ctrl_flow", "bits_delay_min_fast_ns", "OpenSTA, routed, 5 % derate"),
    ("standard-cell area", "um^2", "ctrl_flow", "area_um2", "stock flow"),
    ("standard cells", "count", "ctrl_flow", "cells", "stock flow"),
    ("settling to 0.1 dB after LE applies code 32 over code 31", "ns", "serial", "settle_ns", "whole circuit, extracted"),
    ("step from code 31 to 32", "dB", "serial", "step_31_32_db", "whole circuit, extracted"),
    ("step from code 31 to 63 at RSTB", "dB", "serial", "step_31_63_db", "whole circuit, extracted"),
    ("change of the tone while the word is shifted in", "dB", "serial", "shift_disturb_db", "whole circuit, extracted"),
]
OWN = ROOT / "signoff" / "skydsa.toml"

# the slow corners with the supply at the top of its range: row, words, unit
SUPPLY = [
    ("rms_amp_err_slow_vdd_high", "RMS amplitude error, 63 states", "dB"),
    ("rms_amp_err_slow_vdd_high_mismatch", "RMS amplitude error, worst of 20 mismatch samples", "dB"),
]
SUPPLY_CORNERS = ["slow_cold", "slow_hot"]
HIGH_VDD = 1.32

# rows of the drawn leaves' own configurations
LEAF_ROWS = [("dsa_shunt05", "leaf_ref_loss"), ("dsa_shunt1", "leaf_ref_loss"), ("dsa_shunt2", "leaf_ref_loss"),
             ("dsa_pi4", "leaf_ref_loss"), ("dsa_pi8", "leaf_ref_loss"), ("dsa_spdt16", "leaf_ref_loss"),
             ("dsa_thru16", "leaf_ref_loss"), ("dsa_pad16", "leaf_pad_loss"), ("dsa_drv", "driver_skew")] + [(spiral, "leaf_inductance") for spiral in SPIRALS]


def number(text):
    return f"{float(text):.3g}"


@cache
def source(bench):
    """What each bench simulated: the model, or the circuit with the drawn leaves extracted."""
    if bench == "model":
        return "model"
    corners = [corner for corner in CORNERS if (RUN / bench / corner).is_dir()]
    if not corners:
        sys.exit(f"results_table: no run of {bench} under {RUN}")
    for corner in corners:
        drawn = extracted_leaves(bench, corner)
        if drawn != LEAVES:
            sys.exit(f"results_table: {RUN / bench / corner / 'cells.spice'} has {drawn or 'no leaves'} extracted")
    return "extracted"


def log_figure(bench, name, corner):
    logs = "\n".join(path.read_text() for path in sorted((RUN / bench / corner).glob("*.log")))
    found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", logs)
    if not found:
        sys.exit(f"results_table: {name} missing from the {bench} run at {corner}")
    try:
        value = float(found[1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        sys.exit(f"results_table: {name} of the {bench} run at {corner} is {found[1]}, not a number")
    return value


def sample_worst(bench, name, corner, samples=20):
    """The largest value of a printed figure over a corner's mismatch samples."""
    values = [log_figure(bench, name, f"{corner}_sample_{sample}") for sample in range(1, samples + 1)]
    return max(values)


def bit_sums():
    """Signed bit errors at the two ends of the resistor spread, and the carries they imply."""
    corners = ["fast_cold", "slow_hot"]
    errors = {corner: [log_figure("sp64", f"bit{bit}_err_db", corner) for bit in range(6)] for corner in corners}
    print("| bit | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for bit in range(6):
        print(f"| {0.5 * 2 ** bit:g} dB | " + " | ".join(f"{errors[corner][bit]:+.3f}" for corner in corners) + " |")
    for bit in range(3, 6):
        below = f"sum of bits below {0.5 * 2 ** bit:g} dB"
        print(f"| {below} | " + " | ".join(f"{sum(errors[corner][:bit]):+.3f}" for corner in corners) + " |")
        carry = f"carry to {0.5 * 2 ** bit:g} dB, 0.5 dB plus its error less the sum"
        print(f"| {carry} | " + " | ".join(f"{0.5 + errors[corner][bit] - sum(errors[corner][:bit]):+.3f}" for corner in corners) + " |")


def figure_source(bench, name):
    if name == "il_ref_transistor_db":
        return source("sp64")
    return source(bench)


@cache
def spec_rows():
    """Every row by name, the specification's from the locked limits and the project's own."""
    rows = {row["name"]: row for row in tomllib.loads(OWN.read_text()).get("spec", [])}
    return rows | {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}


def row_values(run=None):
    """Each row's value at each corner from the run's values.csv, a mismatch row as its worst sample."""
    values = (run or RUN) / "values.csv"
    if not values.is_file():
        sys.exit(f"results_table: {values} is missing; run signoff first")
    table = {}
    for row in csv.DictReader(values.open()):
        corner = row["where"].split(" sample ")[0]
        key = (row["row"], corner)
        value = float(row["value"])
        if " sample " in row["where"] and key in table:
            worse = min if "min" in spec_rows().get(row["row"], {}) else max
            value = worse(table[key], value)
        table[key] = value
    return table


def bound_text(row):
    words = ", ".join(f"{text} {row[key]:g}" for key, text in (("min", "at least"), ("max", "at most")) if key in row)
    return words + (" (stretch)" if row.get("stretch") else "")


def limit_text(name):
    return bound_text(spec_rows()[name])


def characteristics():
    rows = row_values()
    print("| characteristic | unit | limit | source | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|---|" + "---|" * len(CORNERS))
    for bench, name, words, unit, row in CHARACTERISTICS:
        if row:
            cells = [number(rows[(row, corner)]) if (row, corner) in rows else "" for corner in CORNERS]
        elif name.endswith(" samples"):
            cells = [number(sample_worst(bench, name.split()[0], corner)) for corner in CORNERS]
        else:
            cells = [number(log_figure(bench, name, corner)) for corner in CORNERS]
        limit = limit_text(row) if row else ""
        print(f"| {words} | {unit} | {limit} | {figure_source(bench, name)} | " + " | ".join(cells) + " |")


def supply():
    """The project's rows that run the slow corners with the supply at 1.32 V, a mismatch row as its worst sample."""
    rows = row_values()
    print("| characteristic | unit | limit | source | " + " | ".join(f"{corner}, {HIGH_VDD} V" for corner in SUPPLY_CORNERS) + " |")
    print("|---|---|---|---|" + "---|" * len(SUPPLY_CORNERS))
    wheres = [f"{corner} vdd={HIGH_VDD}" for corner in SUPPLY_CORNERS]
    for row, words, unit in SUPPLY:
        missing = [where for where in wheres if (row, where) not in rows]
        if missing:
            sys.exit(f"results_table: the run holds no {row} at {missing[0]}")
        cells = [number(rows[(row, where)]) for where in wheres]
        print(f"| {words} | {unit} | {limit_text(row)} | {source('sp64')} | " + " | ".join(cells) + " |")


def control():
    """The control block's figures at tt, each with the project's own row that holds it."""
    rows = {row["figure"]: row for row in tomllib.loads(OWN.read_text())["spec"]}
    print("| figure | unit | value | limit | source |")
    print("|---|---|---|---|---|")
    for words, unit, bench, name, where in CONTROL:
        value = log_figure(bench, name, "tt")
        row = rows.get(f"{bench}.{name}")
        limit = bound_text(row) if row else ""
        shown = f"{value:.0f}" if unit in ("count", "code") else number(value)
        print(f"| {words} | {unit} | {shown} | {limit} | {where} |")


def bit_errors():
    print("| bit | unit | source | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for bit in range(6):
        cells = [f"{log_figure('sp64', f'bit{bit}_err_db', corner):+.3f}" for corner in CORNERS]
        print(f"| D{bit}, {0.5 * 2 ** bit:g} dB | dB | {source('sp64')} | " + " | ".join(cells) + " |")


def beside():
    print("| figure | unit | source | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for words, unit, *pairs in BESIDE:
        for bench, name in pairs:
            cells = [number(log_figure(bench, name, corner)) for corner in CORNERS]
            print(f"| {words} | {unit} | {figure_source(bench, name)} | " + " | ".join(cells) + " |")


def leaves():
    print("| cell | row | unit | limit | source | least | greatest |")
    print("|---|---|---|---|---|---|---|")
    for cell, row in LEAF_ROWS:
        run = BUILD / cell / "spec"
        values = row_values(run)
        found = [value for (name, _), value in values.items() if name == row]
        if not found:
            sys.exit(f"results_table: {row} missing from {run / 'values.csv'}")
        limits = tomllib.loads((ROOT / "signoff" / f"{cell}.toml").read_text())["spec"]
        bound = next(item for item in limits if item["name"] == row)
        if "min" in bound and "max" in bound:
            limit = f"{bound['min']:g} to {bound['max']:g}"
        else:
            limit = f"at most {bound['max']:g}" if "max" in bound else f"at least {bound['min']:g}"
        source = "extracted, own netlist" if cell in SPIRALS else "extracted"
        print(f"| {cell} | {row} | {bound['unit']} | {limit} | {source} | {number(min(found))} | {number(max(found))} |")


def truth():
    """Code, pins and attenuation at tt from the sp64 run's Touchstone files."""
    sys.path.insert(0, str(ROOT))
    from skydsa import sparams
    folder = RUN / "sp64" / "tt" / "touchstone"
    grid, s = sparams.stack(sparams.read_touchstone([folder / f"code{code:02d}.s2p" for code in range(64)]))
    attenuation = sparams.relative_attenuation_db(s)
    columns = [int(np.argmin(np.abs(grid - hertz))) for hertz in (10e9, 14e9, 18e9)]
    print("| code | D5 D4 D3 D2 D1 D0 | nominal (dB) | 10 GHz | 14 GHz | 18 GHz |")
    print("|---|---|---|---|---|---|")
    for code in range(64):
        pins = " ".join(str((code >> bit) & 1) for bit in range(5, -1, -1))
        measured = " | ".join(f"{attenuation[code, column]:.2f}" for column in columns)
        print(f"| {code} | {pins} | {0.5 * code:.1f} | {measured} |")


def extracted_leaves(bench, folder):
    """The drawn leaves that one run of a bench had extracted, from that run's own record.

    The model bench logs each leaf's source. Every other bench has the cells that it
    simulated in cells.spice, each extracted leaf under the tool's comment.
    """
    place = RUN / bench / folder
    if not place.is_dir():
        sys.exit(f"results_table: no run of {bench} at {folder} under {RUN}")
    if bench == "model":
        logs = "\n".join(path.read_text() for path in sorted(place.glob("*.log")))
        record = dict(re.findall(r"(?m)^leaf (\S+): (.+?)\s*$", logs))
    else:
        cells = place / "cells.spice"
        if not cells.is_file():
            sys.exit(f"results_table: {cells} is missing")
        text = cells.read_text()
        record = {leaf: "extracted" if re.search(rf"(?m)^\*\s*{leaf}, extracted by", text) else "schematic"
                  for leaf in LEAVES if re.search(rf"(?im)^\.subckt\s+{leaf}\b", text)}
    unrecorded = [leaf for leaf in LEAVES if leaf not in record]
    if unrecorded:
        sys.exit(f"results_table: the {bench} run at {folder} has no record of {', '.join(unrecorded)}")
    return [leaf for leaf in LEAVES if record[leaf].startswith("extracted")]


def run_source(bench, folder):
    drawn = extracted_leaves(bench, folder)
    if drawn == LEAVES:
        words = "extracted"
    elif not drawn:
        words = "schematic"
    else:
        words = f"schematic with {', '.join(drawn)} extracted"
    return f"model, {words}" if bench == "model" else words


def headline():
    """Each headline figure at its worst corner, with the source and folder of that run."""
    if not RUN.is_dir():
        sys.exit(f"results_table: {RUN} is missing; run signoff first")
    print("| figure | unit | worst | corner | source | run |")
    print("|---|---|---|---|---|---|")
    for words, unit, bench, name, worse, corners in HEADLINE:
        folders = corners
        if name.endswith(" samples"):
            name = name.split()[0]
            folders = [f"{corner}_sample_{sample}" for corner in corners for sample in range(1, 21)]
        absent = [folder for folder in folders if not (RUN / bench / folder).is_dir()]
        if absent:
            sys.exit(f"results_table: no run of {bench} at {absent[0]} under {RUN}")
        found = [(log_figure(bench, name, folder), folder) for folder in folders]
        value, folder = worse(found, key=lambda pair: pair[0])
        corner = folder.split("_sample_")[0]
        print(f"| {words} | {unit} | {number(value)} | {corner} | {run_source(bench, folder)} | {bench}/{folder} |")


MODES = {"bits": bit_sums, "characteristics": characteristics, "bit-errors": bit_errors,
         "beside": beside, "leaves": leaves, "truth": truth, "headline": headline, "control": control,
         "supply": supply}


def fill(path):
    """Regenerate every table of a document between '<!-- generated: MODE -->' and '<!-- end -->'."""
    text = Path(path).read_text()
    blocks = re.findall(r"<!-- generated: (\S+) -->\n.*?<!-- end -->", text, flags=re.S)
    if not blocks:
        sys.exit(f"results_table: {path} has no generated tables")
    for mode in blocks:
        if mode not in MODES:
            sys.exit(f"results_table: {path} asks for an unknown table {mode}")
        printed = io.StringIO()
        with redirect_stdout(printed):
            MODES[mode]()
        text = re.sub(rf"(<!-- generated: {re.escape(mode)} -->\n).*?(<!-- end -->)",
                      lambda found: found[1] + printed.getvalue() + found[2], text, flags=re.S)
    Path(path).write_text(text)


def main():
    arguments = sys.argv[1:]
    if len(arguments) == 2 and arguments[0] == "--fill":
        fill(arguments[1])
    elif len(arguments) == 1 and arguments[0].startswith("--") and arguments[0][2:] in MODES:
        MODES[arguments[0][2:]]()
    else:
        sys.exit(f"usage: results_table.py --MODE ({', '.join(MODES)}) or --fill DOCUMENT")


if __name__ == "__main__":
    main()
