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


def build(cfg: dict | None = None, outdir: Path | None = None) -> dict:
    cfg = cfg or config("outstage")
    cell = cfg["cell"]
    outdir = (Path(outdir) if outdir else build_dir("layout", cell)).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    net = netlist(cfg)
    devs = gen.generate(_gen_netlist(net, outdir), cfg["generator"], cell, outdir)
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
    placed = [n for row in cfg["rows"] for n in row]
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
    for n in placed:
        top_net, bot_net = nodes[n]
        b = a.bbox(n)
        # bottom plates: fill met3 between the units of the array
        m3 = a._region(n, "met3")
        hull = kdb.Region(m3.bbox())
        a.top.shapes(a.li("met3")).insert(hull - m3)
        a.pin(bot_net, "met3", snap(b.left + 0.3), snap(b.center().y))
        # top plates: met4 risers to a bus above the array
        t = a.terminals(n)["top"]
        if not t:
            raise QushapeError(f"outstage: {n} has no top plate")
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
