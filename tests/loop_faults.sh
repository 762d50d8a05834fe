#!/usr/bin/env bash
# tests/loop_faults.sh [PATCH...]: the settling run's recorded fault runs (RV-03, RV-16). Each run
# applies one deliberate test bug of tests/faults/ to a copy of the project and runs the settling
# run alone at tt (`signoff sim signoff/belfry.toml loop_settle --corner tt`, about 15 min), by
# hand; the figures are recorded in the design review, not in `make test`:
#   settle_logic_in_reset.patch  the logic never leaves reset: the run must read locked = 0
#   settle_dtc_gain_off.patch    the DTC gain 10 % high: spread_ps must exceed its 10 ps budget
# The runs go side by side, one core each; their output is build/loop_fault_NAME.txt.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
patches=("$@")
[ ${#patches[@]} -gt 0 ] || patches=("$ROOT"/tests/faults/settle_logic_in_reset.patch "$ROOT"/tests/faults/settle_dtc_gain_off.patch)
mkdir -p "$ROOT/build"
pids=()
for patch in "${patches[@]}"; do
  name=$(basename "$patch" .patch)
  copy=$(mktemp -d)/belfry
  rsync -a --exclude build --exclude .git "$ROOT/" "$copy/"
  (cd "$copy" && patch -p1 --quiet < "$patch" \
     && signoff sim signoff/belfry.toml loop_settle --corner tt) > "$ROOT/build/loop_fault_$name.txt" 2>&1 &
  pids+=($!)
  echo "started $name in $copy"
done
status=0
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
for patch in "${patches[@]}"; do
  name=$(basename "$patch" .patch)
  echo "== $name"; grep -E "^loop_settle tt" "$ROOT/build/loop_fault_$name.txt" || tail -n 5 "$ROOT/build/loop_fault_$name.txt"
done
exit $status
