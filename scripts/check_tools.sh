#!/usr/bin/env bash
# One line per missing EDA tool or PDK; non-zero exit if any is missing.
missing=0
for t in ngspice openvaf xschem magic netgen klayout; do
  command -v "$t" >/dev/null 2>&1 || { echo "qushape: error: required tool '$t' not found on PATH" >&2; missing=1; }
done
if [ -n "${PDK:-}" ] && [ "$PDK" != sky130A ]; then
  echo "qushape: error: PDK=$PDK: qushape runs on sky130A only (set PDK=sky130A or unset it)" >&2; missing=1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "qushape: error: PDK not found: set PDK_ROOT to the folder holding sky130A" >&2; missing=1
fi
exit $missing
