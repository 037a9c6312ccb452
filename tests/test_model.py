"""The behavioural model against its hand figures, and the planted DAC fault."""
import numpy as np
import pytest

from qushape import measure, spec
from qushape.behavioural import model_mc, pulse_figures
from qushape.model.behav import params_from_design, simulate
from qushape.tables import load_design, spec_row

D = load_design()


@pytest.mark.parametrize("setting", [0, 1, 2, 3])
def test_tap_delays_and_sigma_match_hand(setting):
    p = params_from_design(setting)
    w = simulate(p)
    assert np.diff(w["taps"]) == pytest.approx([p.tau] * 5)
    fit = measure.envelope_fit(w["t"], w["env"])
    hand = spec.hand_envelope_sigma(D)["value"]
    assert fit["sigma"] / p.tau == pytest.approx(hand, rel=0.02)
    assert fit["rms_dev_pct"] == pytest.approx(spec.hand_envelope_fit(D)["value"], abs=0.3)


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
    assert f["leak_db"] < spec_row("lo_leakage")["limit"]["max"]


def _envelope_check(setting, weights):
    """The spec's envelope checks: RMS deviation and sigma/tau against hand."""
    p = params_from_design(setting, weights=weights)
    w = simulate(p)
    fit = measure.envelope_fit(w["t"], w["env"])
    dev = 100 * (fit["sigma"] / p.tau / spec.hand_envelope_sigma(D)["value"] - 1)
    ok_rms = fit["rms_dev_pct"] <= spec_row("envelope_rms_dev")["limit"]["max"]
    ok_sigma = abs(dev) <= spec_row("envelope_sigma")["limit"]["max_abs"]
    return ok_rms and ok_sigma


def test_envelope_check_passes_design():
    assert all(_envelope_check(s, None) for s in range(4))


def test_fault_weight4_as_2_fails_envelope_and_weight_error():
    fault = [1, 2, 2, 2, 1]
    assert not any(_envelope_check(s, fault) for s in range(4))
    mc = model_mc(8, 7, weights=fault)
    assert mc["weight_err_pct"].max() > spec_row("dac_weight_error")["limit"]["max"]


def test_mc_weight_error_within_limit_and_repeatable():
    a = model_mc(40, 7)
    b = model_mc(40, 7)
    assert np.array_equal(a["currents"], b["currents"])
    assert a["weight_err_pct"].max() <= spec_row("dac_weight_error")["limit"]["max"]
    # the 40-run estimate sits near the hand 1 sigma (chi spread of 40 samples ~ 11 %)
    hand = spec.weight_error_sigmas(D)
    assert a["weight_err_pct"] == pytest.approx(hand, rel=0.35)
