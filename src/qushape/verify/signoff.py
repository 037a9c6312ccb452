"""Sign-off steps on the assembled top (`qushape layout | drc | lvs | pex`).

Each step reads what the previous one left in build/ (the GDS of `layout`), writes its
result to build/verify/<top>_<step>.json and rewrites reports/layout.md from all results
present. A missing GDS is a one-line error: run qushape layout first.
"""
from __future__ import annotations

import json
import time
from pathlib import Path

from .. import QushapeError, project_root
from ..tools import atomic_write, build_dir


def _cfg(floorplan: Path | None):
    from ..layout import top
    return top.floorplan(path=floorplan) if floorplan else top.floorplan("shaper")


def paths(cfg: dict) -> dict:
    cell = cfg["cell"]
    lay = build_dir("layout")
    return {"gds": lay / f"{cell}.gds", "build": lay / f"{cell}.build.json",
            "pex": build_dir("pex") / f"{cell}.spice", "verify": build_dir("verify")}


def _need_gds(cfg: dict) -> Path:
    g = paths(cfg)["gds"]
    if not g.is_file():
        raise QushapeError(f"no layout {g.relative_to(project_root())}: run qushape layout first")
    return g


def _save(cfg: dict, step: str, res: dict) -> None:
    atomic_write(paths(cfg)["verify"] / f"{cfg['cell']}_{step}.json", json.dumps(res, indent=1, default=str))
    write_report(cfg)


def _load(cfg: dict, step: str) -> dict | None:
    p = paths(cfg)["verify"] / f"{cfg['cell']}_{step}.json"
    return json.loads(p.read_text()) if p.is_file() else None


# ---------------------------------------------------------------- steps
def layout(floorplan: Path | None = None) -> dict:
    """Build every block and the top into build/layout/<top>.gds; area against the spec row."""
    from ..layout import top
    from ..gates import judge, limits
    from ..layout.place import bbox_area
    cfg = _cfg(floorplan)
    res = top.build(cfg=cfg, outdir=build_dir("layout"))    # also writes paths(cfg)["build"]
    area = bbox_area(res["gds"], cfg["cell"])
    limit = limits("area")["max"]
    # the blocks' own bboxes: their sum is what no floorplan can go below
    blocks = {i: bbox_area(g, cfg["blocks"][i]["cell"]) for i, g in res["blocks"].items()}
    out = {"gds": str(res["gds"]), "area": area, "area_limit_mm2": limit,
           "area_ok": judge("area", area["area_mm2"]).ok,
           "block_areas": blocks, "seconds": res["seconds"], "nets": res["nets"],
           "risers": res["risers"], "blocks": res["blocks"]}
    _save(cfg, "layout", out)
    return out


def drc(floorplan: Path | None = None, threads: int = 2) -> dict:
    """Both kit decks on the top, and the guard-ring check of every delay line in it."""
    from ..layout import ring
    from . import drc as drc_mod
    cfg = _cfg(floorplan)
    gds = _need_gds(cfg)
    t0 = time.time()
    d = drc_mod.drc(gds, cfg["cell"], build_dir("verify", "drc").resolve(), threads)
    t1 = time.time()
    rg = ring.check_rings(gds, cfg["cell"])
    expected = cfg.get("ring_groups", [])
    absent = [g for g in expected if g not in rg["groups"]]
    out = {"ok": d["ok"] and rg["ok"] and not absent, "drc": d, "ring": rg, "ring_absent": absent,
           "seconds": {"drc": round(t1 - t0, 1), "ring": round(time.time() - t1, 1)}}
    _save(cfg, "drc", out)
    return out


def lvs(floorplan: Path | None = None) -> dict:
    """netgen, hierarchical: the top and every block cell named as its schematic subckt."""
    from ..layout import top
    from . import lvs as lvs_mod
    cfg = _cfg(floorplan)
    gds = _need_gds(cfg)
    net = top.top_netlist(cfg, build_dir("verify", "lvs", "sch").resolve())
    res = lvs_mod.lvs(gds, cfg["cell"], net, build_dir("verify", "lvs").resolve(), sch_cell=cfg["cell"])
    _save(cfg, "lvs", res)
    return res


def pex(floorplan: Path | None = None, mode: str = "signal") -> dict:
    """Magic R+C extraction of the flattened top into build/pex/<top>.spice.
    mode "signal" (default) collapses the supply R meshes, "full" keeps every R
    (docs/extraction.md).  The result says whether it worked: ok is False, with
    the reason in 'error', when Magic fails or writes no netlist, or the netlist
    holds no devices; a failed run removes the previous build/pex/<top>.spice so
    the extracted view cannot read a netlist of another layout."""
    from . import pex as pex_mod
    cfg = _cfg(floorplan)
    gds = _need_gds(cfg)
    dst = paths(cfg)["pex"]
    t0 = time.time()
    try:
        res = pex_mod.pex(gds, cfg["cell"], build_dir("pex", cfg["cell"]).resolve(), mode=mode)
    except QushapeError as exc:
        res = {"netlist": None, "mode": mode, "seconds": round(time.time() - t0, 1), "error": str(exc)}
    else:
        net = Path(res["netlist"])
        if not net.is_file() or net.stat().st_size == 0:
            res["error"] = f"extraction wrote no netlist ({net})"
        elif res["devices"] == 0:
            res["error"] = f"the extracted netlist {net.name} holds no devices"
    res["ok"] = "error" not in res
    if res["ok"]:
        atomic_write(dst, Path(res["netlist"]).read_bytes())
        res["netlist"] = str(dst)
    else:
        dst.unlink(missing_ok=True)
    _save(cfg, "pex", res)
    return res


# ---------------------------------------------------------------- text
def format_layout(r: dict) -> str:
    a = r["area"]
    s = r["seconds"]
    from ..gates import judge
    lim = r["area_limit_mm2"]
    v = judge("area", a["area_mm2"])
    verdict = (f"ok, margin {lim - a['area_mm2']:.4f} mm2 ({v.margin:.1f} {v.margin_unit})" if v.ok
               else f"OVER by {a['area_mm2'] - lim:.4f} mm2 ({-v.margin:.1f} {v.margin_unit})")
    lines = [f"layout {r['gds']}",
             f"  bbox {a['width_um']:.2f} x {a['height_um']:.2f} um = {a['area_mm2']:.4f} mm2, "
             f"limit {lim} mm2 (spec row area): {verdict}",
             f"  {len(r['nets'])} top nets, {r['risers']} risers",
             *(["  blocks: " + ", ".join(f"{i} {b['width_um']:.0f} x {b['height_um']:.0f}"
                                         for i, b in r["block_areas"].items())
                + f" (sum {sum(b['area_mm2'] for b in r['block_areas'].values()):.4f} mm2)"]
               if r.get("block_areas") else []),
             "  seconds: " + ", ".join(f"{k} {v}" for k, v in s.items())]
    return "\n".join(lines)


def format_drc(r: dict) -> str:
    from ..layout.ring import format_result
    from .drc import format_counts
    lines = [format_counts(r["drc"]), "ring check:", "  " + (format_result(r["ring"]).replace("\n", "\n  ")
                                                               or "no ring groups")]
    if r["ring_absent"]:
        lines.append("  expected ring groups missing: " + ", ".join(r["ring_absent"]))
    lines.append(f"DRC {'clean' if r['drc']['ok'] else 'FAILED'}, ring {'ok' if r['ring']['ok'] and not r['ring_absent'] else 'FAILED'}"
                 f" ({r['seconds']['drc']} s + {r['seconds']['ring']} s)")
    return "\n".join(lines)


def format_lvs(r: dict) -> str:
    pe = r["property_errors"]          # a list (one line per parameter); a bool in results of older runs
    head = (f"LVS: {r['final']}; property errors: {(len(pe) if isinstance(pe, list) else 'yes') if pe else 'no'}; "
            f"pins: {'MISMATCH' if r['pin_mismatch'] else 'equivalent'}; "
            f"own black boxes: {', '.join(r['black_boxes']) or 'none'} -> {'ok' if r['ok'] else 'FAILED'} "
            f"({r['seconds']} s, report {r['report']})")
    return "\n".join([head, *("  " + f for f in r.get("failures", []))])


def format_pex(r: dict) -> str:
    if not r.get("ok", True):
        return f"PEX FAILED (mode {r.get('mode', 'full')}): {r['error']} ({r['seconds']} s)"
    return (f"PEX {r['netlist']} (mode {r.get('mode', 'full')}): {r['devices']} devices, {r['resistors']} R, {r['capacitors']} C "
            f"({r['seconds']} s)")


def write_report(cfg: dict) -> Path:
    """reports/layout.md from every build/verify/<top>_*.json present."""
    parts = [f"# Layout of `{cfg['cell']}`\n",
             "Written by `qushape layout|drc|lvs|pex` (src/qushape/verify/signoff.py) from the results in "
             "build/verify/; figures are measured by the runs, not typed.\n"]
    for step, fmt in (("layout", format_layout), ("drc", format_drc), ("lvs", format_lvs), ("pex", format_pex)):
        r = _load(cfg, step)
        parts.append(f"## {step}\n\n```\n{fmt(r) if r else 'not run'}\n```\n")
    name = "layout.md" if cfg["cell"] == "shaper" else f"layout-{cfg['cell']}.md"
    out = (project_root() / "reports" / name) if cfg["cell"] == "shaper" else build_dir("verify") / name
    atomic_write(out, "\n".join(parts))
    return out
