#!/usr/bin/env bash
# Apurel logic flow

set -euo pipefail

cd "$(dirname "$0")/.."
root=$(pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
NUM_CORES=${NUM_CORES:-2}
export FLOW_HOME PDK_ROOT

work=$root/build/flow
results=$work/results/sky130hd/apurel_logic/base
logs=$work/logs/sky130hd/apurel_logic/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
mkdir -p "$work"

# Run the stock flow stage by stage
# make runs from the build tree because the final extraction writes a
# scratch file into the working folder.
start=$SECONDS
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
            NUM_CORES="$NUM_CORES" "$stage" > "$work/make_$stage.log" 2>&1); then
        tail -n 30 "$work/make_$stage.log"
        echo "flow: $stage failed, see build/flow/make_$stage.log" >&2
        exit 1
    fi
    echo "flow: $stage done at $((SECONDS - start)) s"
done

# Read the router's last violation count
violations=$(grep -Eo 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -n 1 | grep -Eo '[0-9]+$' || true)

# Time the routed design at one corner
time_corner() {
    local corner=$1 lib=$2
    echo "flow: timing the routed design at $corner" >&2
    cat > "$work/timing_$corner.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $lib
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
TCL
    if ! openroad -no_init -no_splash -exit "$work/timing_$corner.tcl" > "$work/timing_$corner.log" 2>&1; then
        echo "flow: timing at $corner failed" >&2
        return 1
    fi
    cat "$work/timing_$corner.log" >&2
    awk '/^worst slack max/ { setup = $4 } /^worst slack min/ { hold = $4 }
         END { print setup, hold }' "$work/timing_$corner.log"
}

read -r setup_slow hold_slow < <(time_corner slow "$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib") || true
read -r setup_fast hold_fast < <(time_corner fast "$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib") || true

# Refuse any figure that is missing or not a finite number
status=0
for figure in violations setup_slow hold_slow setup_fast hold_fast; do
    value=${!figure:-}
    if ! [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || awk -v x="$value" 'BEGIN { exit !(x > 1e6 || x < -1e6) }'; then
        echo "flow: $figure could not be read (got '$value')" >&2
        status=1
    fi
done
if (( status )); then
    exit 1
fi

echo "flow: finished in $((SECONDS - start)) s"
echo "route_violations = $violations"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
