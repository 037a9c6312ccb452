"""Short form of the whole-shaper schematic check (CI).

Each case is held against the table; the cases that the present design is
known to fail are marked xfail(strict=True) with the measured reason, so the
suite fails both when a passing case regresses and when a failing case starts
to pass unnoticed.  The planted mixer-tail fault must fail the output-swing
row.  Results go to reports/schematic-short.md.
"""
import pytest

from qushape.sim import check

from .conftest import need

CASES = check.cases()

# measured 2026-12-16 (reports/schematic-short.md); why each fails is in the closing note
KNOWN_FAIL = {
    ("tt 27C 1.80V", 0): "setting 0: D pulses of ~63 ps do not switch the DAC (no output)",
    ("tt 27C 1.80V", 1): "sigma/tau 1.31-1.40: the D pulses are narrower than tau and the DAC edges smear",
    ("ss/hh -40C 1.62V", 0): "setting 0: no output at the slow corner",
    ("ss/hh -40C 1.62V", 1): "slow corner: D pulses collapse, 27 mV peak",
    ("ss/hh -40C 1.62V", 2): "slow corner: envelope fit 11.9 % of peak",
    ("ss/hh -40C 1.62V", 3): "slow corner: envelope fit 11.9 % of peak",
    ("ff/ll 125C 1.98V", 0): "setting 0: 7 mV peak",
    ("ff/ll 125C 1.98V", 1): "sigma/tau 1.29",
    ("ff/ll 125C 1.98V", 2): "sigma/tau 1.29",
}


@pytest.fixture(scope="module")
def results():
    for t in ("xschem", "ngspice"):
        need(t)
    rs = check.rows(check.run())
    check.write(rs)
    return {(r["corner"], r["setting"], r["phase"], r["fault"]): r for r in rs}


def _id(case):
    c, s, ph, fault = case
    return f"{c.tag}-s{s}-ph{ph:g}" + (f"-{fault}" if fault else "")


@pytest.mark.parametrize("case", [c for c in CASES if c[3] is None], ids=_id)
def test_design_case_meets_table(results, case, request):
    c, s, ph, _ = case
    reason = KNOWN_FAIL.get((str(c), s))
    if reason:
        request.applymarker(pytest.mark.xfail(strict=True, reason=reason))
    r = results[(str(c), s, ph, None)]
    assert r["peak_ok"], f"peak {r['peak_mv']:.1f} mV"
    assert r["fit_ok"], f"fit {r['rms_dev_pct']:.2f} %"
    assert r["sigma_ok"], f"sigma/tau {r['sigma_over_tau']:.3f}"


@pytest.mark.parametrize("case", [c for c in CASES if c[3] == "tail_half"], ids=_id)
def test_tail_fault_fails_output_swing(results, case):
    c, s, ph, fault = case
    assert not results[(str(c), s, ph, fault)]["peak_ok"]
