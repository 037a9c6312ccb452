"""Transistor view against the behavioural view (issue 5): envelope sigma,
centre frequency and -10 dB bandwidth for every setting at each LO.

The behavioural side is the numpy model with its own parameters from
spec/design.yaml and the hand analysis; nothing is fitted to the waveform it
is compared with.  Two bench conditions are matched, because they are inputs
and not properties of the shaper: the model runs on the transistor bench's
time grid (same trigger time and record length), and its LO is given the
phase the transistor bench's LO has at the transistor's envelope centre
(the carrier-to-envelope phase moves the spectrum of a pulse a few LO
periods long, and is set by the bench, not by the design).
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from . import QushapeError, measure
from .gates import judge
from .tools import build_root

T_TRIG = 1e-9  # trigger edge of ngspice/tb_shaper_pulse (qushape.sim.shaper.pulse)
KEYS = ("sigma_ps", "fc_ghz", "bw_ghz")
GATED = ("sigma_ps", "bw_ghz")  # the spec row `agreement` holds these two; fc is reported


def lo_list() -> list:
    """The agreement row's LO frequencies (GHz), from its spec conditions."""
    from .sim.corners import row_los
    return row_los("agreement")


def pex_netlist() -> Path:
    return build_root() / "pex" / "shaper.spice"


def transistor_netlist(view: str, fault: str | None = None) -> Path:
    """Netlist of the subckt `shaper` the pulse bench instantiates."""
    if view == "schematic":
        from .sim.shaper import netlist
        return private_copy(netlist(fault=fault), f"agree_{view}")
    if view == "extracted":
        if fault:
            raise QushapeError("planted faults apply to the schematic view only")
        if not pex_netlist().is_file():
            raise QushapeError("run qushape pex first (no build/pex/shaper.spice)")
        return extracted_bench_netlist(pex_netlist())
    raise QushapeError(f"unknown transistor view {view!r}: choose schematic or extracted")


def private_copy(net: Path, owner: str) -> Path:
    """Copy a netlist out of the shared build/net/, which other commands rewrite
    while our ngspice runs still have to read it."""
    from .tools import build_dir
    out = build_dir("net", owner) / net.name
    out.write_text(Path(net).read_text())
    return out


def extracted_bench_netlist(pex: Path) -> Path:
    """The PEX netlist as the bench needs it: a bench netlist made by the layout
    flow when it offers one, else an error that says what is missing."""
    try:
        from .verify.pex import bench_netlist  # built by the layout-top flow
    except ImportError:
        raise QushapeError("the extracted shaper has no bench netlist yet (qushape.verify.pex.bench_netlist): "
                           "run qushape pex first") from None
    return Path(bench_netlist(pex))


def transistor_figures(w: dict) -> dict:
    """sigma, fc, BW of one transistor pulse and the envelope centre; a missing
    pulse is a measured failure (NaN), not a crash."""
    from .sim.shaper import pulse_figures
    try:
        f = pulse_figures(w)
        return {"sigma_ps": f["sigma_ps"], "fc_ghz": f["fc_ghz"], "bw_ghz": f["bw_ghz"], "mu": f["mu_s"],
                "peak_mv": f["peak_mv"], "error": ""}
    except Exception as exc:  # noqa: BLE001 -- any failure to find a pulse is reported per case
        return {"sigma_ps": math.nan, "fc_ghz": math.nan, "bw_ghz": math.nan, "mu": math.nan,
                "peak_mv": 1e3 * measure.diff_peak(w["vout"]), "error": str(exc).splitlines()[0][:80]}


def model_waves(setting: int, f_lo_ghz: float, t: np.ndarray, mu_t: float = math.nan,
                lo_phase_deg: float = 0.0, tau: float | None = None) -> tuple:
    """The behavioural model on the transistor bench's grid and LO phase: (waves, LO phase in deg).

    mu_t is the transistor envelope centre; the model's LO phase is chosen so
    that the LO has the same phase at the model's own envelope centre.  With
    no transistor pulse the model's LO crest is aligned with its envelope.
    tau (s): the model's tap delay, when not the design's (a corner's measured timing).
    """
    from .model.behav import params_from_design, simulate
    f_lo = f_lo_ghz * 1e9
    p = params_from_design(setting, f_lo, lo_phase_deg=0.0, t_trig=T_TRIG, tau=tau)
    mu_m = p.t_centre  # symmetric weights and edges: the envelope centre is exact
    if math.isnan(mu_t):
        ph = math.degrees(math.pi / 2 - 2 * math.pi * f_lo * mu_m) % 360.0
    else:
        ph = (lo_phase_deg + 360.0 * f_lo * (mu_t - mu_m)) % 360.0
    p = params_from_design(setting, f_lo, lo_phase_deg=ph, t_trig=T_TRIG, tau=tau)
    w = simulate(p, np.asarray(t, dtype=float))
    # the current the quad commutes: the model's counterpart of the bench's tail difference
    w["i_steer"] = p.eta * p.i_tail * w["env"] / (p.peak_units * p.iunit)
    return w, ph


def model_figures(setting: int, f_lo_ghz: float, t: np.ndarray, mu_t: float = math.nan,
                  lo_phase_deg: float = 0.0, tau: float | None = None) -> dict:
    w, ph = model_waves(setting, f_lo_ghz, t, mu_t, lo_phase_deg, tau)
    fit = measure.envelope_fit(w["t"], w["env"])
    sp = measure.centre_and_bw(w["t"], w["vout"])
    return {"sigma_ps": 1e12 * fit["sigma"], "fc_ghz": sp["fc"] / 1e9, "bw_ghz": sp["bw"] / 1e9,
            "mu": fit["mu"], "lo_phase_deg": ph}


def compare(setting: int, f_lo_ghz: float, w: dict, lo_phase_deg: float = 0.0, tau: float | None = None) -> dict:
    """One row: both views' figures and the difference in % of the model's (tau: model_waves)."""
    tr = transistor_figures(w)
    mo = model_figures(setting, f_lo_ghz, w["t"], tr["mu"], lo_phase_deg, tau)
    diff = {k: (measure.rel_diff(tr[k], mo[k]) if math.isfinite(tr[k]) else math.nan) for k in KEYS}
    ok = all(judge("agreement", diff[k]).ok for k in GATED)
    return {"setting": setting, "lo_ghz": f_lo_ghz, "transistor": tr, "model": mo, "diff_pct": diff, "pass": ok}


def run(view: str = "schematic", settings=(0, 1, 2, 3), los=None, jobs: int = 2, fault: str | None = None,
        corner=None) -> list:
    """Pulse bench for each setting x LO (parallel), compared with the model."""
    from .sim.corners import corner_lib, nominal
    from .sim.runner import run_parallel
    from .sim.shaper import pulse
    c = corner or nominal()
    los = lo_list() if los is None else [float(f) for f in los]
    net = transistor_netlist(view, fault)
    tag = f"_agree_{view}" + (f"_{fault}" if fault else "")
    cases = [(s, f) for s in settings for f in los]
    corner_lib()  # write the shared library once, before the threads read it

    def one(case):
        s, f = case
        try:
            if view == "extracted":   # device names are gone: envelope from the outputs, I/Q pair
                from .sim.extracted import iq_pulse
                w = iq_pulse(c, s, net, tag, jobs=1, f_lo=f * 1e9)
            else:
                w = pulse(c, s, f_lo=f * 1e9, lo_phase_deg=0.0, net=net, tag=tag)
        except (KeyError, QushapeError) as exc:
            if view != "extracted":
                raise
            # the bench reads the envelope as the mixer tail-device currents (x1.xrf.xmix.xmta/xmtb)
            # and the drive nodes x1.d1/x1.d5; a flat extraction must keep them for this comparison
            raise QushapeError(f"the extracted bench run gave no envelope probe ({exc}): the extracted "
                               "netlist must keep the mixer tail devices and drive nodes the bench reads") from exc
        return compare(s, f, w)

    label = f"agree {view}{' ' + fault if fault else ''}: pulse benches"
    return run_parallel([lambda k=k: one(k) for k in cases], label, workers=jobs)


def worst(rows: list) -> float:
    """The gated difference with the least margin (qushape.gates.worst); NaN (no pulse) is the worst."""
    from .gates import worst as least
    vals = {(i, k): r["diff_pct"][k] for i, r in enumerate(rows) for k in GATED}
    return vals[least("agreement", vals)] if vals else math.nan


def table(rows: list, view: str) -> str:
    lim = judge("agreement", 0.0).limit
    head = (f"{'set':>3} {'LO GHz':>6} | {'sigma ps tr/model':>19} {'d%':>6} | {'fc GHz tr/model':>17} {'d%':>6} | "
            f"{'BW GHz tr/model':>17} {'d%':>6} | verdict")
    lines = [f"{view} view vs behavioural model (limit {lim} on sigma and BW; fc reported)", head, "-" * len(head)]

    def pct(v):
        return f"{v:6.1f}" if math.isfinite(v) else f"{'-':>6}"

    for r in rows:
        t, m, d = r["transistor"], r["model"], r["diff_pct"]
        bad = [k.split("_")[0] for k in GATED if not judge("agreement", d[k]).ok]
        verdict = "PASS" if r["pass"] else "FAIL " + ",".join(bad)
        if t["error"]:
            verdict += f" (no pulse: peak {t['peak_mv']:.1f} mV)"
        lines.append(f"{r['setting']:>3} {r['lo_ghz']:>6g} | {t['sigma_ps']:>8.1f}/{m['sigma_ps']:<9.1f} {pct(d['sigma_ps'])} | "
                     f"{t['fc_ghz']:>7.3f}/{m['fc_ghz']:<8.3f} {pct(d['fc_ghz'])} | "
                     f"{t['bw_ghz']:>7.3f}/{m['bw_ghz']:<8.3f} {pct(d['bw_ghz'])} | {verdict}")
    wv = worst(rows)
    ws = f"{wv:.1f} %" if math.isfinite(wv) else "no pulse in some case"
    lines.append(f"worst sigma/BW difference: {ws} (limit {lim}); "
                 f"{sum(r['pass'] for r in rows)}/{len(rows)} cases pass")
    return "\n".join(lines)


def report_md(rows: list, view: str, corner: str) -> str:
    return (f"# Agreement: {view} view vs behavioural model\n\n"
            f"Written by `qushape agree --view {view}`. Pulse bench `ngspice/tb_shaper_pulse.spice` at {corner}, "
            "LO 0.5 V per side from 50 ohm, LO phase 0 at t = 0; the model runs on the same time grid with the LO "
            "phase the bench has at the transistor envelope centre. Model parameters: spec/design.yaml + hand "
            "analysis, not fitted.\n\n```\n" + table(rows, view) + "\n```\n")
