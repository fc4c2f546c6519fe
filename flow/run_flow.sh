#!/usr/bin/env bash
# Sequencer place and route

set -u
cd "$(dirname "$0")/.."
root=$PWD
started=$(date +%s)

run=${SIGNOFF_DIR:-build/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
threads=${FLOW_THREADS:-2}

# Check the tools and the kit
for tool in make yosys openroad python3; do
    if ! command -v "$tool" >/dev/null; then
        echo "missing tool: $tool" >&2
        exit 1
    fi
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "FLOW_HOME does not point at the OpenROAD flow" >&2
    exit 1
fi
for corner in ss_100C_1v60 ff_n40C_1v95; do
    library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib
    if [ ! -f "$library" ]; then
        echo "missing Liberty: $library" >&2
        exit 1
    fi
done

# Start from an empty run folder
mkdir -p "$run"
run=$(cd "$run" && pwd)
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run"/make_*.log
logs=$run/logs/sky130hd/frolt_sequencer/base
reports=$run/reports/sky130hd/frolt_sequencer/base

# Yosys keeps its history under HOME, so an unset HOME points at the run folder
if [ -z "${HOME:-}" ]; then
    export HOME=$run
fi

# Run one target of the flow, from the run folder so that nothing lands in FLOW_HOME
flow_step() {
    local label=$1 target=$2
    local log=$run/make_$label.log
    echo "running $label"
    if ! (cd "$run" && make --no-print-directory --file="$FLOW_HOME/Makefile" \
            DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
            NUM_CORES="$threads" "$target") >"$log" 2>&1; then
        tail -n 30 "$log"
        echo "the flow failed at $label, see $log" >&2
        exit 1
    fi
}

flow_step synth synth
flow_step floorplan floorplan
flow_step place place
flow_step cts cts
flow_step route route
flow_step final_report "$logs/6_report.log"

# Figures from the flow's reports
echo "reading the reports"
python3 flow/flow_figures.py --reports "$reports" --logs "$logs"
status=$?

echo "flow took $(( $(date +%s) - started )) s"
exit $status
