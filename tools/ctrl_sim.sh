#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# ctrl_sim.sh  control block testbenches on RTL or gate netlist
# ----------------------------------------------------------------------------
# usage: tools/ctrl_sim.sh [NETLIST]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-build/ctrl_sim}
time_limit=600

fail() {
    echo "ctrl_sim: $*" >&2
    exit 1
}

# tools
for tool in iverilog vvp timeout; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done

# design, the RTL unless a gate netlist is given
if [ $# -ge 1 ]; then
    [ -f "$1" ] || fail "no netlist $1"
    [ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
    cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    netlist=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
    design=("$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")
else
    design=("$root/rtl/dsa_ctrl.sv")
fi
for file in "${design[@]}"; do
    [ -f "$file" ] || fail "no file $file"
done

mkdir -p "$work"
cd "$work"

# compile and run, each log kept in the work folder
run() {
    local bench=$1
    rm -f "$bench.vvp" "$bench.log"
    iverilog -g2012 -o "$bench.vvp" "$root/benches/$bench.sv" "${design[@]}" \
        > "$bench.compile.log" 2>&1 || fail "$bench does not compile, see $PWD/$bench.compile.log"
    local status=0
    timeout "$time_limit" vvp -n "$bench.vvp" > "$bench.log" 2>&1 || status=$?
    [ "$status" -ne 124 ] || fail "$bench ran past $time_limit s"
    [ "$status" -eq 0 ] || fail "$bench stopped with status $status, see $PWD/$bench.log"
    grep -q '\$finish called' "$bench.log" || fail "$bench did not reach \$finish, see $PWD/$bench.log"
}

# one figure, exactly once and a whole number, printed once all are read
figures=""
figure() {
    local bench=$1 name=$2 lines
    lines=$(grep -E "^$name = " "$bench.log" || true)
    echo "$lines" | grep -qxE "$name = [0-9]+" && [ "$(echo "$lines" | wc -l)" -eq 1 ] \
        || fail "$bench gave no figure $name, see $PWD/$bench.log"
    figures+="$lines"$'\n'
}

run dsa_ctrl_tb
run dsa_ctrl_reset_tb

figure dsa_ctrl_tb failures
figure dsa_ctrl_tb checks
figure dsa_ctrl_reset_tb unknown_outputs
figure dsa_ctrl_reset_tb reset_code
printf '%s' "$figures"
