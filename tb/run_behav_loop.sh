#!/usr/bin/env bash
# Run the closed-loop bench on a behavioural line
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="$root/build/tb"
mkdir -p "$out"

# Build
echo "compiling behav_loop" >&2
iverilog -g2012 -o "$out/behav_loop.vvp" -s behav_loop "$root"/rtl/*.sv "$root/tb/loop_wrapper.sv" "$root/tb/behav_loop.sv"

# Run; vvp exits non-zero on $fatal
echo "running behav_loop" >&2
vvp -n "$out/behav_loop.vvp" | tee "$out/behav_loop.log"

# Require the summary line, so that a crash or a cut-off run never passes
summary="$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/behav_loop.log" | tail -n 1 || true)"
if [ -z "$summary" ]; then
    echo "behav_loop: no summary line" >&2
    exit 1
fi
failed="$(echo "$summary" | sed -E 's/.* ([0-9]+) failed/\1/')"
if [ "$failed" -ne 0 ]; then
    exit 1
fi
