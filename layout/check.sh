#!/usr/bin/env bash
# Draw the core, then Magic DRC (full rules), netgen LVS and Magic's capacitance extraction.
set -euo pipefail
cd "$(dirname "$0")/.."

fail() { echo "make layout: $*" >&2; exit 1; }

# tools
: "${PDK_ROOT:?make layout: PDK_ROOT is not set}"
tech=$PDK_ROOT/sky130A/libs.tech
for tool in magic netgen python3; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
python3 -c "import gdstk" 2>/dev/null || fail "missing Python package gdstk (pip install gdstk)"
[ -f "$tech/magic/sky130A.magicrc" ] || fail "missing $tech/magic/sky130A.magicrc"
[ -f "$tech/netgen/sky130A_setup.tcl" ] || fail "missing $tech/netgen/sky130A_setup.tcl"

out=build/layout
mkdir -p $out
rm -f $out/core.gds $out/core_fingers.json $out/core_stress.json $out/drc.txt $out/core_*.spice $out/core.ext $out/lvs.out
magic_batch() {
    magic -dnull -noconsole -rcfile "$tech/magic/sky130A.magicrc" "$1" >"$2" 2>&1 </dev/null \
        || fail "magic failed on $1, see $2"
}

# drawing, its area and each matched finger's distance to its diffusion's ends
python3 layout/core.py --out $out/core.gds || fail "layout/core.py failed"
python3 layout/stress.py --gds $out/core.gds --out $out/core_stress.json || fail "layout/stress.py failed"

# DRC
magic_batch layout/drc.tcl $out/drc.log
errors=$(sed -n 's/^drc_errors = //p' $out/drc.log)
[ -n "$errors" ] || fail "no DRC count in $out/drc.log"
[ "$errors" -eq 0 ] || { sort $out/drc.txt | cut -d: -f1 | uniq -c >&2; fail "$errors DRC errors, listed in $out/drc.txt"; }
echo "DRC (Magic, full rules): clean"

# LVS
magic_batch layout/extract.tcl $out/extract.log
[ -s $out/core_lvs.spice ] && [ -s $out/core_pex.spice ] || fail "extraction wrote no netlist, see $out/extract.log"
python3 layout/lvs_netlist.py $out/core_lvs.spice $out/core_lvs_prepared.spice
netgen -batch lvs "$out/core_lvs_prepared.spice core" "cells/core.spice core" \
    "$tech/netgen/sky130A_setup.tcl" $out/lvs.out >$out/lvs.log 2>&1 </dev/null || fail "netgen failed, see $out/lvs.log"
grep -q "Circuits match uniquely" $out/lvs.out || { tail -n 40 $out/lvs.out >&2; fail "LVS does not match, see $out/lvs.out"; }
! grep -q "Property errors were found" $out/lvs.out || fail "LVS: device sizes differ, see $out/lvs.out"
echo "LVS (netgen): match"

# capacitance
count=$(grep -c '^C' $out/core_pex.spice || true)
echo "extraction: $out/core_pex.spice, $count capacitors"
