"""Hand analysis against closed forms."""
import math

import pytest

from qushape import spec
from qushape.tables import load_design


def test_sigma_discrete_is_1095():
    assert spec.sigma_discrete([1, 2, 4, 2, 1]) == pytest.approx(math.sqrt(1.2), rel=1e-12)
    assert round(spec.sigma_discrete([1, 2, 4, 2, 1]), 3) == 1.095


def test_sigma_staircase_adds_step_and_edge_variance():
    assert spec.sigma_staircase([1, 2, 4, 2, 1], 0.0) == pytest.approx(math.sqrt(1.2 + 1 / 12))
    # moment of a numerically built staircase agrees with the closed form
    import numpy as np
    t, e = spec.staircase([1, 2, 4, 2, 1], 0.3, n=40001)
    m = np.sum(t * e) / e.sum()
    s = math.sqrt(np.sum((t - m) ** 2 * e) / e.sum())
    assert s == pytest.approx(spec.sigma_staircase([1, 2, 4, 2, 1], 0.3), rel=2e-3)


def test_axial_resolution_15cm_at_1ghz():
    assert spec.axial_resolution(1e9) == pytest.approx(0.1499, abs=1e-4)


def test_gaussian_bandwidth_closed_form():
    # a baseband Gaussian of sigma s has a -10 dB (power) half width sqrt(ln 10)/(2 pi s)
    s = 200e-12
    sp = spec.hand_spectrum(s, 20e9)  # LO far away: the two images do not touch
    assert sp["bw"] == pytest.approx(2 * math.sqrt(math.log(10)) / (2 * math.pi * s), rel=1e-3)
    assert sp["fc"] == pytest.approx(20e9, rel=1e-4)


def test_weight_error_pelgrom_scaling():
    d = load_design()
    base = spec.weight_error_sigmas(d)
    import copy
    d4 = copy.deepcopy(d)
    d4["dac"]["unit"]["w"] *= 4  # 4x area halves every sigma
    assert [b / 2 for b in base] == pytest.approx(spec.weight_error_sigmas(d4))
    # the weight-1 cells are the worst
    assert max(base) == base[0] == base[-1]


def test_tap_delay_spread_and_bias():
    d = load_design()
    h = spec.hand_tap_delay(d)
    r = h["spread_ratio"]
    assert r == pytest.approx((1.1 * 1.14 * 1.05) / (0.9 * 0.86 * 0.95))
    # I = C VDD / tau for two inverters of C (VDD/2)/I each
    assert h["ibias_ua"][0] == pytest.approx(12e-15 * 1.8 / 80e-12 * 1e6)


def test_out_peak_scales_with_tail():
    d = load_design()
    full = spec.hand_out_peak(d)["value"]
    half = spec.hand_out_peak(d, tail_a_scale=0.5)["value"]
    m, dac = d["mixer"], d["dac"]
    k, iu, iped = m["mirror_k"], dac["iunit_ua"] * 1e-6, m["pedestal_ua"] * 1e-6
    assert full / half == pytest.approx(4 * iu / (0.5 * 4 * iu - 0.5 * iped))
    # halving one tail loses more than half: the pedestal stops cancelling
    assert half < full / 2 and full >= 100.0


def test_table_has_every_user_row():
    names = [r["name"] for r in spec.table()]
    for n in ("tap_delay", "dac_weight_error", "envelope_rms_dev", "out_peak", "lo_leakage", "supply_avg",
              "float_select_current", "disabled_current", "jitter", "area", "agreement"):
        assert n in names
    for r in spec.table():
        assert r["user"] and r["limit"] and r["margin"] is not None


def test_margin_signs():
    assert spec.margin({"max": 2.0}, 1.0) == pytest.approx(50.0)
    assert spec.margin({"max": 2.0}, 3.0) < 0
    assert spec.margin({"min": 100.0}, 80.0) == pytest.approx(-20.0)
    assert spec.margin({"max": -30.0}, -25.0, "dB") == pytest.approx(-5.0)
