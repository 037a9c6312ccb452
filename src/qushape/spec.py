"""The specification table with its hand analysis, as code.

Every hand figure is derived here from spec/design.yaml (design choices and
device data) with first-order equations.  `table()` joins them with the
limits of spec/shaper.yaml; `qushape spec` prints it.
"""
from __future__ import annotations

import math

import numpy as np

from .sim.corners import float_r_mid, nominal, pulse_period, row_los, row_vdd, supplies
from .tables import load_design, load_spec, spec_row

C0 = 299_792_458.0
K_B = 1.380649e-23


# ---------------------------------------------------------------- envelope
def sigma_discrete(weights) -> float:
    """sigma/tau of the weight sequence: sqrt(sum w k^2 / sum w - mean^2).

    True of the envelope sampled once per tap interval, i.e. when each cell
    conducts for exactly one tap interval (cell k from T(k-1) to T(k)).
    1:2:4:2:1 gives sqrt(1.2) = 1.095.
    """
    w = np.asarray(weights, float)
    k = np.arange(w.size)
    mean = np.sum(w * k) / w.sum()
    return float(math.sqrt(np.sum(w * k * k) / w.sum() - mean ** 2))


def sigma_staircase(weights, t0_over_tau: float) -> float:
    """sigma/tau of the continuous envelope: the staircase adds tau^2/12
    (uniform within each step) and tanh edges add pi^2 t0^2 / 12."""
    return math.sqrt(sigma_discrete(weights) ** 2 + 1.0 / 12.0 + (math.pi ** 2 / 12.0) * t0_over_tau ** 2)


def edge_t0_over_tau(d: dict) -> float:
    return d["delay"]["edge_rise_frac"] / (2.0 * math.atanh(0.8))


def staircase(weights, t0_over_tau: float, n: int = 4001):
    """Ideal envelope in units of tau (time) and units (current)."""
    t = np.linspace(-4.0, len(weights) + 4.0, n)
    e = np.zeros_like(t)
    for k, w in enumerate(weights):
        e += w * 0.5 * (np.tanh((t - k) / t0_over_tau) - np.tanh((t - k - 1) / t0_over_tau))
    return t, e


def hand_envelope_sigma(d: dict) -> dict:
    w = d["dac"]["weights"]
    r = edge_t0_over_tau(d)
    s_d, s_c = sigma_discrete(w), sigma_staircase(w, r)
    per = [s_c * x for x in d["delay"]["settings_ps"]]
    return {"value": s_c, "unit": "x tau", "per_setting_ps": per,
            "note": f"{s_d:.3f} tau discrete (user), {math.sqrt(s_d**2 + 1/12):.3f} staircase, "
                    f"{s_c:.3f} with edges t0={r:.3f} tau"}


def hand_envelope_fit(d: dict) -> dict:
    """RMS deviation of the ideal staircase (edges edge_rise_frac tau) from a Gaussian whose sigma is held at
    the hand figure (amplitude and centre free: the spec's envelope-fit definition, docs/spec-review.md)."""
    from .measure import envelope_fit
    r = edge_t0_over_tau(d)
    hs = sigma_staircase(d["dac"]["weights"], r)
    t, e = staircase(d["dac"]["weights"], r)
    fit = envelope_fit(t, e, sigma_hold=hs)
    t, e0 = staircase(d["dac"]["weights"], 1e-3)
    sharp = envelope_fit(t, e0, sigma_hold=hs)
    return {"value": fit["rms_dev_pct"], "unit": "%", "sigma_fit_over_tau": fit["sigma"],
            "free_pct": fit["rms_free_pct"],
            "note": f"staircase with 10-90% edges {d['delay']['edge_rise_frac']:.2f} tau, sigma held at "
                    f"{hs:.3f} tau (free fit {fit['rms_free_pct']:.1f} %); sharp steps would give "
                    f"{sharp['rms_dev_pct']:.1f} %"}


# ---------------------------------------------------------------- delay
def delay_spread_ratio(d: dict) -> float:
    """Worst max/min tap delay: first-order sensitivities stacked worst case (the supply's spread from the
    spec's conditions, the devices' from spec/design.yaml)."""
    lo, hi = supplies()
    sp, sens = {**d["device"]["spread"], "vdd": (hi - lo) / (hi + lo)}, d["delay"]["sens"]
    hi = lo = 1.0
    for key, s in sens.items():
        hi *= 1 + s * sp[key]
        lo *= 1 - s * sp[key]
    return hi / lo


def hand_tap_delay(d: dict) -> dict:
    """Starved inverter: t_inv = C (VDD/2) / I, two per tap -> I = C VDD / tau.

    With the nominal centred between the extremes, the deviation is
    (r - 1)/(r + 1) for a spread ratio r.
    """
    vdd, c = nominal().vdd, d["delay"]["c_node_ff"] * 1e-15
    taus = d["delay"]["settings_ps"]
    r = delay_spread_ratio(d)
    dev = (r - 1) / (r + 1)
    ibias = [c * vdd / (t * 1e-12) * 1e6 for t in taus]
    return {"value": 100 * dev, "unit": "% worst", "spread_ratio": r, "ibias_ua": ibias,
            "min_ps": [t * (1 - dev) for t in taus], "max_ps": [t * (1 + dev) for t in taus],
            "note": f"max/min {r:.2f} (<= {1.3/0.7:.2f} allowed); bias "
                    + "/".join(f"{i:.0f}" for i in ibias) + " uA"}


# ---------------------------------------------------------------- matching
def sigma_id_unit(d: dict) -> float:
    """Relative current mismatch of one unit device, Pelgrom area scaling of
    the measured reference device."""
    ref, u = d["device"]["mc_ref"], d["dac"]["unit"]
    return ref["sigma_id"] * math.sqrt(ref["w"] * ref["l"] / (u["w"] * u["l"]))


def weight_error_sigmas(d: dict) -> list:
    """1 sigma error of each cell's weight relative to the mean unit:
    e_k = delta_k - sum_j (w_j/W) delta_j, var(delta_j) = s_u^2 / (w_j m)."""
    w = np.asarray(d["dac"]["weights"], float)
    m = d["dac"]["unit"]["m"]
    s2 = sigma_id_unit(d) ** 2 / (w * m)
    W = w.sum()
    out = []
    for k in range(w.size):
        var = s2[k] * (1 - 2 * w[k] / W) + np.sum((w / W) ** 2 * s2)
        out.append(100 * math.sqrt(var))
    return out


def hand_weight_error(d: dict) -> dict:
    e = weight_error_sigmas(d)
    u = d["dac"]["unit"]
    return {"value": max(e), "unit": "%", "per_cell": e,
            "note": f"unit {u['m']}x {u['w']}/{u['l']} um, sigma(Id) {100*sigma_id_unit(d):.2f} % per device"}


# ---------------------------------------------------------------- mixer
def tail_sigma_delta(d: dict) -> float:
    """1 sigma relative difference of the two tails' pedestal currents.

    Per side: the pedestal source (n base devices, Pelgrom on the DAC base
    device) and the diode-to-tail mirror (2 A_VT / Vov * sqrt(1/A_d + 1/A_t));
    the difference of two sides is sqrt(2) times one side.
    """
    tm = d["mixer"]["tail_mismatch"]
    s_ped = sigma_id_unit(d) / math.sqrt(tm["pedestal_devices"])
    s_mir = 2 * d["device"]["a_vt_mv_um"] * 1e-3 / tm["vov"] * math.sqrt(
        1 / tm["mirror_diode_um2"] + 1 / tm["mirror_tail_um2"])
    return math.sqrt(2) * math.hypot(s_ped, s_mir)


def pedestal_tail_a(d: dict) -> float:
    m = d["mixer"]
    return m["mirror_k"] * m["pedestal_ua"] * 1e-6


def r_side(d: dict) -> float:
    m = d["mixer"]
    return 1 / (1 / m["r_load_ohm"] + 2 / m["r_ext_diff_ohm"])


def switch_fundamental(d: dict) -> float:
    """Fundamental of tanh(A cos x / vsw) (4/pi for a hard switch)."""
    lo = d["mixer"]["lo"]
    x = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    return float(2 * np.mean(np.tanh(lo["amp_v"] * np.cos(x) / lo["vsw"]) * np.cos(x)))


def hand_out_peak(d: dict, tail_a_scale: float = 1.0) -> dict:
    """Vd = (tail A - tail B) at the envelope peak x tanh(A_LO/V_sw) x R_side,
    LO crest aligned.  Tail A = s K (4 Iu + Iped), tail B = K Iped; s = 1 in
    the design and 0.5 with the tail device halved (planted fault), when the
    pedestal no longer cancels."""
    m, dac = d["mixer"], d["dac"]
    k, iu, iped = m["mirror_k"], dac["iunit_ua"] * 1e-6, m["pedestal_ua"] * 1e-6
    i = tail_a_scale * k * (max(dac["weights"]) * iu + iped) - k * iped
    lo = m["lo"]
    crest = math.tanh(lo["amp_v"] / lo["vsw"])
    v = i * crest * r_side(d)
    pole = 1 / (2 * math.pi * r_side(d) * m["c_out_ff"] * 1e-15)
    return {"value": 1e3 * v, "unit": "mV", "pole_ghz": pole / 1e9,
            "note": f"{1e3*i:.2f} mA commuted x {r_side(d):.1f} ohm/side, pole {pole/1e9:.1f} GHz, "
                    f"carrier fundamental {switch_fundamental(d):.2f}"}


def hand_lo_leakage(d: dict, k_sigma: float = 3.0) -> dict:
    """With the window open and no pulse both tails carry K*Iped; the quad
    cancels it but for their mismatch dI, which it commutes at the LO like
    the signal: leak / pulse = dI / (eta I_tail)."""
    m = d["mixer"]
    di = k_sigma * tail_sigma_delta(d) * pedestal_tail_a(d)
    ratio = di / (m["eta"] * m["i_tail_ma"] * 1e-3)
    return {"value": 20 * math.log10(ratio), "unit": "dB",
            "note": f"{k_sigma:.0f} sigma tail mismatch {1e6*di:.0f} uA of {1e3*pedestal_tail_a(d):.1f} mA pedestal"}


# ---------------------------------------------------------------- currents
def hand_supply_avg(d: dict) -> dict:
    vdd = row_vdd("supply_avg")
    m, dac, dl = d["mixer"], d["dac"], d["delay"]
    rate = 1 / pulse_period()
    i_gated = m["i_tail_ma"] * 1e-3 + sum(dac["weights"]) * dac["iunit_ua"] * 1e-6
    duty = m["window_ns"] * 1e-9 * rate if m["tail_gated"] else 1.0
    n_nodes = (dl["intervals"] + 1) * dl["inverters_per_tap"] + 8  # taps + mux/drive
    i_dyn = 2 * n_nodes * dl["c_node_ff"] * 1e-15 * vdd * rate
    i = d["bias"]["i_static_ua"] * 1e-6 + i_gated * duty + i_dyn
    return {"value": 1e3 * i, "unit": "mA",
            "note": f"static {d['bias']['i_static_ua']:.0f} uA + gated {1e3*i_gated:.2f} mA x duty {duty:.3f}"
                    + ("" if m["tail_gated"] else " (tail not gated!)")}


def hand_float_select(d: dict) -> dict:
    """Pull-down holds the pin at 0.9 V * Rpd/(Rpd + 1 Mohm), below Vt: logic 0."""
    b = d["bias"]
    vdd = row_vdd("float_select_current")
    r_mid = float_r_mid()
    v_pin = 0.5 * vdd * b["pulldown_ohm"] / (b["pulldown_ohm"] + r_mid)
    i = b["i_static_ua"] * 1e-6 + 2 * 0.5 * vdd / (b["pulldown_ohm"] + r_mid)
    return {"value": 1e3 * i, "unit": "mA", "v_pin": v_pin,
            "note": f"pin held at {1e3*v_pin:.0f} mV with 1 Mohm to mid-rail"}


def hand_disabled(d: dict) -> dict:
    dv = d["device"]
    i = d["bias"]["footer_w_um"] * dv["ioff_n_a_per_um"]
    return {"value": 1e6 * i, "unit": "uA",
            "note": f"{d['bias']['footer_w_um']:.0f} um nfet footer off at ff/125 C; pfets l>=0.5"}


def hand_jitter(d: dict) -> dict:
    """Starved stage: charge noise of the bias device over the stage time,
    sigma_t = sqrt(S_i/2 * t_stage) / I, S_i = 4 k T gamma gm, summed over stages."""
    dl = d["delay"]
    cond = spec_row("jitter")["conditions"]
    T = 273.15 + float(cond["temp_c"][0])
    tau = max(dl["settings_ps"]) * 1e-12
    c = dl["c_node_ff"] * 1e-15
    vdd = float(cond["vdd_v"][0])
    i = c * vdd / tau
    gm = 2 * i / dl["vov_starve"]
    s_i = 4 * K_B * T * dl["noise_gamma"] * gm
    t_stage = tau / dl["inverters_per_tap"]
    n = dl["intervals"] * dl["inverters_per_tap"] + 4
    sig = math.sqrt(n) * math.sqrt(s_i / 2 * t_stage) / i
    return {"value": 1e12 * sig, "unit": "ps", "note": f"{n} stages, I={1e6*i:.1f} uA, S_i={math.sqrt(s_i)*1e12:.2f} pA/rtHz"}


def hand_area(d: dict) -> dict:
    a = d["area"]
    mim = (a["mim_coupling_pf"] + a["mim_decap_pf"]) * 1e-12 / d["device"]["mim_f_per_um2"]
    core = mim + a["fet_um2"] + a["res_um2"] + a["pnp_um2"]
    total = core * a["routing_factor"] / 1e6
    return {"value": total, "unit": "mm2", "note": f"MIM {mim:.0f} um2 of {core:.0f} um2 devices x {a['routing_factor']}"}


def hand_spectrum(sigma_t: float, f_lo: float) -> dict:
    """-10 dB band of a Gaussian of sigma_t on a cosine carrier (crest aligned)."""
    f = np.linspace(0, f_lo + 6 / (2 * np.pi * sigma_t), 20001)
    g = lambda x: np.exp(-0.5 * (2 * np.pi * x * sigma_t) ** 2)
    a = g(f - f_lo) + g(f + f_lo)
    above = np.nonzero(a >= a.max() * 10 ** -0.5)[0]
    fl, fh = f[above[0]], f[above[-1]]
    return {"fc": 0.5 * (fl + fh), "bw": fh - fl, "fl": fl, "fh": fh}


def axial_resolution(bw: float) -> float:
    return C0 / (2 * bw)


def hand_agreement(d: dict) -> dict:
    """Expected view difference from the one soft assumption, the edge rate:
    sigma with edges 50 % slower than assumed."""
    w = d["dac"]["weights"]
    r = edge_t0_over_tau(d)
    diff = sigma_staircase(w, 1.5 * r) / sigma_staircase(w, r) - 1
    return {"value": 100 * diff, "unit": "%", "note": "sigma shift for edges 1.5x slower than modelled"}


HAND = {f.__name__: f for f in (hand_tap_delay, hand_weight_error, hand_envelope_fit, hand_envelope_sigma,
                                hand_out_peak, hand_lo_leakage, hand_supply_avg, hand_float_select,
                                hand_disabled, hand_jitter, hand_area, hand_agreement)}


# ---------------------------------------------------------------- table
def margin(limit: dict, value: float, unit: str = "") -> float | None:
    """Signed margin: positive passes.  dB limits in dB, others in % of limit."""
    if "max" in limit:
        return limit["max"] - value if unit == "dB" else 100 * (limit["max"] - value) / abs(limit["max"])
    if "min" in limit:
        return 100 * (value - limit["min"]) / abs(limit["min"])
    if "max_abs" in limit:
        return limit["max_abs"] - abs(value)
    if "tol_frac" in limit:
        return 100 * limit["tol_frac"] - value
    return None


def limit_text(limit: dict, unit: str) -> str:
    if "target" in limit:
        return "/".join(str(x) for x in limit["target"]) + f" {unit} +-{100*limit['tol_frac']:.0f}%" + (
            ", monotonic" if limit.get("monotonic") else "")
    if "max" in limit:
        return f"<= {limit['max']:g} {unit}"
    if "min" in limit:
        return f">= {limit['min']:g} {unit}"
    if "max_abs" in limit:
        return f"|dev| <= {limit['max_abs']:g} {unit}"
    return limit.get("note", "")


def table() -> list:
    d = load_design()
    rows = []
    for row in load_spec()["rows"]:
        h = HAND[row["hand"]](d)
        value = h["value"]
        # the sigma row's hand figure is the reference itself: its deviation is 0
        mval = 0.0 if row["name"] == "envelope_sigma" else value
        rows.append({
            "name": row["name"], "unit": row["unit"], "text": row["text"],
            "user": limit_text(row["user"], row["unit"]), "limit": limit_text(row["limit"], row["unit"]),
            "hand": value, "hand_unit": h["unit"], "hand_note": h.get("note", ""),
            "margin": margin(row["limit"], mval, row["unit"]),
            "revised": row.get("revised", ""), "added": row.get("added", ""),
            "bench": row["bench"], "measure": row["measure"],
        })
    return rows


def spectrum_rows() -> list:
    """Hand centre frequency, bandwidth and axial resolution per setting and LO."""
    d = load_design()
    s = sigma_staircase(d["dac"]["weights"], edge_t0_over_tau(d))
    out = []
    for k, tau in enumerate(d["delay"]["settings_ps"]):
        for f_lo in row_los("agreement"):
            sp = hand_spectrum(s * tau * 1e-12, f_lo * 1e9)
            out.append({"setting": k, "tau_ps": tau, "lo_ghz": f_lo, "sigma_ps": s * tau,
                        "fc_ghz": sp["fc"] / 1e9, "bw_ghz": sp["bw"] / 1e9,
                        "axial_cm": 100 * axial_resolution(sp["bw"])})
    return out
