#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point to the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must hold ihp-sg13g2}"

root=$PWD
work=$root/build/flow
hooks=$work/hooks
platform=ihp-sg13g2
design=st_sequencer
results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base
reports=$work/reports/$platform/$design/base
libs=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$hooks"

# yosys and klayout keep their state under HOME, which may be empty in CI
export HOME=${HOME:-$work/home}

# hooks
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get tracks at the cells' pitches.
cat > "$hooks/tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

cat > "$hooks/fastroute.tcl" <<'EOF'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF

# ports are timed again against the built tree
cat > "$hooks/post_cts.tcl" <<'EOF'
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

# flow
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_HOOKS="$hooks" NUM_CORES=2 \
        finish) > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the OpenROAD flow failed, see build/flow/flow.log"
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [ -s "$file" ] || fail "missing ${file#"$root/"}"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "missing the detailed router's report"

# route
grep -q 'DRT-0198.*Complete detail routing' "$logs/5_2_route.log" || fail "the detailed router did not complete"
violations=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in the detailed router's log"

# timing at each corner alone, on the flow's RCX parasitics
for corner in slow fast; do
    case $corner in
        slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    openroad -no_init -no_splash -threads 2 -exit > "$work/timing_$corner.log" 2>&1 <<EOF || fail "timing at the $corner corner failed, see build/flow/timing_$corner.log"
read_liberty $lib
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc flow/constraint.sdc
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $work/timing_${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $work/timing_${corner}_hold.rpt
report_check_types -violators > $work/timing_${corner}_violators.rpt
puts "worst setup slack: [sta::worst_slack -max]"
puts "worst hold slack: [sta::worst_slack -min]"
report_design_area
EOF
    setup=$(sed -n 's/^worst setup slack: \([-0-9.e+]*\)$/\1/p' "$work/timing_$corner.log")
    hold=$(sed -n 's/^worst hold slack: \([-0-9.e+]*\)$/\1/p' "$work/timing_$corner.log")
    [ -n "$setup" ] && [ -n "$hold" ] || fail "no slack in build/flow/timing_$corner.log"
    awk -v s="$setup" -v h="$hold" 'BEGIN { exit !(s < 1e6 && h < 1e6) }' \
        || fail "no constrained path at the $corner corner"
    awk -v c="$corner" -v s="$setup" -v h="$hold" \
        'BEGIN { printf "slack_%s_ns = %.3f\n", c, (s < h ? s : h) }'
done
echo "route_violations = $violations"
