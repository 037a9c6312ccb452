"""klayout.db assembly: place generated device cells, wire on met1..met4, pins, guard rings.

All coordinates are in um and snapped to the 5 nm manufacturing grid.
"""
from __future__ import annotations

import json
from pathlib import Path

import yaml

from .. import QushapeError, project_root

try:
    import klayout.db as kdb
except ImportError as exc:  # pragma: no cover
    raise QushapeError("klayout.db is missing: pip install 'klayout>=0.30,<0.31'") from exc

GRID = 0.005


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


def load_tech(path: Path | None = None) -> dict:
    path = Path(path) if path else project_root() / "layout" / "tech.yaml"
    return yaml.safe_load(path.read_text())


def box(x1, y1, x2, y2) -> "kdb.DBox":
    return kdb.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


class Assembly:
    """A top cell under construction."""

    def __init__(self, name: str, tech: dict | None = None):
        self.tech = tech or load_tech()
        self.name = name
        self.ly = kdb.Layout()
        self.ly.dbu = self.tech["dbu"]
        self.top = self.ly.create_cell(name)
        self.cells: dict[str, "kdb.Cell"] = {}     # magic cell name -> cell here
        self.insts: dict[str, "kdb.Instance"] = {}
        self.kinds: dict[str, str] = {}
        self.groups: dict[str, dict] = {}

    # ------------------------------------------------------------ layers
    def li(self, name: str) -> int:
        l, d = self.tech["layers"][name]
        return self.ly.layer(l, d)

    # ------------------------------------------------------------ devices
    def add_device(self, inst: str, gds: str | Path, kind: str = "") -> "kdb.Cell":
        src = kdb.Layout()
        src.read(str(gds))
        tops = src.top_cells()
        if len(tops) != 1:
            raise QushapeError(f"{gds}: expected one top cell, found {len(tops)}")
        name = tops[0].name
        if name not in self.cells:
            cell = self.ly.create_cell(name)
            cell.copy_tree(tops[0])
            self.cells[name] = cell
        self.kinds[inst] = kind
        self._pending = getattr(self, "_pending", {})
        self._pending[inst] = self.cells[name]
        return self.cells[name]

    def place(self, inst: str, x: float, y: float, rot: int = 0, mirror: bool = False) -> None:
        cell = self._pending.get(inst)
        if cell is None:
            raise QushapeError(f"place: device {inst} was not added")
        t = kdb.DCplxTrans(1.0, rot, mirror, snap(x), snap(y))
        self.insts[inst] = self.top.insert(kdb.DCellInstArray(cell.cell_index(), t))

    def bbox(self, inst: str) -> "kdb.DBox":
        return self.insts[inst].dbbox()

    def _region(self, inst: str, layer: str) -> "kdb.Region":
        i = self.insts[inst]
        r = kdb.Region(i.cell.begin_shapes_rec(self.li(layer)))
        return r.merged().transformed(i.cplx_trans)

    def terminals(self, inst: str) -> dict[str, list["kdb.DBox"]]:
        """Metal terminals of a generated device, found from its geometry.

        FETs: 'sd' (met1 over diffusion, left to right), 'gate' (met1 over poly),
        'well' (met1 over tap, the generator's guard ring with vias).
        res: 'ends' (met1, bottom to top). cap: 'top' (met4 over capm), 'bot'.
        pnp: 'emitter', 'base', 'collector' (li1 boxes), 'met1' (on the emitter).
        """
        kind = self.kinds.get(inst, "")
        d = self.ly.dbu
        conv = lambda polys: [p.bbox().to_dtype(d) for p in polys]  # noqa: E731
        m1 = self._region(inst, "met1")
        out: dict[str, list] = {}
        if kind in ("nfet", "pfet"):
            diff, poly, tap = (self._region(inst, n) for n in ("diff", "poly", "tap"))
            sd = m1.interacting(diff)
            out["sd"] = sorted(conv(sd.each()), key=lambda b: b.left)
            out["gate"] = sorted(conv(m1.not_interacting(diff).interacting(poly).each()), key=lambda b: b.bottom)
            out["well"] = conv(m1.not_interacting(diff).not_interacting(poly).interacting(tap).each())
        elif kind == "res":
            out["ends"] = sorted(conv(m1.each()), key=lambda b: b.bottom)
        elif kind == "cap":
            m4, capm = self._region(inst, "met4"), self._region(inst, "capm")
            out["top"] = conv(m4.interacting(capm).each())
            out["bot"] = conv(m4.not_interacting(capm).each())
        elif kind == "pnp":
            # kit cell placed by the generator: li1 rings from the inside out are
            # emitter, base, collector (collector = substrate); met1 sits on the emitter
            li1 = sorted(conv(self._region(inst, "li1").each()), key=lambda b: b.area())
            out["emitter"], out["base"], out["collector"] = li1[:1], li1[1:2], li1[2:3]
            out["met1"] = conv(m1.each())
        else:
            out["met1"] = conv(m1.each())
        return out

    # ------------------------------------------------------------ drawing
    def rect(self, layer: str, b: "kdb.DBox") -> None:
        self.top.shapes(self.li(layer)).insert(box(b.left, b.bottom, b.right, b.top))

    def wire(self, layer: str, pts: list[tuple[float, float]], width: float | None = None) -> None:
        """Manhattan wire through the points, drawn as overlapping rectangles (square ends)."""
        w = width or self.tech["wire_width"][layer]
        h = w / 2
        for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
            if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
                raise QushapeError(f"wire on {layer}: segment ({x1},{y1})-({x2},{y2}) is not Manhattan")
            self.rect(layer, box(min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h))

    def via(self, name: str, x: float, y: float) -> None:
        v = self.tech["vias"][name]
        c, lp, up = v["cut"] / 2, v["lower_pad"] / 2, v["upper_pad"] / 2
        self.rect(name, box(x - c, y - c, x + c, y + c))
        self.rect(v["lower"], box(x - lp, y - lp, x + lp, y + lp))
        self.rect(v["upper"], box(x - up, y - up, x + up, y + up))

    def stack(self, x: float, y: float, lower: str, upper: str) -> None:
        """Vias from metal ``lower`` up to metal ``upper`` at one point."""
        order = ["li1", "met1", "met2", "met3", "met4"]
        vias = {"li1": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}
        for m in order[order.index(lower):order.index(upper)]:
            self.via(vias[m], x, y)

    def pin(self, net: str, layer: str, x: float, y: float) -> None:
        """Text on the pin purpose (e.g. 68/16) and the label purpose of a metal."""
        t = kdb.DText(net, kdb.DTrans(snap(x), snap(y)))
        self.top.shapes(self.li(layer + "_pin")).insert(t)

    def tap_ring(self, inner: "kdb.DBox", implant: str = "psdm") -> "kdb.DBox":
        """Closed contacted tap ring (tap, licon, li1, mcon, met1 and an implant) just
        outside ``inner``: 'psdm' makes a p-tap ring, 'nsdm' an n-tap (well contact) ring.
        Widths and cut pitches from tech.yaml guard_ring.  Returns the outer box."""
        g = self.tech["guard_ring"]
        tw = g["tap_width"]
        ib = box(inner.left, inner.bottom, inner.right, inner.top)
        ob = box(ib.left - tw, ib.bottom - tw, ib.right + tw, ib.top + tw)

        def frame(layer: str, grow: float = 0.0):
            o = kdb.Region(ob.enlarged(grow, grow).to_itype(self.ly.dbu))
            i = kdb.Region(ib.enlarged(-grow, -grow).to_itype(self.ly.dbu))
            self.top.shapes(self.li(layer)).insert(o - i)

        for layer in ("tap", "li1", "met1"):
            frame(layer)
        frame(implant, g["psdm_enclosure"])
        # cuts along the centre line of each side, clear of the corners
        k = g["corner_keepout"]
        for cut, pitch in (("licon", g["licon_pitch"]), ("mcon", g["mcon_pitch"])):
            s = g[cut] / 2
            for horizontal, length, centre, lines in (
                    (True, ib.width(), ib.center().x, (ib.bottom - tw / 2, ib.top + tw / 2)),
                    (False, ib.height(), ib.center().y, (ib.left - tw / 2, ib.right + tw / 2))):
                n = int((length - 2 * k) / pitch) + 1
                first = centre - (n - 1) * pitch / 2
                for line in lines:
                    for j in range(n):
                        x, y = (first + j * pitch, line) if horizontal else (line, first + j * pitch)
                        self.rect(cut, box(x - s, y - s, x + s, y + s))
        return ob

    def guard_ring(self, group: str, inner: "kdb.DBox", members: list[str] | None = None) -> "kdb.DBox":
        """Closed contacted p-tap ring outside ``inner``, recorded for the ring check.

        Returns the outer box.
        """
        ob = self.tap_ring(inner, "psdm")
        ib = box(inner.left, inner.bottom, inner.right, inner.top)
        g = self.groups.setdefault(group, {"members": members or []})
        if "box" not in g:
            g["box"] = [ib.left, ib.bottom, ib.right, ib.top]
        g["ring_inner"] = [ib.left, ib.bottom, ib.right, ib.top]
        g["ring_outer"] = [ob.left, ob.bottom, ob.right, ob.top]
        return ob

    def declare_group(self, group: str, members: list[str]) -> "kdb.DBox":
        """Record a group (e.g. a delay line) that must sit in its own ring: its box is the
        placed members' bounding box, independent of whether a ring is drawn."""
        b = self.group_box(members)
        self.groups[group] = {"members": list(members), "box": [b.left, b.bottom, b.right, b.top]}
        return b

    def group_box(self, members: list[str]) -> "kdb.DBox":
        b = kdb.DBox()
        for m in members:
            b += self.bbox(m)
        return b

    # ------------------------------------------------------------ output
    def write(self, gds: Path) -> Path:
        gds = Path(gds)
        gds.parent.mkdir(parents=True, exist_ok=True)
        self.ly.write(str(gds))
        side = gds.with_suffix(".groups.json")
        side.write_text(json.dumps({"cell": self.name, "groups": self.groups}, indent=1))
        return gds


def bbox_area(gds: Path, cell: str | None = None) -> dict:
    """Bounding box of the top cell: {'width_um', 'height_um', 'area_um2', 'area_mm2'}."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell) if cell else ly.top_cell()
    if c is None:
        raise QushapeError(f"{gds}: no cell {cell}")
    b = c.dbbox()
    a = b.width() * b.height()
    return {"width_um": round(b.width(), 3), "height_um": round(b.height(), 3),
            "area_um2": round(a, 3), "area_mm2": a * 1e-6}
