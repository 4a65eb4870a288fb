#!/bin/bash
# csl_bias mirror check
#
# Runs mirror.sp on the hand CDL of csl_bias and fails unless the MP_SRC
# on VBP carries the unit current of IREF within 2% at VOL, the middle and
# VOH. The unit current is the iunit param of the tt corner of the limits.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$here/../..
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
run=${1:-$root/build/bias}

# Prepare a single-threaded run folder
export OMP_NUM_THREADS=1
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
echo "set num_threads=1" >> "$run/.spiceinit"
cp "$here/mirror.sp" "$run/"

# Turn the CDL devices into instances of the kit's model subcircuits
sed -e 's/^M/XM/' "$root/cells/csl_bias.cdl" > "$run/csl_bias.spice"

# Read the unit current of the tt corner
unit=$(python3 -c '
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    corners = tomllib.load(handle)["corner"]
print(next(corner["params"]["iunit"] for corner in corners if corner["name"] == "tt"))
' "$root/signoff/csl.limits.toml") || { echo "no iunit param at tt in signoff/csl.limits.toml"; exit 1; }
echo ".param iunit=$unit" > "$run/unit.spice"

# Take MP_SRC's size from csl_inv_1
size=$(awk '$1 == "MP_SRC" { for (i = 7; i <= NF; i++) printf " %s", $i }' "$root/cells/csl_inv_1.cdl")
[ -n "$size" ] || { echo "no MP_SRC in cells/csl_inv_1.cdl"; exit 1; }
echo "xsrc out vbp vdd vdd sg13_lv_pmos$size" > "$run/source.spice"

echo "== csl_bias mirror at tt, 27 C, 1.2 V"
(cd "$run" && ngspice -b mirror.sp > mirror.log 2>&1) || { echo "ngspice failed, see $run/mirror.log"; exit 1; }

# Report and check the figures
grep -E '^(vbp_v|isrc_[a-z]+_ua) = ' "$run/mirror.log" || true
awk -v unit="$unit" '
BEGIN { low = 0.98 * unit * 1e6; high = 1.02 * unit * 1e6 }
/^isrc_[a-z]+_ua = / {
    count++
    if ($3 < low || $3 > high) { print "check: " $1 " is " $3 " uA, outside " low " to " high " uA"; bad = 1 }
}
END {
    if (count != 3) { print "check: found " count " of 3 source currents in the log"; exit 1 }
    exit bad
}' "$run/mirror.log" || { echo "mirror check failed"; exit 1; }
echo "== mirror check passed"
