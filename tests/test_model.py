"""The behavioural model against its hand figures, and the planted DAC fault."""
import numpy as np
import pytest

from qushape import measure, spec
from qushape.behavioural import model_mc, pulse_figures
from qushape.model.behav import params_from_design, simulate
from qushape.gates import judge
from qushape.tables import load_design

D = load_design()


@pytest.mark.parametrize("setting", [0, 1, 2, 3])
def test_tap_delays_and_sigma_match_hand(setting):
    p = params_from_design(setting)
    w = simulate(p)
    assert np.diff(w["taps"]) == pytest.approx([p.tau] * 5)
    hand = spec.hand_envelope_sigma(D)["value"]
    fit = measure.envelope_fit(w["t"], w["env"], sigma_hold=hand * p.tau)
    assert fit["sigma"] / p.tau == pytest.approx(hand, rel=0.02)
    assert fit["rms_dev_pct"] == pytest.approx(spec.hand_envelope_fit(D)["value"], abs=0.3)
    assert fit["rms_free_pct"] == pytest.approx(spec.hand_envelope_fit(D)["free_pct"], abs=0.3)


def test_out_peak_matches_hand_at_1ghz():
    p = params_from_design(3, 1e9)
    f = pulse_figures(p, simulate(p))
    # the hand figure ignores the coupling high-pass acting on the pulse's
    # low-frequency content (about 10 % at this setting)
    assert f["peak_mv"] == pytest.approx(spec.hand_out_peak(D)["value"], rel=0.15)


def test_bandwidth_matches_hand():
    s = spec.sigma_staircase(D["dac"]["weights"], spec.edge_t0_over_tau(D))
    for setting in (2, 3):
        p = params_from_design(setting, 2e9)
        f = pulse_figures(p, simulate(p))
        h = spec.hand_spectrum(s * p.tau, 2e9)
        assert f["bw_ghz"] * 1e9 == pytest.approx(h["bw"], rel=0.10)


def test_lo_leakage_below_limit_nominal():
    p = params_from_design(1, 1e9)
    f = pulse_figures(p, simulate(p))
    assert judge("lo_leakage", f["leak_db"]).ok


def _envelope_rows(setting, weights):
    """The spec's envelope gates on the model: (RMS deviation with sigma held, sigma/tau against hand)."""
    p = params_from_design(setting, weights=weights)
    w = simulate(p)
    hs = spec.hand_envelope_sigma(D)["value"]
    fit = measure.envelope_fit(w["t"], w["env"], sigma_hold=hs * p.tau)
    dev = 100 * (fit["sigma"] / p.tau / hs - 1)
    return judge("envelope_rms_dev", fit["rms_dev_pct"]), judge("envelope_sigma", dev), fit


def test_envelope_check_passes_design():
    assert all(v.ok for s in range(4) for v in _envelope_rows(s, None)[:2])


def test_fault_weight4_as_2_fails_the_fit_row_and_weight_error():
    """The mission's planted fault fails the envelope-fit row itself (sigma held: 16.9 % by hand against
    7.1 %), not only the added sigma row; its free fit (8.9 %) would pass."""
    fault = [1, 2, 2, 2, 1]
    for s in range(4):
        rms, sig, fit = _envelope_rows(s, fault)
        assert not rms.ok and not sig.ok
        assert fit["rms_dev_pct"] == pytest.approx(16.9, abs=1.0)
        assert judge("envelope_rms_dev", fit["rms_free_pct"]).ok
    mc = model_mc(8, 7, weights=fault)
    assert not judge("dac_weight_error", mc["weight_err_pct"].max()).ok


def test_mc_weight_error_within_limit_and_repeatable():
    a = model_mc(40, 7)
    b = model_mc(40, 7)
    assert np.array_equal(a["currents"], b["currents"])
    assert judge("dac_weight_error", a["weight_err_pct"].max()).ok
    # the 40-run estimate sits near the hand 1 sigma (chi spread of 40 samples ~ 11 %)
    hand = spec.weight_error_sigmas(D)
    assert a["weight_err_pct"] == pytest.approx(hand, rel=0.35)
