#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/pnr
results=$work/results/sky130hd/readout/base
reports=$work/reports/sky130hd/readout/base
logs=$work/logs/sky130hd/readout/base
kit_lib=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/lib
kit_rcx=$PDK_ROOT/sky130A/libs.tech/openlane
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"

fail() { echo "pnr: $*" >&2; exit 1; }

# The tools get a HOME of their own inside the build, because yosys keeps a history file there.
rm -rf "$work"
mkdir -p "$work/home" "$work/timing"
tools=(env -u TERM -u XDG_STATE_HOME -u XDG_CONFIG_HOME -u XDG_CACHE_HOME -u XDG_DATA_HOME
       HOME="$work/home" TMPDIR=/tmp)

# FLOW
start=$(date +%s)
(cd "$work" && "${tools[@]}" make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 > flow.log 2>&1) || fail "the flow failed, see build/pnr/flow.log"
echo "flow wall time: $(( $(date +%s) - start )) s"
[ -s "$results/6_final.gds" ] || fail "no final GDS"

# TIMING
# Slow takes the kit's maximum interconnect and fast its minimum.
declare -A lib=([slow]=sky130_fd_sc_hd__ss_100C_1v60.lib [fast]=sky130_fd_sc_hd__ff_n40C_1v95.lib)
declare -A rules=([slow]=max [fast]=min)
for corner in slow fast; do
  (cd "$work/timing" && "${tools[@]}" CORNER_LIB="$kit_lib/${lib[$corner]}" ROUTED_ODB="$results/6_final.odb" \
      CORNER_SDC="$root/flow/readout.sdc" CORNER_RULES="$kit_rcx/rules.openrcx.sky130A.${rules[$corner]}.calibre" \
      CORNER_SPEF="$corner.spef" openroad -no_init -exit -threads 1 "$root/flow/corner.tcl" \
      > "$corner.log" 2>&1) || fail "timing at $corner failed, see build/pnr/timing/$corner.log"
done

# FIGURES
number='^-?[0-9]+(\.[0-9]+)?$'
figure() {  # corner, name
  local value
  value=$(awk -v name="$2" '$1 == "corner" && $2 == name { print $3 }' "$work/timing/$1.log")
  [[ $value =~ $number ]] || fail "no $2 figure at $1"
  echo "$value"
}
lower() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }

slow_setup=$(figure slow setup)
fast_setup=$(figure fast setup)
slow_hold=$(figure slow hold)
fast_hold=$(figure fast hold)
unrouted=$(figure slow unrouted)
fast_unrouted=$(figure fast unrouted)
die_area=$(figure slow die_um2)
[ "$unrouted" = "$fast_unrouted" ] || fail "the corners count different unrouted nets"
setup=$(lower "$slow_setup" "$fast_setup")
hold=$(lower "$slow_hold" "$fast_hold")

# The router's own count must agree with the violations listed in its report.
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed routing DRC report"
drc=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
counted=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json") || fail "no DRC count in the routing metrics"
[ "$drc" = "$counted" ] || fail "the DRC report lists $drc violations and the router counted $counted"

echo "slack in ns: setup $slow_setup slow, $fast_setup fast; hold $slow_hold slow, $fast_hold fast"
echo "setup_ns = $setup"
echo "hold_ns = $hold"
echo "violations = $(( drc + unrouted ))"
echo "area_um2 = $die_area"
