#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
results=$out/results/ihp-sg13g2/benga_ctrl/base

flow_make() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$out" FLOW_VARIANT=base NUM_CORES=2 "$@"
}

setting() {
  flow_make -s "print-$1" | sed "s/^$1: //"
}

# Yosys's abc can hang under a long TMPDIR or a dumb terminal.
export TMPDIR=/tmp TERM=xterm

# FLOW
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/sta"
cd "$out"
flow_make finish

# CORNER TIMING
# One library corner for each OpenROAD session, read with the routed
# parasitics and the design's own SDC, which holds the derate.
mkdir -p "$out/sta"
sdc=$(setting SDC_FILE)
corners=$(setting CORNERS)
[ -n "$corners" ] || { echo "the flow configuration names no CORNERS" >&2; exit 1; }
for corner in $corners; do
  liberty=$(setting "$(echo "$corner" | tr a-z A-Z)_LIB_FILES")
  [ -n "$liberty" ] || { echo "no Liberty for corner $corner" >&2; exit 1; }
  LIBERTY=$liberty ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$sdc \
    CORNER=$corner REPORT=$out/sta/$corner.rpt \
    openroad -no_init -no_splash -exit "$flow_dir/sta_corner.tcl" > "$out/sta/$corner.log" 2>&1 \
    || { cat "$out/sta/$corner.log" >&2; exit 1; }
done
