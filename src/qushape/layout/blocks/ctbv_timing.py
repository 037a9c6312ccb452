"""Layout of the timing half ``ctbv_timing`` (xschem/ctbv_timing.sch), hierarchical.

Every sub-instance of the schematic is a subcell named as its subckt (netgen compares
hierarchically): ctrl_io, ptat_ref, ctbv_bias, four ctbv_line (XL80 XL120 XL160 XL240, each
inside its own closed, contacted p-tap guard ring, recorded as a ring group named by the
instance), tapmux, pulse_drive. The top-level devices (hvt header MPH, VDDS decoupling CDS)
sit in one more subcell, ``ctbv_hdr``, that netgen flattens (no schematic subckt of that name).
All blocks but ptat_ref and the line are laid out by the netlist-driven logic-row builder
(logic_rows.py); the line by its hand floor plan (delay_line.py, layout/ctbv_line.yaml, with its
guard ring); all from the same fresh netlist.

Floor plan (layout/ctbv_timing.yaml ``rows``): two rows of blocks; a row is one tier or a list
of tiers (the first next to the middle, the next ones block_gap further out).

    row 'above':  blocks, bottoms aligned on the middle line
    ==== router 'channel': met3 tracks (nets with disjoint spans share a track) ====
    row 'below':  blocks, tops aligned on the middle line (tier 2 under tier 1)

With ``placement.router: met5`` there is no channel: the rows abut (block_gap) and every net is
one met5 track over the blocks, reached by met4 verticals (timing_met5.py). The channel router
below is kept for ``router: channel``.

Block pins are read from the block GDS labels: a met3 label marks a track segment (the access
x is free along it), a met1/met2 label a fixed point (a via stack is dropped there). Each access
gets a met4 vertical (via3 at both ends) to its net's channel track; met4 verticals of other
nets keep ``vertical_pitch`` apart and keep clear of the blocks' own met4 (MIM plates).
The top-level pins are met3 labels on the channel tracks and, for a parent's router, met4
pins at the top edge (a met4 vertical from the track up over the upper row; ``pins_on_top``).
"""
from __future__ import annotations

import json
import time
from pathlib import Path

import klayout.db as kdb

from ... import QushapeError
from ...tools import atomic_write, build_dir
from ..place import Assembly, box, snap
from . import delay_line, logic_rows, ptat_ref, timing_met5
from .common import config, inst_nodes, subckts, schematic_netlist
from .logic_rows import _pack_tracks

LOGIC_BLOCKS = ("ctrl_io", "ctbv_bias", "tapmux", "pulse_drive")


def netlist(cfg: dict) -> Path:
    return schematic_netlist(cfg)


def header_netlist(net: Path, cell: str, out: Path) -> Path:
    """The top-level kit devices of ``cell`` (MPH, CDS) as a subckt ``ctbv_hdr``."""
    top = subckts(net)[cell]
    lines, nets = [], []
    for line in top["lines"]:
        _, nodes, model, _ = inst_nodes(line)
        if model.startswith("sky130_fd_pr__"):
            lines.append(line)
            nets += [n for n in nodes if n not in nets]
    atomic_write(out, f".subckt ctbv_hdr {' '.join(nets)}\n" + "\n".join(lines) + "\n.ends\n")
    return out


def block_pins(gds: Path, tech: dict) -> list[dict]:
    """Pin labels of a block GDS top cell: [{'net','layer','x','y','x0','x1'}]; x0..x1 is the
    free range along a met3 segment (== x for met1/met2 points)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    out = []
    m3 = ly.find_layer(*tech["layers"]["met3"])
    m3r = kdb.Region(top.begin_shapes_rec(m3)).merged() if m3 is not None else kdb.Region()
    for layer in ("met1", "met2", "met3"):
        li = ly.find_layer(*tech["layers"][layer + "_pin"])
        if li is None:
            continue
        for s in top.shapes(li).each():
            if not s.is_text():
                continue
            t = s.text
            x, y = t.x * ly.dbu, t.y * ly.dbu
            x0 = x1 = x
            if layer == "met3":
                pt = kdb.Region(kdb.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))
                poly = m3r.interacting(pt)
                if poly.is_empty():
                    raise QushapeError(f"{gds}: met3 label {t.string} on no met3")
                b = poly.bbox()
                if b.height() * ly.dbu > 1.0:         # not a track segment: use the point
                    pass
                else:
                    x0, x1 = b.left * ly.dbu + 0.4, b.right * ly.dbu - 0.4
            out.append({"net": t.string, "layer": layer, "x": x, "y": y, "x0": x0, "x1": x1})
    return out


def build(cfg: dict | None = None, outdir: Path | None = None) -> dict:
    """Build every block and the top. Returns {'gds','cell','netlist','groups','blocks',
    'seconds'}."""
    t0 = time.time()
    cfg = cfg or config("ctbv_timing")
    cell = cfg["cell"]
    outdir = (Path(outdir) if outdir else build_dir("layout", cell)).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    net = schematic_netlist(cfg, outdir / "xschem")
    cks = subckts(net)
    if cell not in cks:
        raise QushapeError(f"{net}: no subckt {cell}")
    # ------------------------------------------------ blocks (each from the fresh netlist)
    blocks: dict[str, dict] = {}
    bdir = outdir / "blocks"                       # private: other tops may build the same blocks
    for b in LOGIC_BLOCKS:
        blocks[b] = logic_rows.build(b, outdir=bdir / b, netlist=net)
    blocks["ptat_ref"] = ptat_ref.build(outdir=bdir / "ptat_ref")
    blocks["ctbv_line"] = delay_line.build(outdir=bdir / "ctbv_line", netlist=net)
    hcfg = config("ctbv_hdr")
    hnet = header_netlist(net, cell, outdir / "ctbv_hdr_src.spice")
    blocks["ctbv_hdr"] = logic_rows.build(hcfg, outdir=bdir / "ctbv_hdr", netlist=hnet)
    t_blocks = time.time() - t0

    # instance -> (subckt, {pin: top net})
    insts: dict[str, tuple[str, dict[str, str]]] = {}
    for line in cks[cell]["lines"]:
        name, nodes, model, _ = inst_nodes(line)
        if model in cks:
            insts[name] = (model, dict(zip(cks[model]["pins"], nodes)))
    hpins = subckts(hnet)["ctbv_hdr"]["pins"]
    insts["XHDR"] = ("ctbv_hdr", {p: p for p in hpins})
    # a row is a list of instances (one tier) or a list of tiers, the first next to the channel
    tiers = {side: (row if row and isinstance(row[0], list) else [row]) for side, row in cfg["rows"].items()}
    rows = {side: [i for tier in t for i in tier] for side, t in tiers.items()}
    placed_rows = [i for row in rows.values() for i in row]
    if sorted(placed_rows) != sorted(insts):
        raise QushapeError(f"{cell}: rows list {sorted(placed_rows)}, the netlist has {sorted(insts)}")

    a = Assembly(cell)
    tech = a.tech
    pins_of = {}
    for iname, (model, _) in insts.items():
        a.add_device(iname, blocks[model]["gds"], "block")
        pins_of[model] = block_pins(Path(blocks[model]["gds"]), tech)
    p = cfg["placement"]
    # ------------------------------------------------ x placement; row 'below' tops at y=0
    def lay_row(row: list[str], align_top: bool, y: float) -> float:
        """Place one tier from x=0; returns the y of its far edge (away from the channel)."""
        x = 0.0
        for iname in row:
            a.place(iname, 0, 0)
            bb = a.bbox(iname)
            dy = (y - bb.top) if align_top else (y - bb.bottom)
            a.insts[iname].transform(kdb.DCplxTrans(1.0, 0, False, snap(x - bb.left), snap(dy)))
            x = a.bbox(iname).right + p["block_gap"]
        return min(a.bbox(i).bottom for i in row) if align_top else max(a.bbox(i).top for i in row)
    # tiers beyond the first sit block_gap further out; their pins' met4 verticals cross the
    # nearer tier (its met4 is an obstacle) down to the channel
    y = 0.0
    for tier in tiers["below"]:
        y = lay_row(tier, True, y) - p["block_gap"]
    # met5 router: no channel, the upper row sits block_gap over the lower one
    met5 = p.get("router") == "met5"
    y = p["block_gap"] if met5 else 0.0
    for tier in tiers["above"]:
        y = lay_row(tier, False, y) + p["block_gap"]   # y fixed once the channel height is known

    # met4 obstacles (MIM plates, risers) of every placed block, in top coordinates
    m4 = a.ly.find_layer(*tech["layers"]["met4"])
    obst = kdb.Region()
    for iname in insts:
        inst = a.insts[iname]
        obst += kdb.Region(inst.cell.begin_shapes_rec(m4)).transformed(inst.cplx_trans) if m4 is not None else kdb.Region()
    obst.merge()
    dbu = a.ly.dbu
    vp = p["vertical_pitch"]
    verts: list[dict] = []          # {'net','x','y','inst','row','fixed','layer'}

    above: dict[str, set[str]] = {}     # net -> nets whose channel track must lie above it

    def reaches(src: str, dst: str, extra: dict) -> bool:
        seen, todo_ = set(), [src]
        while todo_:
            u = todo_.pop()
            for w in above.get(u, set()) | extra.get(u, set()):
                if w == dst:
                    return True
                if w not in seen:
                    seen.add(w)
                    todo_.append(w)
        return False

    def clear(netn: str, x: float, y_from: float, y_to: float, row: str):
        """None if a met4 vertical of ``netn`` cannot run at x, else the new track-order edges.
        Verticals of the same row keep vertical_pitch; one from the other row may come closer
        when its net's track can lie on the right side (no y overlap): above-row nets above."""
        new: dict[str, set[str]] = {}
        for v in verts:
            d = abs(v["x"] - x)
            if d >= vp or (v["net"] == netn and d <= 1e-6):
                continue
            if v["row"] == row or v["net"] == netn:
                return None
            hi, lo = (netn, v["net"]) if row == "above" else (v["net"], netn)
            if reaches(hi, lo, new):            # lo is already required above hi
                return None
            new.setdefault(lo, set()).add(hi)
        lo_, hi_ = min(y_from, y_to), max(y_from, y_to)
        probe = kdb.DBox(x - 0.3 - p["met4_space"], lo_ - 0.3, x + 0.3 + p["met4_space"], hi_ + 0.3)
        if not (obst & kdb.Region(probe.to_itype(dbu))).is_empty():
            return None
        return new

    # fixed accesses first, then the free ones
    todo = []
    for side, row in rows.items():
        for iname in row:
            model, pmap = insts[iname]
            tr = a.insts[iname].dcplx_trans
            for pin in pins_of[model]:
                if pin["net"] not in pmap:
                    raise QushapeError(f"{model} label {pin['net']} is not a pin of the subckt")
                pt = tr * kdb.DPoint(pin["x"], pin["y"])
                x0 = (tr * kdb.DPoint(pin["x0"], pin["y"])).x
                x1 = (tr * kdb.DPoint(pin["x1"], pin["y"])).x
                edge = 0.0                   # the channel side of the row (before the shift)
                todo.append({"net": pmap[pin["net"]], "inst": iname, "row": side, "layer": pin["layer"],
                             "y": snap(pt.y), "x0": snap(min(x0, x1)), "x1": snap(max(x0, x1)),
                             "edge": edge, "fixed": pin["layer"] != "met3" or abs(x1 - x0) < 1e-6,
                             "pin": pin["net"]})
    if met5:
        ytop = snap(max(a.bbox(i).top for i in insts))       # risers end on the top edge
        ybot = min(a.bbox(i).bottom for i in insts)
        routed = timing_met5.route(a, todo, obst, p, cks[cell]["pins"], ybot, ytop, ytop)
        ntr = routed["tracks"]
        met5_tracks = {n: (y, routed["via4_x"][n]) for n, y in routed["slot"].items()}
    else:
        met5_tracks = {}
        # every top-level pin also rises on met4 from its channel track to the top edge of the
        # cell (a met4 pin there), so a parent can reach it without crossing this cell's routing
        if p.get("pins_on_top", True):
            xl = min(a.bbox(i).left for i in insts)
            xr = max(a.bbox(i).right for i in insts)
            ytop = snap(max(a.bbox(i).top for i in rows["above"]) + 0.5)    # before the row shift
            for n in cks[cell]["pins"]:
                todo.append({"net": n, "inst": "top", "row": "above", "layer": "met4", "y": ytop,
                             "x0": snap(xl + 0.5), "x1": snap(xr - 0.5), "edge": 0.0, "fixed": False,
                             "pin": n, "top_pin": True})
        for acc in sorted(todo, key=lambda q: (not q["fixed"], q.get("top_pin", False), q["x1"] - q["x0"])):
            n_steps = int(round((acc["x1"] - acc["x0"]) / 0.1)) + 1
            cands = [snap(acc["x0"] + 0.1 * i) for i in range(n_steps)]
            if acc.get("top_pin"):
                # nearest the net's own verticals: the channel track stays short
                own = [v["x"] for v in verts if v["net"] == acc["net"]]
                c = sum(own) / len(own) if own else acc["x0"]
                cands.sort(key=lambda xx: abs(xx - c))
            for x in cands:
                new = clear(acc["net"], x, acc["y"], acc["edge"], acc["row"])
                if new is not None:
                    for k, v in new.items():
                        above.setdefault(k, set()).update(v)
                    break
            else:
                raise QushapeError(f"{cell}: no free met4 x for {acc['inst']}.{acc['pin']} ({acc['net']}) "
                                   f"in [{acc['x0']}, {acc['x1']}]")
            acc["x"] = x
            verts.append(acc)

        # ------------------------------------------------ channel tracks
        spans: dict[str, list[float]] = {}
        for v in verts:
            s = spans.setdefault(v["net"], [v["x"], v["x"]])
            s[0], s[1] = min(s[0], v["x"]), max(s[1], v["x"])
        top_pins = cks[cell]["pins"]
        for n in top_pins:
            if n not in spans:
                raise QushapeError(f"{cell}: top pin {n} reaches no block")
            spans[n][1] = max(spans[n][1], spans[n][0] + 1.0)
        ext = 0.5
        spans_t = {n: (snap(s[0] - ext), snap(s[1] + ext)) for n, s in spans.items()}
        slot = _pack_tracks(spans_t, p["track_space"], above)       # slot 0 = top track
        ntr = max(slot.values()) + 1
        below_top = max(a.bbox(i).top for i in rows["below"])
        ytr = [snap(below_top + p["channel_gap"] + (ntr - 1 - k) * p["track_pitch"]) for k in range(ntr)]
        y_above = snap(ytr[0] + p["channel_gap"])
        for iname in rows["above"]:             # the whole row (all tiers) moves up as one
            a.insts[iname].transform(kdb.DCplxTrans(1.0, 0, False, 0, snap(y_above)))
        shift = snap(y_above)
        for v in verts:
            if v["row"] == "above":
                v["y"] = snap(v["y"] + shift)
        for n, (x0, x1) in spans_t.items():
            y = ytr[slot[n]]
            a.rect("met3", box(x0, y - p["track_width"] / 2, x1, y + p["track_width"] / 2))
        w4 = p["vertical_width"]
        for v in verts:
            yt = ytr[slot[v["net"]]]
            x, y = v["x"], v["y"]
            if v["layer"] == "met3":
                a.via("via3", x, y)
            else:
                a.stack(x, y, v["layer"], "met4")
            a.via("via3", x, yt)
            a.rect("met4", box(x - w4 / 2, min(y, yt), x + w4 / 2, max(y, yt)))
        for n in top_pins:
            a.pin(n, "met3", snap(spans_t[n][0] + 0.3), ytr[slot[n]])
        for v in verts:
            if v.get("top_pin"):
                a.pin(v["net"], "met4", v["x"], snap(v["y"] - 0.3))

    # ------------------------------------------------ ring groups: one per delay line
    lgroups = json.loads(Path(blocks["ctbv_line"]["groups"]).read_text())["groups"]
    for iname, (model, _) in insts.items():
        if model != "ctbv_line":
            continue
        tr = a.insts[iname].dcplx_trans
        for g in lgroups.values():
            a.groups[iname] = {"members": [iname]}
            for key in ("box", "ring_inner", "ring_outer"):
                b = tr * kdb.DBox(*g[key])
                a.groups[iname][key] = [b.left, b.bottom, b.right, b.top]
    gds = a.write(outdir / f"{cell}.gds")
    return {"gds": gds, "cell": cell, "netlist": net, "groups": gds.with_suffix(".groups.json"),
            "blocks": {k: str(v["gds"]) for k, v in blocks.items()}, "tracks": ntr,
            "met5_tracks": met5_tracks,     # {net: (y, via4 x list)} with router met5
            "line": {"tracks": blocks["ctbv_line"]["tracks"], "groups": str(blocks["ctbv_line"]["groups"])},
            "seconds": {"blocks": round(t_blocks, 1), "top": round(time.time() - t0 - t_blocks, 1)}}
