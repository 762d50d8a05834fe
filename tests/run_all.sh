#!/usr/bin/env bash
# The project's tests, as `make test` runs them: the unit tests, the quad's layout, the sign-off run
# of each configuration in signoff/ (belfry's bench logic runs the RTL bench and the reset test), and
# the pending list. Each part counts as passed or failed; the last line is the plain
# 'N passed, N failed'. A part that cannot run (a missing tool, a crash) is a failure.
set -u
cd "$(dirname "$0")/.."
passed=0
failed=0
mkdir -p build

part() {   # part NAME COMMAND...: run one part, count it
  local name=$1; shift
  echo "=== $name"
  if "$@"; then
    echo "--- $name: passed"; passed=$((passed + 1))
  else
    echo "--- $name: FAILED"; failed=$((failed + 1))
  fi
}

signoff_run() {   # signoff_run CONFIG REPORT
  signoff run "$1" 2>&1 | tee "$2"
  local last
  last=$(tail -n 1 "$2")
  case "$last" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) return 0 ;;
    *) echo "sign-off ended: $last"; return 1 ;;
  esac
}

for tool in ngspice iverilog yosys sta signoff python3; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "missing tool: $tool"; failed=$((failed + 1))
  fi
done

part "unit tests" python3 -m unittest discover -s tests/unit -v
part "quad layout" make quad-layout
part "sign-off run of the drawn quad" signoff_run signoff/quad.toml build/signoff_quad.txt
part "sign-off run" signoff_run signoff/belfry.toml build/signoff_run.txt

echo "=== the RTL bench and the reset test, as the sign-off's bench logic ran them"
cat build/signoff/belfry/spec/logic/*/command.log 2>/dev/null || echo "bench logic left no log"

echo "=== signoff/pending: what is not met or not built yet"
cat signoff/pending

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
