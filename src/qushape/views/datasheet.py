"""docs/datasheet.md and its PNGs, from runs made here: the behavioural model,
tt pulse benches of the whole shaper, tap delay over corners (tb_tapdelay),
DAC Monte Carlo (tb_dac), the layout picture, and the spec table with the
worst figures other commands wrote to reports/schematic.json and
reports/extracted.json."""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import numpy as np

from .. import QushapeError, project_root
from ..gates import judge, limits
from ..tables import load_design, load_spec
from ..tools import atomic_write
from . import plots
from .lef import layout_gds

def plan(short: bool) -> dict:
    """What the datasheet runs, from the spec: the nominal corner's pulses at the out_peak row's LO, tap delay
    at the gate corners, the weight-error row's Monte Carlo; the short form (tests) one setting, the nominal
    corner and plan.short_mc_runs runs, and says so in the sheet."""
    from ..sim.corners import gate_corners, mc_plan, n_settings, nominal, row_lo
    runs, seed = mc_plan("dac_weight_error")
    n = n_settings()
    base = {"lo_ghz": row_lo("out_peak") / 1e9, "seed": seed, "corner": nominal()}
    if short:
        return {**base, "settings": (1,), "tap_corners": [nominal()],
                "mc_runs": int(load_spec()["plan"]["short_mc_runs"]), "short": True}
    return {**base, "settings": tuple(range(n)), "tap_corners": gate_corners(), "mc_runs": runs, "short": False}


def _attempt(name: str, fn, notes: dict):
    """Run one data source; a missing tool or bench is noted, not fatal."""
    try:
        return fn()
    except QushapeError as exc:
        notes[name] = str(exc)
        return None


def collect(short: bool = False, jobs: int = 2) -> dict:
    from .. import agree
    from ..sim.corners import corner_lib
    from ..sim.runner import run_parallel
    p = plan(short)
    notes: dict = {}

    def pulses():
        from ..sim.shaper import netlist, pulse
        net = agree.private_copy(netlist(), "views")
        corner_lib()
        return run_parallel([lambda s=s: (s, pulse(p["corner"], s, f_lo=p["lo_ghz"] * 1e9, net=net, tag="_views"))
                             for s in p["settings"]], "datasheet: tt pulse benches", workers=jobs)

    def taps():
        from ..sim.tapdelay import sweep
        return sweep(corners=p["tap_corners"], workers=jobs)

    def mc():
        from ..sim.dac import dac_currents
        return dac_currents(p["corner"], runs=p["mc_runs"], seed=p["seed"])

    waves = dict(_attempt("pulse", pulses, notes) or [])
    rows = {s: agree.compare(s, p["lo_ghz"], w) for s, w in waves.items()}
    return {"plan": p, "waves": waves, "agree": rows, "taps": _attempt("tapdelay", taps, notes),
            "mc": _attempt("mc", mc, notes), "notes": notes}


def figures(data: dict, img: Path) -> dict:
    """Write the PNGs; returns {key: path}."""
    from .. import agree
    d = load_design()
    out = {}
    grid = np.arange(0.0, 10e-9, 1e-12)
    model_env, tr_env = {}, {}
    for s in range(len(d["delay"]["settings_ps"])):
        w = data["waves"].get(s)
        mu = data["agree"][s]["transistor"]["mu"] if s in data["agree"] else math.nan
        mw, _ = agree.model_waves(s, data["plan"]["lo_ghz"], w["t"] if w is not None else grid, mu)
        model_env[s] = (mw["t"], mw["i_steer"])
        if w is not None:
            tr_env[s] = (w["t"], w["env"])
    out["envelopes"] = plots.envelopes(model_env, tr_env, img / "envelopes.png")
    s1 = 1 if 1 in data["waves"] else next(iter(data["waves"]), None)
    if s1 is not None:
        w = data["waves"][s1]
        mw, ph = agree.model_waves(s1, data["plan"]["lo_ghz"], w["t"], data["agree"][s1]["transistor"]["mu"])
        out["pulse"] = plots.pulse_spectrum(w, mw, f"setting {s1}, LO {data['plan']['lo_ghz']:g} GHz, {data['plan']['corner']}",
                                            img / "pulse_spectrum.png")
    if data["taps"]:
        lim = limits("tap_delay")
        out["taps"] = plots.tap_delay(data["taps"], lim["target"], lim["tol_frac"], img / "tap_delay.png")
    if data["mc"] is not None:
        out["mc"] = plots.weight_hist(data["mc"].cells, d["dac"]["weights"], limits("dac_weight_error")["max"],
                                      img / "weight_error.png")
    gds = layout_gds("shaper")
    if gds.is_file():
        from ..layout.picture import picture
        try:
            # klayout leaves its script beside the picture: render in build/, copy the PNG
            from ..tools import build_dir
            png = picture(gds, build_dir("views", "picture") / "layout.png", 1000, 560)
            img.mkdir(parents=True, exist_ok=True)
            atomic_write(img / "layout.png", png.read_bytes())
            out["layout"] = img / "layout.png"
        except QushapeError as exc:
            data["notes"]["layout picture"] = str(exc)
    else:
        data["notes"]["layout picture"] = "build/layout/shaper.gds not found: run qushape layout first"
    return out


def _report(name: str) -> dict | None:
    path = project_root() / "reports" / f"{name}.json"
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise QushapeError(f"reports/{name}.json is not JSON: {exc}") from exc


def _worst(rep: dict | None, row: str) -> str:
    if rep is None:
        return "not run"
    r = rep.get(row)
    if not r:
        return "not measured"
    if r.get("worst") is None:        # rows measured elsewhere (layout, agree) carry no figure here
        return r.get("source") or "not measured"
    verdict = "" if r.get("pass") else " FAIL"
    unit = r.get("worst_unit") or r.get("unit", "")
    return f"{r['worst']:.4g} {unit} ({r.get('corner', '')}){verdict}".replace(" ()", "")


def _layout_area(row: dict) -> list[str]:
    """Area is measured on the layout (bbox of build/layout/shaper.gds), not by a bench."""
    from ..layout.place import bbox_area
    gds = layout_gds("shaper")
    if not gds.is_file():
        return ["layout not built", "layout not built", ""]
    a = bbox_area(gds, "shaper")
    v = judge("area", a["area_mm2"])
    fig = f"{a['area_mm2']:.4f} mm2 ({a['width_um']:.1f} x {a['height_um']:.1f} um, layout bbox)" + ("" if v.ok else " FAIL")
    return [fig, fig, f"{v.margin:+.1f} {v.margin_unit} (layout)"]


def _agreement(row: dict) -> list[str]:
    """Worst sigma/BW difference from the reports `qushape agree --view <view>` wrote."""
    out, worst = [], None
    for view in ("schematic", "extracted"):
        rep = project_root() / "reports" / f"agree-{view}.md"
        m = re.search(r"worst sigma/BW difference: ([0-9.]+|inf) %", rep.read_text()) if rep.is_file() else None
        if m is None:
            out.append("not run")
            continue
        v = float(m.group(1))
        out.append(f"{v:.3g} % (reports/agree-{view}.md)" + ("" if judge("agreement", v).ok else " FAIL"))
        worst = (view, judge("agreement", v))
    out.append(f"{worst[1].margin:+.1f} {worst[1].margin_unit} ({worst[0]})" if worst else "")
    return out


def spec_table() -> str:
    from ..spec import table
    sch, ext = _report("schematic"), _report("extracted")
    lines = ["| row | user figure | our limit | hand | schematic worst | extracted worst | margin |",
             "|---|---|---|---|---|---|---|"]
    for r in table():
        src = ext if ext and r["name"] in ext else sch if sch and r["name"] in sch else None
        if src is not None and src[r["name"]].get("margin_pct") is not None:
            mu = src[r["name"]].get("margin_unit", "%").split(" of ")[0]
            m = f"{src[r['name']]['margin_pct']:+.1f} {mu} ({'extracted' if src is ext else 'schematic'})"
        elif r["margin"] is not None:
            m = f"{r['margin']:+.1f} {'dB' if r['unit'] == 'dB' else '%'} (hand)"
        else:
            m = ""
        cells = [r["name"], r["user"], r["limit"], f"{r['hand']:.4g} {r['hand_unit']}",
                 _worst(sch, r["name"]), _worst(ext, r["name"]), m]
        if r["name"] == "area":
            cells[4:] = _layout_area(r)
        if r["name"] == "agreement":
            cells[4:] = _agreement(r)
        lines.append("| " + " | ".join(c.replace("|", "\\|") for c in cells) + " |")
    return "\n".join(lines)


def _agree_block(rows: dict) -> str:
    from .. import agree
    if not rows:
        return "No transistor pulse bench ran."
    return "```\n" + agree.table([rows[s] for s in sorted(rows)], "schematic (tt, LO 1 GHz)") + "\n```"


def _agree_reports() -> str:
    out = []
    for view in ("schematic", "extracted"):
        path = project_root() / "reports" / f"agree-{view}.md"
        if path.is_file():
            body = path.read_text()
            out.append(f"From `reports/agree-{view}.md` (`qushape agree --view {view}`):\n\n"
                       + body[body.find("```"):].strip())
        else:
            out.append(f"`qushape agree --view {view}`: not run.")
    return "\n\n".join(out)


def render(data: dict, figs: dict, doc: Path, pins: dict) -> str:
    img_rel = lambda k: Path(figs[k]).relative_to(doc.parent).as_posix() if k in figs else None  # noqa: E731
    p = data["plan"]
    d = load_design()
    parts = [
        "# qushape shaper: datasheet",
        "",
        "Written by `qushape views`" + (" (SHORT FORM: one setting, tt tap delay only, "
                                         f"{p['mc_runs']} MC runs; run `qushape views` for the full sheet)"
                                         if p["short"] else "") + "; do not edit by hand. "
        "Every figure and plot comes from a run made by that command, from reports/schematic.json and "
        "reports/extracted.json (the spec checks) or from reports/agree-*.md (`qushape agree`). Views beside it: "
        "views/shaper.sym, views/shaper.va (Verilog-A, design parameters), views/shaper.lef.",
        "",
        "UWB Gaussian pulse shaper, SKY130 1.8 V: delay line of buffer taps (four settings "
        f"{', '.join(str(x) for x in d['delay']['settings_ps'])} ps), current-steering DAC weighted "
        f"{':'.join(str(x) for x in d['dac']['weights'])}, double-balanced Gilbert mixer on an external "
        "differential LO of 0.5-2 GHz.",
        "",
        "## Pins",
        "",
        "| pin | direction |", "|---|---|",
        *(f"| {n} | {v} |" for n, v in pins.items()),
        "",
        "## Specification",
        "",
        spec_table(),
        "",
        "`not run`: that report file does not exist yet.",
        "",
        "## Envelope per setting",
        "",
        f"Transistor: tail-current difference of the mixer in the whole-shaper pulse bench at {p['corner']} "
        f"(settings {', '.join(str(s) for s in sorted(data['waves'])) or 'none'}); model: the current the "
        "behavioural quad commutes (parameters from spec/design.yaml, not fitted).",
        "",
    ]
    if img_rel("envelopes"):
        parts += [f"![envelopes]({img_rel('envelopes')})", ""]
    parts += ["## Output pulse and spectrum at 1 GHz LO", ""]
    if img_rel("pulse"):
        parts += [f"![pulse and spectrum]({img_rel('pulse')})", ""]
    parts += ["Figures of these tt runs against the model:", "", _agree_block(data["agree"]), "",
              "## Agreement over all settings and LO frequencies", "", _agree_reports(), "",
              "## Tap delay over corners", ""]
    if img_rel("taps"):
        corners = ", ".join(str(c) for c in p["tap_corners"])
        parts += [f"Bench tb_tapdelay at {corners}.", "", f"![tap delay]({img_rel('taps')})", ""]
    parts += ["## DAC weight error (Monte Carlo)", ""]
    if img_rel("mc"):
        ref = data["mc"].iref
        parts += [f"Bench tb_dac, {p['mc_runs']} runs, seed {p['seed']}, {p['corner']} with device mismatch; IREF_DAC "
                  f"from the ptat_ref block: {1e6*ref.mean():.2f} uA mean, {1e6*ref.std(ddof=1):.2f} uA sd; cell "
                  f"currents (mean) {', '.join(f'{1e6*x:.1f}' for x in data['mc'].cells.mean(axis=0))} uA.", "",
                  f"![weight error]({img_rel('mc')})", ""]
    parts += ["## Layout", ""]
    if img_rel("layout"):
        parts += [f"![layout]({img_rel('layout')})", ""]
    if data["notes"]:
        parts += ["## Not in this sheet", "", *(f"- {k}: {v}" for k, v in data["notes"].items()), ""]
    return "\n".join(parts)


def write_datasheet(doc: Path, img: Path, pins: dict, short: bool = False, jobs: int = 2) -> dict:
    """Run, plot, write; returns {'doc', 'figures', 'notes'}."""
    data = collect(short, jobs)
    figs = figures(data, img)
    atomic_write(doc, render(data, figs, Path(doc), pins))
    return {"doc": Path(doc), "figures": figs, "notes": data["notes"], "agree": data["agree"]}
