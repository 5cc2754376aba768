#!/bin/sh
# The whole macro at typical, with each phase shown as the loop bench starts it.
set -u
out=build/macro
rm -rf "$out"
mkdir -p build
signoff sim "$1" loop --corner tt --at vdd=2.0 --samples 0 --out "$out" > build/macro.log 2>&1 &
job=$!

# follow the bench's own log
shown=0
while kill -0 "$job" 2>/dev/null; do
  log=$(ls "$out"/spec/loop/*/command.log 2>/dev/null | head -1)
  if [ -n "$log" ]; then
    lines=$(grep -c '^phase ' "$log")
    if [ "$lines" -gt "$shown" ]; then
      grep '^phase ' "$log" | tail -n +$((shown + 1))
      shown=$lines
    fi
  fi
  sleep 5
done
# signoff sim exits non-zero whenever a row misses, and the stretch rows do, so the job is judged
# on the typical closed-loop row alone, which a failed simulation never prints as met.
wait "$job" || true
cat build/macro.log

picture=$(ls "$out"/spec/loop/*/wakeup.png 2>/dev/null | head -1)
if [ -n "$picture" ]; then
  cp "$picture" build/macro_wakeup.png
  echo "wake-up plot: build/macro_wakeup.png"
fi
grep -q '^row function_typical, met' build/macro.log
