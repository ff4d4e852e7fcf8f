#!/bin/sh
# Build and run the lawmix_cal testbench in Icarus; output goes under build/rtl only.
# With --report it prints only the counts and exits 0 whenever the testbench ran to them, so
# that a sign-off bench judges the failures itself. The testbench's own fatal line would void
# that bench's run, and the whole log stays in build/rtl/lawmix_cal_tb.log.
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/rtl"
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/lawmix_cal_tb.vvp" \
    "$root/rtl/lawmix_cal.sv" "$root/tests/rtl/lawmix_cal_tb.sv"

cd "$out"
vvp -n lawmix_cal_tb.vvp > lawmix_cal_tb.log 2>&1 || true

# vvp exits 0 on some $fatal paths, so read the counts as well
grep -Eq '^failures = [0-9]+$' lawmix_cal_tb.log || { cat lawmix_cal_tb.log; echo "Error: the testbench printed no failure count"; exit 1; }
grep -Eq '^unknown_outputs = [0-9]+$' lawmix_cal_tb.log || { cat lawmix_cal_tb.log; echo "Error: the testbench printed no unknown-output count"; exit 1; }
if [ "${1:-}" = "--report" ]; then
    grep -E '^(cases|failures|unknown_outputs) = [0-9]+$' lawmix_cal_tb.log
    exit 0
fi
cat lawmix_cal_tb.log
grep -q '^failures = 0$' lawmix_cal_tb.log
grep -q '^unknown_outputs = 0$' lawmix_cal_tb.log
