#!/bin/sh
# Run the block benches and the pump bench at the crossings
# Usage: crossings/run.sh [BENCH ...]   (default: ls_up ls_up_flip nocdrv stack model pump powerdown)
set -e
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p "$out"
benches=${*:-ls_up ls_up_flip nocdrv stack model pump powerdown}

# start one bench at one crossing in the background
# The supply is always given, because a row's own 'at' would otherwise replace the corner's.
start() {
    bench=$1 corner=$2 at=$3 tag=$4
    echo "crossings: $bench at $tag"
    signoff sim crossings/crossings.toml "$bench" --corner "$corner" --at "$at" --samples 0 \
        --out "$out/${bench}_$tag" >"$out/${bench}_$tag.log" 2>&1 &
}

# print each run's figures once all have finished
report() {
    for tag in "$@"; do
        grep -E "^$bench " "$out/${bench}_$tag.log" || { echo "crossings: $bench at $tag failed"; tail -3 "$out/${bench}_$tag.log"; }
    done
}

for bench in $benches; do
    case $bench in
    pump | model | powerdown)
        # the whole circuit, the model and power-down at the two supply crossings only
        start "$bench" ss_m20C_3v0 vdd=3.6 ss_cold_3v6
        start "$bench" ff_85C_3v6 vdd=3.0 ff_hot_3v0
        wait
        report ss_cold_3v6 ff_hot_3v0
        ;;
    *)
        start "$bench" ss_m20C_3v0 vdd=3.0 ss_cold_3v0
        start "$bench" ss_m20C_3v0 vdd=3.6 ss_cold_3v6
        start "$bench" ff_85C_3v6 vdd=3.0 ff_hot_3v0
        start "$bench" ff_85C_3v6_passives_high vdd=3.6 ff_passives_high
        start "$bench" ss_m20C_3v0_passives_low vdd=3.0 ss_passives_low
        wait
        report ss_cold_3v0 ss_cold_3v6 ff_hot_3v0 ff_passives_high ss_passives_low
        ;;
    esac
done
