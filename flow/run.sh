#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build}/flow")
results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
: "${FLOW_HOME:?the stock flow is not set up (FLOW_HOME)}"

# a fresh tree, so that make reruns every step
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 > "$work/make.log" 2>&1 || {
    tail -20 "$work/make.log" >&2
    echo "error: the stock flow failed, see $work/make.log" >&2
    exit 1
}

RESULTS_DIR=$results openroad -no_init -threads 2 -exit flow/slack.tcl > "$work/slack.txt" 2>&1
python3 flow/figures.py "$logs/5_2_route.json" "$work/slack.txt"
