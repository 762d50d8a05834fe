#!/usr/bin/env bash
# tests/loop_faults.sh [PATCH...]: the loop bench's recorded fault runs (RV-03, RV-16). Each run
# applies one deliberate test bug of tests/faults/ to a copy of the project and runs the loop bench
# at tt (`signoff sim signoff/belfry.toml loop --corner tt`), as long as the loop bench itself (over
# an hour a run), so these are run by hand and recorded in the design review's whole-deck table, not in `make test`:
#   loop_logic_in_reset.patch  the logic never leaves reset: the bench must read locked = 0
#   loop_dtc_gain_off.patch    the DTC gain 10 % high: spread_ps must exceed its 10 ps budget
# The runs go side by side, one core each; their output is build/loop_fault_NAME.txt.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
patches=("$@")
[ ${#patches[@]} -gt 0 ] || patches=("$ROOT"/tests/faults/loop_logic_in_reset.patch "$ROOT"/tests/faults/loop_dtc_gain_off.patch)
mkdir -p "$ROOT/build"
pids=()
for patch in "${patches[@]}"; do
  name=$(basename "$patch" .patch)
  copy=$(mktemp -d)/belfry
  rsync -a --exclude build --exclude .git "$ROOT/" "$copy/"
  (cd "$copy" && patch -p1 --quiet < "$patch" \
     && signoff sim signoff/belfry.toml loop --corner tt) > "$ROOT/build/loop_fault_$name.txt" 2>&1 &
  pids+=($!)
  echo "started $name in $copy"
done
status=0
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
for patch in "${patches[@]}"; do
  name=$(basename "$patch" .patch)
  echo "== $name"; grep -E "^loop tt" "$ROOT/build/loop_fault_$name.txt" || tail -n 5 "$ROOT/build/loop_fault_$name.txt"
done
exit $status
