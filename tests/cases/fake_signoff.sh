#!/usr/bin/env bash
# Stand-in for signoff in the lock target's test
set -eu
out=""
while [ $# -gt 0 ]; do
  if [ "$1" = "--out" ]; then
    out="$2"
    shift
  fi
  shift
done
[ -n "$out" ] || { echo "fake signoff: no --out"; exit 2; }

# Write a bench log in two bursts, ending without a newline
log="$out/spec/loop/tt_fclk_2500000000.0/command.log"
mkdir -p "$(dirname "$log")"
echo "probe_coarse.sp: 132 CPU s, 142 s" >> "$log"
sleep 1.5
printf 'closed loop: 1618 CPU s\nlocked 1' >> "$log"
echo "row lock, met at tt"
exit "${FAKE_STATUS:-0}"
