#!/usr/bin/env bash
set -euo pipefail

build="${SIGNOFF_DIR:-build/encoder}"
mkdir -p "$build"

iverilog -g2012 -Wall -o "$build/tb_lace_encoder" \
    rtl/lace_encoder.sv benches/encoder/tb_lace_encoder.sv

status=0
output=$(vvp -n "$build/tb_lace_encoder") || status=$?
printf '%s\n' "$output"
if (( status != 0 )); then
    echo "vvp exited with status $status" >&2
    exit "$status"
fi

for figure in failures unknown_bits ready_failures; do
    if ! grep -Eq "^$figure = [0-9]+$" <<< "$output"; then
        echo "no $figure line in the testbench output" >&2
        exit 1
    fi
done
