"""Every spec row's gate, and the open-figures list a run is held to.

A Figure is one measured value of one spec row at one point (view, corner,
setting, LO phase, case).  `judge` holds it against that row's limit in
spec/shaper.yaml and gives the signed margin; benches, commands, reports and
tests all call it.  `spec/open.yaml` is the one place where a figure not yet
met is written; `reconcile` fails a run whose figures and that list disagree:
a failing figure not listed, a listed figure that passes, a listed figure out
of its band (worse or better), a listed figure not measured.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from functools import lru_cache

import yaml

from . import QushapeError, project_root
from .spec import limit_text, margin
from .tables import spec_row

POINT_KEYS = ("corner", "setting", "lo_phase", "case")
VIEWS = ("schematic", "extracted", "layout", "behavioural")


def point(corner=None, setting=None, lo_phase=None, case=None) -> tuple:
    """A point as a hashable, ordered tuple of its set fields."""
    vals = {"corner": corner, "setting": setting, "lo_phase": lo_phase, "case": case}
    return tuple((k, vals[k]) for k in POINT_KEYS if vals[k] is not None)


def point_text(p: tuple) -> str:
    d = dict(p)
    parts = [str(d["corner"])] if "corner" in d else []
    if "setting" in d:
        parts.append(f"set{d['setting']}")
    if "lo_phase" in d:
        parts.append(f"LO {d['lo_phase']}")
    if "case" in d:
        parts.append(str(d["case"]))
    return " ".join(parts) or "-"


@dataclass(frozen=True)
class Figure:
    row: str
    view: str
    point: tuple
    value: float
    note: str = field(default="", compare=False)

    @property
    def key(self) -> tuple:
        return (self.row, self.view, self.point)

    def verdict(self) -> "Verdict":
        d = dict(self.point)
        return judge(self.row, self.value, d.get("setting"), d.get("case"))


@dataclass(frozen=True)
class Verdict:
    ok: bool
    margin: float       # signed: positive passes
    margin_unit: str
    limit: str          # the limit as text, for reports and the open list
    unit: str = ""      # the unit of the figure judged (the row's, or a case gate's own: ps, mV)


def limits(row: str) -> dict:
    """A row's limit as spec/shaper.yaml writes it (for drawing it: plots; judge holds figures to it)."""
    return dict(spec_row(row)["limit"])


def judge(row: str, value: float, setting: int | None = None, case: str | None = None) -> Verdict:
    """Hold one figure against its row's limit.  A figure that is not a finite
    number fails.  tap_delay: value in ps at a setting, or (case 'monotonic')
    the smallest step between successive settings in ps.  float_select_current:
    a current in mA, or (case 'pin ...') a pin's headroom below its input's
    logic-0 threshold VT- in mV, which must be positive (spec row `pin_gate`)."""
    r = spec_row(row)
    lim, unit = r["limit"], r["unit"]
    finite = value is not None and math.isfinite(value)
    if "target" in lim:
        if case == "monotonic":
            return Verdict(finite and value > 0, value if finite else -math.inf, "ps",
                           "successive settings increase", "ps")
        if setting is None or not 0 <= setting < len(lim["target"]):
            raise QushapeError(f"{row}: a tap-delay figure needs a setting 0..{len(lim['target']) - 1}")
        tgt = lim["target"][setting]
        dev = 100 * abs(value / tgt - 1) if finite else math.inf
        m = margin(lim, dev)
        return Verdict(m >= 0, m, "% points", f"{tgt} {unit} +-{100 * lim['tol_frac']:g} %", unit)
    if row == "float_select_current" and case is not None and case.startswith("pin "):
        # an undriven select pin: its headroom below the falling threshold VT- of its input (mV)
        return Verdict(finite and value > 0, value if finite else -math.inf, "mV", "pin below its input's VT-", "mV")
    if not any(k in lim for k in ("max", "min", "max_abs")):
        raise QushapeError(f"{row}: the spec limit {lim} has no gate")
    m = margin(lim, value, unit) if finite else -math.inf
    mu = "dB" if unit == "dB" and "max" in lim else ("% points" if "max_abs" in lim else "% of limit")
    return Verdict(m >= 0, m, mu, limit_text(lim, unit), unit)


def least_margin(figures: list) -> tuple | None:
    """(Figure, Verdict) of the worst of a row's figures (None if none): a failing figure before any passing
    one, then a figure on the row's own limit before one on a case gate of another unit (a tap's monotonic
    step in ps, a select pin's headroom in mV), then the least margin."""
    judged = [(f, f.verdict()) for f in figures]
    if not judged:
        return None
    own = {f.row: judge(f.row, 0.0, 0).margin_unit for f, _ in judged}
    return min(judged, key=lambda fv: (fv[1].ok, fv[1].margin_unit != own[fv[0].row], fv[1].margin))


def worst(row: str, candidates: dict, setting: int | None = None):
    """The key of {key: value} whose value has the least margin against the row's limit: the one
    worst-case reduction (the lowest value for a minimum, the highest for a maximum, the largest |x|
    for a limit on |x|, the farthest from target for a tap delay; a non-number is the worst)."""
    if not candidates:
        raise QushapeError(f"{row}: no figure to reduce")
    return min(candidates, key=lambda k: judge(row, candidates[k], setting).margin)


# ---------------------------------------------------------------- the open-figures list
OPEN = "spec/open.yaml"
ENTRY_KEYS = {"row", "view", "point", "figure", "band", "limit", "why"}


@lru_cache(maxsize=None)
def load_open() -> tuple:
    """Entries of spec/open.yaml, checked for form (a malformed list is an error, not a pass)."""
    path = project_root() / OPEN
    data = yaml.safe_load(path.read_text()) or {}
    entries = data.get("open") or []
    out, seen = [], set()
    for i, e in enumerate(entries):
        where = f"{OPEN} entry {i + 1}"
        if set(e) != ENTRY_KEYS:
            raise QushapeError(f"{where}: keys {sorted(e)} (need {sorted(ENTRY_KEYS)})")
        spec_row(e["row"])
        if e["view"] not in VIEWS:
            raise QushapeError(f"{where}: unknown view {e['view']!r}")
        bad = set(e["point"]) - set(POINT_KEYS)
        if bad:
            raise QushapeError(f"{where}: unknown point field(s) {sorted(bad)}")
        lo, hi = e["band"]
        if not lo <= e["figure"] <= hi:
            raise QushapeError(f"{where}: figure {e['figure']} outside its own band {e['band']}")
        if not str(e["why"]).strip():
            raise QushapeError(f"{where}: says no why")
        p = point(**e["point"])
        if (e["row"], e["view"], p) in seen:
            raise QushapeError(f"{where}: listed twice")
        seen.add((e["row"], e["view"], p))
        out.append({**e, "point": p})
    return tuple(out)


def reconcile(figures: list, entries=None) -> list:
    """Problems between a run's figures and the open list, for the (row, view)
    pairs the run measured; an empty list means the list is true for them."""
    entries = load_open() if entries is None else entries
    scope = {(f.row, f.view) for f in figures}
    listed = {(e["row"], e["view"], e["point"]): e for e in entries if (e["row"], e["view"]) in scope}
    problems, seen = [], set()
    for f in figures:
        v = f.verdict()
        e = listed.get(f.key)
        where = f"{f.row} {f.view} {point_text(f.point)}: {f.value:.4g}"
        if f.key in seen:
            problems.append(f"{where}: measured twice in one run")
        seen.add(f.key)
        if e is None:
            if not v.ok:
                problems.append(f"{where} FAILS {v.limit} (margin {v.margin:+.3g} {v.margin_unit}) and is not in {OPEN}")
            continue
        if e["limit"] != v.limit:
            problems.append(f"{where}: {OPEN} says the limit is {e['limit']!r}, the spec {v.limit!r}")
        if v.ok:
            problems.append(f"{where} now PASSES {v.limit}: take it out of {OPEN}")
        elif not (e["band"][0] <= f.value <= e["band"][1]):
            problems.append(f"{where} left its band {e['band']} in {OPEN} (listed {e['figure']}): "
                            "update the entry with the new figure and why")
    for k, e in listed.items():
        if k not in seen:
            problems.append(f"{e['row']} {e['view']} {point_text(k[2])}: listed in {OPEN} but not measured in this run")
    return problems


def format_open(entries=None) -> str:
    entries = load_open() if entries is None else entries
    if not entries:
        return f"open figures ({OPEN}): none: every gated figure meets its limit"
    head = f"{'row':<21} {'view':<10} {'point':<34} {'figure':>9} {'band':>17}  {'limit':<22} why"
    lines = [f"open figures ({OPEN}): {len(entries)} not yet met; no release while this list holds a row", head,
             "-" * len(head)]
    for e in entries:
        band = f"{e['band'][0]:g}..{e['band'][1]:g}"
        lines.append(f"{e['row']:<21} {e['view']:<10} {point_text(e['point']):<34} {e['figure']:>9.4g} {band:>17}  "
                     f"{e['limit']:<22} {' '.join(str(e['why']).split())}")
    return "\n".join(lines)


def band(f: Figure) -> list:
    """The band a new entry gets: the figure +-3 % (at least 1 % of the limit's scale), rounded outwards."""
    lim = spec_row(f.row)["limit"]
    scale = next((abs(lim[k]) for k in ("max", "min", "max_abs") if k in lim), None)
    if scale is None:   # tap delay: the setting's target
        scale = lim["target"][dict(f.point).get("setting") or 0]
    h = max(0.03 * abs(f.value), 0.01 * scale)
    return [float(f"{f.value - h:.4g}"), float(f"{f.value + h:.4g}")]


def propose(figures: list, entries=None) -> str:
    """YAML for the open list that this run's failing figures need: a listed figure keeps its why (and its
    band while inside it); a new one gets a band and a why to write.  For a person to review, not to paste blind."""
    entries = load_open() if entries is None else entries
    old = {(e["row"], e["view"], e["point"]): e for e in entries}
    out = []
    for f in figures:
        v = f.verdict()
        if v.ok or not math.isfinite(f.value):
            continue
        e = old.get(f.key)
        keep = e is not None and e["band"][0] <= f.value <= e["band"][1]
        out.append({"row": f.row, "view": f.view, "point": dict(f.point), "figure": float(f"{f.value:.4g}"),
                    "band": e["band"] if keep else band(f), "limit": v.limit,
                    "why": e["why"] if e else f"WRITE WHY ({f.note})".strip()})
    return yaml.safe_dump({"open": out}, sort_keys=False, width=110, allow_unicode=True, default_flow_style=None)


def figures_from_rows(rows: dict, view: str = "schematic") -> list:
    """The Figures a `qushape sim corners` verdict table holds (each row's judged `figures`)."""
    return [Figure(row, view, point(**x["point"]), x["value"], x.get("note", ""))
            for row, r in rows.items() for x in r.get("figures", [])]


def figures_from_report(path, view: str = "schematic") -> list:
    """The Figures a `qushape sim corners` report (.json) holds."""
    import json
    return figures_from_rows(json.loads(open(path).read()), view)
