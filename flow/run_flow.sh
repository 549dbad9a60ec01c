#!/usr/bin/env bash
# dr_ctrl through the OpenROAD flow
#
# Runs the stock OpenROAD-flow-scripts make in $FLOW_HOME for flow/config.mk
# on two cores, from a clean start, with every work folder under build/flow.
# Then the kit's KLayout DRC on the final GDS, and the worst setup and hold
# slack of each corner (flow/corner_slack.tcl), which the flow's own reports
# give only for the worse corner. measure/flow_report.py reads the reports.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
started=$(date +%s)

step() { echo "run_flow: $* ($(( $(date +%s) - started )) s)"; }
fail() { echo "run_flow: $*" >&2; exit 1; }

# tools and flow
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD-flow-scripts Makefile in $FLOW_HOME"
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

work="$root/build/flow"
platform=ihp-sg13g2
design=dr_ctrl
drc_deck="$FLOW_HOME/platforms/$platform/drc/sg13g2_minimal.lydrc"
[ -f "$drc_deck" ] || fail "no KLayout DRC deck at $drc_deck"
reports="$work/reports/$platform/$design/base"
results="$work/results/$platform/$design/base"
logs="$work/logs/$platform/$design/base"

# clean start, so that no stage is skipped on an old result
step "cleaning build/flow"
rm -rf "$work/logs/$platform/$design" "$work/objects/$platform/$design" \
  "$work/reports/$platform/$design" "$work/results/$platform/$design"
mkdir -p "$work/tmp"
export TMPDIR="$work/tmp"

# make from build/flow, so that files the tools drop in their working folder
# land here rather than in $FLOW_HOME
flow_make() {
  (cd "$work" && make --no-print-directory --file="$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@")
}

# stages one at a time, the make output in build/flow/flow.log
: > "$work/flow.log"
for stage in synth floorplan place cts route finish; do
  step "$stage"
  flow_make "$stage" >> "$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log" >&2; fail "stage $stage failed; see build/flow/flow.log"; }
done
[ -s "$results/6_final.gds" ] || fail "no final GDS in ${results#"$root"/}"
step "routed: ${results#"$root"/}/6_final.gds"

# kit DRC on one thread; the density rules are global to a chip after its
# fill (whole-chip and 800 um windows), so a block leaves them out
step "KLayout DRC"
klayout -b -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
  -rd densityRules=false -rd threads=1 -r "$drc_deck" > "$logs/6_drc.log" 2>&1 \
  || { tail -n 20 "$logs/6_drc.log" >&2; fail "DRC did not run"; }
[ -s "$reports/6_drc.lyrdb" ] || fail "DRC wrote no report"
grep "Number of DRC errors" "$logs/6_drc.log" || fail "DRC log has no error count"

# worst slack of each corner, on the final database and its SPEF
step "slack at each corner"
flow_make run RUN_SCRIPT="$root/flow/corner_slack.tcl" RUN_LOG_NAME_STEM=6_corner_slack \
  >> "$work/flow.log" 2>&1 \
  || { tail -n 20 "$work/flow.log" >&2; fail "corner timing failed"; }
[ -s "$reports/6_corner_slack.rpt" ] || fail "corner timing wrote no report"
cat "$reports/6_corner_slack.rpt"

step "done; reports in ${reports#"$root"/}"
