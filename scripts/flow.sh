#!/usr/bin/env bash
# The whole qushape flow, end to end, with progress: every step runs even when an earlier one
# reports a failing row, and the summary at the end names each step's verdict.
# Exit status: 0 only when every step passed.
set -u
Q=${QUSHAPE:-.venv/bin/qushape}
PY=${PYTHON:-.venv/bin/python}
steps=(
  "spec|$Q spec"
  "behavioural|$Q char"
  "dac-mc|$Q sim mc --view schematic --runs 40 --seed 7"
  "corners|$Q sim corners --resume"
  "layout|$Q layout"
  "drc|$Q drc"
  "lvs|$Q lvs"
  "pex|$Q pex"
  "extracted|$PY -m qushape.sim.extracted"
  "agree-va|$Q agree --view va"
  "agree-schematic|$Q agree --view schematic"
  "agree-extracted|$Q agree --view extracted"
  "views|$Q views"
)
declare -a summary
fail=0
i=0
for s in "${steps[@]}"; do
  i=$((i + 1))
  name=${s%%|*}; cmd=${s#*|}
  echo "=== [$i/${#steps[@]}] $name: $cmd"
  t0=$(date +%s)
  $cmd
  rc=$?
  dt=$(( $(date +%s) - t0 ))
  if [ $rc -eq 0 ]; then v=pass; else v="FAIL (exit $rc)"; fail=1; fi
  summary+=("$(printf '%-16s %-14s %5d s' "$name" "$v" "$dt")")
done
echo "=== summary"
printf '%s\n' "${summary[@]}"
exit $fail
