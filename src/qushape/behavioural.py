"""Characterise the behavioural view and hold the numpy model against its
Verilog-A twin: sigma, centre frequency, -10 dB bandwidth, peak, leakage."""
from __future__ import annotations

import numpy as np

from . import measure
from .model.behav import params_from_design, simulate, with_mismatch
from .spec import axial_resolution, hand_envelope_sigma, sigma_id_unit
from .sim.corners import row_los
from .tables import load_design


def pulse_figures(p, w: dict) -> dict:
    """Every spec figure the behavioural waveforms carry."""
    t = w["t"]
    fit = measure.envelope_fit(t, w["env"], sigma_hold=hand_envelope_sigma(load_design())["value"] * p.tau)
    sp = measure.centre_and_bw(t, w["vout"])
    # leak is read once the pulse and the coupling high-pass have settled
    quiet = p.t_end + 8 * p.t0 + 6 * p.t_hp
    leak = measure.lo_leakage(t, w["vout"], quiet, (p.t_trig, p.t_end + 4 * p.t0))
    return {"sigma_ps": 1e12 * fit["sigma"], "sigma_over_tau": fit["sigma"] / p.tau,
            "rms_dev_pct": fit["rms_dev_pct"], "rms_free_pct": fit["rms_free_pct"], "fc_ghz": sp["fc"] / 1e9, "bw_ghz": sp["bw"] / 1e9,
            "axial_cm": 100 * axial_resolution(sp["bw"]), "peak_mv": 1e3 * measure.diff_peak(w["vout"]),
            "leak_db": leak}


def sweep(run_va: bool = False, progress=None) -> list:
    """All settings x LO frequencies; with run_va also the VA twin of each."""
    d = load_design()
    out = []
    cases = [(s, f) for s in range(len(d["delay"]["settings_ps"])) for f in row_los("agreement")]
    for i, (s, f) in enumerate(cases):
        p = params_from_design(s, f * 1e9)
        row = {"setting": s, "tau_ps": p.tau * 1e12, "lo_ghz": f, "model": pulse_figures(p, simulate(p))}
        if run_va:
            from .sim.va import run_va as va
            row["va"] = pulse_figures(p, va(p, tag=f"s{s}_lo{f:g}"))
        out.append(row)
        if progress:
            progress(i + 1, len(cases))
    return out


def model_mc(runs: int, seed: int, setting: int = 1, weights=None) -> dict:
    """Monte Carlo of the model's DAC: cell currents per run and weight error."""
    d = load_design()
    rng = np.random.default_rng(seed)
    p0 = params_from_design(setting, weights=weights)
    m = d["dac"]["unit"]["m"]
    cur, sig = [], []
    for _ in range(runs):
        p = with_mismatch(p0, rng, sigma_id_unit(d), m)
        cur.append([w * (1 + e) * p.iunit for w, e in zip(p.weights, p.cell_err)])
        w = simulate(p)
        sig.append(measure.envelope_fit(w["t"], w["env"])["sigma"] / p.tau)
    cur = np.array(cur)
    return {"currents": cur, "weight_err_pct": measure.weight_error(cur, d["dac"]["weights"]),
            "sigma_over_tau": np.array(sig)}
