# The open-figures list: every figure not yet met, and only those.  The one
# place where a failing figure is written (no xfail, no skip anywhere else).
#
# An entry names the spec row, the view (schematic | extracted | layout), the
# exact point (corner as `qushape.sim.corners.Corner` prints it, setting, LO
# phase, case), the measured figure with a band, the limit as the gate states
# it, and why.  CI (tests/test_gate.py, tests/test_extracted.py,
# tests/test_cli_layout.py) measures every gated figure and fails when a failing
# figure is not listed here, when a listed figure passes, when a listed figure
# leaves its band (worse or better) and when a listed figure is not measured.
# `qushape open` prints this list; .ci/run prints it on every run.
open: []
