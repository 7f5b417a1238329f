#!/usr/bin/env bash
# Run the Icarus reset test of the loop logic
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="$root/build/tb"
mkdir -p "$out"

# Build
echo "compiling reset_test" >&2
iverilog -g2012 -o "$out/reset_test.vvp" -s reset_test "$root"/rtl/*.sv "$root/tb/reset_test.sv"

# Run, passing any plusargs on; vvp exits non-zero on $fatal
log="$out/reset_test.log"
if [ "$#" -gt 0 ]; then
    log="$out/reset_test_planted.log"
fi
echo "running reset_test $*" >&2
vvp -n "$out/reset_test.vvp" "$@" | tee "$log"

# Require the summary line, so that a crash or a cut-off run never passes
summary="$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1 || true)"
if [ -z "$summary" ]; then
    echo "reset_test: no summary line" >&2
    exit 1
fi
failed="$(echo "$summary" | sed -E 's/.* ([0-9]+) failed/\1/')"
if [ "$failed" -ne 0 ]; then
    exit 1
fi
