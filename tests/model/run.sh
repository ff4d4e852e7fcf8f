#!/bin/sh
# Build and run the gain model's testbench in Icarus; output goes under build/model only.
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/model"
mkdir -p "$out"

iverilog -g2012 -Wall -s lawmix_model_tb -o "$out/lawmix_model_tb.vvp" \
    "$root/model/lawmix_model.sv" "$root/tests/model/lawmix_model_tb.sv"

cd "$out"
vvp -n lawmix_model_tb.vvp "$@" > lawmix_model_tb.log 2>&1 || true
cat lawmix_model_tb.log

# a NaN or an infinity anywhere in the output fails, as does a missing verdict
if grep -Eiq '(^|[^a-z])(nan|inf)([^a-z]|$)' lawmix_model_tb.log; then
    echo "Error: the model printed a value that is not a finite number"
    exit 1
fi
grep -q '^model_tb = PASS$' lawmix_model_tb.log
