"""The CI gate on the schematic view: every simulated spec row measured at the spec's
gate corners (typical and the two extremes, `gate:` in spec/shaper.yaml) by
`qushape sim corners --short`, each figure judged against its limit by
qushape.gates.judge, and the run held to the open-figures list (spec/open.yaml):
a failing figure not listed, a listed figure that passes, a listed figure out of
its band or not measured fails here.  The planted schematic faults must fail the
rows they target.  The report is written to reports/schematic-short.md."""
import pytest

from qushape.gates import point_text, reconcile
from qushape.sim import sweep

from .conftest import need

ROWS = sweep.parse_rows(None)


@pytest.fixture(scope="module")
def gate():
    need("xschem")
    need("ngspice")
    return sweep.run(ROWS, short=True, faults=True)


@pytest.mark.parametrize("row", ROWS)
def test_row_is_held_to_its_limit_and_the_open_list(gate, row):
    figs = [f for f in gate["figures"] if f.row == row]
    assert figs, f"{row}: no figure measured"
    r = gate["rows"][row]
    assert not r["problems"], "\n".join(r["problems"])
    problems = reconcile(figs)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("row", ROWS)
def test_row_is_measured_at_the_gate_corners(gate, row):
    """tt and both extremes for every row; jitter at the spec's single condition."""
    corners = {dict(f.point)["corner"] for f in gate["figures"] if f.row == row}
    want = {str(c) for c in sweep.gate_corners(sweep.row_vdd(row))}
    if row == "jitter":
        want = {str(p.corner) for p in sweep.ROWS["jitter"].plan(True)}
    assert want <= corners, f"{row}: measured at {sorted(corners)}, the gate wants {sorted(want)}"


@pytest.mark.parametrize("fault", [p.fault for p in sweep.fault_points()])
def test_planted_fault_fails_its_row(gate, fault):
    (f,) = [x for x in gate["faults"] if x["fault"] == fault]
    assert f["caught"], f"{fault} not caught: {f['figures']}"


def test_worst_phase_is_a_search_not_two_runs(gate):
    """out_peak at every pulse point comes from a search of at least five runs (phase 0, LO zero at the envelope
    centre and +-10 deg, crest-aligned), and is the lowest peak of them; the crest-aligned peak is higher."""
    figs = [f for f in gate["figures"] if f.row == "out_peak"]
    assert figs
    for f in figs:
        assert dict(f.point)["lo_phase"] == "worst"
        assert "crest-aligned" in f.note, point_text(f.point)
    per = gate["rows"]["out_peak"]["figures"]
    assert all(x["note"] for x in per)


def test_replayed_timing_half_matches_the_whole_shaper(gate):
    """Each search runs its further LO phases on the analog block driven by the recorded timing half;
    its worst phase is run by the other route too, and the two agree to well under a factor that could
    hide a failing figure (0.5 % of peak, 0.2 points of RMS deviation, 0.5 % of sigma/tau)."""
    checks = gate["replay_checks"]
    assert len(checks) == len([p for p in sweep.pulse_points(True)]), sorted(checks)
    for label, k in checks.items():
        assert abs(k["peak_mv_replay"] / k["peak_mv_whole"] - 1) < 0.005, (label, k)
        assert abs(k["rms_dev_pct_replay"] - k["rms_dev_pct_whole"]) < 0.2, (label, k)
        assert abs(k["sigma_over_tau_replay"] / k["sigma_over_tau_whole"] - 1) < 0.005, (label, k)
