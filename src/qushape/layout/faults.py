"""Plant layout faults on a COPY of a GDS (never in the design): cut, move, find pins.

Used by the tests to prove that LVS, the ring check and DRC catch an opened
wire, a guard-ring gap and a spacing cut.
"""
from __future__ import annotations

from pathlib import Path

from .. import QushapeError
from .place import load_tech

import klayout.db as kdb


def _open(gds: Path, cell: str | None):
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell) if cell else ly.top_cell()
    if top is None:
        raise QushapeError(f"{gds}: no cell {cell}")
    return ly, top


def _idx(ly, tech, layer):
    l, d = tech["layers"][layer]
    return ly.layer(l, d)


def pin_position(gds: Path, net: str, cell: str | None = None) -> tuple[float, float, str]:
    """(x, y, layer) of the pin text ``net`` in the top cell."""
    tech = load_tech()
    ly, top = _open(gds, cell)
    for name, (l, d) in tech["layers"].items():
        if not name.endswith("_pin"):
            continue
        idx = ly.find_layer(l, d)
        if idx is None:
            continue
        for s in top.shapes(idx).each():
            if s.is_text() and s.text_string == net:
                t = s.dtext.trans.disp
                return t.x, t.y, name[:-4]
    raise QushapeError(f"{gds}: no pin {net}")


def cut(gds: Path, out: Path, layers: list[str], where: "kdb.DBox", cell: str | None = None) -> Path:
    """Remove the geometry of ``layers`` inside ``where`` (top-cell shapes) and write ``out``."""
    tech = load_tech()
    ly, top = _open(gds, cell)
    hole = kdb.Region(where.to_itype(ly.dbu))
    removed = 0
    for layer in layers:
        idx = _idx(ly, tech, layer)
        shapes = top.shapes(idx)
        reg = kdb.Region(shapes)
        if (reg & hole).is_empty():
            continue
        removed += 1
        texts = [s.text for s in shapes.each() if s.is_text()]
        shapes.clear()
        shapes.insert(reg - hole)
        for t in texts:
            shapes.insert(t)
    if not removed:
        raise QushapeError(f"cut at {where}: nothing on {layers} to remove")
    ly.write(str(out))
    return Path(out)


def move(gds: Path, out: Path, layer: str, inside: "kdb.DBox", dx: float, dy: float,
         cell: str | None = None) -> Path:
    """Move the top-cell shapes of ``layer`` lying wholly inside ``inside`` by (dx, dy)."""
    tech = load_tech()
    ly, top = _open(gds, cell)
    shapes = top.shapes(_idx(ly, tech, layer))
    moved = 0
    t = kdb.DTrans(dx, dy)
    for s in list(shapes.each()):
        if not s.is_text() and s.dbbox().inside(inside):
            s.transform(t)
            moved += 1
    if not moved:
        raise QushapeError(f"move: no {layer} shape inside {inside}")
    ly.write(str(out))
    return Path(out)
