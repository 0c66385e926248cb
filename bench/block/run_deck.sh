#!/bin/bash
set -euo pipefail
[ $# -ge 1 ] || { echo 'usage: run_deck.sh DECK [corners|mismatch] [RUN_DIR]; SEEDS="1 2" limits a mismatch run' >&2; exit 2; }

deck=$(realpath "$1")
mode=${2:-corners}
run_dir=$(realpath -m "${3:-build/block/$(basename "$deck" .spice)}")
root=$(realpath "$(dirname "$0")/../..")
models=/opt/pdk/sky130A/libs.tech/combined

header() {
    case $1 in
        tt_025C_1v80) printf '.lib %s/sky130.lib.spice tt\n' $models ;;
        ss_n20C_1v62) printf '.lib %s/sky130.lib.spice ss\n.include %s/continuous/parameters_res_high.spice\n.include %s/continuous/parameters_cap_high.spice\n' $models $models $models ;;
        ff_085C_1v98) printf '.lib %s/sky130.lib.spice ff\n.include %s/continuous/parameters_res_low.spice\n.include %s/continuous/parameters_cap_low.spice\n' $models $models $models ;;
        mm_*) printf '.lib %s/sky130.lib.spice tt_mm\n.option seed=%s\n' $models "${1#mm_}" ;;
    esac
}

run_one() {
    local name=$1 temp=$2 vdd=$3
    local folder=$run_dir/$name
    mkdir -p "$folder"
    awk -v header="$(header "$name")" -v temp="$temp" -v vdd="$vdd" -v root="$root" '
        /^\.lib .*sky130\.lib\.spice tt$/ { print header; next }
        /^\.temp / { print ".temp " temp; next }
        /^\.param vdd=/ { print ".param vdd=" vdd; next }
        { gsub(/\.\.\/\.\.\//, root "/"); print }' "$deck" > "$folder/deck.spice"
    (cd "$folder" && ngspice -b deck.spice > log 2>&1) || true
    grep -E '^[a-z_0-9]+ = ' "$folder/log" | sed "s/^/$name /"
}

if [ "$mode" = mismatch ]; then
    for seed in ${SEEDS:-$(seq 1 30)}; do run_one "mm_$seed" 25 1.8; done
else
    run_one tt_025C_1v80 25 1.8
    run_one ss_n20C_1v62 -20 1.62
    run_one ff_085C_1v98 85 1.98
fi
