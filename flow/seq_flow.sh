#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow on sky130hd, with its routing, timing and power read back.
# Checked on the routed block: the router's DRC, antenna check and unrouted nets on the final database, Magic's full
# DRC of the GDS, and Magic and netgen LVS against the routed netlist. Not run: the flow's make lvs (fails as installed).
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd -P)
work=${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}}
work=${work:-$root/build/flow}
work=$(realpath -m "$work")
case $work in
    "$root"/build/* | /tmp/?*) mkdir -p "$work" ;;
    *) echo "seq_flow: work folder $work is not under build/ or /tmp/"; exit 1 ;;
esac

lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
slow=sky130_fd_sc_hd__ss_n40C_1v60
fast=sky130_fd_sc_hd__ff_n40C_1v95
typical=sky130_fd_sc_hd__tt_025C_1v80
results=$work/results/sky130hd/odic_sequencer/base
logs=$work/logs/sky130hd/odic_sequencer/base

# Yosys's abc hangs when TMPDIR is long
export TMPDIR=/tmp
cores=${NUM_CORES:-$(nproc)}

fail() {
    echo "seq_flow: $1"
    exit 1
}

# One session of report.tcl, whose figures are kept apart
report() {
    local name=$1
    shift
    env "$@" SEQ_RESULTS="$results" SEQ_WORK="$work" SEQ_SDC="$root/flow/constraint.sdc" \
        openroad -exit -no_init -threads "$cores" "$root/flow/report.tcl" > "$work/$name.log" 2>&1 \
        || { tail -20 "$work/$name.log"; fail "report $name failed"; }
}

# A figure of one log; a missing or unparsed one stops the script
figure() {
    local value
    value=$(awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1" | tail -1)
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no figure $2 in $1"
    echo "$value"
}

least() {
    awk 'BEGIN { m = ARGV[1]; for (i = 2; i < ARGC; i++) if (ARGV[i] + 0 < m + 0) m = ARGV[i]; print m }' "$@"
}

# Flow
start=$(date +%s)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/lvs"
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" finish) > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log"; fail "flow failed, see $work/flow.log"; }
for file in 6_final.odb 6_final.gds 6_final.v 6_final.spef; do
    [ -s "$results/$file" ] || fail "flow left no $file"
done
echo "seq_flow: flow took $(( $(date +%s) - start )) s on $cores cores"

# The router's own last count, beside the checks of the final database
router=$(sed -n 's/.*Number of violations = \([0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$router" ] || fail "no violation count in 5_2_route.log"

# Routing checks, Magic's DRC and LVS
mkdir -p "$work/lvs"
report route SEQ_MODE=route
(cd "$work/lvs" && SEQ_GDS="$results/6_final.gds" magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$root/flow/magic.tcl") > "$work/magic.log" 2>&1 \
    || { tail -20 "$work/magic.log"; fail "Magic failed"; }
(cd "$work/lvs" && netgen -batch source "$root/flow/lvs.tcl") > "$work/lvs.log" 2>&1 \
    || { tail -20 "$work/lvs.log"; fail "netgen failed"; }
lvs=$(python3 -c 'import json, sys
circuits = json.load(open(sys.argv[1]))
print(sum(len(circuit.get("badnets", [])) + len(circuit.get("badelements", [])) for circuit in circuits))' \
    "$work/lvs/lvs.json") || fail "no netgen result in lvs/lvs.json"
if ! grep -A1 '^Final result' "$work/lvs.log" | grep -q '^Circuits match uniquely'; then
    grep -A3 'Final result' "$work/lvs.log" || true
    lvs=$(( lvs > 0 ? lvs : 1 ))
fi

# Timing, one corner a session
report slow SEQ_MODE=timing SEQ_LIB="$lib/$slow.lib"
report fast SEQ_MODE=timing SEQ_LIB="$lib/$fast.lib"

# Activity from the routed netlist in Icarus with the kit's cell models
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/activity.vvp" \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$results/6_final.v" "$root/flow/activity_tb.sv" \
    > "$work/activity.log" 2>&1 || { cat "$work/activity.log"; fail "gate-level build failed"; }
vvp -n "$work/activity.vvp" +vcd="$work/activity.vcd" >> "$work/activity.log" 2>&1 \
    || { tail -5 "$work/activity.log"; fail "gate-level simulation failed"; }
grep -q '^activity: 5 conversions$' "$work/activity.log" || fail "gate-level simulation did not finish its conversions"
report power SEQ_MODE=power SEQ_LIB="$lib/$typical.lib" SEQ_VCD="$work/activity.vcd" SEQ_SCOPE=activity_tb/dut
grep -q '^unannotated *0$' "$work/power.log" || fail "the VCD leaves pins without activity"

# Figures
read -r cells area taps die < <(python3 -c 'import json, sys
metrics = json.load(open(sys.argv[1]))
keys = ("count__stdcell", "area__stdcell", "count__class:tap_cell")
print(*(metrics[f"finish__design__instance__{key}"] for key in keys), metrics["finish__design__die__area"])' \
    "$logs/6_report.json") || fail "no cell count in 6_report.json"
drc=$(figure "$work/route.log" drc_markers)
antenna=$(figure "$work/route.log" antenna_nets)
unrouted=$(figure "$work/route.log" unrouted_nets)
magic=$(figure "$work/magic.log" magic_drc)
setup_slow=$(figure "$work/slow.log" setup_ns)
hold_slow=$(figure "$work/slow.log" hold_ns)
setup_fast=$(figure "$work/fast.log" setup_ns)
hold_fast=$(figure "$work/fast.log" hold_ns)
derate=$(least "$(figure "$work/slow.log" derate_late_pct)" "$(figure "$work/slow.log" derate_early_pct)" \
    "$(figure "$work/fast.log" derate_late_pct)" "$(figure "$work/fast.log" derate_early_pct)")

echo "seq_flow: $cells cells ($taps of them taps) in $area um2, die $die um2, fill cells aside"
echo "seq_flow: slow corner $slow, fast corner $fast, parasitics from the flow's OpenRCX extraction (6_final.spef, the platform's one set of RC rules at both corners)"
echo "seq_flow: power at $typical, activity from a VCD of the routed netlist in Icarus (5 conversions at 8 MHz, alternating decisions)"
echo "router_violations = $router"
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "unrouted_nets = $unrouted"
echo "magic_drc_violations = $magic"
echo "lvs_mismatches = $lvs"
echo "route_violations = $(( drc + antenna + unrouted + magic + lvs ))"
echo "setup_slow_ns = $setup_slow"
echo "hold_slow_ns = $hold_slow"
echo "setup_fast_ns = $setup_fast"
echo "hold_fast_ns = $hold_fast"
echo "slack_slow_ns = $(least "$setup_slow" "$hold_slow")"
echo "slack_fast_ns = $(least "$setup_fast" "$hold_fast")"
echo "derate_pct = $derate"
echo "power_uw = $(figure "$work/power.log" power_uw)"
echo "seq_flow: $(( $(date +%s) - start )) s in all"
