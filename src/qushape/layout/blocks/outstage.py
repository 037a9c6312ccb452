"""Layout of the output stage (xschem/outstage.sch): coupling MIMs XCOP, XCON and the decoupling
MIM XCDEC, each one cap_mim_m3_1 array from Magic's generator (nx = the schematic's m).

Per array the bottom plates (met3) are joined by filling the met3 gaps between the units, and
the top plates (met4 over capm) by met4 risers to a met4 bus above the array.
Pins: top-plate net on the met4 bus, bottom-plate net on met3. Parameters in layout/outstage.yaml.

Note: ``gen.gencell_args`` sets a MIM's nx to MF*m; xschem writes both ``MF=k m=k`` for the
same k devices (netgen counts m and drops mf), so the generator is fed a copy of the netlist
without MF (build/layout/outstage/outstage_gen.spice).
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from ... import QushapeError, project_root
from ...tools import build_dir
from .. import gen
from ..place import Assembly, box, snap
from .common import cell_bbox, config, inst_nodes, subckts


def netlist(cfg: dict) -> Path:
    from ...verify.lvs import xschem_netlist
    return xschem_netlist(project_root() / cfg["schematic"], build_dir("layout", cfg["cell"], "xschem").resolve())


def _gen_netlist(net: Path, outdir: Path) -> Path:
    """Copy of the netlist without MF on MIM lines (m alone counts the devices)."""
    text = re.sub(r"(?im)^(X\S*\s.*cap_mim\S*.*?)\bMF=\S+\s*", r"\1", net.read_text())
    out = outdir / f"{net.stem}_gen.spice"
    out.write_text(text)
    return out


def build(cfg: dict | None = None, outdir: Path | None = None,
          at: dict[str, tuple[float, float]] | None = None) -> dict:
    """``cfg`` keys beyond layout/outstage.yaml (gilbert_rf passes them): ``ny: {array: rows}``
    draws an array of k caps as rows of k/ny; ``top_plate: met5`` joins each array's top plates
    by met4 risers to a thin met4 bus under the array that ends ``tab`` right of it in a via4 +
    met5 pad (no bus above the array: the array may lie beside other met4, e.g. over another
    block's device rows), the top-net pin (met4) on the pad. ``at: {array: (x, y)}``
    places arrays that are in no row with their lower left at (x, y) (cell coordinates; row 1
    starts at y=0 and hangs down)."""
    cfg = cfg or config("outstage")
    cell = cfg["cell"]
    outdir = (Path(outdir) if outdir else build_dir("layout", cell)).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    net = netlist(cfg)
    gnet = _gen_netlist(net, outdir)
    nys = cfg.get("ny") or {}
    devs = gen.generate(_drop(gnet, set(nys), outdir / f"{net.stem}_gen1.spice"), cfg["generator"], cell, outdir)
    for name, ny in nys.items():
        # arrays drawn as ny rows: own netlist and generator run (the generator's ny is global)
        from ..top import _cap_rows
        sub = _only(gnet, name, ny, outdir / f"{net.stem}_{name}.spice")
        more = gen.generate(sub, dict(cfg["generator"], cap=dict(cfg["generator"].get("cap") or {}, ny=ny)),
                            cell, outdir / f"ny_{name}")
        devs["devices"].update(more["devices"])
    sub = subckts(net)[cell]
    nodes = {}
    for line in sub["lines"]:
        name, nn, model, kv = inst_nodes(line)
        nodes[name[1:]] = nn
    a = Assembly(cell)
    for name, d in devs["devices"].items():
        if d["kind"] != "cap":
            raise QushapeError(f"outstage: device {name} is a {d['kind']}, expected MIM caps only")
        a.add_device(name, d["gds"], d["kind"])
    at = at or {}
    placed = [n for row in cfg["rows"] for n in row] + list(at)
    if sorted(placed) != sorted(devs["devices"]):
        raise QushapeError(f"outstage: rows {placed} do not list the devices {sorted(devs['devices'])}")
    p = cfg["placement"]
    y = 0.0
    for row in cfg["rows"]:
        x = 0.0
        h = max(cell_bbox(a, n).height() for n in row)
        for n in row:
            b = cell_bbox(a, n)
            a.place(n, snap(x - b.left), snap(y - b.top))
            x += b.width() + p["array_gap"]
        y -= h + p["row_gap"]
    for n, (x, y) in at.items():
        b = cell_bbox(a, n)
        a.place(n, snap(x - b.left), snap(y - b.bottom))
    met5 = cfg.get("top_plate") == "met5"
    if met5:
        a.tech["layers"].setdefault("via4", [71, 44])
        a.tech["layers"].setdefault("met5", [72, 20])
    for n in placed:
        top_net, bot_net = nodes[n]
        b = a.bbox(n)
        # bottom plates: fill met3 between the units of the array
        m3 = a._region(n, "met3")
        hull = kdb.Region(m3.bbox())
        a.top.shapes(a.li("met3")).insert(hull - m3)
        a.pin(bot_net, "met3", snap(b.left + 0.3), snap(b.center().y))
        t = a.terminals(n)["top"]
        if not t:
            raise QushapeError(f"outstage: {n} has no top plate")
        if met5 and n not in at:
            # met4 risers from the top plates down to a met4 bus under the array (the generator's
            # bottom-plate met4 strips run the full height at each unit's side, so nothing may
            # cross them sideways), the bus on past the array's right edge to a via4 + met5 pad
            # (no via4 over the plates' via3 contacts: Magic refuses that)
            yb1 = snap(b.bottom - 0.3)
            yb0 = snap(yb1 - 0.8)
            rw = p["riser_width"]
            for tp in t:
                xc = tp.center().x
                a.rect("met4", box(xc - rw / 2, yb0, xc + rw / 2, tp.bottom + 1.0))
            xv = snap(b.right + cfg.get("tab", 1.3))
            yc = snap((yb0 + yb1) / 2)
            a.rect("met4", box(min(tp.left for tp in t), yb0, xv + 0.6, yb1))
            a.rect("met4", box(xv - 0.6, yc - 0.6, xv + 0.6, yc + 0.6))
            a.rect("via4", box(xv - 0.4, yc - 0.4, xv + 0.4, yc + 0.4))
            a.rect("met5", box(xv - 1.05, yc - 1.05, xv + 1.05, yc + 1.05))   # met5.4: 4 um2 alone
            a.pin(top_net, "met4", xv, yc)
            continue
        # top plates: met4 risers to a bus above the array
        yb0 = snap(b.top + p["bus_offset"])
        yb1 = snap(yb0 + p["bus_width"])
        rw = p["riser_width"]
        for tp in t:
            xc = tp.center().x
            a.rect("met4", box(xc - rw / 2, tp.top - 1.0, xc + rw / 2, yb0 + 0.1))
        xl, xr = min(tp.left for tp in t), max(tp.right for tp in t)
        a.rect("met4", box(xl, yb0, xr, yb1))
        a.pin(top_net, "met4", snap((xl + xr) / 2), snap((yb0 + yb1) / 2))
    gds = a.write(outdir / f"{cell}.gds")
    return {"gds": gds, "cell": cell, "netlist": net, "devices": devs}


def _drop(net: Path, names: set[str], out: Path) -> Path:
    """Copy of a netlist without the instance lines of ``names``."""
    keep = [l for l in net.read_text().splitlines()
            if not (l[:1] in "Xx" and l.split()[0][1:] in names)]
    out.write_text("\n".join(keep) + "\n")
    return out


def _only(net: Path, name: str, ny: int, out: Path) -> Path:
    """Copy of a netlist with only the instance ``name`` (its MF/m split into ny rows)."""
    from ..top import _cap_rows
    keep = []
    for l in net.read_text().splitlines():
        if l[:1] in "Xx":
            if l.split()[0][1:] != name:
                continue
            l = _cap_rows(l, ny)
        keep.append(l)
    out.write_text("\n".join(keep) + "\n")
    return out
