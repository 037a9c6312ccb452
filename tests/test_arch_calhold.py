"""qushape.arch.calhold: the bench readers, the lock table, the SAR and the hand figures (no simulator)."""
import math

import numpy as np
import pytest

from qushape import QushapeError, project_root
from qushape.arch import calhold as ch

FIXTURE = project_root() / "tests" / "cases" / "arch_calhold_curve.txt"


def fixture_curve() -> ch.Curve:
    return ch.Curve.from_rows("tt_typ_m40C_1p62V", "route", 1.62, ch.parse_curve(FIXTURE.read_text()))


def test_parse_curve_reads_the_committed_log_and_named_lines():
    rows = ch.parse_curve(FIXTURE.read_text())
    assert len(rows) == len(ch.TRIM_UA)
    assert rows[0]["i_ua"] == pytest.approx(5.0) and rows[0]["r5"] == pytest.approx(7.13984e-9)
    assert rows[0]["idd"] == pytest.approx(-9.69983e-6)
    named = ch.parse_curve("pt 20u r0=1e-9 r1= r2= r3= r4= r5= vx= vdsat= vnbd=0.7 idd=-4e-5\n")[0]
    assert named["r0"] == pytest.approx(1e-9) and named["r1"] is None and named["vnbd"] == pytest.approx(0.7)
    # an old positional line with T5 missing: the missing value is the last tap, not vx
    short = ch.parse_curve("pt 5u 1 2 3 4 5 0.4 0.05 0.7 -1e-5\n")[0]
    assert short["r4"] == 5 and short["r5"] is None and short["vx"] == pytest.approx(0.4)


def test_curve_is_monotonic_and_inverts_to_its_own_points():
    cv = fixture_curve()
    assert np.all(np.diff(cv.tap_ps) < 0)
    i = float(cv.i_ua[5])
    assert cv.current_for_tap(cv.tap_ps[5]) == pytest.approx(i, rel=1e-6)
    assert cv.current_for_tap(1.0) is None                     # far faster than the line can go
    assert cv.i_cap() < cv.i_ua[-1]                              # the 1.28 mA point breaks compliance


def test_too_few_points_raise():
    rows = ch.parse_curve(FIXTURE.read_text())[:3]
    with pytest.raises(QushapeError):
        ch.Curve.from_rows("x", "route", 1.62, rows)


def test_nearest_lock_is_the_worked_one():
    # 160 ps at 1.0-1.414 GHz: half-period at the centre 420.4 ps; m/N = 2/5 gives 168.2 ps (+5 %),
    # the next best 140.1 ps (2/6 or 1/3) is -12 %
    assert ch.nearest_mn(160e-12, (1.0e9, 2 ** 0.5 * 1e9), 10e-12) == (2, 5)
    # a floor above 168 ps / 1.15 removes it: only slower locks are left
    m, n = ch.nearest_mn(160e-12, (1.0e9, 2 ** 0.5 * 1e9), 160e-12)
    assert m / (2 * n * 2 ** 0.5 * 1e9) >= 1.15 * 160e-12


def test_sar_holds_the_first_code_that_is_not_late():
    cv = fixture_curve()
    lock = ch.Lock(3, (1e9, 1e9), 4, 6, 1.0, 0.0)              # six cells over 2 ns
    dac = ch.Dac(5.0, 300.0, 6)
    code = ch.sar_code(cv, lock, 1e9, dac, 0.0)
    assert cv.span_at(dac.current(code), 6) <= 2000.0 < cv.span_at(dac.current(code - 1), 6)
    assert dac.current(dac.top) == pytest.approx(300.0) and dac.current(0) == pytest.approx(5.0)


def test_hand_figures():
    # 6 x (0.44 us + 1 ns + 2 ns + 10 ns) = 2.718 us
    assert ch.cal_time(6, 1e9, 4, 10e-9) == pytest.approx(2.718e-6)
    assert ch.lo_current(2e9, 1.8) == pytest.approx(65e-15 * 1.8 * 2e9)
    assert ch.logic_devices(6, 4) == 6 * 40 + 4 * 30 + 36 + 12 + 120 + 150
    assert math.isclose(ch.TAU_M_HAND_PS, 8.33, rel_tol=1e-2)


def test_ff_window_from_rows():
    rows = [{"skew_ps": float(s), "q": int(s < 0), "tcq_ps": (60.0 + (30.0 if s == -1 else 0.0)) if s < 0 else None}
            for s in range(-30, 10)]
    f = ch.ff_figures(rows, 500.0)
    assert f["setup_ps"] == pytest.approx(-0.5) and f["tcq_ps"] == pytest.approx(60.0)
    assert f["window_ps"] == pytest.approx(1.0) and f["tcq_max_ps"] == pytest.approx(90.0)
    assert f["unresolved_ps"] == 0
    with pytest.raises(QushapeError):
        ch.ff_figures([dict(r, q=1) for r in rows], 500.0)


def test_ff_regeneration_constant_from_a_log_law():
    # clock-to-Q = 100 - 20 ln(distance): tau_m = 20 ps
    rows = [{"skew_ps": float(s), "q": int(s < 0),
             "tcq_ps": 100.0 - 20.0 * math.log(-0.5 - s) if s < 0 else None} for s in range(-30, 10)]
    assert ch.ff_figures(rows, 500.0)["tau_m_ps"] == pytest.approx(20.0, rel=1e-6)


def test_settle_time_of_an_exponential():
    # 100 mV step, tau 50 ns, band 1 mV: ln(100) x 50 ns = 230 ns after the step
    t = np.linspace(0, 2e-6, 20001)
    v = np.where(t < ch.SETTLE_STEP_AT, 0.0, 0.1 * (1 - np.exp(-(t - ch.SETTLE_STEP_AT) / 50e-9)))
    assert ch.settle_time({"time": t, "v(nb)": v}, 0.1, 1e-3) == pytest.approx(math.log(100) * 50e-9, rel=1e-3)
    with pytest.raises(QushapeError):
        ch.settle_time({"time": t, "v(nb)": v}, 0.2, 1e-3)
