#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
config=$PWD/flow/config.mk
work=build/flow
results=$work/results/ihp-sg13g2/column_control/base
export TMPDIR=/tmp

fail() { echo "flow: $*" >&2; exit 1; }

# stock flow
# make runs inside the work folder, where the flow's stray files land too
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && make -f "$flow_home/Makefile" DESIGN_CONFIG="$config" WORK_HOME=. \
      NUM_CORES=2 > flow.log 2>&1); then
  tail -40 "$work/flow.log" >&2
  fail "the stock flow stopped, see $work/flow.log"
fi

# layout checks
# the deck's global density rules hold for a whole die and its fill, not for a block
klayout -b -r "$platform/drc/sg13g2_minimal.lydrc" -rd in_gds="$results/6_final.gds" \
  -rd report_file="$work/drc.lyrdb" -rd densityRules=false > "$work/drc.log" 2>&1 \
  || fail "the layout check stopped, see $work/drc.log"
grep -q '</report-database>' "$work/drc.lyrdb" || fail "no layout check report"
layout_errors=$(grep -c '<item>' "$work/drc.lyrdb" || true)
route_errors=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"] + metrics["detailedroute__antenna__violating__nets"])
' "$work/logs/ihp-sg13g2/column_control/base/5_2_route.json") || fail "no routing metrics"

# corner parasitics
# The platform's rules hold the nominal stack only. The kit's min and max rule sets
# (libs.tech/librelane/openrcx, fitted with Magic) move metal resistance by 0.773 to 1.227
# and wire capacitance by 0.807 to 1.216 of their own nominal set on Metal1 to Metal5.
# Their own capacitance is about twice the platform's, so only that spread is taken: the
# nominal extraction is scaled by its extremes, high resistance and capacitance together
# at slow and the low pair at fast.
declare -A rc_scale=([slow]="1.227 1.216" [fast]="0.773 0.807")
for corner in slow fast; do
  read -r res cap <<< "${rc_scale[$corner]}"
  cat > "$work/rcx_$corner.tcl" <<EOF
read_db $PWD/$results/6_final.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor $res -cc_factor $cap -gndc_factor $cap
write_spef $corner.spef
EOF
  (cd "$work" && openroad -exit -no_init -threads 2 "rcx_$corner.tcl" > "rcx_$corner.log" 2>&1) \
    || fail "the $corner extraction stopped, see $work/rcx_$corner.log"
  [[ -s $work/$corner.spef ]] || fail "no $corner SPEF"
done

# sign-off timing
cat > "$work/timing.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $work/slow.spef
read_spef -corner fast $work/fast.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
if {![check_setup -verbose]} { error "the constraints leave paths untimed" }
report_checks -path_delay min_max -group_path_count 5 -fields {slew capacitance fanout} > $work/timing.rpt
puts "setup [sta::worst_slack -max]"
puts "hold [sta::worst_slack -min]"
EOF
openroad -exit -no_init -threads 2 "$work/timing.tcl" > "$work/timing.log" 2>&1 \
  || fail "timing stopped, see $work/timing.log"
# a name that the SPEF reader misses leaves its net without wires
if grep -q 'spef line .* not found' "$work/timing.log"; then
  fail "the SPEF names nets that the database lacks, see $work/timing.log"
fi
setup=$(awk '$1 == "setup" { print $2 }' "$work/timing.log")
hold=$(awk '$1 == "hold" { print $2 }' "$work/timing.log")

# figures
number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
for value in "$layout_errors" "$route_errors" "$setup" "$hold"; do
  [[ $value =~ $number ]] || fail "a figure could not be read ('$value')"
done
# an unconstrained design reports an infinite slack
awk -v s="$setup" -v h="$hold" 'BEGIN { exit !(s < 1e6 && h < 1e6) }' \
  || fail "no timed paths"
echo "violations = $((route_errors + layout_errors))"
printf 'setup_slack_ns = %.3f\n' "$setup"
printf 'hold_slack_ns = %.3f\n' "$hold"
