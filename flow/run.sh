#!/bin/bash
# Stock ORFS run of kaytap_logic on sky130hd, then timing and power of the routed design: run.sh WORK
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -eq 1 ] || { echo "usage: flow/run.sh WORK" >&2; exit 2; }
mkdir -p "$1"
work=$(cd "$1" && pwd)
: "${FLOW_HOME:?must name OpenROAD-flow-scripts}" "${PDK_ROOT:?must name the PDK}"

# abc inside yosys hangs where TERM is unset or TMPDIR is long
export TMPDIR=/tmp TERM=${TERM:-dumb}

orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
setting() { "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"; }
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)

# Synthesis to the final report, from scratch; lvs and the GDS are not needed
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
"${orfs[@]}" "$logs/6_report.log" > "$work/flow.log" 2>&1 || { tail -n 20 "$work/flow.log" >&2; exit 1; }

# Each corner in its own session, as sign-off times them
for corner in slow fast typical; do
  KAYTAP_CORNER=$corner KAYTAP_LIB=$(setting "${corner^^}_LIB_FILES") KAYTAP_RESULTS=$results \
    KAYTAP_SDC=$root/flow/constraint.sdc \
    openroad -exit -no_init -threads 1 "$root/flow/report.tcl" > "$work/kaytap_$corner.rpt" 2>&1 ||
    { tail -n 20 "$work/kaytap_$corner.rpt" >&2; exit 1; }
done
