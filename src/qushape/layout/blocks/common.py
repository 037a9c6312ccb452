"""Shared placement helpers for the block layouts.

- ``config``: read layout/<block>.yaml; ``schematic_netlist``: its fresh xschem netlist.
- ``subckts``: parse every .subckt of a SPICE netlist (kit devices and sub-instances).
- ``place_at``: place a device so that a corner/edge of its bounding box sits at a point.
- ``place_row``: a row of devices at a fixed column pitch, aligned on their bottom or top edge.
- ``centroid_map``: a common-centroid index map for unit devices of weighted cells, with a
  ring of dummies on every side.
- ``ring_box``: a ring's inner box on the 0.01 um grid; ``tap_ring``: p- or n-tap ring.
"""
from __future__ import annotations

import re
from pathlib import Path

import yaml

from ... import QushapeError, project_root
from ..gen import _join_lines
from ..place import Assembly, box, snap


def schematic_netlist(cfg: dict, outdir: Path | None = None) -> Path:
    """Fresh xschem netlist of cfg['schematic'] (a block's subckt and its sub-subckts), written to
    ``outdir`` or build/layout/<cell>/xschem/. Shared by the block builders."""
    from ...tools import build_dir
    from ...verify.lvs import xschem_netlist
    out = Path(outdir) if outdir else build_dir("layout", cfg["cell"], "xschem")
    return xschem_netlist(project_root() / cfg["schematic"], out.resolve())


def config(block: str) -> dict:
    path = project_root() / "layout" / f"{block}.yaml"
    return yaml.safe_load(path.read_text())


def subckts(netlist: Path) -> dict[str, dict]:
    """{name: {'pins': [...], 'lines': [instance lines]}} of every .subckt in ``netlist``."""
    out: dict[str, dict] = {}
    cur = None
    for line in _join_lines(Path(netlist).read_text()):
        low = line.lower()
        if low.startswith(".subckt"):
            p = line.split()
            cur = out.setdefault(p[1], {"pins": [t for t in p[2:] if "=" not in t], "lines": []})
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and line[0] in "Xx":
            cur["lines"].append(line)
    return out


def inst_nodes(line: str) -> tuple[str, list[str], str, dict[str, str]]:
    """(name, nodes, model/subckt, params) of one X line."""
    toks = re.findall(r"\S+='[^']*'|\S+", line)
    pos = [t for t in toks[1:] if "=" not in t]
    kv = {k.lower(): v.strip("'") for k, v in (t.split("=", 1) for t in toks[1:] if "=" in t)}
    return toks[0], pos[:-1], pos[-1], kv


def cell_bbox(a: Assembly, inst: str):
    """Bounding box of a device cell (before placement), in its own coordinates."""
    return a._pending[inst].dbbox()


def place_at(a: Assembly, inst: str, x: float, y: float, anchor: str = "bl") -> "object":
    """Place ``inst`` so the bbox anchor ('bl' bottom-left, 'tl' top-left, 'bc' bottom-centre,
    'tc' top-centre, 'c' centre) lands on (x, y). Returns the placed bbox."""
    b = cell_bbox(a, inst)
    ax = {"l": b.left, "c": b.center().x, "r": b.right}
    ay = {"b": b.bottom, "t": b.top, "c": b.center().y}
    if anchor == "c":
        dx, dy = b.center().x, b.center().y
    else:
        dx, dy = ax[anchor[1] if anchor[1] in "lcr" else "l"], ay[anchor[0]]
    a.place(inst, snap(x - dx), snap(y - dy))
    return a.bbox(inst)


def place_row(a: Assembly, insts: list[str | None], x0: float, pitch: float, y: float,
              align: str = "b") -> dict[str, float]:
    """Place devices at column centres x0 + i*pitch, bottom ('b') or top ('t') edge on y.
    ``None`` leaves a column empty. Returns {inst: column centre x}."""
    cols = {}
    for i, inst in enumerate(insts):
        if inst is None:
            continue
        xc = snap(x0 + i * pitch)
        place_at(a, inst, xc, y, align + "c")
        cols[inst] = xc
    return cols


def centroid_map(weights: list[int], units_per_weight: int, cols: int, dummy_ring=1) -> list[list[int]]:
    """Common-centroid map: rows x cols of cell indices (0-based), -1 for a dummy.

    Each cell k has weights[k]*units_per_weight units. Units are dealt in point-symmetric
    pairs (position p and its mirror through the array centre), so every cell with an even
    unit count has its centroid exactly at the array centre. The active area is surrounded by
    ``dummy_ring`` rings of dummies; ``dummy_ring`` may also be a pair [rows, columns]: that
    many dummy rows above and below and dummy columns left and right (e.g. [0, 1]: one dummy
    column on each side only). Cells are dealt largest first in a row-interleaved order
    so each spreads over the whole array.
    """
    if isinstance(dummy_ring, (list, tuple)):
        dr, dc = (int(v) for v in dummy_ring)
    else:
        dr = dc = int(dummy_ring)
    counts = [w * units_per_weight for w in weights]
    n = sum(counts)
    if n % cols:
        raise QushapeError(f"centroid_map: {n} units do not fill rows of {cols}")
    rows = n // cols
    if any(c % 2 for c in counts) and rows * cols % 2 == 0:
        raise QushapeError("centroid_map: every cell needs an even unit count for a point-symmetric map")
    # positions of one half, in an order that spreads consecutive picks over the array
    half = [(r, c) for r in range(rows) for c in range(cols)][: n // 2]
    order = sorted(half, key=lambda rc: (rc[1] % 2, rc[0] % 2, rc[1], rc[0]))
    grid = [[-1] * cols for _ in range(rows)]
    # deal: repeatedly give the next position to the cell furthest behind its share
    given = [0] * len(counts)
    for (r, c) in order:
        k = min(range(len(counts)), key=lambda i: (given[i] / counts[i] if counts[i] else 2, -counts[i]))
        given[k] += 2
        grid[r][c] = k
        grid[rows - 1 - r][cols - 1 - c] = k
    full = [[-1] * (cols + 2 * dc) for _ in range(rows + 2 * dr)]
    for r in range(rows):
        for c in range(cols):
            full[r + dr][c + dc] = grid[r][c]
    return full


def centroid_error(grid: list[list[int]], ncells: int) -> list[tuple[float, float]]:
    """Centroid of each cell relative to the array centre, in unit pitches."""
    rows, cols = len(grid), len(grid[0])
    cy, cx = (rows - 1) / 2, (cols - 1) / 2
    out = []
    for k in range(ncells):
        pts = [(r, c) for r in range(rows) for c in range(cols) if grid[r][c] == k]
        out.append((sum(c for _, c in pts) / len(pts) - cx, sum(r for r, _ in pts) / len(pts) - cy))
    return out


def ring_box(inner, margin: float, grid: float = 0.01):
    """``inner`` grown by ``margin`` and snapped outward to ``grid`` (0.01 um keeps the ring's
    centred contact rows on the 5 nm grid: an odd-5nm width puts cut edges on a rounding tie)."""
    import math
    import klayout.db as kdb
    g = grid
    return kdb.DBox(round(math.floor((inner.left - margin) / g + 1e-9) * g, 3),
                    round(math.floor((inner.bottom - margin) / g + 1e-9) * g, 3),
                    round(math.ceil((inner.right + margin) / g - 1e-9) * g, 3),
                    round(math.ceil((inner.top + margin) / g - 1e-9) * g, 3))


def tap_ring(a: Assembly, inner, implant: str = "nsdm") -> "object":
    """Tap ring just outside ``inner`` ('nsdm': n-tap well contact, 'psdm': p-tap);
    drawn by Assembly.tap_ring, the same mechanism as the guard rings."""
    return a.tap_ring(inner, implant)
