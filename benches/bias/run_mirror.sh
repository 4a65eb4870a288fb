#!/bin/bash
# csl_bias mirror check
#
# Runs mirror.sp on the hand CDL of csl_bias and fails unless the MP_SRC
# on VBP carries the 4 uA of IREF within 2% at VOL, the middle and VOH.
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

echo "== csl_bias mirror at tt, 27 C, 1.2 V"
(cd "$run" && ngspice -b mirror.sp > mirror.log 2>&1) || { echo "ngspice failed, see $run/mirror.log"; exit 1; }

# Report and check the figures
grep -E '^(vbp_v|isrc_[a-z]+_ua) = ' "$run/mirror.log" || true
awk '
/^isrc_[a-z]+_ua = / {
    count++
    if ($3 < 3.92 || $3 > 4.08) { print "check: " $1 " is " $3 " uA, outside 3.92 to 4.08 uA"; bad = 1 }
}
END {
    if (count != 3) { print "check: found " count " of 3 source currents in the log"; exit 1 }
    exit bad
}' "$run/mirror.log" || { echo "mirror check failed"; exit 1; }
echo "== mirror check passed"
