#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

out=$(realpath -m "${SIGNOFF_DIR:-build/sequencer}")
model=${SEQUENCER_MODEL_DIR:-model}
sources=(rtl/sequencer.sv tb/tone.sv "$model/susfmtia_model.sv" tb/sequencer_tb.sv)
mkdir -p "$out"

# a log's count of failures, which each simulator must print exactly once
count() {
    local log=$1 lines
    lines=$(grep -c '^failures = [0-9][0-9]*$' "$log" || true)
    if [ "$lines" != 1 ]; then
        echo "error: $log holds $lines lines of failures" >&2
        exit 1
    fi
    grep '^FAIL' "$log" >&2 || true
    sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log"
}

iverilog -g2012 -I "$model" -s sequencer_tb -o "$out/sequencer_tb.vvp" "${sources[@]}" > "$out/icarus_build.log" 2>&1
vvp -n "$out/sequencer_tb.vvp" > "$out/icarus.log" 2>&1
icarus=$(count "$out/icarus.log")

verilator --binary --timing -Wno-fatal --build-jobs 2 -I"$model" --top-module sequencer_tb -Mdir "$out/verilator" \
    "${sources[@]}" > "$out/verilator_build.log" 2>&1
"$out/verilator/Vsequencer_tb" > "$out/verilator.log" 2>&1
verilator=$(count "$out/verilator.log")

iverilog -g2012 -s sequencer_reset_tb -o "$out/sequencer_reset_tb.vvp" rtl/sequencer.sv tb/sequencer_reset_tb.sv \
    > "$out/reset_build.log" 2>&1
vvp -n "$out/sequencer_reset_tb.vvp" > "$out/reset.log" 2>&1
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
if [ -z "$unknown" ]; then
    echo "error: the reset test printed no count" >&2
    exit 1
fi

echo "failures = $((icarus + verilator))"
echo "unknown_outputs = $unknown"
