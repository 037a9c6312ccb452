"""Layout of the DAC unit-current array of xschem/dac_steer.sch, as its own subcircuit.

The five DAC cells MU1..MU5 (pfet_01v8_lvt, W/L from the schematic, mult = weight x 10)
are built from one Magic-generated unit device (m=1) placed on a common-centroid map
(``common.centroid_map``: point-symmetric, every cell's centroid at the array centre) with
a ring of dummy units on every side (gate, source and drain tied to VDD). One nwell and one
n-tap ring (VDD) hold the whole array.

Wiring, per row of units: gate pads at the bottom on a VBP met2 track; a VDD met2 strap
across the row's middle with via1 on every source strip; each drain extends up on met1 into
the channel above the row, where five met2 tracks X1..X5 run (all five in every channel, so
each cell sees the same track structure); tracks leave to met3 columns: X1..X5 on the right,
VDD and VBP on the left.

LVS covers the array subcircuit only: the reference is ``dac_array`` with the MU1..MU5 lines
copied from the xschem netlist of dac_steer (sizes and mult track the schematic) plus the
layout's dummies (one line, mult = dummy count). Switches, mirror, logic of dac_steer are not
in this layout.
"""
from __future__ import annotations

import re

from pathlib import Path

from ... import QushapeError, project_root
from ...tools import atomic_write, build_dir
from .. import gen
from ..place import Assembly, box, snap
from .common import (cell_bbox, centroid_error, centroid_map, config, inst_nodes, place_at, ring_box,
                     subckts, tap_ring)


def reference(cfg: dict, outdir: Path, ndummy: int) -> tuple[Path, Path, dict]:
    """(array reference netlist, unit prototype netlist, {cell: (drain net, params)})."""
    from ...verify.lvs import xschem_netlist
    sch = xschem_netlist(project_root() / cfg["schematic"], (outdir / "xschem").resolve())
    lines = {inst_nodes(l)[0][1:]: l for l in subckts(sch)[cfg["sch_cell"]]["lines"]}
    cells = {}
    unit = None
    supply = None  # the units' source/body net (a gated rail in the schematic); the array calls it VDD
    for k, (name, w) in enumerate(zip(cfg["cells"], cfg["weights"])):
        if name not in lines:
            raise QushapeError(f"{cfg['schematic']}: no device {name}")
        _, nodes, m, p = inst_nodes(lines[name])
        mult = int(float(p.get("mult", p.get("m", "1"))))
        if mult != w * cfg["units_per_weight"]:
            raise QushapeError(f"{name}: mult={mult}, expected weight {w} x {cfg['units_per_weight']} units")
        supply = supply or nodes[2]
        if nodes[2:] != [supply, supply] or (unit and (p["w"], p["l"], m) != unit):
            raise QushapeError(f"{name}: not a unit device of the array (nodes {nodes}, W/L {p['w']}/{p['l']})")
        unit = (p["w"], p["l"], m)
        cells[name] = (nodes[0], nodes[1])
    gates = {g for _, g in cells.values()}
    if len(gates) != 1:
        raise QushapeError(f"DAC cells have different gate nets {gates}")
    gate = gates.pop()
    w, l, m = unit
    drains = [d for d, _ in cells.values()]
    ref = outdir / f"{cfg['cell']}.spice"
    body = [f".subckt {cfg['cell']} VDD {gate} {' '.join(drains)}"]
    body += [re.sub(rf"(?<=\s){re.escape(supply)}(?=\s)", "VDD", lines[n]) for n in cfg["cells"]]
    body += [f"XMDUM VDD VDD VDD VDD {m} L={l} W={w} nf=1 mult={ndummy} m={ndummy}", ".ends", ""]
    atomic_write(ref, "\n".join(body))
    proto = outdir / "unit.spice"
    atomic_write(proto, f".subckt unit D G S B\nXU D G S B {m} L={l} W={w} nf=1 mult=1 m=1\n.ends\n")
    return ref, proto, {"gate": gate, "drains": drains, "cells": cells}


def build(cfg: dict | None = None, outdir: Path | None = None) -> dict:
    """Generate, place and wire the array. Returns {'gds','cell','netlist','map','centroids','units','dummies'}."""
    cfg = cfg or config("dac_array")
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
    w1 = a.tech["wire_width"]["met1"]
    drains = info["drains"]
    ntr = len(drains)
    t0 = a.terminals(names[(0, 0)])
    # offsets of the unit's terminals from its bbox corner (all units identical)
    b0 = a.bbox(names[(0, 0)])
    s0, d0 = t0["sd"]
    g0 = t0["gate"][0]
    off = lambda bx, x: snap(x - bx)  # noqa: E731
    xs_off, xd_off, xg_off = off(b0.left, s0.center().x), off(b0.left, d0.center().x), off(b0.left, g0.center().x)
    yg_off = off(b0.bottom, g0.center().y)
    ymid_off = off(b0.bottom, (s0.bottom + s0.top) / 2)
    ytop_off = off(b0.bottom, d0.top)

    ring_in = ring_box(arr, p["ring_margin"])
    tw = a.tech["guard_ring"]["tap_width"]
    ring_out = box(ring_in.left - tw, ring_in.bottom - tw, ring_in.right + tw, ring_in.top + tw)
    x_right = [snap(ring_out.right + p["col_first"] + i * p["col_pitch"]) for i in range(ntr)]
    x_vdd = snap(ring_out.left - p["col_first"])
    x_vbp = snap(x_vdd - p["col_pitch"])
    track_y = {}
    for r in range(rows):
        yb = r * py
        active = any(grid[r][c] >= 0 for c in range(cols))
        # VDD strap across the row middle, via1 on sources (and dummy drains)
        ys = snap(yb + ymid_off)
        a.wire("met2", [(x_vdd, ys), (snap(arr.right), ys)], p["strap_width"])
        a.stack(x_vdd, ys, "met2", "met3")
        a.via("via1", snap(ring_in.left - tw / 2), ys)      # the n-tap ring's met1 is VDD too
        # drain tracks in the channel above this row
        if active:
            for i in range(ntr):
                yt = snap(yb + ytop_off + p["track_first"] + i * p["track_pitch"])
                track_y[(r, i)] = yt
                a.wire("met2", [(snap(arr.left), yt), (x_right[i], yt)])
                a.stack(x_right[i], yt, "met2", "met3")
            yv = snap(yb + yg_off)
            a.wire("met2", [(x_vbp, yv), (snap(arr.right), yv)])
            a.stack(x_vbp, yv, "met2", "met3")
        for c in range(cols):
            x0 = c * px
            k = grid[r][c]
            a.via("via1", snap(x0 + xs_off), ys)
            if k < 0:
                a.via("via1", snap(x0 + xd_off), ys)
                # gate tied to the source strip with met1
                a.rect("met1", box(x0 + xs_off - 0.115, yb + yg_off - 0.115, x0 + xg_off,
                                   yb + off(b0.bottom, s0.bottom) + p["dummy_tie_overlap"]))
            else:
                a.via("via1", snap(x0 + xg_off), snap(yb + yg_off))
                yt = track_y[(r, k)]
                xd = snap(x0 + xd_off)
                a.rect("met1", box(xd - w1 / 2, yb + ytop_off - 0.1, xd + w1 / 2, yt))
                a.via("via1", xd, yt)
    # met3 columns and pins
    for i, net in enumerate(drains):
        ys_ = [y for (r, j), y in track_y.items() if j == i]
        a.wire("met3", [(x_right[i], min(ys_)), (x_right[i], max(ys_))])
        a.pin(net, "met3", x_right[i], min(ys_))
    vdd_ys = [snap(r * py + ymid_off) for r in range(rows)]
    a.wire("met3", [(x_vdd, min(vdd_ys)), (x_vdd, max(vdd_ys))])
    a.pin("VDD", "met3", x_vdd, min(vdd_ys))
    vbp_ys = [snap(r * py + yg_off) for r in range(rows) if any(grid[r][c] >= 0 for c in range(cols))]
    a.wire("met3", [(x_vbp, min(vbp_ys)), (x_vbp, max(vbp_ys))])
    a.pin(info["gate"], "met3", x_vbp, min(vbp_ys))
    # n-tap ring (VDD) and one nwell over everything; n-tap strips across every channel
    # (joined to the ring's tap and li1 at both ends) keep all p-diff within the latch-up distance
    tap_ring(a, ring_in, "nsdm")
    ts = p["tap_strip"]
    g = a.tech["guard_ring"]
    for r in range(rows - 1):
        y1 = snap(r * py + ub.height() + ts["offset"])
        y2 = snap(y1 + ts["height"])
        strip = box(ring_in.left - 0.01, y1, ring_in.right + 0.01, y2)
        a.rect("tap", strip)
        a.rect("li1", strip)
        a.rect("nsdm", strip.enlarged(g["psdm_enclosure"], g["psdm_enclosure"]))
        yc, s_ = snap((y1 + y2) / 2), g["licon"] / 2
        n = int((ring_in.width() - 2 * g["corner_keepout"]) / g["licon_pitch"]) + 1
        x0 = ring_in.center().x - (n - 1) * g["licon_pitch"] / 2
        for j in range(n):
            x = snap(x0 + j * g["licon_pitch"])
            a.rect("licon", box(x - s_, yc - s_, x + s_, yc + s_))
    a.rect("nwell", ring_out.enlarged(p["nwell_enclosure"], p["nwell_enclosure"]))
    a.insts.pop("_probe", None)
    gds = a.write(outdir / f"{cell}.gds")
    return {"gds": gds, "cell": cell, "netlist": ref, "map": grid,
            "centroids": centroid_error(grid, len(cfg["cells"])),
            "units": sum(v >= 0 for r in grid for v in r), "dummies": ndum,
            "tracks": track_y, "columns": dict(zip(drains, x_right))}
