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
from ..spec import margin, table
from ..tables import load_design, spec_row
from ..tools import atomic_write, build_dir
from . import benches
from .corners import Corner, full_plan


# ---------------------------------------------------------------- points
@dataclass(frozen=True)
class Point:
    bench: str                   # key of BENCHES
    corner: Corner
    setting: int | None = None
    phase: float | None = None   # LO source phase, degrees
    f_lo: float = 1e9
    runs: int = 0                # Monte Carlo runs (0: none)
    seed: int = 7

    @property
    def key(self) -> str:
        parts = [self.bench, self.corner.tag]
        if self.setting is not None:
            parts.append(f"set{self.setting}")
        if self.phase is not None:
            parts.append(f"ph{self.phase:g}")
        if self.f_lo != 1e9:
            parts.append(f"lo{self.f_lo / 1e9:g}G".replace(".", "p"))
        if self.runs:
            parts.append(f"mc{self.runs}s{self.seed}")
        return "_".join(parts)

    @property
    def label(self) -> str:
        c = self.corner
        s = f"{BENCHES[self.bench].name} {c.section} {c.temp:g}C {c.vdd:.2f}V"
        if self.setting is not None:
            s += f" set{self.setting}"
        if self.phase is not None:
            s += f" ph{self.phase:g}"
        if self.f_lo != 1e9:
            s += f" LO {self.f_lo / 1e9:g} GHz"
        if self.runs:
            s += f" MC {self.runs} seed {self.seed}"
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
    "pulse": Bench("tb_shaper_pulse", ("shaper",), ("tb_shaper_pulse.spice", "tb_shaper_pulse.control"),
                   lambda p, n: benches.shaper_pulse(p.corner, p.setting, p.phase, n, p.f_lo), 60),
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
                    lambda p, n: benches.jitter_edges(p.corner, n), 200),
    "jitter_quiet": Bench("tb_jitter noiseless", ("tb_jitter",), ("timing_jitter.control",),
                          lambda p, n: benches.jitter_edges(p.corner, n, noise=False), 200),
}
CODE = ("sim/benches.py", "sim/shaper.py", "sim/check.py", "sim/dac.py", "sim/tapdelay.py", "measure.py")


# ---------------------------------------------------------------- corner sets (see plan_notes for the reasons)
def _vdds():
    d = load_design()
    v, tol = d["supply"]["vdd"], d["supply"]["tol"]
    return round(v * (1 - tol), 3), v, round(v * (1 + tol), 3)


def _temps():
    t = load_design()["corners"]["temp_c"]
    return t[0], t[-1]


TT = Corner()


def env_corners(short: bool) -> list:
    """Whole-shaper pulse corners: tt, and the corners where the drive is slowest
    (ss, 1.62 V) and fastest (ff, 1.98 V) at both temperature ends, with FET-only
    and FET+R/C (ss_hh, ff_ll) models."""
    lo, _, hi = _vdds()
    cold, hot = _temps()
    if short:
        return [TT, Corner("ss", "hh", cold, lo), Corner("ff", "ll", hot, hi)]
    out = [TT]
    for fet, rc, v in (("ss", "typ", lo), ("ff", "typ", hi), ("ss", "hh", lo), ("ff", "ll", hi)):
        out += [Corner(fet, rc, cold, v), Corner(fet, rc, hot, v)]
    return out


def supply_corners(short: bool) -> list:
    """Rows held at 1.98 V (spec conditions): FETs tt/ss/ff and the R/C pairs at both temperature ends."""
    _, _, hi = _vdds()
    cold, hot = _temps()
    if short:
        return [Corner("tt", "typ", 27.0, hi), Corner("ss", "hh", cold, hi), Corner("ff", "ll", hot, hi)]
    return [Corner(f, rc, t, hi) for f, rc in (("tt", "typ"), ("ss", "typ"), ("ff", "typ"), ("ss", "hh"), ("ff", "ll"))
            for t in (cold, hot)]


def tap_corners(short: bool) -> list:
    lo, _, hi = _vdds()
    cold, hot = _temps()
    if short:
        return [TT, Corner("ss", "hh", cold, lo), Corner("ff", "ll", cold, hi), Corner("ff", "ll", hot, hi)]
    return full_plan()


def pulse_points(short: bool) -> list:
    """Settings x LO phases per corner.  |vout| repeats every 180 deg of LO
    phase.  Every setting carries the same DAC current, so the output peak is
    lowest for the shortest pulse (setting 0) at its worst phase: setting 0 is
    run at four phases 45 deg apart, the others at one (their envelope
    figures do not depend on the LO phase)."""
    n = len(load_design()["delay"]["settings_ps"])
    pts = []
    for c in env_corners(short):
        for s in range(n):
            if short and c != TT and s not in (0, n - 1):
                continue
            phases = ((0.0, 90.0) if short else (0.0, 45.0, 90.0, 135.0)) if s == 0 else (0.0,)
            pts += [Point("pulse", c, s, ph) for ph in phases]
    return pts


def plan_notes(short: bool) -> str:
    n_tap, n_env, n_sup = len(tap_corners(short)), len(env_corners(short)), len(supply_corners(short))
    form = "short form (CI): typical and the extremes of each row" if short else "full form"
    return "\n".join([
        f"Plan ({form}); corner = FET section_R/C section, temperature, supply. R/C `typ`: kit's nominal resistor/MIM; "
        "`hh`/`ll`: res_high_po and MIM high/low (qushape.sim.corners: the kit moves them only in ll/hh).",
        f"- tap_delay: `tb_tapdelay` (ctbv_timing, all four settings per run) at {n_tap} corners"
        + ("" if short else ": tt/ss/ff x -40/27/125 C x 1.62/1.8/1.98 V, and ss/tt/ff x hh/ll at the temperature and supply extremes") + ".",
        f"- envelope_rms_dev, envelope_sigma, out_peak: whole-shaper pulse bench at {n_env} corners: tt/27/1.8 and "
        + ("ss_hh/-40 C/1.62 V, ff_ll/125 C/1.98 V (settings 0 and 3 there). " if short else
           "for ss at 1.62 V and ff at 1.98 V, both temperature ends with typical and with hh (ss) / ll (ff) R/C. ")
        + "Why not all 27+: the pulse run costs ~1 min; the drive and the DAC current move monotonically with FET speed "
        "and supply (slowest: ss, 1.62 V; fastest: ff, 1.98 V), temperature is taken at both ends because the delay "
        "line inverts its temperature slope at low supply, and R/C high/low is paired with the FET corner it worsens. "
        + "out_peak is the worst LO phase: |vout| repeats every 180 deg and every setting carries the same DAC current, "
        "so the lowest peak is the shortest pulse (setting 0) at its worst phase; setting 0 runs at "
        + ("2 phases 90 deg apart (short form)" if short else "4 LO phases 45 deg apart (worst phase within 22.5 deg)")
        + ", settings 1-3 at one phase (their envelope figures do not depend on it; their peaks are in the minimum too).",
        "- sigma/tau uses tau measured on the same run from the D1..D5 drive edges, (D5 rise - D1 rise)/4.",
        "- dac_weight_error: `tb_dac`, tt_mm 27 C 1.8 V, 40 Monte Carlo runs, seed 7 (setseed + mc_source).",
        "- lo_leakage: `tb_leak` (gilbert_rf, window open, no pulse), tt_mm 27 C 1.8 V, 40 runs, seed 7; largest LO "
        "amplitude of the runs over the smallest output peak (worst LO phase, any setting) of the whole shaper at tt/27/1.8.",
        f"- supply_avg: `tb_supply` = the whole-shaper pulse deck with a 2 GHz LO, 30 ns record on a 5 ps step, at "
        f"{n_sup} corners at 1.98 V, settings 0 and 3 (shortest and longest window); charge of the record plus, for the "
        "rest of the 100 ns period, the larger of the operating-point current and the current at the record's end.",
        f"- float_select_current: whole shaper, EN high, TRIG idle, LO at rest, SEL0/SEL1 undriven at {n_sup} corners: "
        "(a) pin with only its pull-down and gate load, started at VDD/2, average over 10..20 ns; "
        "(b) pin 1 Mohm to VDD/2 (operating point). Worst of the two.",
        f"- disabled_current: whole shaper, EN driven low, TRIG low, LO at rest, SEL low and high, at "
        f"{len(disabled_corners(short))} corners at 1.98 V (every FET corner and R/C pair at every temperature).",
        "- jitter: `tb_jitter` (line 240 ps, trnoise sized from .noise) at tt/125 C/1.62 V: sigma over 20 edges of "
        "(noisy - noiseless) T5 edge times.",
        "- area, agreement: from the layout and from `qushape agree`; not simulated here."])


def disabled_corners(short: bool) -> list:
    _, _, hi = _vdds()
    cold, hot = _temps()
    if short:
        return [Corner("tt", "typ", 27.0, hi), Corner("ss", "hh", hot, hi), Corner("ff", "ll", hot, hi)]
    return [c for c in full_plan() if c.vdd == hi]


# ---------------------------------------------------------------- rows: plan + reduction
def _tt_pulses(short: bool) -> list:
    return [p for p in pulse_points(short) if p.corner == TT]


@dataclass(frozen=True)
class Row:
    plan: Callable    # short -> [Point]
    reduce: Callable  # [(Point, figures)] -> {"worst", "at", "detail", "fail"}


def _at(p: Point, extra: str = "") -> str:
    s = str(p.corner)
    if p.setting is not None:
        s += f" set{p.setting}"
    if p.phase is not None and p.bench == "pulse" and p.f_lo == 1e9:
        s += f" ph{p.phase:g}"
    return s + (f" ({extra})" if extra else "")


def _extreme(items, fn=max):
    """items: [(value, at)] -> (value, at) of the extreme."""
    return fn(items, key=lambda x: x[0]) if items else (None, "")


def reduce_tap(res):
    lim = spec_row("tap_delay")["limit"]
    items, fails = [], []
    for p, f in res:
        taps = f["tap_ps"]
        if any(t is None for t in taps):
            fails.append(f"{p.corner}: tap delay not measured for setting(s) "
                         + ",".join(str(s) for s, t in enumerate(taps) if t is None))
            continue
        if not all(b > a for a, b in zip(taps, taps[1:])):
            fails.append(f"{p.corner}: not monotonic ({'/'.join(f'{t:.1f}' for t in taps)} ps)")
        for s, (t, tgt) in enumerate(zip(taps, lim["target"])):
            items.append((100 * abs(t / tgt - 1), f"{p.corner} set{s}: {t:.1f} ps of {tgt}"))
    warn = sorted({f["warning"] for _, f in res if f.get("warning")})
    per = [f"bench warning: {w}" for w in warn]
    for s, tgt in enumerate(lim["target"]):
        ts = [f["tap_ps"][s] for _, f in res if f["tap_ps"][s] is not None]
        if ts:
            per.append(f"set{s} ({tgt} ps): {min(ts):.1f}..{max(ts):.1f} ps")
    return {"items": items, "fn": max, "detail": "; ".join(per), "fail": fails, "unit": "% from target"}


def _per_setting(res, field, fn) -> str:
    """Worst of a field per tap setting (pulse rows)."""
    out = []
    for s in sorted({p.setting for p, _ in res if p.setting is not None}):
        v = [f[field] for p, f in res if p.setting == s and f.get(field) is not None and math.isfinite(f[field])]
        if v:
            out.append(f"set{s}: {fn(v, key=abs) if fn is _absmax else fn(v):.3g}")
    return ("worst per setting " + ", ".join(out)) if out else ""


def _absmax(v, key=abs):
    return max(v, key=key)


def _simple(field, fn=max):
    def red(res):
        items = [(f[field], _at(p)) for p, f in res]
        return {"items": items, "fn": fn, "detail": _per_setting(res, field, fn), "fail": []}
    return red


def reduce_sigma(res):
    items = [(f["sigma_dev_pct"], _at(p, f"sigma/tau {f['sigma_over_tau']:.3f}")) for p, f in res]
    return {"items": items, "fn": lambda xs, key: max(xs, key=lambda x: abs(x[0])),
            "detail": _per_setting(res, "sigma_dev_pct", _absmax) + " % (sigma/tau against the hand figure)", "fail": []}


def reduce_dac(res):
    (p, f), = res
    e = f["err_pct"]
    return {"items": [(max(e), f"{p.corner} MC {f['runs']} runs seed {p.seed}, cell {e.index(max(e)) + 1}")],
            "fn": max, "detail": "per cell " + "/".join(f"{x:.2f}" for x in e) + " %", "fail": []}


def reduce_leak(res):
    leak = [(p, f) for p, f in res if p.bench == "leak_mc"]
    peaks = [(f["peak_mv"], p) for p, f in res if p.bench == "pulse"]
    if not leak or not peaks:
        return {"items": [], "fn": max, "detail": "", "fail": ["leak or reference pulse missing"]}
    (p, f), = leak
    ref, rp = min(peaks, key=lambda x: x[0])
    worst = max(f["leak_mv"])
    db = 20 * math.log10(max(worst, 1e-12) / ref)
    return {"items": [(db, f"{p.corner} MC {len(f['leak_mv'])} runs seed {p.seed}")], "fn": max,
            "detail": f"largest LO leak {worst:.3f} mV of {len(f['leak_mv'])} runs, reference peak {ref:.1f} mV "
                      f"({_at(rp)})", "fail": []}


def reduce_supply(res):
    items = [(f["i_avg_ma"], _at(p)) for p, f in res]
    w = max(res, key=lambda pf: pf[1]["i_avg_ma"])[1]
    return {"items": items, "fn": max, "fail": [],
            "detail": f"at the worst point: operating point {w['i_idle_ma']:.3f} mA, end of the 30 ns record "
                      f"{w['i_end_ma']:.3f} mA, charge of the record {w['q_pc']:.1f} pC"}


def reduce_float(res):
    items = []
    for p, f in res:
        items.append((f["open_avg_ma"], _at(p, f"open, pin {1e3 * f['open_vsel_v']:.1f} mV")))
        items.append((f["mid1meg_ma"], _at(p, f"1 Mohm to mid-rail, pin {1e3 * f['mid1meg_vsel_v']:.0f} mV")))
    peak = max(f["open_peak_ma"] for _, f in res)
    return {"items": items, "fn": max, "detail": f"largest instantaneous current while the open pin settles "
                                                 f"{peak:.2f} mA", "fail": []}


def reduce_disabled(res):
    items = []
    for p, f in res:
        items += [(f["i_sel0_ua"], _at(p, "SEL low")), (f["i_sel1_ua"], _at(p, "SEL high"))]
    return {"items": items, "fn": max, "detail": "", "fail": []}


def reduce_jitter(res):
    by = {p.bench: (p, f) for p, f in res}
    if set(by) != {"jitter", "jitter_quiet"}:
        return {"items": [], "fn": max, "detail": "", "fail": ["noisy or noiseless jitter run missing"]}
    p, noisy = by["jitter"]
    try:
        f = benches.jitter(noisy["edges_s"], by["jitter_quiet"][1]["edges_s"], noisy["period_s"])
    except QushapeError as exc:   # a missed trigger: no valid jitter figure, a failed row
        return {"items": [], "fn": max, "detail": "", "fail": [str(exc)]}
    return {"items": [(f["jitter_ps"], _at(p))], "fn": max, "fail": [],
            "detail": f"{f['edges']} edges; noisy edges about the trigger grid {f['raw_sigma_ps']:.2f} ps rms, "
                      f"noiseless edge drift {f['quiet_drift_ps']:.2f} ps p-p"}


def _pulse_1g(short):
    return pulse_points(short)


ROWS = {
    "tap_delay": Row(lambda s: [Point("tapdelay", c) for c in tap_corners(s)], reduce_tap),
    "dac_weight_error": Row(lambda s: [Point("dac_mc", Corner(), runs=40, seed=7)], reduce_dac),
    "envelope_rms_dev": Row(_pulse_1g, _simple("rms_dev_pct")),
    "envelope_sigma": Row(_pulse_1g, reduce_sigma),
    "out_peak": Row(_pulse_1g, _simple("peak_mv", min)),
    "lo_leakage": Row(lambda s: [Point("leak_mc", Corner(), runs=40, seed=7)] + _tt_pulses(s), reduce_leak),
    "supply_avg": Row(lambda s: [Point("supply", c, st, f_lo=2e9) for c in supply_corners(s) for st in (0, 3)],
                      reduce_supply),
    "float_select_current": Row(lambda s: [Point("float_sel", c) for c in supply_corners(s)], reduce_float),
    "disabled_current": Row(lambda s: [Point("disabled", c) for c in disabled_corners(s)], reduce_disabled),
    "jitter": Row(lambda s: [Point(b, Corner("tt", "typ", _temps()[1], _vdds()[0])) for b in ("jitter", "jitter_quiet")],
                  reduce_jitter),
}
ELSEWHERE = {"area": "from layout", "agreement": "from agree"}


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
            done[p] = old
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
    row = spec_row(name)
    ok = [(p, done[p]["figures"]) for p in pts if done[p]["figures"] is not None]
    errors = [f"{p.label}: {done[p]['error']}" for p in pts if done[p]["figures"] is None]
    try:
        red = ROWS[name].reduce(ok) if ok else {"items": [], "fn": max, "detail": "", "fail": []}
    except (KeyError, ValueError, TypeError) as exc:
        red = {"items": [], "fn": max, "detail": "", "fail": [f"figures could not be reduced: {exc}"]}
    items = [(v, a) for v, a in red["items"] if v is not None and math.isfinite(v)]
    nonfinite = len(red["items"]) - len(items)
    worst, at = red["fn"](items, key=lambda x: x[0]) if items else (None, "")
    m = None if worst is None else margin(row["limit"], worst, row["unit"])
    fails = list(red["fail"]) + errors + ([f"{nonfinite} figure(s) not finite"] if nonfinite else [])
    return {"worst": worst, "worst_unit": red.get("unit", row["unit"]), "corner": at, "margin_pct": m,
            "margin_unit": _margin_unit(row),
            "pass": bool(m is not None and m >= 0 and not fails), "n_points": len(pts),
            "detail": red["detail"], "problems": fails}


def _margin_unit(row: dict) -> str:
    lim = row["limit"]
    if row["unit"] == "dB" and "max" in lim:
        return "dB"
    return "% points" if ("max_abs" in lim or "tol_frac" in lim) else "% of limit"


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
            out[name] = {"worst": None, "worst_unit": r["unit"], "corner": "", "margin_pct": None, "pass": None,
                         "n_points": 0, **base, "source": src, "detail": "", "problems": []}
    return out


def _fmt(v, unit):
    if v is None:
        return "-"
    return f"{v:.4g} {unit}"


def markdown(res: dict, short: bool, seconds: float, n_points: int, jobs: int, when: float | None = None) -> str:
    title = "Schematic view over corners" + (" (short form)" if short else "")
    lines = [f"# {title}", "",
             f"Written by `qushape sim corners{' --short' if short else ''}` "
             f"(run started {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime(when))}): {n_points} simulation points, "
             f"{seconds / 60:.1f} min with {jobs} parallel ngspice runs. "
             "Netlists from `xschem/` as they stood at the run; worst value over every point of the row's plan.", "",
             "| row | user figure | our limit | hand | worst measured | at | margin | points | verdict |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, r in res.items():
        verdict_txt = ("PASS" if r["pass"] else "FAIL") if r["pass"] is not None else r["source"]
        m = "-" if r["margin_pct"] is None else f"{r['margin_pct']:+.1f} {r['margin_unit']}"
        lines.append(f"| {name} | {r['user']} | {r['limit']} | {r['hand']:.4g} {r['hand_unit']} | "
                     f"{_fmt(r['worst'], r['worst_unit'])} | {r['corner'] or '-'} | {m} | {r['n_points'] or '-'} | {verdict_txt} |")
    lines += ["", "## Details", ""]
    for name, r in res.items():
        if r["source"] != "schematic":
            continue
        lines.append(f"- **{name}**: " + (r["detail"] or "-"))
        for prob in r["problems"][:12]:
            lines.append(f"  - problem: {prob}")
        if len(r["problems"]) > 12:
            lines.append(f"  - ... and {len(r['problems']) - 12} more")
    lines += ["", "## Corner plan", "", plan_notes(short), ""]
    return "\n".join(lines)


def default_report(short: bool, rows: list) -> Path:
    if not short and rows == parse_rows(None):
        return project_root() / "reports" / "schematic"
    return build_dir("sim", "corners") / ("schematic-short" if short else "schematic-partial")


def run(rows: list, short: bool = False, jobs: int | None = None, resume: bool = False,
        report: Path | None = None, out=None) -> dict:
    jobs = jobs or os.cpu_count() or 1
    points = list(dict.fromkeys(p for r in rows for p in ROWS[r].plan(short)))
    t0 = time.time()
    with warnings.catch_warnings():   # fit warnings of a bad point: its figures say so (non-finite or error)
        warnings.simplefilter("ignore")
        done = run_points(points, jobs, resume, out)
    res = results(rows, done, short)
    stem = Path(report) if report else default_report(short, rows)
    # JSON first, then the page: both complete or (on a crash before) both old
    atomic_write(stem.with_suffix(".json"), json.dumps(res, indent=1, default=float))
    atomic_write(stem.with_suffix(".md"), markdown(res, short, time.time() - t0, len(points), jobs, when=t0))
    return {"rows": res, "report": stem}
