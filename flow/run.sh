#!/bin/sh
# The control logic through the kit's stock OpenROAD flow, with its figures.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
orfs=${ORFS_HOME:-/opt/orfs/flow}
work=$root/build/flow
base=ihp-sg13g2/dumshift_ctrl/base

# a fresh run, on two threads
rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$(date +%s)
# the flow's own make, apart from any make that runs this script: a parent's job
# flags and job server (MAKEFLAGS) would set the flow's parallelism and broke
# its run when the sign-off ran beside the blocks' configurations
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$orfs/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish > flow.log 2>&1; then
  tail -n 30 flow.log
  echo "flow failed: build/flow/flow.log" >&2
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s"

fail() { echo "flow: $*" >&2; exit 1; }
need() { [ -s "$1" ] || fail "missing report $1"; }

# FINAL TIMING
# The final report times the routed, extracted design with both Liberty
# corners loaded in one session; its metrics hold the worst slack over both,
# recovery and removal included.
log=logs/$base/6_report.log
metrics=logs/$base/6_report.json
need "$log"; need "$metrics"
for c in slow fast; do
  grep -q "read_liberty -corner $c " "$log" || fail "corner $c not loaded in $log"
done
# An unconstrained design reports 1e30 or so: a slack is one within 1 us.
slack() {
  python3 -c '
import json, math, sys
value = float(json.load(open(sys.argv[1]))[sys.argv[2]])
assert math.isfinite(value) and abs(value) < 1e3
print("%.4f" % value)' "$metrics" "$1" 2>/dev/null || fail "no slack $1 in $metrics"
}
setup=$(slack finish__timing__setup__ws)
hold=$(slack finish__timing__hold__ws)

# ROUTING
# the detailed router's count after its last iteration
rlog=logs/$base/5_2_route.log
need "$rlog"
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.*$/\1/p' "$rlog" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $rlog"

# DERATE
# as the final report read it: early and late, on cell and net delays
sdc=results/$base/6_1_fill.sdc
need "$sdc"
derate=$(awk '
  /^set_timing_derate/ {
    early = / -early /; late = / -late /
    for (i = 2; i <= NF; i++) if ($i ~ /^[0-9.]+$/) f = $i
    if ($0 !~ /-cell_delay|-net_delay/) { cell = 1; net = 1 }
    else { cell = / -cell_delay /; net = / -net_delay / }
    if (/-cell_check/) next
    pct = early ? (1 - f) * 100 : (f - 1) * 100
    if (early && cell) ec = pct; if (early && net) en = pct
    if (late && cell) lc = pct;  if (late && net) ln = pct
  }
  END {
    if (ec == "" || en == "" || lc == "" || ln == "") exit 1
    m = ec; if (en < m) m = en; if (lc < m) m = lc; if (ln < m) m = ln
    printf "%g\n", m
  }' "$sdc") || fail "no early and late derate on cell and net delays in $sdc"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "derate_pct = $derate"
