#!/bin/bash
# Block run of the csl cells
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
python=${PYTHON_EXE:-python3}
top=csl_counter
out=$root/build/block
work=$out/work
lef=$root/build/lef
gds=$root/build/gds
tech_lef=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
rcx_rules=${FLOW_HOME:-/opt/orfs/flow}/platforms/ihp-sg13g2/IHP_rcx_patterns.rules
began=$(date +%s)

step() {
    echo "== block: $*"
}

# Start from nothing, so a failed run leaves no routed view behind
step "clean $out"
rm -rf "$work" "$out/$top.odb" "$out/$top.def" "$out/$top.gds" "$out/$top.spef" "$out/$top.v"
mkdir -p "$work"

# Check the extraction rules before the run, which needs them at its end
if [ ! -r "$rcx_rules" ]; then
    echo "== block: BLOCK FAIL, no OpenRCX rules at $rcx_rules (set FLOW_HOME)"
    exit 1
fi

# Place and route, one thread
step "place and route (log in $work/flow.log)"
status=0
(cd "$work" && BLOCK_LEF=$lef BLOCK_RULES=$root/build/rules/sg13g2.tcl BLOCK_WORK=$work BLOCK_RCX_RULES=$rcx_rules openroad -no_init -no_splash -threads 1 -exit \
    "$here/flow.tcl" > "$work/flow.log" 2>&1) || status=$?
grep '^flow: ' "$work/flow.log" || true
echo "== block: openroad exit status $status after $(( $(date +%s) - began )) s"

# Judge the run
step "gate"
if ! tclsh "$here/gate.tcl" "$work/flow.log" "$work/reports/route_drc.rpt" "$work/reports/supply.rpt"; then
    rm -f "$work/$top".{odb,def,spef,v}
    echo "== block: BLOCK FAIL after $(( $(date +%s) - began )) s"
    exit 1
fi
if [ "$status" -ne 0 ]; then
    rm -f "$work/$top".{odb,def,spef,v}
    echo "== block: BLOCK FAIL, openroad exit status $status"
    exit 1
fi

# Check that the extraction wrote its views
step "parasitics"
nets=$(grep -c '^\*D_NET' "$work/$top.spef" 2>/dev/null || true)
if [ ! -s "$work/$top.v" ] || [ "${nets:-0}" -eq 0 ]; then
    rm -f "$work/$top".{odb,def,spef,v}
    echo "== block: BLOCK FAIL, no routed netlist or no net in the SPEF"
    exit 1
fi
echo "== block: $nets nets in $top.spef"

# Stream the GDS from the DEF and the cells' own GDS
step "GDS"
lefs=(--lef "$tech_lef")
cells=()
for path in "$lef"/csl_*.lef; do
    lefs+=(--lef "$path")
    cell=$(basename "$path" .lef)
    [ "$cell" = csl_site ] || cells+=(--gds "$gds/$cell.gds")
done
if ! "$python" "$here/merge_gds.py" --def "$work/$top.def" "${lefs[@]}" "${cells[@]}" \
        --map "$here/platform/csl.map" --top "$top" --out "$work/$top.gds"; then
    rm -f "$work/$top".{odb,def,spef,v,gds}
    echo "== block: BLOCK FAIL, no GDS"
    exit 1
fi
mv "$work/$top".{odb,def,gds,spef,v} "$out/"

# Report
step "summary"
cat "$work/reports/summary.rpt"
awk '/Complete detail routing/ { tail = 1; next } tail && /^Total wire length/ { print }' "$work/flow.log"
echo "== block: BLOCK PASS, $out/$top.odb, .def, .gds, .spef and .v in $(( $(date +%s) - began )) s"
