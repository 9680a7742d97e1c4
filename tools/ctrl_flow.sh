#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# ctrl_flow.sh  stock flow run of the control block
# ----------------------------------------------------------------------------
set -euo pipefail

fail() {
    echo "ctrl_flow: $*" >&2
    exit 1
}

root=$(pwd)
config=$root/flow/dsa_ctrl/config.mk
[ -f "$config" ] || fail "run from the project's root ($config is missing)"
work=${SIGNOFF_DIR:-build/ctrl}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# tools
for tool in make openroad yosys sta iverilog; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "\$FLOW_HOME holds no flow"
drc_deck=${PDK_ROOT:-}/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
[ -f "$drc_deck" ] || fail "the kit's DRC deck is not under \$PDK_ROOT"
[ -x "${PYTHON_EXE:-}" ] || fail "\$PYTHON_EXE is not set"
"$PYTHON_EXE" -c "import klayout.db, klayout.rdb" 2> /dev/null || fail "\$PYTHON_EXE has no klayout module"

# A parent make's jobserver would reach the stock flow through MAKEFLAGS and run its
# steps out of order, so the flow gets a clean make environment.
flow() {
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -s -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" "$@"
}

setting() {
    local value
    value=$(flow "print-$1" | sed -n "s/^$1: //p")
    [ -n "$value" ] || fail "the flow does not set $1"
    echo "$value"
}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/tcl" "$work/drc"
mkdir -p "$work/tcl"

# Tracks on the cells' grid (0.48 um sites, 0.42 um pin rows) replace the
# platform's, which miss it.
for layer in Metal1 Metal2 Metal3 Metal4 Metal5; do
    echo "make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42"
done > "$work/tcl/tracks.tcl"
cat >> "$work/tcl/tracks.tcl" << 'EOF'
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

# Timing is repaired after the tree is built, with the SDC read again so that
# the clocks are propagated.
cat > "$work/tcl/post_cts.tcl" << 'EOF'
set ::clock_tree_built 1
source $::env(CTRL_SDC)
repair_timing_helper
detailed_placement
EOF

flow finish > "$work/flow.log" 2>&1 || fail "the flow failed, see $work/flow.log"

results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)
for file in 6_final.v 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done
cp "$results/6_final.v" "$work/dsa_ctrl.v"
cp "$results/6_final.spef" "$work/dsa_ctrl.spef"
cp "$results/6_final.gds" "$work/dsa_ctrl.gds"

# ----------------------------------------------------------------------------
# Views for the benches
# ----------------------------------------------------------------------------
# SPICE of the routed netlist, which must equal spice/dsa_ctrl.sp, and the
# netlist compiled for Icarus under ngspice, with no cell delays.
python3 "$root/tools/ctrl_netlist.py" --verilog "$work/dsa_ctrl.v" --spef "$work/dsa_ctrl.spef" \
    --out "$work/dsa_ctrl.sp" > /dev/null || fail "no SPICE netlist"
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
iverilog -gno-specify -s dsa_ctrl_cosim -o "$work/dsa_ctrl_cosim.vvp" "$root/benches/dsa_ctrl_cosim.v" \
    "$work/dsa_ctrl.v" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$work/cosim.log" 2>&1 \
    || fail "the netlist does not compile for Icarus, see $work/cosim.log"

# testbenches on the routed netlist
gate=$(SIGNOFF_DIR="$work/gate_sim" "$root/tools/ctrl_sim.sh" "$work/dsa_ctrl.v") || fail "the gate-level testbenches failed"

# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------
# A clean route leaves an empty report, so the count is checked against the
# router's own metric of the last iteration.
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed route report"
route_violations=$(grep -c "^ *violation type" "$reports/5_route_drc.rpt" || true)
route_metric=$(sed -n 's/^\s*"detailedroute__route__drc_errors": *\([0-9]*\),\?$/\1/p' "$logs/5_2_route.json")
[ -n "$route_metric" ] || fail "no DRC count in $logs/5_2_route.json"
[ "$route_violations" -eq "$route_metric" ] \
    || fail "route report has $route_violations violations, the router counted $route_metric"

# ----------------------------------------------------------------------------
# KLayout DRC
# ----------------------------------------------------------------------------
# The flow streams pins on datatype 2, which is the deck's pin layer, so the
# GDS is checked as written. The check below stops the run if pins move.
"$PYTHON_EXE" - "$work/dsa_ctrl.gds" << 'EOF' || fail "the GDS has no top cell dsa_ctrl or no pins on datatype 2"
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("dsa_ctrl")
if top is None:
    sys.exit(1)
pins = [index for index in layout.layer_indexes()
        if layout.get_info(index).datatype == 2 and not top.begin_shapes_rec(index).at_end()]
sys.exit(0 if pins else 1)
EOF

# The deck exits with 1 when it finds violations, so a run counts only if it
# finished and wrote its database.
drc() {
    local name=$1
    shift
    "$PYTHON_EXE" "$drc_deck" --path="$work/dsa_ctrl.gds" --topcell=dsa_ctrl \
        --run_dir="$work/drc/$name" --mp=1 --density_thr=1 "$@" > "$work/drc/$name.log" 2>&1 || true
    grep -q "Total DRC Run time" "$work/drc/$name.log" || fail "the $name DRC run did not finish, see $work/drc/$name.log"
    "$PYTHON_EXE" - "$work/drc/$name" << 'EOF' || fail "no DRC database in $work/drc/$name"
import glob
import sys
import klayout.rdb as rdb
files = glob.glob(sys.argv[1] + "/*.lyrdb")
if len(files) != 1:
    sys.exit(1)
database = rdb.ReportDatabase()
database.load(files[0])
print(database.num_items())
EOF
}

mkdir -p "$work/drc"
drc_errors=$(drc main --no_density)
density_errors=$(drc density --density_only)

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
timing=""
for corner in slow fast; do
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    CTRL_CORNER=$corner CTRL_LIB=$(setting "$variable") CTRL_NETLIST="$work/dsa_ctrl.v" \
        CTRL_SPEF="$work/dsa_ctrl.spef" CTRL_SDC="$root/flow/dsa_ctrl/constraint.sdc" \
        sta -no_init -exit "$root/tools/ctrl_sta.tcl" > "$work/sta_$corner.log" 2>&1 \
        || fail "timing at $corner failed: $(tail -n 1 "$work/sta_$corner.log")"
    timing+=$(grep -E "^[a-z_]+ = -?[0-9]+\.[0-9]+$" "$work/sta_$corner.log" || true)$'\n'
    for figure in setup_slack hold_slack; do
        grep -q "^${figure}_${corner}_ns = " <<< "$timing" || fail "no $figure at $corner"
    done
done

# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------
metric() {
    local value
    value=$(sed -n "s/^\s*\"$1\": *\([0-9.]*\),\?$/\1/p" "$logs/6_report.json")
    [ -n "$value" ] || fail "no $1 in $logs/6_report.json"
    echo "$value"
}
area=$(metric finish__design__instance__area__stdcell)
cell_count=$(metric finish__design__instance__count__stdcell)

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
echo "route_violations = $route_violations"
echo "drc_errors = $drc_errors"
echo "density_errors = $density_errors"
echo -n "$timing"
echo "area_um2 = $area"
echo "cells = $cell_count"
sed 's/^/gate_/' <<< "$gate"
