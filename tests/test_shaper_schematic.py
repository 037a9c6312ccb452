"""Short form of the whole-shaper schematic check (CI).

Each case is held against the table; the cases that the present design is
known to fail are marked xfail(strict=True) with the measured reason, so the
suite fails both when a passing case regresses and when a failing case starts
to pass unnoticed.  The planted mixer-tail fault must fail the output-swing
row, the planted weight-4-as-2 DAC fault the envelope rows (fit or sigma).
Results go to reports/schematic-short.md.
"""
import pytest

from qushape.sim import check

from .conftest import need

CASES = check.cases()

# measured 2026-12-16 17:38 (session 5: mixer mirror MDA/MDB/MTA/MTB at L = 0.35 instead of 0.15 for LO leakage;
# reports/schematic-short.md), keyed (corner, setting, LO phase). The sigma failures come from the DAC-to-mixer-tail
# path, not the drive: the tail current follows the SA diode node with a ~80 ps time constant at L = 0.15, slower at
# L = 0.35 (2.3x the gate area), which adds in quadrature to the drive's 1.1*tau and weighs most at setting 0; the LO
# phase also moves the sigma measured on the tail currents by up to +-10 %. Before -> after the L change in brackets.
KNOWN_FAIL = {
    ("tt 27C 1.80V", 0, 0): "setting 0: sigma/tau 1.62 (1.41 at L=0.15), the DAC/tail settling widens a 69 ps-tau envelope",
    ("tt 27C 1.80V", 1, 90): "setting 1: sigma/tau 1.29 at this LO phase (1.21 at 0 deg, which passes; 1.24 at L=0.15)",
    ("ss/hh -40C 1.62V", 0, 0): "slow corner setting 0: 58.9 mV peak, fit 14.0 %, sigma/tau 1.95 (76 mV, 10.8 %, 0.94 at "
                                "L=0.15; the worst LO phase, 90 deg, rose 38 -> 52 mV)",
    ("ss/hh -40C 1.62V", 3, 0): "slow corner setting 3: the transient stops at 80 ps (timestep too small): the operating "
                                "point puts NB3 at -376 V. Session-4 regression (new line-3 bias with the 8x delay cell; "
                                "either one alone gives a sane NB3), docs/extraction.md",
    ("ff/ll 125C 1.98V", 0, 0): "fast corner setting 0: sigma/tau 1.54 (1.28 at L=0.15; 58 ps tau against the DAC/tail settling)",
    ("ff/ll 125C 1.98V", 3, 0): "fast corner setting 3: sigma/tau 1.28 (1.25 at L=0.15)",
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
    reason = KNOWN_FAIL.get((str(c), s, ph))
    if reason:
        request.applymarker(pytest.mark.xfail(strict=True, reason=reason))
    r = results[(str(c), s, ph, None)]
    assert r["peak_ok"], f"peak {r['peak_mv']:.1f} mV"
    assert r["fit_ok"], f"fit {r['rms_dev_pct']:.2f} %"
    assert r["sigma_ok"], f"sigma/tau {r['sigma_over_tau']:.3f}"


@pytest.mark.parametrize("case", [c for c in CASES if c[3] == "tail_half"], ids=_id)
def test_tail_fault_fails_output_swing(results, case):
    c, s, ph, fault = case
    r = results[(str(c), s, ph, fault)]
    assert check.caught(r), f"worst-phase peak {r['peak_worst_mv']:.1f} mV"


@pytest.mark.parametrize("case", [c for c in CASES if c[3] == "dac_w4_as_2"], ids=_id)
def test_dac_weight_fault_fails_envelope(results, case):
    c, s, ph, fault = case
    r = results[(str(c), s, ph, fault)]
    assert check.caught(r), f"fit {r['rms_dev_pct']:.2f} %, sigma/tau {r['sigma_over_tau']:.3f}"
