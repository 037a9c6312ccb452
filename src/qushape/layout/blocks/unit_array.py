"""Generic common-centroid array of identical unit FETs (one Magic-generated unit cell).

Used for the mixer quad (``mixer_quad``); the DAC array (``dac_array``) is the special
case of one gate and one source net and has its own, earlier wiring.

Given schematic devices (each a unit W/L times mult, nodes D G S B with one body net B for
all), the builder:
- deals the units on ``common.centroid_map`` (point-symmetric) with a ring of dummies
  (G, S, D tied to the body net);
- per row: one met2 strap per source net (and one for the body net when dummies need it)
  across the row, via1 on the matching source strips;
- in the channel above a row: one met2 track per drain net (drains extend up on met1);
  in the channel below a row: one met2 track per gate net (gate pads at the bottom, met1
  extensions down);
- every track/strap leaves the array to its own met3 column (drains right, the rest left);
- a tap ring (p-tap for nfets, n-tap + nwell for pfets) around the array, tap strips in the
  channels; straps of the body net via1 onto the ring.
Parameters: layout/<block>.yaml ``placement``.
"""
from __future__ import annotations

from pathlib import Path

from ... import QushapeError, project_root
from ...tools import atomic_write, build_dir
from .. import gen
from ..place import Assembly, box, snap
from .common import (cell_bbox, centroid_error, centroid_map, config, inst_nodes, place_at,
                     ring_box, subckts, tap_ring)


def reference(cfg: dict, outdir: Path, ndummy: int) -> tuple[Path, Path, dict]:
    """Array reference subckt (schematic device lines copied + the dummies), unit prototype
    netlist, and {'cells': {name: (D, G, S)}, 'body', 'model', 'kind'}."""
    from ...verify.lvs import xschem_netlist
    sch = xschem_netlist(project_root() / cfg["schematic"], (outdir / "xschem").resolve())
    lines = {inst_nodes(l)[0][1:]: l for l in subckts(sch)[cfg["sch_cell"]]["lines"]}
    cells, unit, bodies = {}, None, set()
    for name, w in zip(cfg["cells"], cfg["weights"]):
        if name not in lines:
            raise QushapeError(f"{cfg['schematic']}: no device {name}")
        _, nodes, m, p = inst_nodes(lines[name])
        mult = int(float(p.get("mult", p.get("m", "1"))))
        if mult != w * cfg["units_per_weight"]:
            raise QushapeError(f"{name}: mult={mult}, expected weight {w} x {cfg['units_per_weight']} units")
        if unit and (p["w"], p["l"], m) != unit:
            raise QushapeError(f"{name}: W/L/model differ from the other units")
        if p.get("nf", "1") != "1":
            raise QushapeError(f"{name}: nf={p['nf']}; units are single-finger")
        unit = (p["w"], p["l"], m)
        cells[name] = tuple(nodes[:3])
        bodies.add(nodes[3])
    if len(bodies) != 1:
        raise QushapeError(f"units have different body nets {bodies}")
    body = bodies.pop()
    w, l, m = unit
    pins = []
    for d, g, s in cells.values():
        for n in (d, g, s):
            if n not in pins:
                pins.append(n)
    if body not in pins:
        pins.append(body)
    ref = outdir / f"{cfg['cell']}.spice"
    text = [f".subckt {cfg['cell']} {' '.join(pins)}"] + [lines[n] for n in cfg["cells"]]
    if ndummy:
        text.append(f"XMDUM {body} {body} {body} {body} {m} L={l} W={w} nf=1 mult={ndummy} m={ndummy}")
    atomic_write(ref, "\n".join(text + [".ends", ""]))
    proto = outdir / "unit.spice"
    atomic_write(proto, f".subckt unit D G S B\nXU D G S B {m} L={l} W={w} nf=1 mult=1 m=1\n.ends\n")
    kind = "pfet" if "pfet" in m else "nfet"
    return ref, proto, {"cells": cells, "body": body, "model": m, "kind": kind, "pins": pins}


def _uniq(seq):
    out = []
    for x in seq:
        if x not in out:
            out.append(x)
    return out


def build(block: str, cfg: dict | None = None, outdir: Path | None = None) -> dict:
    cfg = cfg or config(block)
    cell = cfg["cell"]
    outdir = (Path(outdir) if outdir else build_dir("layout", cell)).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    grid = centroid_map(cfg["weights"], cfg["units_per_weight"], cfg["columns"], cfg["dummy_ring"])
    ndum = sum(v < 0 for r in grid for v in r)
    ref, proto, info = reference(cfg, outdir, ndum)
    dev = gen.generate(proto, cfg["generator"], "unit", outdir)["devices"]["U"]
    p = cfg["placement"]
    a = Assembly(cell)
    rows, cols = len(grid), len(grid[0])
    a.add_device("_probe", dev["gds"], dev["kind"])
    ub = cell_bbox(a, "_probe")
    px = snap(ub.width() + p["column_gap"])
    py = snap(ub.height() + p["channel"])
    names = {}
    for r in range(rows):
        for c in range(cols):
            k = grid[r][c]
            n = f"D_{r}_{c}" if k < 0 else f"{cfg['cells'][k]}_{r}_{c}"
            a.add_device(n, dev["gds"], dev["kind"])
            place_at(a, n, c * px, r * py, "bl")
            names[(r, c)] = n
    arr = a.group_box(list(names.values()))
    cells = [info["cells"][n] for n in cfg["cells"]]
    body = info["body"]
    drains = _uniq(d for d, _, _ in cells)
    gates = _uniq(gg for _, gg, _ in cells)
    sources = _uniq(s for _, _, s in cells)
    straps = sources + ([body] if ndum and body not in sources else [])
    w1 = a.tech["wire_width"]["met1"]
    # unit terminal offsets from the bbox corner (all units identical)
    b0 = a.bbox(names[(0, 0)])
    t0 = a.terminals(names[(0, 0)])
    s0, d0 = t0["sd"]
    g0 = t0["gate"][0]
    xs_off, xd_off, xg_off = (snap(v - b0.left) for v in (s0.center().x, d0.center().x, g0.center().x))
    yg_off = snap(g0.center().y - b0.bottom)
    ytop_off = snap(d0.top - b0.bottom)
    ysb, yst = s0.bottom - b0.bottom, s0.top - b0.bottom
    strap_off = {n: snap(ysb + (i + 1) * (yst - ysb) / (len(straps) + 1)) for i, n in enumerate(straps)}

    lo_gate = py - p["track_first"] - (len(gates) - 1) * p["track_pitch"]
    hi_drain = ytop_off + p["track_first"] + (len(drains) - 1) * p["track_pitch"]
    if lo_gate - hi_drain < p["track_pitch"] - 1e-9:
        raise QushapeError(f"{cell}: channel {p['channel']} um too small for {len(drains)} drain and "
                           f"{len(gates)} gate tracks at pitch {p['track_pitch']}")
    ring_in = ring_box(arr, p["ring_margin"])
    tw = a.tech["guard_ring"]["tap_width"]
    ring_out = box(ring_in.left - tw, ring_in.bottom - tw, ring_in.right + tw, ring_in.top + tw)
    colx = {n: snap(ring_out.right + p["col_first"] + i * p["col_pitch"]) for i, n in enumerate(drains)}
    # a net that is a drain and a gate (diode-connected units) keeps its one (right) column
    left = _uniq(n for n in gates + straps if n not in drains)
    colx.update({n: snap(ring_out.left - p["col_first"] - i * p["col_pitch"]) for i, n in enumerate(left)})
    ys_of: dict[str, list[float]] = {n: [] for n in colx}
    active = [any(grid[r][c] >= 0 for c in range(cols)) for r in range(rows)]

    def run(net, y, x_from, x_to):
        # across the whole array and on to the net's column, wherever that is
        x_from, x_to = min(x_from, x_to, arr.left, colx[net]), max(x_from, x_to, arr.right, colx[net])
        a.wire("met2", [(snap(x_from), y), (snap(x_to), y)])
        a.stack(colx[net], y, "met2", "met3")
        ys_of[net].append(y)

    for r in range(rows):
        yb = r * py
        for n in straps:
            y = snap(yb + strap_off[n])
            a.wire("met2", [(colx[n], y), (snap(arr.right), y)], p["strap_width"])
            a.stack(colx[n], y, "met2", "met3")
            ys_of[n].append(y)
            if n == body:
                a.via("via1", snap(ring_in.left - tw / 2), y)
        dtrack = {n: snap(yb + ytop_off + p["track_first"] + i * p["track_pitch"]) for i, n in enumerate(drains)}
        gtrack = {n: snap(yb - p["track_first"] - i * p["track_pitch"]) for i, n in enumerate(gates)}
        if active[r]:
            for n, y in dtrack.items():
                run(n, y, arr.left, colx[n])
            for n, y in gtrack.items():
                run(n, y, colx[n], arr.right)
        for c in range(cols):
            x0 = c * px
            k = grid[r][c]
            if k < 0:
                y = snap(yb + strap_off[body])
                a.via("via1", snap(x0 + xs_off), y)
                # drain tied to the source across the top of the strips (met1), gate tied below
                a.rect("met1", box(x0 + xs_off - 0.115, yb + ytop_off - w1, x0 + xd_off + 0.115, yb + ytop_off))
                a.rect("met1", box(x0 + xs_off - 0.115, yb + yg_off - 0.115, x0 + xg_off, yb + yg_off + 0.115))
                a.rect("met1", box(x0 + xs_off - 0.115, yb + yg_off - 0.115, x0 + xs_off + 0.115,
                                   yb + ysb + p["dummy_tie_overlap"]))
                continue
            dn, gn, sn = cells[k]
            a.via("via1", snap(x0 + xs_off), snap(yb + strap_off[sn]))
            xd, yt = snap(x0 + xd_off), dtrack[dn]
            a.rect("met1", box(xd - w1 / 2, yb + ytop_off - 0.1, xd + w1 / 2, yt))
            a.via("via1", xd, yt)
            xg, yg = snap(x0 + xg_off), gtrack[gn]
            a.rect("met1", box(xg - w1 / 2, yg, xg + w1 / 2, yb + yg_off))
            a.via("via1", xg, yg)
    for n, ys in ys_of.items():
        if ys:
            a.wire("met3", [(colx[n], min(ys)), (colx[n], max(ys))])
            a.pin(n, "met3", colx[n], min(ys))
    # tap ring + strips in the channels
    implant = "nsdm" if info["kind"] == "pfet" else "psdm"
    tap_ring(a, ring_in, implant)
    gr = a.tech["guard_ring"]
    ts = p["tap_strip"]
    for r in range(rows - 1):
        y1 = snap(r * py + ub.height() + ts["offset"])
        y2 = snap(y1 + ts["height"])
        strip = box(ring_in.left - 0.01, y1, ring_in.right + 0.01, y2)
        a.rect("tap", strip)
        a.rect("li1", strip)
        a.rect(implant, strip.enlarged(gr["psdm_enclosure"], gr["psdm_enclosure"]))
        yc, s_ = snap((y1 + y2) / 2), gr["licon"] / 2
        nn = int((ring_in.width() - 2 * gr["corner_keepout"]) / gr["licon_pitch"]) + 1
        xc0 = ring_in.center().x - (nn - 1) * gr["licon_pitch"] / 2
        for j in range(nn):
            x = snap(xc0 + j * gr["licon_pitch"])
            a.rect("licon", box(x - s_, yc - s_, x + s_, yc + s_))
    if info["kind"] == "pfet":
        a.rect("nwell", ring_out.enlarged(p["nwell_enclosure"], p["nwell_enclosure"]))
    else:
        # the body (p-substrate) also gets a pin on the ring's met1
        a.pin(body, "met1", snap(ring_in.left - tw / 2), snap(ring_in.center().y))
        # record the array as a group for the ring check (the p-tap ring is drawn by tap_ring)
        a.groups[cfg.get("ring_group", cell)] = {"members": [], "box": [arr.left, arr.bottom, arr.right, arr.top]}
        a.groups[cfg.get("ring_group", cell)].update(
            {"ring_inner": [ring_in.left, ring_in.bottom, ring_in.right, ring_in.top],
             "ring_outer": [ring_out.left, ring_out.bottom, ring_out.right, ring_out.top]})
    a.insts.pop("_probe", None)
    gds = a.write(outdir / f"{cell}.gds")
    return {"gds": gds, "cell": cell, "netlist": ref, "map": grid,
            "centroids": centroid_error(grid, len(cfg["cells"])),
            "units": sum(v >= 0 for r in grid for v in r), "dummies": ndum, "columns": colx,
            "groups": gds.with_suffix(".groups.json")}
