#!/bin/bash
# ----------------------------------------------------------------------------
# cell_drc.sh  kit DRC of the large cells as abutted leaves
# ----------------------------------------------------------------------------
# Usage: tools/cell_drc.sh CELL ...   (GDS from build/gds, reports in build/cell_drc/CELL)
# The kit's deck runs three times on one thread, as for a drawn leaf: front end
# in deep mode, back end flat, and the maximal deck. Any item fails the cell.
set -u
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc
root=$(cd "$(dirname "$0")/.." && pwd)
status=0
for cell in "$@"; do
    gds=$root/build/gds/$cell.gds
    out=$root/build/cell_drc/$cell
    if [ ! -f "$gds" ]; then
        echo "cell_drc: $gds is missing" >&2
        status=1
        continue
    fi
    rm -rf "$out" && mkdir -p "$out"
    common="-rd input=$gds -rd top_cell=$cell -rd topcell=$cell -rd thr=1 -rd threads=1 -rd log=/dev/null -rd no_recommended=false"
    klayout -b -r $deck/ihp-sg13g2.drc $common -rd report=$out/front.lyrdb -rd run_mode=deep \
        -rd no_beol=true -rd no_offgrid=true -rd no_angle=true -rd no_pin=true -rd no_forbidden=true > $out/front.log 2>&1
    klayout -b -r $deck/ihp-sg13g2.drc $common -rd report=$out/back.lyrdb -rd run_mode=flat -rd no_feol=true > $out/back.log 2>&1
    klayout -b -r $deck/rule_decks/sg13g2_maximal.drc $common -rd report=$out/extra.lyrdb -rd run_mode=flat > $out/extra.log 2>&1
    for run in front back extra; do
        if [ ! -s $out/$run.lyrdb ] || ! grep -q "</report-database>" $out/$run.lyrdb; then
            echo "cell_drc: $cell: the $run run wrote no complete report (build/cell_drc/$cell/$run.log)" >&2
            status=1
            continue
        fi
        items=$(grep -c "<item>" $out/$run.lyrdb)
        echo "cell_drc: $cell $run: $items items"
        [ "$items" -eq 0 ] || status=1
    done
done
exit $status
