#!/usr/bin/env bash
# logic_bench: controller bench around the timed model
# Usage: scripts/logic_bench.sh TABLES
# Compiles rtl/dr_ctrl.sv, model/dr_macro_model.sv and
# tests/ctrl/dr_ctrl_logic_tb.sv into $SIGNOFF_DIR (else build/model), runs the
# bench with the model's tables file TABLES and prints its "failures = N" line
# once, last. A failed compile or run, or a missing count line, exits 1.
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
folder=${SIGNOFF_DIR:-$root/build/model}
image=$folder/dr_ctrl_logic_tb.vvp
log=$folder/dr_ctrl_logic_tb.log

fail() {
    echo "logic_bench: $*" >&2
    exit 1
}

# arguments, tools and folder
[ $# -eq 1 ] || fail "usage: logic_bench.sh TABLES"
tables=$1
[ -f "$tables" ] || fail "no tables file: $tables"
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
mkdir -p "$folder" || fail "cannot make $folder"
rm -f "$image" "$log"

# compile
echo "logic_bench: compiling into $folder"
iverilog -g2012 -s dr_ctrl_logic_tb -o "$image" \
    "$root/rtl/dr_ctrl.sv" "$root/model/dr_macro_model.sv" "$root/tests/ctrl/dr_ctrl_logic_tb.sv" \
    || fail "compile failed"

# run, progress to the terminal, the count line held back
echo "logic_bench: running with $tables (log $log)"
vvp -n "$image" "+tables=$tables" 2>&1 | tee "$log" | grep -v '^failures = '
status=${PIPESTATUS[0]}
[ "$status" -eq 0 ] || fail "run failed with status $status"

# exactly one well-formed count line
lines=$(grep -c '^failures = ' "$log")
[ "$lines" -eq 1 ] || fail "expected one 'failures = N' line in $log, found $lines"
line=$(grep '^failures = ' "$log")
[[ "$line" =~ ^failures\ =\ [0-9]+$ ]] || fail "unparsed line: $line"
echo "$line"
