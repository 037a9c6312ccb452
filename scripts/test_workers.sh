#!/usr/bin/env bash
# Every check, in two workers that share the cores: the gate (tests/test_gate.py: its ngspice runs
# already use every core, but only about half of the suite's time) and two self-contained layout files
# beside every other test file (mostly one layout or simulation tool at a time; the split evens the two
# workers' minutes, spec/budget.yaml ci_minutes). Each worker has its own build folder (QUSHAPE_BUILD),
# so no run folder or netlist is shared. The gate worker's output is shown once the other worker is
# done (streamed from then on); fails if either worker fails.
set -uo pipefail
cd "$(dirname "$0")/.."
PY=${PY:-.venv/bin/python}
mkdir -p build
gate_log=build/test-gate.log
GATE_FILES="tests/test_gate.py tests/test_layout_rf.py tests/test_layout_timing.py"
QUSHAPE_BUILD=build/w-gate "$PY" -m pytest -q -p no:cacheprovider --junitxml=build/w-gate/junit.xml "$@" \
  $GATE_FILES >"$gate_log" 2>&1 &
gate=$!
echo "gate worker ($GATE_FILES) started, output in $gate_log; the other tests follow"
QUSHAPE_BUILD=build/w-rest "$PY" -m pytest -q -p no:cacheprovider --junitxml=build/w-rest/junit.xml "$@" \
  $(printf -- '--ignore=%s ' $GATE_FILES)
rest=$?
echo "---- gate worker ($GATE_FILES) ----"
tail -n +1 -f --pid="$gate" "$gate_log"
wait "$gate"
gate_rc=$?
echo "other tests: exit $rest; gate: exit $gate_rc"
"$PY" scripts/test_minutes.py build/w-gate/junit.xml build/w-rest/junit.xml || true
[ "$rest" -eq 0 ] && [ "$gate_rc" -eq 0 ]
