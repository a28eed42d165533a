#!/usr/bin/env bash
# The sequencer through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2), from the
# project's gate netlist (build/logic/seq_syn.v) to a routed 6_final.odb in build/flow/, then
# timed at the slow and the fast corner with a 5% derate. Run from the project root (make flow).
# Prints, one "name = number" line each: drc_violations, antenna_violations,
# setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns.
# Exits non-zero when a step fails or a figure cannot be read.
#   scripts/flow.sh         the whole flow, afresh (build/flow/ is emptied first)
#   scripts/flow.sh --sta   only the figures, from the routed database already in build/flow/
set -euo pipefail

ROOT=$(pwd)
: "${PDK_ROOT:=/opt/pdk}" "${FLOW_HOME:=/opt/orfs/flow}"
export PDK_ROOT FLOW_HOME
export TMPDIR=/tmp NUM_CORES=${NUM_CORES:-4}
LIB=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
SLOW=$LIB/sg13g2_stdcell_slow_1p08V_125C.lib
FAST=$LIB/sg13g2_stdcell_fast_1p32V_m40C.lib
OUT=$ROOT/build/flow
SUB=ihp-sg13g2/seq/base

[ -f flow/config.mk ] || { echo "flow.sh: run from the project root" >&2; exit 1; }
make -s build/logic/seq_syn.v

t0=$(date +%s)
if [ "${1:-}" = --sta ]; then
  :
elif [ -n "${1:-}" ]; then
  echo "flow.sh: unknown argument $1" >&2; exit 1
elif ! { rm -rf "$OUT" && mkdir -p "$OUT"; } || ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$OUT" \
     CORNERS="slow fast" SLOW_LIB_FILES="$SLOW" FAST_LIB_FILES="$FAST" NUM_CORES="$NUM_CORES" \
     finish > "$OUT/flow.log" 2>&1; then
  tail -30 "$OUT/flow.log" >&2
  echo "flow.sh: the ORFS flow failed; see build/flow/flow.log" >&2
  exit 1
fi
t1=$(date +%s)

ODB=$OUT/results/$SUB/6_final.odb
[ -f "$ODB" ] || { echo "flow.sh: no $ODB" >&2; exit 1; }

# Detailed-routing violations, as the router counted them at its last iteration.
drc=$(python3 - "$OUT/logs/$SUB/5_2_route.json" <<'PY'
import json, sys
m = json.load(open(sys.argv[1]))
v = m.get("detailedroute__route__drc_errors")
if v is None:
    sys.exit("no detailedroute__route__drc_errors in " + sys.argv[1])
print(int(v))
PY
) || { echo "flow.sh: no detailed-routing violation count" >&2; exit 1; }

# Sign-off timing: one session per corner, parasitics extracted from the routed database.
figs=$OUT/figures.txt
: > "$figs"
for corner in slow fast; do
  # Slow Liberty with the worst RC (+11%), fast with the best (-11%).
  if [ $corner = slow ]; then lib=$SLOW; ant=1; rcf=1.11; else lib=$FAST; ant=0; rcf=0.89; fi
  if ! FLOW_ODB=$ODB FLOW_LIB=$lib FLOW_SDC=$ROOT/flow/seq.sdc FLOW_CORNER=$corner \
       FLOW_RCX=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules FLOW_ANTENNA=$ant FLOW_RC=$rcf \
       FLOW_REPORTS=$OUT openroad -exit -no_init -threads "$NUM_CORES" flow/sta.tcl \
       > "$OUT/sta_$corner.log" 2>&1; then
    tail -20 "$OUT/sta_$corner.log" >&2
    echo "flow.sh: timing at $corner failed; see build/flow/sta_$corner.log" >&2
    exit 1
  fi
  grep -E '^[a-z_]+ = -?[0-9.]+$' "$OUT/sta_$corner.log" >> "$figs" || true
done

echo "drc_violations = $drc"
rc=0
for name in antenna_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
  v=$(sed -n "s/^$name = \(-\{0,1\}[0-9.]*\)$/\1/p" "$figs" | tail -1)
  if [ -z "$v" ]; then echo "flow.sh: $name not read" >&2; rc=1; continue; fi
  echo "$name = $v"
done
[ "${1:-}" = --sta ] || echo "flow.sh: ORFS flow $((t1 - t0)) s on $NUM_CORES cores" >&2
echo "flow.sh: timing $(( $(date +%s) - t1 )) s" >&2
exit $rc
