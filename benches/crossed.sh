#!/bin/sh
# Each block's shortest bench at the crossed corners, and the whole core in open loop and the
# whole macro in closed loop at the hottest slow point with both capacitor extremes. Results go to
# build/crossed/; a failed run is printed and counted, and the script exits non-zero if any failed.
cd "$(dirname "$0")/.." || exit 1
config=benches/offline.toml
crossings=ss_hot,ff_hot_low,ff_cold,tt_slow_passives,tt_fast_passives
mkdir -p build/crossed
failed=0

for bench in drv_edges network ls_flip startup bias_step det_harmonic cmp_decide; do
  signoff sim -j 2 "$config" "$bench" --corner "$crossings" --out "build/crossed/$bench" \
    > "build/crossed/$bench.log" 2>&1 || failed=$((failed + 1))
  grep -E "^$bench " "build/crossed/$bench.log" || { echo "$bench: no figures, see build/crossed/$bench.log"; failed=$((failed + 1)); }
done

signoff sim -j 2 "$config" openloop --corner ss_hot,ss_hot_capbcs --out build/crossed/openloop \
  > build/crossed/openloop.log 2>&1 || failed=$((failed + 1))
grep -E "^openloop " build/crossed/openloop.log || { echo "openloop: no figures"; failed=$((failed + 1)); }

# the whole macro in closed loop at the hottest slow point at the empty store, both capacitor extremes
signoff sim -j 2 "$config" loop --corner ss_hot,ss_hot_capbcs --out build/crossed/loop \
  > build/crossed/loop.log 2>&1 || failed=$((failed + 1))
grep -E "^loop |^row slow_hot_power" build/crossed/loop.log || { echo "loop: no figures"; failed=$((failed + 1)); }

echo "crossed: $failed failed"
[ "$failed" -eq 0 ]
