"""Layout of the RF half (xschem/gilbert_rf.sch): dac_steer + gilbert + outstage as subcells
named like their schematic subckts, so netgen compares them hierarchically.

Floorplan (parameters in layout/gilbert_rf.yaml):

    |L|  [ gilbert ]  |G|  [ outstage ]
    |L|  [ dac_steer                  ]

- gilbert then drops into dac_steer's bbox as far as ``drop_clearance`` allows (its ragged
  bottom edge, tail array and RB, over dac_steer's low top rows; bboxes overlap, shapes do not).
- L: left columns, one met4 vertical per net shared by dac_steer and gilbert (VDD, VSS, EN,
  SA, SB). Each block's pin track (met3, pins sit at the channel's left end) is extended left
  in the top cell to its column, via3 there.
- G: gap columns (met4) from gilbert's track right ends to outstage (XP, XN, VDD, VSS): the
  bottom-plate net (VSS) goes on met3 to the decoupling array, the top-plate buses (met4) are
  reached by met5 bridges through via4; XN's bridge passes over the outstage top.
- Top-level pins are labels on small top-cell shapes at the block pins (or on the columns).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ... import QushapeError, project_root
from ...tools import build_dir
from ..place import Assembly, box, snap
from . import dac_steer, gilbert, outstage
from .common import config, inst_nodes, subckts


def block_pins(gds: Path) -> dict[str, tuple[str, float, float]]:
    """{net: (metal, x, y)} of the pin texts (purpose 16) in the top cell of ``gds``."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    out = {}
    for metal, ln in (("met1", 68), ("met2", 69), ("met3", 70), ("met4", 71)):
        li = ly.find_layer(ln, 16)
        if li is None:
            continue
        for s in top.shapes(li).each():
            if s.is_text():
                t = s.text.to_dtype(ly.dbu)
                out[t.string] = (metal, t.x, t.y)
    return out


def shape_at(gds: Path, layer: tuple[int, int], x: float, y: float) -> "kdb.DBox":
    """Bounding box of the merged ``layer`` polygon of the top cell (with subcells) at (x, y)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*layer)
    reg = kdb.Region(ly.top_cell().begin_shapes_rec(li)).merged()
    pt = kdb.DPoint(x, y).to_itype(ly.dbu)
    for poly in reg.each():
        if poly.inside(pt) or poly.bbox().contains(pt) and poly.is_box():
            return poly.bbox().to_dtype(ly.dbu)
    raise QushapeError(f"{gds}: no {layer} shape at ({x}, {y})")


def _drawn(gds: Path) -> "kdb.Region":
    """Every drawn shape of the top cell of ``gds`` (with subcells, no pin/label purposes), merged."""
    ly = kdb.Layout()
    ly.read(str(gds))
    reg = kdb.Region()
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype not in (5, 16):
            reg += kdb.Region(ly.top_cell().begin_shapes_rec(li))
    return reg.merged()


def _lowest_fit(upper: Path, lower: Path, dx: float, y_start: float, clearance: float,
                step: float = 0.5) -> float:
    """Lowest y offset (from y_start down, in ``step``) at which ``upper``'s shapes, moved by
    (dx, y) and grown by ``clearance``, still touch none of ``lower``'s shapes: the upper block
    drops into the lower one's bbox where its edge is low (cells may overlap as bboxes only;
    no shape of one comes within ``clearance`` of the other's, on any layer)."""
    u, lo = _drawn(upper), _drawn(lower)
    dbu = 0.001
    grown = u.sized(int(round(clearance / dbu)))
    y = y_start
    while True:
        nxt = snap(y - step)
        if not (grown.moved(int(round(dx / dbu)), int(round(nxt / dbu))) & lo).is_empty():
            return y
        y = nxt


def _conflicts(gds: Path, layers: list[tuple[int, int]]) -> "kdb.Region":
    """Merged shapes of ``layers`` in the top cell of ``gds`` (with subcells)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    reg = kdb.Region()
    for ln, dt in layers:
        li = ly.find_layer(ln, dt)
        if li is not None:
            reg += kdb.Region(ly.top_cell().begin_shapes_rec(li))
    return reg.merged()


def _outstage_over(cfg: dict, blocks: dict, outdir: Path) -> dict:
    """outstage with its coupling caps (YAML ``outstage.rows``, top plates to a via4 + met5 pad)
    over dac_steer's device rows, which use met1/met2 only: the lowest, then leftmost spot inside
    dac_steer's bbox where the row's met3/capm, grown by ``clearance``, touch no met3/via2/via3/capm
    of dac_steer (capm.11: 1.34 um from a MIM to unrelated met3) and its met4/via4/met5, grown by
    0.5 um, no met4/via3/via4/met5/capm. The other
    arrays (``at``: the decoupling MIM) go right of gilbert over dac_steer's top, as before.
    Returns the outstage result plus 'origin': the row's lower left in dac_steer coordinates."""
    o = cfg["outstage"]
    p = cfg["placement"]
    ocfg = dict(config("outstage"), **{k: v for k, v in o.items() if k not in ("clearance", "search")})
    probe = outstage.build(ocfg, outdir / "outstage_probe", at={n: (0.0, 100.0) for n in o["at"]})
    ly = kdb.Layout()
    ly.read(str(probe["gds"]))
    names = [n for row in o["rows"] for n in row]
    row = kdb.DBox()
    # the row's shapes (the ``at`` arrays were put at y=100 here): its MIM layers (met3, capm)
    # keep ``clearance`` from dac_steer's met3/via2/via3/capm; its met4/via4/met5 0.5 um from
    # dac_steer's met4/via3/via4/met5/capm
    def layers(lyo, cello, lst):
        r = kdb.Region()
        for ln, dt in lst:
            li = lyo.find_layer(ln, dt)
            if li is not None:
                r += kdb.Region(cello.begin_shapes_rec(li))
        return r.merged()
    keep = kdb.Region(kdb.DBox(-1e3, -1e3, 1e3, 50.0).to_itype(ly.dbu))
    c = o.get("clearance", 1.5)
    mim = (layers(ly, ly.top_cell(), [(70, 20), (89, 44)]) & keep).sized(int(round(c / 0.001)))
    upper = (layers(ly, ly.top_cell(), [(71, 20), (71, 44), (72, 20)]) & keep).sized(500)
    row = (mim + upper).bbox().to_dtype(ly.dbu)           # grown footprint
    ds = blocks["dac_steer"]["gds"]
    lyd = kdb.Layout()
    lyd.read(str(ds))
    db = lyd.top_cell().dbbox()
    bad_mim = _conflicts(ds, [(70, 20), (69, 44), (70, 44), (89, 44)])
    bad_up = _conflicts(ds, [(71, 20), (70, 44), (71, 44), (72, 20), (89, 44)])
    dbu = 0.001
    steps = int(o.get("search", 60) / 0.5)
    spot = None
    for j in range(steps):
        for i in range(steps):
            dx, dy = snap(db.left - row.left + 0.5 * i), snap(db.bottom - row.bottom + 0.5 * j)
            if row.right + dx > db.right or row.top + dy > db.top:
                continue
            t = kdb.ICplxTrans(1.0, 0, False, int(round(dx / dbu)), int(round(dy / dbu)))
            if (bad_mim & mim.transformed(t)).is_empty() and (bad_up & upper.transformed(t)).is_empty():
                spot = (dx, dy)
                break
        if spot:
            break
    if spot is None:
        raise QushapeError(f"gilbert_rf: no room for outstage {names} over dac_steer")
    # outstage coordinates -> dac_steer coordinates: shift by spot
    ox, oy = spot
    # the other arrays right of gilbert, block_gap over dac_steer's top (dac_steer coordinates)
    lyg = kdb.Layout()
    lyg.read(str(blocks["gilbert"]["gds"]))
    gw = lyg.top_cell().dbbox().width()
    at = {}
    x = snap(db.left + gw + p["gap_width"])
    for n in o["at"]:
        at[n] = (snap(x - ox), snap(db.top + p["block_gap"] - oy))
    res = outstage.build(ocfg, outdir / "outstage", at=at)
    res["origin"] = (ox, oy)
    return res


def _via34(a: Assembly, x: float, y: float, metal3_pad: float = 0.4) -> None:
    """via3 with a met3 pad no wider than a dac_steer track (0.4) and a met4 pad."""
    a.rect("via3", box(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    a.rect("met3", box(x - metal3_pad / 2, y - metal3_pad / 2, x + metal3_pad / 2, y + metal3_pad / 2))
    a.rect("met4", box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))


def _via4(a: Assembly, x: float, y: float) -> None:
    """via4 (0.8 cut) with met4 (enclosure 0.19) and met5 (0.31, min width 1.6) pads."""
    a.rect("via4", box(x - 0.4, y - 0.4, x + 0.4, y + 0.4))
    a.rect("met4", box(x - 0.6, y - 0.6, x + 0.6, y + 0.6))
    a.rect("met5", box(x - 0.8, y - 0.8, x + 0.8, y + 0.8))


def build(cfg: dict | None = None, outdir: Path | None = None, blocks: dict | None = None) -> dict:
    """``blocks``: already built {'dac_steer': ..., 'gilbert': ..., 'outstage': ...} results
    (any missing one is built here)."""
    cfg = cfg or config("gilbert_rf")
    cell = cfg["cell"]
    outdir = (Path(outdir) if outdir else build_dir("layout", cell)).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    p = cfg["placement"]
    from ...verify.lvs import xschem_netlist
    net = xschem_netlist(project_root() / cfg["schematic"], (outdir / "xschem").resolve())
    builders = {"dac_steer": lambda: dac_steer.build(outdir=outdir / "dac_steer"),
                "gilbert": lambda: gilbert.build(outdir=outdir / "gilbert"),
                "outstage": lambda: outstage.build(outdir=outdir / "outstage")}
    blocks = dict(blocks or {})
    top_subs = subckts(net)
    for k, res in list(blocks.items()):
        # a block built from another version of its schematic (edited since) is built again
        if res and k in top_subs and sorted(subckts(Path(res["netlist"])).get(k, {}).get("lines", [])) \
                != sorted(top_subs[k]["lines"]):
            blocks[k] = None
    over = cfg.get("outstage")     # outstage's coupling caps over dac_steer's device rows (below)
    if over:
        blocks.pop("outstage", None)
        builders.pop("outstage")
    blocks = {k: blocks.get(k) or fn() for k, fn in builders.items()}
    if over:
        blocks["outstage"] = _outstage_over(cfg, blocks, outdir)
    a = Assembly(cell)
    for k in ("layers",):
        a.tech[k].setdefault("via4", [71, 44])
        a.tech[k].setdefault("met5", [72, 20])
        a.tech[k].setdefault("met5_pin", [72, 16])
    for name, r in blocks.items():
        a.add_device(name, r["gds"], "block")
    bb = {}
    for name, r in blocks.items():
        ly = kdb.Layout()
        ly.read(str(r["gds"]))
        bb[name] = ly.top_cell().dbbox()
    pins = {n: block_pins(r["gds"]) for n, r in blocks.items()}
    # ---------------------------------------------------------------- placement
    off = {}
    off["dac_steer"] = (snap(-bb["dac_steer"].left), snap(-bb["dac_steer"].bottom))
    y_up = snap(bb["dac_steer"].height() + p["block_gap"])
    off["gilbert"] = (snap(-bb["gilbert"].left), snap(y_up - bb["gilbert"].bottom))
    if p.get("drop_clearance"):
        # gilbert's bottom edge is ragged (tail array, RB) and so is dac_steer's top: nest them
        off["gilbert"] = (off["gilbert"][0],
                          _lowest_fit(blocks["gilbert"]["gds"], blocks["dac_steer"]["gds"],
                                      off["gilbert"][0] - off["dac_steer"][0], off["gilbert"][1] - off["dac_steer"][1],
                                      p["drop_clearance"]) + off["dac_steer"][1])
    x_out = snap(bb["gilbert"].width() + p["gap_width"])
    if over:
        # the row's lower left as found by _outstage_over (dac_steer coordinates, as placed)
        ox, oy = blocks["outstage"]["origin"]
        off["outstage"] = (snap(ox + off["dac_steer"][0]), snap(oy + off["dac_steer"][1]))
    else:
        off["outstage"] = (snap(x_out - bb["outstage"].left), snap(y_up - bb["outstage"].bottom))
    for name, (dx, dy) in off.items():
        a.place(name, dx, dy)

    def pin(block: str, n: str) -> tuple[str, float, float]:
        if n not in pins[block]:
            raise QushapeError(f"gilbert_rf: {block} has no pin {n}")
        m, x, y = pins[block][n]
        return m, snap(x + off[block][0]), snap(y + off[block][1])

    sch = subckts(net)[cell]
    shared = cfg["left_nets"]
    edge = config("dac_steer").get("edge_pins", "all")
    edge = subckts(Path(blocks["dac_steer"]["netlist"]))["dac_steer"]["pins"] if edge == "all" else edge
    if not set(shared) <= set(edge):
        raise QushapeError(f"gilbert_rf: left_nets {shared} must be dac_steer edge_pins {edge}")
    # ---------------------------------------------------------------- left columns
    colx = {n: snap(-p["col_first"] - i * p["col_pitch"]) for i, n in enumerate(shared)}
    track_w = {"dac_steer": config("dac_steer")["placement"]["track_width"],
               "gilbert": config("gilbert")["placement"]["track_width"]}
    for n, xc in colx.items():
        ys = []
        for blk in ("dac_steer", "gilbert"):
            m, x, y = pin(blk, n)
            if m != "met3":
                raise QushapeError(f"gilbert_rf: {blk} pin {n} is on {m}, expected a met3 track")
            w = track_w[blk]
            a.rect("met3", box(xc - 0.2, y - w / 2, x + 0.1, y + w / 2))
            _via34(a, xc, y, min(0.4, w))
            ys.append(y)
        a.rect("met4", box(xc - 0.2, min(ys) - 0.2, xc + 0.2, max(ys) + 0.2))
    # ---------------------------------------------------------------- gap columns to outstage
    gx0 = snap(bb["gilbert"].width() + p["gap_first"])
    gap_nets = cfg["gap_nets"]                      # left to right
    gcol = {n: snap(gx0 + i * p["gap_pitch"]) for i, n in enumerate(gap_nets)}
    if max(gcol.values()) + 0.6 + p["gap_first"] > x_out + 1e-6:
        raise QushapeError("gilbert_rf: gap_width too small for the gap columns")
    gil_gds, out_gds = blocks["gilbert"]["gds"], blocks["outstage"]["gds"]
    onodes = {inst_nodes(l)[0][1:]: inst_nodes(l)[1] for l in subckts(net)["outstage"]["lines"]}
    strapped = {onodes[n][0] for row in (over or {}).get("rows", []) for n in row} \
        if over and over.get("top_plate") == "met5" else set()
    y_over = snap(off["outstage"][1] + bb["outstage"].top + p["bridge_over"])
    for n, xc in gcol.items():
        m, x, y = pin("gilbert", n)
        tb = shape_at(gil_gds, (70, 20), x - off["gilbert"][0], y - off["gilbert"][1])
        x_end = snap(tb.right + off["gilbert"][0])
        w = track_w["gilbert"]
        a.rect("met3", box(x_end - 0.1, y - w / 2, xc + 0.3, y + w / 2))
        a.via("via3", xc, y)
        mo, xo, yo = pin("outstage", n)
        if mo == "met3":                            # bottom plate: met3 straight to the array
            a.rect("met3", box(xc - 0.3, yo - 0.3, xo + 0.3, yo + 0.3))
            a.via("via3", xc, yo)
            y_top = yo
        elif n in cfg.get("bridge_over", []):       # over the outstage top, then down to the bus
            _via4(a, xc, y_over)
            a.rect("met5", box(xc - 0.8, y_over - 0.8, xo + 0.8, y_over + 0.8))
            a.rect("met5", box(xo - 0.8, yo - 0.8, xo + 0.8, y_over + 0.8))
            _via4(a, xo, yo)
            y_top = y_over
        elif n in strapped and abs(xo - xc) < 1.5:  # the column lands on the array's via4 pad (met4)
            y_top = yo
        elif n in strapped:                         # met5 run over the row, then down to the pad
            y_top = snap(yo + over.get("run_dy_net", {}).get(n, over.get("run_dy", 14.0)))
            _via4(a, xc, y_top)
            a.rect("met5", box(xc - 0.8, y_top - 0.8, xo + 0.8, y_top + 0.8))
            a.rect("met5", box(xo - 0.8, yo - 0.8, xo + 0.8, y_top + 0.8))
        else:                                       # met5 bridge at the bus height
            _via4(a, xc, yo)
            a.rect("met5", box(xc - 0.8, yo - 0.8, xo + 0.8, yo + 0.8))
            _via4(a, xo, yo)
            y_top = yo
        a.rect("met4", box(xc - 0.3, min(y, y_top) - 0.3, xc + 0.3, max(y, y_top) + 0.3))
    # ---------------------------------------------------------------- top-level pins
    for n in sch["pins"]:
        if n in colx:
            ys = [pin(b, n)[2] for b in ("dac_steer", "gilbert")]
            a.pin(n, "met4", colx[n], snap(sum(ys) / 2))
            continue
        blk = next((b for b in ("dac_steer", "gilbert", "outstage") if n in pins[b]), None)
        if blk is None:
            raise QushapeError(f"gilbert_rf: pin {n} is in no block")
        m, x, y = pin(blk, n)
        if blk in track_w and m == "met3":
            # a channel pin of dac_steer / gilbert: its track goes on to the left edge
            xe = snap(min(colx.values()) - p["edge_pin_reach"])
            w = track_w[blk]
            a.rect("met3", box(xe, y - w / 2, x + 0.1, y + w / 2))
            a.pin(n, "met3", snap(xe + 0.3), y)
            continue
        a.rect(m, box(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
        a.pin(n, m, x, y)
    gds = a.write(outdir / f"{cell}.gds")
    return {"gds": gds, "cell": cell, "netlist": net, "blocks": blocks, "offsets": off}
