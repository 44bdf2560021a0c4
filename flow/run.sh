#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

export READOUT_ROOT=$PWD
export NUM_CORES=${NUM_CORES:-2}
work=$PWD/build/flow
results=$work/results/sky130hd/lif_aer/base
reports=$work/reports/sky130hd/lif_aer/base
logs=$work/logs/sky130hd/lif_aer/base
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

fail() { echo "flow: $*" >&2; exit 1; }

# FLOW
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES="$NUM_CORES" finish \
    > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; fail "the OpenROAD flow failed, see build/flow/flow.log"; }
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "missing $results/$file"
done

# ROUTING
grep -q "Complete detail routing" "$logs/5_2_route.log" || fail "detailed routing did not complete"
[ -f "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"
echo "drc_violations = $(grep -c "violation type" "$reports/5_route_drc.rpt" || true)"
openroad -no_init -no_splash -exit flow/layout.tcl > "$work/layout.log" 2>&1 || fail "layout report failed, see build/flow/layout.log"
grep -E "^(antenna_violations|cell_count|core_area_um2|die_area_um2) = " "$work/layout.log" | tee "$work/layout.figures"
[ "$(wc -l < "$work/layout.figures")" -eq 4 ] || fail "layout report incomplete"

# TIMING
# Setup at the two slow views, hold at the two fast views, each with the 5% derate; a side's
# figure is the worse of its two views.
for view in ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95; do
    VIEW=$view RESULTS=$results sta -no_init -no_splash -exit flow/timing.tcl > "$work/sta_$view.log" 2>&1 \
        || fail "timing at $view failed, see build/flow/sta_$view.log"
done
worst() {
    local figure=$1; shift
    local values=()
    for view in "$@"; do
        value=$(sed -n "s/^$figure = \(-\?[0-9.]*\)$/\1/p" "$work/sta_$view.log")
        [ -n "$value" ] || fail "no $figure in build/flow/sta_$view.log"
        values+=("$value")
    done
    printf '%s\n' "${values[@]}" | sort -g | head -n 1
}
echo "setup_slack_slow_ns = $(worst setup_slack_ns ss_n40C_1v60 ss_100C_1v60)"
echo "hold_slack_slow_ns = $(worst hold_slack_ns ss_n40C_1v60 ss_100C_1v60)"
echo "setup_slack_fast_ns = $(worst setup_slack_ns ff_n40C_1v95 ff_100C_1v95)"
echo "hold_slack_fast_ns = $(worst hold_slack_ns ff_n40C_1v95 ff_100C_1v95)"
for view in ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95; do
    grep -E "^(setup|hold)_slack_ns = " "$work/sta_$view.log" | sed "s/_ns = /_${view}_ns = /"
done
# check_setup warns of unclocked registers, unconstrained endpoints, loops and the like.
warnings=0
for view in ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95; do
    warnings=$((warnings + $(grep -c "^Warning: There" "$work/sta_$view.log" || true)))
done
echo "timing_setup_warnings = $warnings"

# POWER
# The routed netlist is simulated with eight spike trains at 36.1 kHz (20 nA at tt) and with no
# spikes at all, at 1 and 10 MHz, and OpenSTA reads each run's activity from its VCD at tt.
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/power_tb.vvp" -s lif_aer_power_tb \
    benches/logic/lif_aer_power_tb.sv "$results/6_final.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
    > "$work/power_build.log" 2>&1 || fail "power testbench did not compile, see build/flow/power_build.log"
for mhz in 1 10; do
    for run in spikes quiet; do
        flag=""
        [ "$run" = quiet ] && flag="+quiet"
        vvp -n "$work/power_tb.vvp" +clock_mhz=$mhz +vcd="$work/power_${mhz}mhz_$run.vcd" $flag \
            > "$work/power_${mhz}mhz_$run.sim.log" 2>&1 || fail "power run at $mhz MHz failed"
        period=27700.0
        [ "$run" = quiet ] && period=1.0e9
        SPIKE_PERIOD=$period MHZ=$mhz VCD="$work/power_${mhz}mhz_$run.vcd" RESULTS=$results sta -no_init -no_splash -exit flow/power.tcl \
            > "$work/power_${mhz}mhz_$run.log" 2>&1 || fail "power report at $mhz MHz failed"
    done
    spikes=$(sed -n 's/^spikes = //p' "$work/power_${mhz}mhz_spikes.sim.log")
    events=$(sed -n 's/^events = //p' "$work/power_${mhz}mhz_spikes.sim.log")
    [ -n "$spikes" ] && [ "$spikes" = "$events" ] || fail "the routed netlist gave $events events for $spikes spikes at $mhz MHz"
    total=$(sed -n 's/^total_uw = //p' "$work/power_${mhz}mhz_spikes.log")
    tree=$(sed -n 's/^clock_tree_uw = //p' "$work/power_${mhz}mhz_spikes.log")
    quiet=$(sed -n 's/^total_uw = //p' "$work/power_${mhz}mhz_quiet.log")
    [ -n "$total" ] && [ -n "$tree" ] && [ -n "$quiet" ] || fail "no power figure at $mhz MHz"
    echo "power_${mhz}mhz_uw = $total"
    echo "clock_tree_${mhz}mhz_uw = $tree"
    echo "clock_only_${mhz}mhz_uw = $quiet"
    echo "clock_share_${mhz}mhz_pct = $(awk -v q="$quiet" -v t="$total" 'BEGIN { printf "%.1f", 100 * q / t }')"
    echo "gate_level_events_${mhz}mhz = $events"
done
