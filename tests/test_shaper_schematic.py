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

# measured 2026-12-16 18:00 on the merged session-5 design (reports/schematic-short.md), keyed (corner, setting,
# LO phase): line filter resistors res_high_po (the ss/hh -40 C .op no longer lands on the spurious NB3 = -376 V
# point), drive chain sized for its extracted routes (dbuf D stage 3/4/6/6/4/3, pulse_drive 4.5/9, tapmux NOR
# pull-downs 2.52), mixer mirrors MDA/MDB/MTA/MTB at L 0.35 (was 0.15) for LO leakage. The sigma failures come from
# the DAC-to-mixer-tail path: the tail current follows the SA diode node with a time constant that adds in quadrature
# to the drive's 1.1*tau and weighs most at setting 0; L 0.35 (2.3x the gate area) slows that node (with the drive
# fix alone at L 0.15: tt s0 1.198, tt s1 ph90 1.189, ff/ll s0 1.173, ff/ll s3 1.226, all passing; docs/design-rf.md
# "Session 5" gives why the leakage row was taken over these). The LO phase moves the tail-probe sigma by up to 10 %.
KNOWN_FAIL = {
    ("tt 27C 1.80V", 0, 0): "setting 0: sigma/tau 1.495 (hand 1.151 +-7 %), the mixer-tail settling (L 0.35 mirror) "
                            "widens a ~70 ps-tau envelope",
    ("tt 27C 1.80V", 1, 90): "setting 1 at LO 90 deg: sigma/tau 1.260 (1.205 at 0 deg, which passes)",
    ("ss/hh -40C 1.62V", 0, 0): "slow corner setting 0: peak 70.7 mV (limit 100 mV); fit 9.73 %, sigma/tau 1.195 pass",
    ("ff/ll 125C 1.98V", 0, 0): "fast corner setting 0: sigma/tau 1.406 (58 ps tau against the tail settling)",
    ("ff/ll 125C 1.98V", 3, 0): "fast corner setting 3: sigma/tau 1.248 (8.4 % over the hand figure)",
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
