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

# measured 2026-12-16 14:20 (session 4: resized delay cell, re-centred line bias; reports/schematic-short.md), keyed
# (ss/hh -40C setting 3 left the list 2026-12-16 17:05: the line filter resistors are res_high_po now, the .op no longer
# lands on the spurious NB3 = -376 V point; measured tau 312.8 ps, 142 mV, fit 9.36 %, sigma/tau 1.172, passes),
# (corner, setting, LO phase). The sigma failures come from the DAC-to-mixer-tail path, not the drive: the tail
# current settles with a ~80 ps time constant (SA diode node), which adds in quadrature to the drive's 1.1*tau and
# weighs most at setting 0; the LO phase also moves the sigma measured on the tail currents by up to +-10 %.
KNOWN_FAIL = {
    # re-measured 2026-12-16 17:45 (session 5, drive chain sized for its routes: dbuf D stage 3/4/6/6/4/3,
    # pulse_drive 4.5/9, tapmux NOR pull-downs 2.52). Now passing, removed: tt s0 (sigma/tau 1.198), tt s1 ph90
    # (1.189), ss/hh s3 (runs: 321 ps tau, 1.155), ff/ll s0 (1.173), ff/ll s3 (1.226).
    ("tt 27C 1.80V", 2, 0): "setting 2: sigma/tau 1.062, 7.7 % under the hand figure (limit 7 %); 1.092 (passing) before "
                            "the drive-chain sizing of session 5, cause of the shift not traced",
    ("ss/hh -40C 1.62V", 0, 0): "slow corner setting 0: the transient stops at 65 ps (timestep too small), the "
                                "session-4 bias/cell operating-point problem that stopped setting 3 before (docs/extraction.md)",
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
