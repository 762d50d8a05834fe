#!/usr/bin/env bash
# make crossings: each block's shortest bench once at each crossing corner, outside CI. The benches
# run side by side, each through its corners in turn (a bench's runs share one build folder).
# Nominal runs only (no mismatch samples). Output: build/crossings/BENCH.txt, and every row line and figure line in build/crossings.txt.
set -u
cd "$(dirname "$0")/.."
CONFIG=crossings/belfry_crossings.toml
CORNERS="ss_cold ff_hot_low ff_wcs ss_bcs"
BENCHES=${BENCHES:-"dco dtc quad mmd bandcnt bbpd bias"}
mkdir -p build/crossings

chain() {
  local bench=$1 corner
  for corner in $CORNERS; do
    echo "=== $bench $corner"
    signoff sim "$CONFIG" "$bench" --corner "$corner" --samples 0 2>&1 || echo "=== $bench $corner: signoff sim exited $?"
  done > "build/crossings/$bench.txt"
}

for bench in $BENCHES; do chain "$bench" & done
wait
for bench in $BENCHES; do
  grep -E "^(=== |$bench [a-z_]+: |row )" "build/crossings/$bench.txt"
done | tee build/crossings.txt
