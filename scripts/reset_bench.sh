#!/usr/bin/env bash
# reset_bench: controller reset test in Icarus
# Compiles tests/ctrl/dr_ctrl_reset_tb.sv with the controller, runs it in
# $SIGNOFF_DIR (else build/reset) and prints its "unknowns = N" line once.
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
folder=${SIGNOFF_DIR:-$root/build/reset}
image=$folder/dr_ctrl_reset_tb.vvp
log=$folder/dr_ctrl_reset_tb.log

fail() {
    echo "reset_bench: $*" >&2
    exit 1
}

# tools and folder
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
mkdir -p "$folder" || fail "cannot make $folder"
rm -f "$image" "$log"

# compile
echo "reset_bench: compiling into $folder"
iverilog -g2012 -s dr_ctrl_reset_tb -o "$image" \
    "$root/rtl/dr_ctrl.sv" "$root/tests/ctrl/dr_ctrl_reset_tb.sv" \
    || fail "compile failed"

# run, progress to the terminal, the count line held back
echo "reset_bench: running (log $log)"
vvp -n "$image" 2>&1 | tee "$log" | grep -v '^unknowns = '
status=${PIPESTATUS[0]}
[ "$status" -eq 0 ] || fail "run failed with status $status"

# exactly one well-formed count line
lines=$(grep -c '^unknowns = ' "$log")
[ "$lines" -eq 1 ] || fail "expected one 'unknowns = N' line in $log, found $lines"
line=$(grep '^unknowns = ' "$log")
[[ "$line" =~ ^unknowns\ =\ [0-9]+$ ]] || fail "unparsed line: $line"
echo "$line"
