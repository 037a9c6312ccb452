"""`qushape sim corners`: every bench over its corner plan, in parallel, held
against the specification table; writes reports/schematic.md and .json.

A sweep is a set of points (bench, corner, setting, LO phase, ...).  Each
point's measured figures go to build/sim/corners/<key>.json as soon as it
finishes, stamped with a fingerprint of everything it was computed from
(netlist, deck templates, measuring code), so `--resume` reuses exactly the
points whose inputs did not change.  Each spec row names the points it needs
and reduces their figures to a worst value and its corner; the report is
written only when every point is done, atomically.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import sys
import time
import warnings
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Callable

from .. import QushapeError, project_root
from ..gates import Figure, figures_from_rows, judge, least_margin, point as gate_point, point_text, worst
from ..spec import table
from ..tables import load_spec, spec_row
from ..tools import atomic_write, build_dir
from . import benches
from .corners import (Corner, full_plan, gate_corners, mc_corners, mc_plan, n_settings, nominal, pair_corners,
                      row_lo, row_los, row_vdd, temps)


# ---------------------------------------------------------------- points
@dataclass(frozen=True)
class Point:
    bench: str                   # key of BENCHES
    corner: Corner
    setting: int | None = None
    phase: float | None = None   # LO source phase, degrees
    f_lo: float | None = None    # LO frequency, Hz (benches with an LO)
    runs: int = 0                # Monte Carlo runs (0: none)
    seed: int | None = None      # Monte Carlo seed
    fault: str | None = None     # a planted fault (qushape.sim.shaper.FAULTS) on a copy of the netlist
    edges: int = 0               # jitter: the first N trigger edges only (0: the bench's 20)

    @property
    def key(self) -> str:
        parts = [self.bench, self.corner.tag]
        if self.setting is not None:
            parts.append(f"set{self.setting}")
        if self.phase is not None:
            parts.append(f"ph{self.phase:g}")
        if self.f_lo is not None:
            parts.append(f"lo{self.f_lo / 1e9:g}G".replace(".", "p"))
        if self.runs:
            parts.append(f"mc{self.runs}s{self.seed}")
        if self.fault:
            parts.append(self.fault)
        if self.edges:
            parts.append(f"{self.edges}edges")
        return "_".join(parts)

    @property
    def label(self) -> str:
        c = self.corner
        s = f"{BENCHES[self.bench].name} {c.section} {c.temp:g}C {c.vdd:.2f}V"
        if self.setting is not None:
            s += f" set{self.setting}"
        if self.phase is not None:
            s += f" ph{self.phase:g}"
        if self.f_lo is not None:
            s += f" LO {self.f_lo / 1e9:g} GHz"
        if self.runs:
            s += f" MC {self.runs} seed {self.seed}"
        if self.fault:
            s += f" FAULT {self.fault}"
        if self.edges:
            s += f" {self.edges} edges"
        return s


@dataclass(frozen=True)
class Bench:
    name: str                    # the bench as the spec table names it
    cells: tuple                 # netlists it needs (benches.netlists)
    files: tuple                 # deck templates under ngspice/
    run: Callable                # (point, nets) -> figures
    cost: float                  # rough seconds, to start long runs first


BENCHES = {
    "tapdelay": Bench("tb_tapdelay", ("tb_tapdelay",), ("timing_tapdelay.control",),
                      lambda p, n: benches.tap_delay(p.corner, n), 20),
    "pulse": Bench("tb_shaper_pulse (worst LO phase search)", ("shaper",),
                   ("tb_shaper_pulse.spice", "tb_shaper_pulse.control"),
                   lambda p, n: benches.shaper_search(p.corner, p.setting, n, p.f_lo, p.fault,
                                                      model_tau=p.corner != TT), 120),
    "agree": Bench("tb_shaper_pulse (LO phase 0, against the model)", ("shaper",),
                   ("tb_shaper_pulse.spice", "tb_shaper_pulse.control"),
                   lambda p, n: benches.shaper_agree(p.corner, p.setting, n, p.f_lo), 25),
    "supply": Bench("tb_supply", ("shaper",), ("tb_shaper_pulse.spice",),
                    lambda p, n: benches.supply(p.corner, p.setting, n, p.f_lo), 40),
    "dac_mc": Bench("tb_dac", ("tb_dac",), ("rf_dac.cir",),
                    lambda p, n: benches.dac_mc(p.corner, p.runs, p.seed), 30),
    "leak_mc": Bench("tb_leak", ("tb_leak",), ("rf_leak.cir",),
                     lambda p, n: benches.lo_leak_mc(p.corner, p.runs, p.seed, n, p.f_lo), 60),
    "disabled": Bench("tb_shaper_static EN low", ("shaper",), ("tb_shaper_static.spice",),
                      lambda p, n: benches.disabled(p.corner, n), 5),
    "float_sel": Bench("tb_shaper_static SEL open", ("shaper",), ("tb_shaper_static.spice",),
                       lambda p, n: benches.float_select(p.corner, n), 10),
    "jitter": Bench("tb_jitter", ("tb_jitter",), ("timing_jitter.control",),
                    lambda p, n: benches.jitter_edges(p.corner, n, edges=p.edges or None), 200),
    "jitter_quiet": Bench("tb_jitter noiseless", ("tb_jitter",), ("timing_jitter.control",),
                          lambda p, n: benches.jitter_edges(p.corner, n, noise=False, edges=p.edges or None), 200),
}
CODE = ("sim/benches.py", "sim/shaper.py", "sim/phase.py", "sim/dac.py", "sim/tapdelay.py", "measure.py",
        "agree.py", "model/behav.py")


# ---------------------------------------------------------------- corner sets (see plan_notes for the reasons)
TT = nominal()


def env_corners(short: bool) -> list:
    """Whole-shaper pulse corners.  Short (the gate): spec gate corners.  Full: the nominal and the spec's
    slow pairs at the low supply and fast pairs at the high one, at both temperature ends."""
    return gate_corners() if short else [TT] + pair_corners()


def supply_corners(short: bool, row: str = "supply_avg") -> list:
    """Rows held at their fixed supply: the gate corners, or the nominal FET/R-C and the spec's pairs at
    both temperature ends."""
    v = row_vdd(row)
    if short:
        return gate_corners(v)
    return [Corner(TT.fet, TT.rc, t, v) for t in temps()] + pair_corners(v)


def tap_corners(short: bool) -> list:
    return gate_corners() if short else full_plan()


def disabled_corners(short: bool) -> list:
    v = row_vdd("disabled_current")
    return gate_corners(v) if short else [c for c in full_plan() if c.vdd == v]


def pulse_points(short: bool) -> list:
    """One worst-LO-phase search per corner and setting: every setting at typical; the gate's
    extreme settings at the extreme corners (short form), every setting there (full form)."""
    n = n_settings()
    ext = load_spec()["gate"]["extreme_settings"]
    f_lo = row_lo("out_peak")
    return [Point("pulse", c, s, f_lo=f_lo) for c in env_corners(short) for s in range(n)
            if not short or c == TT or s in ext]


def fault_points() -> list:
    """The planted schematic faults the gate must catch: mixer tail halved (out_peak, worst LO phase)
    and the weight-4 cell built as weight 2 (envelope rows), at typical, setting 1."""
    return [Point("pulse", TT, 1, f_lo=row_lo("out_peak"), fault=f) for f in ("tail_half", "dac_w4_as_2")]


def agree_points(short: bool) -> list:
    """Agreement at the LOs other than 1 GHz (the 1 GHz figures come from the pulse searches):
    typical, setting 1 (short) or every setting (full)."""
    n = n_settings()
    los = [f * 1e9 for f in row_los("agreement") if f * 1e9 != row_lo("out_peak")]
    return [Point("agree", TT, s, f_lo=f) for s in ((1,) if short else range(n)) for f in los]


def plan_notes(short: bool) -> str:
    form = ("short form (the CI gate: spec gate.corners, typical and the two extremes)" if short
            else "full form")
    corners = ", ".join(str(c) for c in env_corners(short))
    return "\n".join([
        f"Plan ({form}); corner = FET section/R-C pair, temperature, supply. R/C `typ`: kit's nominal resistor/MIM; "
        "`hh`/`ll`: res_high_po and MIM high/low (qushape.sim.corners: the kit moves them only in ll/hh).",
        f"- tap_delay: `tb_tapdelay` (ctbv_timing, all four settings per run) at {len(tap_corners(short))} corners"
        + ("" if short else ": tt/ss/ff x -40/27/125 C x 1.62/1.8/1.98 V, and ss/tt/ff x hh/ll at the temperature and "
                            "supply extremes") + "; each setting against its target, and successive settings increasing.",
        f"- envelope_rms_dev, envelope_sigma, out_peak: whole-shaper pulse bench at {corners}"
        + (" (settings " + "/".join(str(s) for s in load_spec()['gate']['extreme_settings'])
           + " at the extremes, every setting at typical). " if short else ", every setting. ")
        + "Worst LO phase by search (qushape.sim.phase, spec gate.lo_phase_search): a phase-0 run finds the envelope "
        "centre (mixer tail-current envelope); the LO zero is placed there and a 45-degree grid runs from it (the "
        "crest-aligned phase is on it, reported beside the worst), then +-20, +-10 and +-5 degrees around the worst so "
        "far. Each gated figure is the worst over "
        "every run of the search: lowest peak, largest RMS deviation, largest |sigma/tau - hand| (tau from the same "
        "run's D1..D5 drive edges, (D5 rise - D1 rise)/4). The RMS deviation is that of a Gaussian with amplitude "
        "and centre free and sigma held at the hand sigma/tau times that tau (docs/spec-review.md); the free fit's "
        "is reported beside it.",
        "- planted faults (short form): mixer tail halved must fail out_peak, weight-4 cell as weight 2 must fail an "
        "envelope row, both at tt setting 1 with the search's coarse grid only (its lowest peak bounds the worst from "
        "above: a bound under the limit is a caught fault).",
        "- dac_weight_error: `tb_dac`, Monte Carlo (kit _mm models) with the spec's runs and seed at each gate corner.",
        "- lo_leakage: `tb_leak` (gilbert_rf, window open, no pulse), Monte Carlo with the spec's runs and seed at each "
        "gate corner; largest LO amplitude of the runs over the smallest worst-phase output peak (any setting) of the "
        "whole shaper at the same corner.",
        f"- supply_avg: `tb_supply` = the whole-shaper pulse deck with a 2 GHz LO, 30 ns record on a 5 ps step, at "
        f"{len(supply_corners(short))} corners at {row_vdd('supply_avg'):g} V, "
        + ("setting 0 (it drew the most at every gate corner: s0/s3 1.07/0.78 mA tt, 0.81/0.56 ss/hh, 1.65/1.30 ff/ll "
           "on 2026-12-17; the full form runs both)" if short else "settings 0 and 3 (shortest and longest window)")
        + "; charge of the record plus, for the rest of the 100 ns period, the larger of the operating-point "
        "current and the current at the record's end.",
        f"- float_select_current: whole shaper, EN high, TRIG idle, LO at rest, SEL0/SEL1 undriven at "
        f"{len(supply_corners(short, 'float_select_current'))} corners: (a) pin with only its pull-down and gate load, "
        "started at VDD/2, average over 10..20 ns; (b) pin 1 Mohm to VDD/2 (operating point). Both gated, and in "
        "both each pin's settled voltage against the static falling threshold VT- of its input cell (ctrl_in alone "
        "at the same corner, input ramped VDD -> 0 over 200 us): the headroom in mV must be positive.",
        f"- disabled_current: whole shaper, EN driven low, TRIG low, LO at rest, SEL low and high, at "
        f"{len(disabled_corners(short))} corners at {row_vdd('disabled_current'):g} V.",
        "- jitter: `tb_jitter` (line 240 ps, trrandom Gaussian sources sized from .noise, repeatable under setseed) at the spec's condition (tt/125 C/1.62 V): "
        f"sigma over {load_spec()['gate']['jitter_edges'] if short else 20} edges of (noisy - noiseless) T5 edge "
        "times (noise held 5 ps: ~0.8 s of one core per ns of record).",
        "- agreement: sigma and -10 dB BW of each pulse search's phase-0 run against the behavioural model at 1 GHz "
        "(typical: the model's design parameters; extremes: the model given the run's measured tap interval), and "
        "at the spec's other LOs at typical setting 1" + ("" if short else " (every setting)") + ".",
        "- area: from the layout; not simulated here."])


# ---------------------------------------------------------------- rows: plan + figures
@dataclass(frozen=True)
class Row:
    plan: Callable     # short -> [Point]
    figures: Callable  # [(Point, figures)] -> {"figures": [Figure], "detail": str, "fail": [str]}


def _fig(row: str, p: Point, value, **kw) -> Figure:
    """A schematic-view figure at a sweep point (corner; setting and case as given)."""
    note = kw.pop("note", "")
    return Figure(row, "schematic", gate_point(corner=str(p.corner), **kw), float("nan") if value is None else value,
                  note)


def fig_tap(res):
    out, per = [], []
    for p, f in res:
        taps = [float("nan") if t is None else t for t in f["tap_ps"]]
        out += [_fig("tap_delay", p, t, setting=s) for s, t in enumerate(taps)]
        out.append(_fig("tap_delay", p, min(b - a for a, b in zip(taps, taps[1:])), case="monotonic",
                        note="/".join(f"{t:.1f}" for t in taps) + " ps"))
    warn = sorted({f["warning"] for _, f in res if f.get("warning")})
    per += [f"bench warning: {w}" for w in warn]
    n = n_settings()
    for s in range(n):
        ts = [f["tap_ps"][s] for _, f in res if f["tap_ps"][s] is not None]
        if ts:
            per.append(f"set{s}: {min(ts):.1f}..{max(ts):.1f} ps")
    return {"figures": out, "detail": "; ".join(per), "fail": []}


def _pulses(res):
    return [(p, f) for p, f in res if p.bench == "pulse" and p.fault is None]


def fig_peak(res):
    out = [_fig("out_peak", p, f["peak_mv"], setting=p.setting, lo_phase="worst",
                note=f"worst at {f['worst_offset_deg']:+g} deg from the LO zero at the envelope centre "
                     f"({f['runs']} runs); crest-aligned {f['peak_crest_mv']:.1f} mV")
           for p, f in _pulses(res)]
    crest = "; ".join(f"{p.corner} set{p.setting}: {f['peak_mv']:.1f} worst / {f['peak_crest_mv']:.1f} crest"
                      for p, f in _pulses(res))
    check = "; ".join(f"{p.corner} set{p.setting} at {k['phase_deg']:g} deg: {k['peak_mv_whole']:.2f} / "
                      f"{k['peak_mv_replay']:.2f}" for p, f in _pulses(res) if (k := f.get("replay_check")))
    return {"figures": out, "detail": f"worst-phase / crest-aligned peak mV: {crest}. Each search's worst phase "
                                      f"on the whole shaper / on the replayed timing half, mV: {check}", "fail": []}


def fig_rms(res):
    out = [_fig("envelope_rms_dev", p, f["rms_dev_pct"], setting=p.setting, lo_phase="worst",
                note=f"at LO source phase {f['rms_dev_phase_deg']:g} deg") for p, f in _pulses(res)]
    return {"figures": out, "detail": "worst over the LO phases of each search", "fail": []}


def fig_sigma(res):
    out = [_fig("envelope_sigma", p, f["sigma_dev_pct"], setting=p.setting, lo_phase="worst",
                note=f"sigma/tau {f['sigma_over_tau']:.3f} (tau {f['tau_ps']:.1f} ps) at LO source phase "
                     f"{f['sigma_phase_deg']:g} deg") for p, f in _pulses(res)]
    return {"figures": out, "detail": "sigma/tau against the hand figure, % (worst |dev| over the LO phases)",
            "fail": []}


def fig_agree(res):
    out = []
    for p, f in res:
        if p.fault is not None or p.bench not in ("pulse", "agree"):
            continue
        a = f["agree"]
        model = "design tau" if a["model_tau_ps"] is None else f"model at the measured tau {a['model_tau_ps']:.1f} ps"
        for case, key in (("sigma", "sigma_pct"), ("BW", "bw_pct")):
            out.append(_fig("agreement", p, a[key], setting=p.setting, case=f"{case}, LO {p.f_lo / 1e9:g} GHz",
                            note=model))
    return {"figures": out, "detail": "transistor vs behavioural model, % of the model's figure", "fail": []}


def fig_dac(res):
    out = []
    for p, f in res:
        e = f["err_pct"]
        out.append(_fig("dac_weight_error", p, max(e), case=f"MC {f['runs']} runs seed {p.seed}",
                        note=f"cell {e.index(max(e)) + 1}; per cell " + "/".join(f"{x:.2f}" for x in e) + " %"))
    return {"figures": out, "detail": "largest cell error (1 sigma RMS) per corner", "fail": []}


def fig_leak(res):
    out, fails = [], []
    for p, f in res:
        if p.bench != "leak_mc":
            continue
        same = Corner(p.corner.fet, p.corner.rc, p.corner.temp, p.corner.vdd)
        peaks = {q: g["peak_mv"] for q, g in _pulses(res) if q.corner == same}
        if not peaks:
            fails.append(f"{same}: no reference pulse at the leak corner")
            continue
        rp = worst("out_peak", peaks)
        dbs = {k: 20 * math.log10(max(x, 1e-12) / peaks[rp]) for k, x in enumerate(f["leak_mv"])}
        k = worst("lo_leakage", dbs)
        out.append(_fig("lo_leakage", p, dbs[k], case=f"MC {len(f['leak_mv'])} runs seed {p.seed}",
                        note=f"largest leak {f['leak_mv'][k]:.3f} mV (run {k + 1}) over the worst-phase peak "
                             f"{peaks[rp]:.1f} mV (set{rp.setting})"))
    return {"figures": out, "detail": "largest LO amplitude of the runs over the smallest worst-phase peak at the "
                                      "same corner", "fail": fails}


def fig_supply(res):
    out = [_fig("supply_avg", p, f["i_avg_ma"], setting=p.setting,
                note=f"operating point {f['i_idle_ma']:.3f} mA, record end {f['i_end_ma']:.3f} mA, "
                     f"record charge {f['q_pc']:.1f} pC") for p, f in res]
    return {"figures": out, "detail": "", "fail": []}


def fig_float(res):
    out = [_fig("float_select_current", p, v, case=case, note=note)
           for p, f in res for v, case, note in benches.float_select_gated(f)]
    return {"figures": out, "detail": "supply current (mA) and each pin's headroom below its input's VT- (mV)",
            "fail": []}


def fig_disabled(res):
    out = []
    for p, f in res:
        out += [_fig("disabled_current", p, f["i_sel0_ua"], case="SEL low"),
                _fig("disabled_current", p, f["i_sel1_ua"], case="SEL high")]
    return {"figures": out, "detail": "", "fail": []}


def fig_jitter(res):
    by = {p.bench: (p, f) for p, f in res}
    if set(by) != {"jitter", "jitter_quiet"}:
        return {"figures": [], "detail": "", "fail": ["noisy or noiseless jitter run missing"]}
    p, noisy = by["jitter"]
    try:
        f = benches.jitter(noisy["edges_s"], by["jitter_quiet"][1]["edges_s"], noisy["period_s"])
    except QushapeError as exc:   # a missed trigger: no valid jitter figure, a failed row
        return {"figures": [_fig("jitter", p, None, setting=3, note=str(exc))], "detail": "", "fail": [str(exc)]}
    return {"figures": [_fig("jitter", p, f["jitter_ps"], setting=3)], "fail": [],
            "detail": f"{f['edges']} edges; noisy edges about the trigger grid {f['raw_sigma_ps']:.2f} ps rms, "
                      f"noiseless edge drift {f['quiet_drift_ps']:.2f} ps p-p"}


def _leak_plan(short):
    runs, seed = mc_plan("lo_leakage")
    cs = mc_corners()
    plain = [Corner(c.fet, c.rc, c.temp, c.vdd) for c in cs]
    return ([Point("leak_mc", c, f_lo=row_lo("lo_leakage"), runs=runs, seed=seed) for c in cs]
            + [p for p in pulse_points(short) if p.corner in plain])


def _dac_plan(short):
    runs, seed = mc_plan("dac_weight_error")
    return [Point("dac_mc", c, runs=runs, seed=seed) for c in mc_corners()]


def _jitter_plan(short):
    """The spec's one condition; the short form (CI) on the first gate.jitter_edges triggers of the 20."""
    c = spec_row("jitter")["conditions"]
    corner = Corner(c["process"][0], TT.rc, float(c["temp_c"][0]), float(c["vdd_v"][0]))
    n = int(load_spec()["gate"]["jitter_edges"]) if short else 0
    return [Point(b, corner, edges=n) for b in ("jitter", "jitter_quiet")]


ROWS = {
    "tap_delay": Row(lambda s: [Point("tapdelay", c) for c in tap_corners(s)], fig_tap),
    "dac_weight_error": Row(_dac_plan, fig_dac),
    "envelope_rms_dev": Row(pulse_points, fig_rms),
    "envelope_sigma": Row(pulse_points, fig_sigma),
    "out_peak": Row(pulse_points, fig_peak),
    "lo_leakage": Row(_leak_plan, fig_leak),
    "supply_avg": Row(lambda s: [Point("supply", c, st, f_lo=row_lo("supply_avg")) for c in supply_corners(s)
                                 for st in ((0,) if s else (0, 3))], fig_supply),
    "float_select_current": Row(lambda s: [Point("float_sel", c) for c in supply_corners(s, "float_select_current")],
                                fig_float),
    "disabled_current": Row(lambda s: [Point("disabled", c) for c in disabled_corners(s)], fig_disabled),
    "jitter": Row(_jitter_plan, fig_jitter),
    "agreement": Row(lambda s: pulse_points(s) + agree_points(s), fig_agree),
}
ELSEWHERE = {"area": "from layout"}


def parse_rows(text: str | None) -> list:
    names = [r["name"] for r in table()]
    if not text:
        return [n for n in names if n in ROWS]
    rows = [x.strip() for x in text.split(",") if x.strip()]
    bad = [r for r in rows if r not in ROWS]
    if bad or not rows:
        extra = "; " + ", ".join(f"{r} is {ELSEWHERE[r]}" for r in bad if r in ELSEWHERE) if any(r in ELSEWHERE for r in bad) else ""
        raise QushapeError(f"unknown row(s) {', '.join(bad) or '(none)'}: choose from {', '.join(ROWS)}{extra}")
    return [n for n in names if n in rows]


# ---------------------------------------------------------------- running points
def _digest(*texts) -> str:
    h = hashlib.sha256()
    for t in texts:
        h.update(t.encode() if isinstance(t, str) else t)
        h.update(b"\0")
    return h.hexdigest()[:16]


def prepare(points: list) -> tuple:
    """Netlist what the points need (once, here) and fingerprint each bench."""
    cells = sorted({c for p in points for c in BENCHES[p.bench].cells if c != "tb_dac"})
    nets = benches.netlists(tuple(cells))
    if any(p.bench == "dac_mc" for p in points):
        from .dac import bench_netlist
        nets["tb_dac"] = Path(bench_netlist()) / "tb_dac.spice"
    # private copies: other runs re-netlist build/net/ while this sweep reads it
    private = build_dir("sim", "corners", "net", _digest(*[nets[c].read_bytes() for c in sorted(nets)]))
    for c, path in list(nets.items()):
        dst = private / path.name
        if not dst.is_file():
            atomic_write(dst, path.read_text())
        nets[c] = dst
    for f in sorted({p.fault for p in points if p.fault}):   # planted faults: edited copies of the shaper
        from .shaper import plant
        nets[f"shaper_{f}"] = plant(nets["shaper"], f)
    pkg = Path(__file__).resolve().parents[1]
    code = [(pkg / f).read_bytes() for f in CODE if (pkg / f).is_file()]
    ng = project_root() / "ngspice"
    prints = {}
    for key, b in BENCHES.items():
        if all(c in nets for c in b.cells):
            files = [(ng / f).read_bytes() for f in b.files]
            prints[key] = _digest(*[nets[c].read_bytes() for c in b.cells], *files, *code)
    return nets, prints


def point_file(p: Point) -> Path:
    return build_dir("sim", "corners") / f"{p.key}.json"


def load_point(p: Point, fingerprint: str) -> dict | None:
    f = point_file(p)
    if not f.is_file():
        return None
    try:
        d = json.loads(f.read_text())
    except (OSError, ValueError):
        return None
    return d if d.get("fingerprint") == fingerprint else None


def run_point(p: Point, nets: dict, fingerprint: str) -> dict:
    t0 = time.time()
    try:
        figures, error = BENCHES[p.bench].run(p, nets), None
    except QushapeError as exc:   # a bench that fails to run or to measure is a failed point
        figures, error = None, str(exc)
    d = {"point": {**asdict(p), "corner": asdict(p.corner)}, "label": p.label, "fingerprint": fingerprint,
         "figures": figures, "error": error, "seconds": round(time.time() - t0, 1)}
    atomic_write(point_file(p), json.dumps(d, indent=1, default=float))
    return d


def run_points(points: list, jobs: int, resume: bool, out=None) -> dict:
    """Run (or reuse) every point, longest first; one progress line per point."""
    out = out or sys.stderr
    nets, prints = prepare(points)
    done, todo = {}, []
    for p in points:
        old = load_point(p, prints[p.bench]) if resume else None
        if old is not None:
            done[p] = {**old, "reused": True}
        else:
            todo.append(p)
    n, total = len(done), len(points)
    if done:
        print(f"[{n}/{total}] reused {n} points from build/sim/corners (--resume)", file=out, flush=True)
    todo.sort(key=lambda p: -BENCHES[p.bench].cost)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futs = {pool.submit(run_point, p, nets, prints[p.bench]): p for p in todo}
        for f in as_completed(futs):
            p = futs[f]
            done[p] = f.result()
            n += 1
            tail = f"FAILED: {done[p]['error']}" if done[p]["error"] else ""
            print(f"[{n}/{total}] {p.label} ... {done[p]['seconds']:.1f} s {tail}".rstrip(), file=out, flush=True)
    return done


# ---------------------------------------------------------------- verdicts and report
def verdict(name: str, pts: list, done: dict) -> dict:
    """A row over its points: every figure judged by qushape.gates.judge; the worst is the figure with the
    least margin.  A point whose bench failed, or a figure that is not a number, fails the row."""
    ok = [(p, done[p]["figures"]) for p in pts if done[p]["figures"] is not None]
    errors = [f"{p.label}: {done[p]['error']}" for p in pts if done[p]["figures"] is None]
    try:
        red = ROWS[name].figures(ok) if ok else {"figures": [], "detail": "", "fail": []}
    except (KeyError, ValueError, TypeError) as exc:
        red = {"figures": [], "detail": "", "fail": [f"figures could not be read: {exc}"]}
    figs = red["figures"]
    judged = [(f, f.verdict()) for f in figs]
    fails = list(red["fail"]) + errors
    if not figs and not fails:
        fails.append("no figure measured")
    least = least_margin(figs)
    w = {"worst": None, "corner": "", "margin_pct": None, "margin_unit": ""}
    if least:
        f, v = least
        w = {"worst": f.value, "corner": point_text(f.point) + (f" ({f.note})" if f.note else ""),
             "margin_pct": v.margin, "margin_unit": v.margin_unit, "worst_unit": v.unit}
    return {"worst_unit": spec_row(name)["unit"], **w,
            "pass": bool(judged and all(v.ok for _, v in judged) and not fails), "n_points": len(pts),
            "n_figures": len(figs), "n_failing": sum(not v.ok for _, v in judged),
            "figures": [{"point": dict(f.point), "value": f.value, "unit": v.unit, "ok": v.ok, "margin": v.margin,
                         "note": f.note} for f, v in judged],
            "detail": red["detail"], "problems": fails}


def fault_results(done: dict) -> list:
    """Each planted fault and whether every row it targets fails: tail_half -> out_peak,
    dac_w4_as_2 -> envelope_rms_dev (the mission's envelope-fit row, sigma held) and envelope_sigma."""
    out = []
    for p in fault_points():
        d = done.get(p)
        if d is None:
            continue
        f = d["figures"]
        if f is None:   # a faulty circuit that gives no pulse at all is caught, and says so
            out.append({"fault": p.fault, "point": p.label, "caught": True, "figures": d["error"]})
            continue
        targets = {"tail_half": ("out_peak",), "dac_w4_as_2": ("envelope_rms_dev", "envelope_sigma")}[p.fault]
        keys = {"out_peak": "peak_mv", "envelope_rms_dev": "rms_dev_pct", "envelope_sigma": "sigma_dev_pct"}
        verdicts = {r: judge(r, f[keys[r]], p.setting) for r in targets}
        out.append({"fault": p.fault, "point": p.label, "caught": all(not v.ok for v in verdicts.values()),
                    "figures": "; ".join(f"{r} {f[keys[r]]:.4g} ({'fails' if not v.ok else 'passes'} {v.limit})"
                                         for r, v in verdicts.items())})
    return out


def results(rows: list, done: dict, short: bool) -> dict:
    out = {}
    for r in table():
        name = r["name"]
        base = {"unit": r["unit"], "user": r["user"], "limit": r["limit"], "hand": r["hand"], "hand_unit": r["hand_unit"]}
        if name in rows:
            pts = list(dict.fromkeys(ROWS[name].plan(short)))
            out[name] = {**verdict(name, pts, done), **base, "source": "schematic"}
        else:
            src = ELSEWHERE.get(name, "not selected")
            out[name] = {"worst": None, "worst_unit": r["unit"], "corner": "", "margin_pct": None, "margin_unit": "",
                         "pass": None, "n_points": 0, **base, "source": src, "detail": "", "problems": []}
    return out


def _fmt(v, unit):
    if v is None:
        return "-"
    return f"{v:.4g} {unit}"


def markdown(res: dict, short: bool, seconds: float, n_points: int, jobs: int, when: float | None = None,
             faults: list | None = None, reused: int = 0) -> str:
    title = "Schematic view over corners" + (" (short form: the CI gate)" if short else "")
    lines = [f"# {title}", "",
             f"Written by `qushape sim {'check` (the gate) or `qushape sim corners --short' if short else 'corners'}` "
             f"(run started {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime(when))}): {n_points} simulation points, "
             f"{seconds / 60:.1f} min with {jobs} parallel ngspice runs"
             + (f" ({reused} of them reused from build/sim/corners: measured by an earlier run on the same inputs, "
                "--resume)" if reused else "") + ". "
             "Netlists from `xschem/` as they stood at the run. Every figure is judged by its row's limit "
             "(qushape.gates.judge); the worst is the figure with the least margin.", "",
             "| row | user figure | our limit | hand | worst measured | at | margin | figures failing | verdict |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, r in res.items():
        verdict_txt = ("PASS" if r["pass"] else "FAIL") if r["pass"] is not None else r["source"]
        m = "-" if r["margin_pct"] is None else f"{r['margin_pct']:+.3g} {r['margin_unit']}"
        nf = f"{r['n_failing']}/{r['n_figures']}" if "n_figures" in r else "-"
        lines.append(f"| {name} | {r['user']} | {r['limit']} | {r['hand']:.4g} {r['hand_unit']} | "
                     f"{_fmt(r['worst'], r['worst_unit'])} | {r['corner'] or '-'} | {m} | {nf} | {verdict_txt} |")
    if faults:
        lines += ["", "## Planted faults", "", "| fault | point | figures | verdict |", "|---|---|---|---|"]
        lines += [f"| {f['fault']} | {f['point']} | {f['figures']} | {'caught' if f['caught'] else 'NOT CAUGHT'} |"
                  for f in faults]
    lines += ["", "## Every figure", ""]
    for name, r in res.items():
        if r["source"] != "schematic":
            continue
        lines.append(f"- **{name}** ({r['limit']}): " + (r["detail"] or ""))
        for f in r.get("figures", []):
            lines.append(f"  - {point_text(gate_point(**f['point']))}: {f['value']:.4g} {f.get('unit') or r['unit']} "
                         f"{'ok' if f['ok'] else 'FAIL'} (margin {f['margin']:+.3g}){' ' + f['note'] if f['note'] else ''}")
        for prob in r["problems"][:12]:
            lines.append(f"  - problem: {prob}")
        if len(r["problems"]) > 12:
            lines.append(f"  - ... and {len(r['problems']) - 12} more")
    lines += ["", "## Corner plan", "", plan_notes(short), ""]
    return "\n".join(lines)


def default_report(short: bool, rows: list) -> Path:
    if rows == parse_rows(None):
        return project_root() / "reports" / ("schematic-short" if short else "schematic")
    return build_dir("sim", "corners") / ("schematic-short-partial" if short else "schematic-partial")


def run(rows: list, short: bool = False, jobs: int | None = None, resume: bool = False,
        report: Path | None = None, out=None, faults: bool = False) -> dict:
    """Every point of the rows' plans (and, with faults, the planted faults), then the report.
    Returns the rows' verdicts, the Figures and the fault verdicts."""
    jobs = jobs or len(os.sched_getaffinity(0)) or 1   # the CPUs this process may use (CI: 2)
    points = list(dict.fromkeys([p for r in rows for p in ROWS[r].plan(short)] + (fault_points() if faults else [])))
    t0 = time.time()
    with warnings.catch_warnings():   # fit warnings of a bad point: its figures say so (non-finite or error)
        warnings.simplefilter("ignore")
        done = run_points(points, jobs, resume, out)
    res = results(rows, done, short)
    figs = figures_from_rows(res)
    flt = fault_results(done) if faults else []
    stem = Path(report) if report else default_report(short, rows)
    # JSON first, then the page: both complete or (on a crash before) both old
    atomic_write(stem.with_suffix(".json"), json.dumps(res, indent=1, default=float))   # faults: in the page
    reused = sum(bool(d.get("reused")) for d in done.values())
    atomic_write(stem.with_suffix(".md"), markdown(res, short, time.time() - t0, len(points), jobs, when=t0,
                                                   faults=flt, reused=reused))
    checks = {p.label: d["figures"]["replay_check"] for p, d in done.items()
              if p.bench == "pulse" and d["figures"] and d["figures"].get("replay_check")}
    return {"rows": res, "figures": figs, "faults": flt, "report": stem, "replay_checks": checks}
