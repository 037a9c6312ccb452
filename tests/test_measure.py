"""Measurements on waveforms with known answers."""
import numpy as np
import pytest

from qushape import QushapeError, measure


def test_gaussian_fit_exact():
    t = np.linspace(0, 2e-9, 4001)
    g = 3.0 * np.exp(-0.5 * ((t - 1e-9) / 150e-12) ** 2)
    f = measure.envelope_fit(t, g, sigma_hold=150e-12)
    assert f["sigma"] == pytest.approx(150e-12, rel=1e-6)
    assert f["rms_free_pct"] < 1e-6 and f["rms_dev_pct"] < 1e-6
    assert "rms_dev_pct" not in measure.envelope_fit(t, g)   # the spec's figure needs the held sigma


def test_held_sigma_fit_sees_a_wrong_width():
    """sigma held 20 % wide of a true Gaussian: amplitude and centre still fitted (centre exact), the RMS
    deviation grows from 0 to several % of peak while the free fit stays exact."""
    t = np.linspace(0, 2e-9, 4001)
    g = 3.0 * np.exp(-0.5 * ((t - 1e-9) / 150e-12) ** 2)
    f = measure.envelope_fit(t, g, sigma_hold=180e-12)
    assert f["mu_held"] == pytest.approx(1e-9, abs=1e-13)
    assert 3.0 < f["rms_dev_pct"] < 10.0 and f["rms_free_pct"] < 1e-6
    with pytest.raises(QushapeError):
        measure.envelope_fit(t, g, sigma_hold=float("nan"))


def test_crossings_and_tap_delays():
    t = np.linspace(0, 1e-9, 1001)
    taps = [np.clip((t - k * 100e-12) / 20e-12, 0, 1) * 1.8 for k in range(4)]
    assert measure.tap_delays(t, taps, 0.9) == pytest.approx([100e-12] * 3, rel=1e-6)


def test_weight_error_systematic_and_scale():
    w = [1, 2, 4, 2, 1]
    assert measure.weight_error([[2, 4, 8, 4, 2]], w) == pytest.approx([0] * 5, abs=1e-12)
    e = measure.weight_error([[1, 2, 2, 2, 1]], w)
    assert e[2] == pytest.approx(37.5)


def test_centre_and_bw_of_gaussian_on_carrier():
    t = np.arange(0, 20e-9, 1e-12)
    s = 200e-12
    v = np.exp(-0.5 * ((t - 10e-9) / s) ** 2) * np.cos(2 * np.pi * 4e9 * (t - 10e-9))
    r = measure.centre_and_bw(t, v)
    assert r["fc"] == pytest.approx(4e9, rel=2e-3)
    assert r["bw"] == pytest.approx(2 * np.sqrt(np.log(10)) / (2 * np.pi * s), rel=5e-3)


def test_lo_leakage_db():
    t = np.arange(0, 10e-9, 1e-12)
    v = 0.01 * np.sin(2 * np.pi * 1e9 * t)
    v[(t > 1e-9) & (t < 2e-9)] = 1.0
    assert measure.lo_leakage(t, v, 5e-9, (1e-9, 2e-9)) == pytest.approx(-40.0, abs=0.01)


def test_jitter_and_average():
    assert measure.edge_jitter([0, 2e-12, 4e-12]) == pytest.approx(2e-12)
    t = np.linspace(0, 1, 11)
    assert measure.avg_current(t, np.ones_like(t) * 3) == pytest.approx(3)


@pytest.mark.parametrize("sigma", [88e-12, 175e-12, 263e-12])
@pytest.mark.parametrize("drive", ["sine", "switching"])
def test_iq_envelope_recovers_gaussian_sigma(sigma, drive):
    """Quadrature pair of a Gaussian on a 1 GHz carrier, with LO leakage and offsets: exact on a
    sine carrier; a switching carrier leaves a 4 f_lo ripple that costs 7 % at sigma 88 ps."""
    t = np.arange(0, 10e-9, 1e-12)
    env = 0.2 * np.exp(-0.5 * ((t - 3e-9) / sigma) ** 2)
    g = (lambda x: np.sin(x)) if drive == "sine" else (lambda x: np.tanh(1.5 * np.sin(x)) / np.tanh(1.5))
    ph = 2 * np.pi * 1e9 * t + 0.7
    v_i = env * g(ph) + 3e-3 * np.sin(ph) + 0.01
    v_q = env * g(ph + np.pi / 2) + 3e-3 * np.cos(ph) - 0.02
    fit = measure.envelope_fit(t, measure.iq_envelope(v_i, v_q, t, 1e9))
    assert fit["sigma"] == pytest.approx(sigma, rel=0.005 if drive == "sine" else (0.08 if sigma < 1e-10 else 0.02))
    assert fit["mu"] == pytest.approx(3e-9, abs=5e-12)


def test_iq_envelope_rejects_mismatched_records():
    with pytest.raises(QushapeError):
        measure.iq_envelope(np.zeros(10), np.zeros(11), np.zeros(10), 1e9)
