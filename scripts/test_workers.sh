#!/usr/bin/env bash
# Every check, in two workers that share the cores: the gate (tests/test_gate.py: its ngspice runs
# already use every core, but only about half of the suite's time) beside every other test file
# (mostly one layout or simulation tool at a time). Each worker has its own build folder
# (QUSHAPE_BUILD), so no run folder or netlist is shared. The gate's output is shown once the other
# worker is done (streamed from then on); fails if either worker fails.
set -uo pipefail
cd "$(dirname "$0")/.."
PY=${PY:-.venv/bin/python}
mkdir -p build
gate_log=build/test-gate.log
QUSHAPE_BUILD=build/w-gate "$PY" -m pytest -q -p no:cacheprovider --junitxml=build/w-gate/junit.xml "$@" \
  tests/test_gate.py >"$gate_log" 2>&1 &
gate=$!
echo "gate worker (tests/test_gate.py) started, output in $gate_log; the other tests follow"
QUSHAPE_BUILD=build/w-rest "$PY" -m pytest -q -p no:cacheprovider --junitxml=build/w-rest/junit.xml "$@" \
  --ignore=tests/test_gate.py
rest=$?
echo "---- gate worker (tests/test_gate.py) ----"
tail -n +1 -f --pid="$gate" "$gate_log"
wait "$gate"
gate_rc=$?
echo "other tests: exit $rest; gate: exit $gate_rc"
"$PY" scripts/test_minutes.py build/w-gate/junit.xml build/w-rest/junit.xml || true
[ "$rest" -eq 0 ] && [ "$gate_rc" -eq 0 ]
