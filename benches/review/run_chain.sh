#!/bin/bash
# Inverter chain at the review corners
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
run=${1:-$here/../../build/review}

# Corner, supply and temperatures of each run
corners=(
    "mos_tt 1.2 27"
    "mos_ss 1.08 -40 125"
    "mos_ff 1.32 -40 125"
)

for entry in "${corners[@]}"; do
    read -r corner supply temperatures <<< "$entry"
    folder=$run/$corner
    mkdir -p "$folder"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
    sed -e "s/mos_tt/$corner/" -e "s/vsup=1.2/vsup=$supply/" \
        -e "s/TEMPERATURES/$temperatures/" "$here/chain_corners.sp" > "$folder/chain.sp"
    echo "== $corner at $supply V"
    (cd "$folder" && ngspice -b chain.sp > chain.log 2>&1) || { echo "ngspice failed at $corner"; exit 1; }
    grep -E '^(temp|voh|vol|tphl_ps|tplh_ps) ' "$folder/chain.log"
done
