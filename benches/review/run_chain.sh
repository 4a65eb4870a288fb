#!/bin/bash
# Inverter chain at the review corners
#
# Each temperature is checked against a second simulation: VOH and VOL
# against the DC levels of the same chain, and tpLH against a hand estimate
# C * (VOH - VOL) / 2 / 10 uA with C from an AC run. The estimate counts the
# whole node capacitance against the bare source current, so it reads about
# 1.5 times the simulated delay. A window of 1.0 to 2.2 still catches a
# delay off by a factor of 2 or taken on the wrong edge.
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

# Start one single-threaded ngspice run per corner, each in its own folder
export OMP_NUM_THREADS=1
pids=()
for entry in "${corners[@]}"; do
    read -r corner supply temperatures <<< "$entry"
    folder=$run/$corner
    mkdir -p "$folder"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
    echo "set num_threads=1" >> "$folder/.spiceinit"
    sed -e "s/mos_tt/$corner/" -e "s/vsup=1.2/vsup=$supply/" \
        -e "s/TEMPERATURES/$temperatures/" "$here/chain_corners.sp" > "$folder/chain.sp"
    (cd "$folder" && ngspice -b chain.sp > chain.log 2>&1) &
    pids+=($!)
done

# Report and check each corner
index=0
for entry in "${corners[@]}"; do
    read -r corner supply temperatures <<< "$entry"
    folder=$run/$corner
    wait "${pids[$index]}" || { echo "ngspice failed at $corner"; exit 1; }
    index=$((index + 1))
    echo "== $corner at $supply V"
    grep -E '^(temp|voh|vol|tphl_ps|tplh_ps) ' "$folder/chain.log"
    awk -f "$here/check_chain.awk" "$folder/chain.log" || { echo "check failed at $corner"; exit 1; }
done
