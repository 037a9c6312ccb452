"""The extracted view on the schematic's benches (issue 5), and its report.

The PEX netlist (build/pex/shaper.spice, `qushape pex`) replaces the schematic's
shaper in the same decks.  Internal device names do not survive extraction, so
the envelope is taken where both views can be probed: at the outputs, as the
|I + jQ| of two runs whose LO differs by 90 degrees (qushape.measure.iq_envelope).
Both views are measured this way, so the shift between them is like for like.
"""
from __future__ import annotations

import json
import time
from functools import lru_cache
from pathlib import Path

import numpy as np

from .. import QushapeError, agree, measure, project_root
from ..gates import Figure, least_margin, point as gate_point, point_text, worst
from ..spec import table
from ..tools import atomic_write, build_root
from . import benches, phase
from .benches import PERIOD, echoed, run_text
from .corners import Corner, gate_corners, mc_plan, nominal
from .runner import header, run_parallel
from .shaper import F_LO, pulse, pulse_figures

TAG = "_xview"          # run folders of this module, apart from the other sweeps'
PHASES = (0.0, 90.0)    # I and Q runs


def pex_bench_net() -> Path:
    """build/pex/shaper.spice with the schematic's pin order, or a one-line error."""
    from ..verify.pex import bench_netlist
    pex = agree.pex_netlist()
    if not pex.is_file():
        raise QushapeError("no build/pex/shaper.spice: run qushape layout and qushape pex first")
    return bench_netlist(pex)


def iq_pulse(c: Corner, setting: int, net: Path, tag: str, jobs: int = 2, f_lo: float = F_LO,
             t_stop: float = 10e-9) -> dict:
    """The I and Q pulse runs of one view; waveforms of the I run with env = |I + jQ|.
    A pulse that runs into the end of the record (peak in its last 2 ns: the extracted
    line is slow) is run again on a record 6 ns longer, same trigger."""
    runs = run_parallel([lambda ph=ph: pulse(c, setting, f_lo=f_lo, lo_phase_deg=ph, net=net, tag=tag + TAG,
                                             probe="out", t_stop=t_stop) for ph in PHASES],
                        label=f"{c} s{setting}{tag}", workers=jobs)
    w = combine(runs[0], runs[1], f_lo)
    if w["t"][np.argmax(w["env"])] > w["t"][-1] - 2e-9 and t_stop < 22e-9:
        return iq_pulse(c, setting, net, tag, jobs, f_lo, t_stop + 6e-9)
    return w


def combine(w_i: dict, w_q: dict, f_lo: float = F_LO) -> dict:
    w = dict(w_i)
    w["env"] = measure.iq_envelope(w_i["vout"], w_q["vout"], w_i["t"], f_lo)
    w["vout_q"] = w_q["vout"]
    return w


def pair_point(c: Corner, setting: int, net: Path, tag: str, jobs: int = 2, f_lo: float = F_LO) -> tuple:
    """The I/Q pair of one view: (waveforms, figures() with the agreement against the behavioural model).
    The envelope |I + jQ| does not depend on the LO phase; out_peak does: search_point."""
    w = iq_pulse(c, setting, net, tag, jobs, f_lo)
    f = figures(w)
    ag = agree.compare(setting, f_lo / 1e9, w)
    f["agree"] = {"sigma_pct": ag["diff_pct"]["sigma_ps"], "bw_pct": ag["diff_pct"]["bw_ghz"]}
    return w, f


def search_point(c: Corner, setting: int, net: Path, tag: str, jobs: int = 2, f_lo: float = F_LO) -> dict:
    """pair_point's figures with out_peak at the worst LO phase found by search (qushape.sim.phase).

    The I/Q pair (0/90 deg) gives the output envelope and its centre; the search runs the LO zero
    there, the crest and the grid between, then refines around the worst.  The envelope rows are
    the worse of the two I/Q pairs the search holds (0/90 and zero/crest)."""
    w, f = pair_point(c, setting, net, tag, jobs, f_lo)
    fit = measure.envelope_fit(w["t"], w["env"])
    # the search's records end 1 ns after the pulse (centre + 4 sigma); one time grid for every run
    t_stop = min(float(w["t"][-1]), max(4e-9, 0.5e-9 * np.ceil((fit["mu"] + 4 * fit["sigma"] + 1e-9) / 0.5e-9)))
    keep = w["t"] <= t_stop + 1e-15
    w = {k: (v[keep] if isinstance(v, np.ndarray) and v.shape == w["t"].shape else v) for k, v in w.items()}
    vouts = {0.0: w["vout"], 90.0: w["vout_q"]}

    def peaks_at(phases):
        todo = [ph for ph in phases if ph not in vouts]
        runs = run_parallel([lambda ph=ph: pulse(c, setting, f_lo=f_lo, lo_phase_deg=ph, net=net, tag=tag + TAG,
                                                 probe="out", t_stop=t_stop) for ph in todo],
                            label=f"{c} s{setting}{tag} LO phase search", workers=jobs)
        for ph, r in zip(todo, runs):
            vouts[ph] = r["vout"][:len(w["t"])]
        return {ph: 1e3 * measure.diff_peak(vouts[ph]) for ph in phases}

    s = phase.search(peaks_at, fit["mu"], f_lo, done={ph: 1e3 * measure.diff_peak(v) for ph, v in vouts.items()})
    z, cr = s["zero_phase_deg"], s["crest_phase_deg"]
    return {**f, **worse_pair(f, w, vouts[z], vouts[cr], f_lo), "peak_mv": s["peak_worst"],
            "peak_crest_mv": s["peak_crest"], "worst_offset_deg": s["worst_offset_deg"], "zero_phase_deg": z,
            "search_record_ns": 1e9 * t_stop, "lo_runs": s["runs"], "peaks_mv": s["peaks"]}


def worse_pair(f: dict, w: dict, v_zero, v_crest, f_lo: float) -> dict:
    """Envelope rows as the worse of the 0/90 pair (figures f) and the zero/crest pair (I at the LO zero,
    Q at the crest, on w's time grid): |I + jQ| does not depend on the start phase, but a switching quad
    leaves a phase-dependent ripple in it."""
    f2 = figures(dict(w, vout=v_zero, vout_q=v_crest, env=measure.iq_envelope(v_zero, v_crest, w["t"], f_lo)))
    pair = {"0/90": f, "zero/crest": f2}
    rms = pair[worst("envelope_rms_dev", {k: x["rms_dev_pct"] for k, x in pair.items()})]
    sig = pair[worst("envelope_sigma", {k: x["sigma_dev_pct"] for k, x in pair.items()})]
    return {"rms_dev_pct": rms["rms_dev_pct"], "rms_free_pct": rms["rms_free_pct"],
            "sigma_dev_pct": sig["sigma_dev_pct"], "sigma_over_tau": sig["sigma_over_tau"], "sigma_ps": sig["sigma_ps"]}


def stored_pair(c: Corner, setting: int, view: str, f_lo: float = F_LO, t_stop: float = 10e-9) -> dict:
    """The I/Q pair of a finished run() read back from its run folders (re-measure without
    ngspice), with the same longer-record rule as iq_pulse."""
    from ..tools import build_dir
    from .ngspice import read_wrdata
    ws = []
    rec = "" if t_stop == 10e-9 else f"_rec{t_stop * 1e9:g}ns"
    for ph in PHASES:
        f = build_dir("sim", "tb_shaper_pulse_out",
                      f"{c.tag}_s{setting}_lo{f_lo/1e9:g}_ph{ph:g}{rec}_{view}{TAG}") / "out.txt"
        if not f.is_file():
            raise QushapeError(f"no stored run {f}")
        w = read_wrdata(f)
        ws.append({"t": w["time"], "vout": w["vdiff"], "env": None, "isup": w["isup"], "d1": w["v(x1.d1)"],
                   "d5": w["v(x1.d5)"], "vdd": c.vdd})
    w = combine(ws[0], ws[1], f_lo)
    if w["t"][np.argmax(w["env"])] > w["t"][-1] - 2e-9 and t_stop < 22e-9:
        return stored_pair(c, setting, view, f_lo, t_stop + 6e-9)
    return w


def stored_figures(c: Corner, setting: int, view: str, f_lo: float = F_LO) -> dict:
    """search_point's figures re-measured from the stored runs: the 0/90 pair and the zero/crest pair read back
    from their run folders, out_peak from the search result the run that made them kept."""
    from ..tools import build_dir
    from .ngspice import read_wrdata
    keep = build_root() / "sim" / "extracted_points.json"
    old = json.loads(keep.read_text()).get(f"{c}|{setting}", {}).get(view, {}) if keep.is_file() else {}
    if "lo_runs" not in old:
        raise QushapeError(f"no stored out_peak search for {c} s{setting} {view}: run without --stored")
    w = stored_pair(c, setting, view, f_lo)
    f = figures(w)
    worst = float(min(old["peaks_mv"], key=old["peaks_mv"].get))
    z = old.get("zero_phase_deg", phase.wrap(worst - old["worst_offset_deg"]))
    runs = []
    for ph in (z, phase.wrap(z + 90.0)):
        stem = f"{c.tag}_s{setting}_lo{f_lo / 1e9:g}_ph{ph:g}"   # a search record as long as the pair's has no _rec
        hits = sorted(p for pat in (f"{stem}_{view}{TAG}", f"{stem}_rec*ns_{view}{TAG}")
                      for p in build_dir("sim", "tb_shaper_pulse_out").glob(f"{pat}/out.txt"))
        if not hits:
            raise QushapeError(f"no stored search run at LO phase {ph:g} for {c} s{setting} {view}")
        runs.append(read_wrdata(hits[-1]))
    n = min(len(r["time"]) for r in runs)
    short = {k: (v[:n] if isinstance(v, np.ndarray) and v.shape == w["t"].shape else v) for k, v in w.items()}
    return {**f, **worse_pair(f, short, runs[0]["vdiff"][:n], runs[1]["vdiff"][:n], f_lo),
            **{k: old[k] for k in ("peak_mv", "peak_crest_mv", "worst_offset_deg", "lo_runs", "peaks_mv")}}


def figures(w: dict) -> dict:
    """Spec figures of one I/Q pulse: tap delay, envelope, mean supply (out_peak: search_point)."""
    f = pulse_figures(w)
    t, isup = w["t"], w["isup"]
    i_idle = float(np.mean(isup[(t > 0.1e-9) & (t < 0.9e-9)]))
    q = float(np.trapezoid(isup, t))
    return {**f,
            # the I and Q runs' peaks: two LO phases, not the worst (search_point finds that)
            "peak_iq_mv": [1e3 * measure.diff_peak(w["vout"]), 1e3 * measure.diff_peak(w["vout_q"])],
            "i_idle_ma": 1e3 * i_idle,
            # one 10 ns record at 1 GHz LO, then idle for the rest of the 100 ns period
            "i_avg_ma": 1e3 * (q + max(i_idle, float(np.mean(isup[t > t[-1] - 1e-9]))) * (PERIOD - t[-1])) / PERIOD}


def disabled(c: Corner, net: Path, tag: str, stored: bool = False) -> dict:
    """Supply current, EN low, TRIG low, LO at rest, selects low: one operating point."""
    if stored:
        from ..tools import build_dir
        log = build_dir("sim", "tb_disabled_shaper", f"{c.tag}{tag}{TAG}_corners") / "tb_disabled_shaper.log"
        return {"i_disabled_ua": 1e6 * echoed(log.read_text(), "idis")}
    tpl = (project_root() / "ngspice" / "tb_shaper_static.spice").read_text()
    body = tpl.format(netlist=net, en=0, sel0="VS0 sel0 0 0", sel1="VS1 sel1 0 0", ic="")
    ctl = "set num_threads=1\nop\nlet i0=-i(vvdd)\necho \"idis = $&i0\"\n"
    log, _ = run_text("tb_disabled_shaper", header(c) + body + "\n.control\n" + ctl + "quit\n.endc\n.end\n",
                      c, extra=tag + TAG)
    return {"i_disabled_ua": 1e6 * echoed(log, "idis")}


def float_select(c: Corner, net: Path, tag: str, stored: bool = False) -> dict:
    """The schematic's floating-select bench (benches.float_select) on one view's shaper."""
    if stored:
        from ..tools import build_dir
        log = build_dir("sim", benches.FLOAT_SEL, f"{c.tag}{tag}{TAG}{benches.TAG}") / f"{benches.FLOAT_SEL}.log"
        return benches.float_select_figures(log.read_text())
    return benches.float_select(c, {"shaper": net}, extra=tag + TAG)


# ---------------------------------------------------------------- report


def supply_avg(c: Corner, setting: int, net: Path, tag: str, stored: bool = False) -> dict:
    """The schematic's supply_avg bench (benches.supply: 30 ns record, 2 GHz LO) on one view's shaper."""
    if stored:
        from ..tools import build_dir
        d = build_dir("sim", benches.SUPPLY, c.tag + benches.supply_dir(setting, extra=tag + TAG) + benches.TAG)
        return benches.supply_figures((d / f"{benches.SUPPLY}.log").read_text())
    return benches.supply(c, setting, {"shaper": net}, extra=tag + TAG)


def measure_point(c: Corner, setting: int, nets: dict, jobs: int = 2, stored: bool = False) -> dict:
    """Both views at one corner and setting: {'schematic': figs, 'extracted': figs, 'seconds': {...}}.
    Each view: the I/Q pulse pair (10 ns record) and the supply bench (30 ns record), all in parallel;
    i_avg_ma is the supply bench's (the 10 ns record's estimate is kept as i_avg_rec_ma)."""
    def pair(view, net):
        t0 = time.time()
        try:
            f = stored_figures(c, setting, view) if stored else search_point(c, setting, net, f"_{view}", jobs)
        except Exception as exc:  # a pulse that cannot be fitted is a measured failure of that point
            f = {"error": str(exc)}
        return f, None if stored else round(time.time() - t0, 1)

    def sup(view, net):
        try:
            return supply_avg(c, setting, net, f"_{view}", stored)
        except Exception as exc:
            return {"error": str(exc)}

    views = list(nets.items())
    res = run_parallel([lambda v=v, n=n: pair(v, n) for v, n in views] + [lambda v=v, n=n: sup(v, n) for v, n in views],
                       label=f"{c} s{setting} both views", workers=2 * len(views))
    out = {"seconds": {}}
    for (view, _), (f, sec), s in zip(views, res[:len(views)], res[len(views):]):
        if "error" not in f:
            f["i_avg_rec_ma"] = f.pop("i_avg_ma")
            f["i_avg_ma"] = s.get("i_avg_ma", float("nan"))
            f["supply"] = s
        out[view], out["seconds"][view] = f, sec
    return out


ROWS = {  # spec row: the pulse figure that it holds
    "tap_delay": "tau_ps",
    "envelope_sigma": "sigma_dev_pct",
    "envelope_rms_dev": "rms_dev_pct",
    "out_peak": "peak_mv",
    "supply_avg": "i_avg_ma",
}
BOTH = ("extracted", "schematic")


def rows_from(points: dict, dis: dict, fsel: dict) -> dict:
    """{row: {worst, corner, margin_pct, pass, unit, user, limit, hand, n_points, schematic_worst, shift_pct}}.

    points: {(corner label, setting): measure_point(...)}; dis, fsel: {corner label: {view: figs}} of the
    disabled and floating-select benches.  Every figure is judged by qushape.gates.judge; a point whose
    bench failed is missing and fails the row."""
    nan = float("nan")
    out = {}
    for name, key in ROWS.items():
        figs = {v: [Figure(name, v, gate_point(corner=lab, setting=s), p.get(v, {}).get(key, nan))
                    for (lab, s), p in points.items()] for v in BOTH}
        out[name] = _row(name, figs, len(points))
    out["disabled_current"] = _row("disabled_current", _static_figs("disabled_current", dis, lambda f: [
        (f["i_disabled_ua"], None, "")]), len(dis))
    out["float_select_current"] = _row("float_select_current", _static_figs(
        "float_select_current", fsel, benches.float_select_gated), len(fsel))
    return out


def _static_figs(row: str, per_corner: dict, values) -> dict:
    """A static bench's Figures per view; values(figs) -> [(value, case, note)]; a corner whose bench failed:
    NaN."""
    nan = float("nan")
    return {v: [Figure(row, v, gate_point(corner=lab, case=case), x, note)
                for lab, d in per_corner.items()
                for x, case, note in (values(d[v]) if "error" not in d.get(v, {"error": 1}) else [(nan, None, "")])]
            for v in BOTH}


def dac_row(stored: bool = False) -> dict:
    """Weight-error row from the DAC Monte Carlo on both views (extracted: the Magic
    extraction of the laid-out dac_steer); stored=True reads the figures a previous run kept."""
    from .dac import cell_currents, weight_error
    runs, seed = mc_plan("dac_weight_error")
    keep = build_root() / "sim" / "extracted_dac.json"
    if stored and keep.is_file():
        err = json.loads(keep.read_text())
    else:
        err = {v: [float(e) for e in weight_error(cell_currents(nominal(), view=v, runs=runs, seed=seed))]
               for v in BOTH}
        atomic_write(keep, json.dumps(err))
    at = f"{nominal()} mismatch, {runs} runs seed {seed}"
    return _row("dac_weight_error", {v: [Figure("dac_weight_error", v, gate_point(corner=at, case=f"cell {k + 1}"), x)
                                         for k, x in enumerate(e)] for v, e in err.items()}, runs)


def leak_row(points: dict, stored: bool = False) -> dict:
    """LO-leakage row on both views: tb_leak (window open, no pulse) with the schematic's gilbert_rf and
    with the extraction of the laid-out one, the row's own Monte Carlo (spec runs and seed, nominal corner
    with mismatch); the largest leak over the smallest output peak of that view at the nominal corner
    (any setting run)."""
    from .rf import extracted_leak_dir, leak_mc
    from .tapdelay import netlist as tb_netlist
    runs, seed = mc_plan("lo_leakage")
    keep = build_root() / "sim" / "extracted_leak.json"
    if stored and keep.is_file():
        leak = json.loads(keep.read_text())
    else:
        dirs = {"schematic": tb_netlist("tb_leak").parent, "extracted": extracted_leak_dir()}
        leak = {v: [1e3 * a for a in leak_mc(nominal(), d, runs, seed, extra=f"_{v}{TAG}")]
                for v, d in dirs.items()}
        atomic_write(keep, json.dumps(leak))
    tt = str(nominal())
    figs = {}
    for v, mv in leak.items():
        peaks = {f"{lab} s{s}": p[v]["peak_mv"] for (lab, s), p in points.items()
                 if lab == tt and "peak_mv" in p.get(v, {})}
        if not peaks:
            figs[v] = [Figure("lo_leakage", v, gate_point(corner=tt), float("nan"), "no reference peak")]
            continue
        at = worst("out_peak", peaks)
        dbs = {k: 20 * np.log10(max(x, 1e-9) / peaks[at]) for k, x in enumerate(mv)}
        k = worst("lo_leakage", dbs)
        figs[v] = [Figure("lo_leakage", v, gate_point(corner=f"{nominal()} mismatch MC {len(mv)} runs seed {seed}"),
                          float(dbs[k]), f"{mv[k]:.3f} mV over {peaks[at]:.1f} mV ({at})")]
    return _row("lo_leakage", figs, runs)


@lru_cache(maxsize=None)
def _table() -> dict:
    """The spec table with its hand figures (qushape.spec.table), by row, computed once for a report."""
    return {x["name"]: x for x in table()}


def _row(name: str, figs: dict, n: int) -> dict:
    """The row over both views' Figures: the extracted worst (least margin, qushape.gates) with its margin,
    the schematic worst beside it; a figure that is not a number is a missing point and fails the row."""
    lim = _table()[name]
    best = {}
    for v in BOTH:
        ok = [f for f in figs[v] if np.isfinite(f.value)]
        best[v] = (least_margin(ok), len(figs[v]) - len(ok))
    (we, missing), (ws, _) = best["extracted"], best["schematic"]
    worst_v, at, m = (None, "", None) if we is None else (we[0].value, point_text(we[0].point)
                                                           + (f" ({we[0].note})" if we[0].note else ""), we[1].margin)
    sch = None if ws is None else ws[0].value
    return {"worst": worst_v, "corner": at, "margin_pct": m, "margin_unit": "" if we is None else we[1].margin_unit,
            "pass": bool(we is not None and all(f.verdict().ok for f in figs["extracted"]) and not missing),
            "unit": lim["unit"], "user": lim["user"], "limit": lim["limit"], "hand": lim["hand"], "n_points": n,
            "schematic_worst": sch, "shift_pct": None if worst_v is None or not sch else 100 * (worst_v / sch - 1),
            "missing_points": missing}


def markdown(rows: dict, points: dict, dis: dict, fsel: dict, pex: dict, seconds: float | None) -> str:
    how = ("re-measured from the stored runs (`--stored`, no ngspice)" if seconds is None
           else f"in {seconds / 60:.1f} min")
    lines = ["# Extracted view", "",
             f"Written by `python -m qushape.sim.extracted` on {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())} "
             f"{how}.  Netlist: {pex.get('netlist', 'build/pex/shaper.spice')} "
             f"(mode {pex.get('mode', '?')}: {pex.get('devices', '?')} devices, {pex.get('resistors', '?')} R, "
             f"{pex.get('capacitors', '?')} C; see docs/extraction.md).  Envelope of both views from the outputs, "
             "|I + jQ| of an LO 0/90 degree pair, so the shift column compares like with like.", "",
             "| row | user figure | our limit | worst extracted | at | margin | schematic worst | shift | points | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, r in rows.items():
        f = (lambda v: "-" if v is None else f"{v:.4g}")
        mg = "-" if r["margin_pct"] is None else f"{r['margin_pct']:+.1f} {r['margin_unit']}"
        sh = "-" if r["shift_pct"] is None else f"{r['shift_pct']:+.1f} %"
        user, lim = (s.replace("|", r"\|") for s in (r["user"], r["limit"]))   # a | inside a table cell
        lines.append(f"| {name} | {user} | {lim} | {f(r['worst'])} {r['unit']} | {r['corner'] or '-'} | "
                     f"{mg} | {f(r['schematic_worst'])} | {sh} | {r['n_points']} | {'PASS' if r['pass'] else 'FAIL'} |")
    lines += ["", "Every figure judged by its row's gate (qushape.gates.judge); the worst is the one with the least "
              "margin.  The sigma row holds sigma/tau's deviation from the hand figure in %.", "",
              "## Points", "", "| corner | setting | view | tau ps | sigma ps | sigma/tau | rms dev % | peak mV worst / crest | "
              "I avg mA | I idle mA | run s |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (lab, s), p in points.items():
        for view in ("schematic", "extracted"):
            f = p.get(view, {})
            if "error" in f:
                lines.append(f"| {lab} | {s} | {view} | error: {f['error'][:80]} |||||||")
                continue
            lines.append(f"| {lab} | {s} | {view} | {f['tau_ps']:.1f} | {f['sigma_ps']:.1f} | {f['sigma_over_tau']:.3f} | "
                         f"{f['rms_dev_pct']:.2f} | {f['peak_mv']:.1f} / {f['peak_crest_mv']:.1f} | {f['i_avg_ma']:.3f} | {f['i_idle_ma']:.3f} | "
                         f"{p['seconds'][view] or '-'} |")
    lines += ["", "## Notes", "",
              "- Both views carry the same bench (TRIG high 1-7 ns, 50 ohm loads, LO 0.5 V per side at 1 GHz); "
              "a pulse whose envelope peaks in the last 2 ns of the 10 ns record is run again on a longer "
              "record (same trigger), which the slow extracted line needs at ss.",
              "- out_peak is the worst LO phase found by search (qushape.sim.phase: LO zero at the I/Q envelope "
              "centre, a 45-degree grid from it with the crest on it, then +-10 degrees around the worst); the "
              "envelope rows are the worse of the two I/Q pairs the search holds (0/90 and zero/crest).",
              "- supply_avg: the schematic report's supply bench on both views (one trigger, 2 GHz LO, 30 ns "
              "record on a 5 ps step; its charge plus, for the rest of the 100 ns period, the larger of the idle "
              "and end-of-record currents). The table's I avg column is that figure.",
              "- dac_weight_error: tb_dac with the extracted dac_steer in place of the schematic one (the kit's _mm "
              "mismatch applies to extracted devices as to drawn ones); points = Monte Carlo runs. The shift is "
              "mostly systematic: with the extracted SA/SB wiring R the weight-4 cell carries 3.90 units instead "
              "of 4.00 (1.9997 with that R shorted), which the weight normalisation shows on the weight-1 cells.",
              "- float_select_current: the schematic's floating-select bench (EN high, TRIG idle, SEL0/SEL1 "
              "undriven: left open from mid-rail, and 1 Mohm to mid-rail) on both views, at each corner.",
              "- lo_leakage: tb_leak (gilbert_rf, window open, no pulse) with the schematic's and with the extracted "
              "gilbert_rf (the laid-out RF half), tt_mm 40 runs seed 7; reference: the smallest output peak of "
              "that view at tt (the worst-phase peak, any setting run).",
              "- jitter is not run on the extracted view yet (its bench is the delay line alone, with noise "
              "sources sized per device from .noise)."]
    lines += ["", "## Disabled current (EN low)", ""]
    for lab, d in dis.items():
        lines.append(f"- {lab}: " + ", ".join(f"{v} {d[v]['i_disabled_ua']:.4g} uA" for v in d if "i_disabled_ua" in d[v]))
    lines += ["", "## Floating selects (EN high, SEL0/SEL1 undriven)", ""]
    for lab, d in fsel.items():
        lines.append(f"- {lab}: " + ", ".join(
            f"{v} open {d[v]['open_avg_ma']:.4g} mA (peak {d[v]['open_peak_ma']:.3g} mA), 1 Mohm to mid-rail "
            f"{d[v]['mid1meg_ma']:.4g} mA" if "open_avg_ma" in d[v] else f"{v} error" for v in d))
    return "\n".join(lines) + "\n"


def _static(bench, c: Corner, nets: dict, stored: bool) -> dict:
    """One static bench on both views at one corner: {view: figures or {'error': ...}}."""
    out = {}
    for view, net in nets.items():
        try:
            out[view] = bench(c, net, f"_{view}", stored)
        except Exception as exc:  # a bench that does not converge is a measured failure of that corner
            out[view] = {"error": str(exc)}
    return out


def run(settings=(1, 2), plan=None, jobs: int = 2, stored: bool = False) -> dict:
    """Both views over ``plan`` (default: the spec's gate corners) x ``settings``; writes reports/extracted.md
    and .json.
    stored=True re-measures the runs a previous run() left in build/sim (no ngspice)."""
    from .shaper import netlist
    t0 = time.time()
    nets = {"schematic": netlist(), "extracted": pex_bench_net()}
    plan = gate_corners() if plan is None else plan
    points, dis, fsel = {}, {}, {}
    for c in plan:
        for s in settings:
            points[(str(c), s)] = measure_point(c, s, nets, jobs, stored)
        dis[str(c)] = _static(disabled, c, nets, stored)
        fsel[str(c)] = _static(float_select, c, nets, stored)
    rows = rows_from(points, dis, fsel)
    rows["dac_weight_error"] = dac_row(stored)
    rows["lo_leakage"] = leak_row(points, stored)
    # the extraction the runs used: saved beside the runs, so --stored reports it and not a later one
    pj = build_root() / "verify" / "shaper_pex.json"
    pj_runs = build_root() / "sim" / "extracted_pex.json"
    if not stored and pj.is_file():
        atomic_write(pj_runs, pj.read_text())
    pex = json.loads(pj_runs.read_text()) if pj_runs.is_file() else {}
    rep = project_root() / "reports"
    atomic_write(rep / "extracted.json", json.dumps(rows, indent=1, default=str))
    atomic_write(rep / "extracted.md", markdown(rows, points, dis, fsel, pex, None if stored else time.time() - t0))
    atomic_write(build_root() / "sim" / "extracted_points.json",
                 json.dumps({f"{k[0]}|{k[1]}": v for k, v in points.items()} | {"disabled": dis, "float_select": fsel},
                            indent=1, default=str))
    return rows


if __name__ == "__main__":
    import sys
    stored = "--stored" in sys.argv
    sets = tuple(int(a) for a in sys.argv[1:] if a != "--stored") or (1, 2)
    for k, v in run(sets, stored=stored).items():
        print(k, v)
