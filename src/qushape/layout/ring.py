"""Guard-ring check with klayout.db region operations.

For each named group (a delay line) the devices' bounding box must lie inside a
hole of a closed p-tap ring (tap outside nwell), and the ring must be contacted
all the way up: a closed li1 ring over it with licon cuts, and a closed met1 ring
over the li1 with mcon cuts. Any group failing this is reported by name.
"""
from __future__ import annotations

import json
from pathlib import Path

from .. import QushapeError
from .place import load_tech

try:
    import klayout.db as kdb
except ImportError as exc:  # pragma: no cover
    raise QushapeError("klayout.db is missing: pip install 'klayout>=0.30,<0.31'") from exc

MIN_CUTS_PER_SIDE = 2


def _closed_around(region: "kdb.Region", target: "kdb.Box") -> "kdb.Region":
    """The polygons of ``region`` that close around ``target``: the polygon with its
    holes filled covers the target and one of its holes overlaps it (wires may reach
    in from the ring to the devices, so the hole need not hold the whole target)."""
    hit = kdb.Region()
    t = kdb.Region(target)
    for poly in region.each():
        if poly.holes() == 0:
            continue
        hull = kdb.Region(kdb.Polygon(list(poly.each_point_hull())))
        if not (t - hull).is_empty():
            continue
        for h in range(poly.holes()):
            hole = kdb.Region(kdb.Polygon(list(poly.each_point_hole(h))))
            if not (hole & t).is_empty():
                hit.insert(poly)
                break
    return hit


def check_rings(gds: Path, cell: str | None = None, groups: dict | Path | None = None,
                tech: dict | None = None) -> dict:
    """Check each group's ring. ``groups``: {name: [x1,y1,x2,y2]} or {name: {'box': [...]}}
    (the members' bounding box in um), or the <cell>.groups.json written by
    place.Assembly (default: beside the GDS).

    Returns {'ok', 'groups': {name: {'closed', 'contacted', 'reason'}}, 'missing': [names]}.
    """
    gds = Path(gds)
    tech = tech or load_tech()
    if groups is None:
        groups = gds.with_suffix(".groups.json")
    if isinstance(groups, (str, Path)):
        data = json.loads(Path(groups).read_text())
        groups = data["groups"]
        cell = cell or data.get("cell")
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell) if cell else ly.top_cell()
    if top is None:
        raise QushapeError(f"{gds}: no cell {cell}")

    def reg(name: str) -> "kdb.Region":
        l, d = tech["layers"][name]
        idx = ly.find_layer(l, d)
        if idx is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(idx)).merged()

    nwell = reg("nwell")
    ptap = (reg("tap") & reg("psdm")) - nwell
    li1, met1, licon, mcon = reg("li1"), reg("met1"), reg("licon"), reg("mcon")
    out: dict[str, dict] = {}
    for name, g in groups.items():
        x1, y1, x2, y2 = g["box"] if isinstance(g, dict) else g
        target = kdb.DBox(x1, y1, x2, y2).to_itype(ly.dbu)
        res = {"closed": False, "contacted": False, "reason": ""}
        tap_ring = _closed_around(ptap, target)
        if tap_ring.is_empty():
            res["reason"] = "no closed p-tap ring around the group"
            out[name] = res
            continue
        res["closed"] = True
        li_ring = _closed_around(li1.interacting(tap_ring), target)
        m1_ring = _closed_around(met1.interacting(li_ring), target)
        lic = licon & tap_ring & li_ring
        mc = mcon & li_ring & m1_ring
        if li_ring.is_empty():
            res["reason"] = "li1 over the tap ring is not closed"
        elif m1_ring.is_empty():
            res["reason"] = "met1 over the tap ring is not closed"
        else:
            # cuts on every side: count cuts in each side band of the ring
            rb = tap_ring.bbox()
            w = min(rb.width(), rb.height()) // 4
            sides = {
                "bottom": kdb.Box(rb.left, rb.bottom, rb.right, rb.bottom + w),
                "top": kdb.Box(rb.left, rb.top - w, rb.right, rb.top),
                "left": kdb.Box(rb.left, rb.bottom, rb.left + w, rb.top),
                "right": kdb.Box(rb.right - w, rb.bottom, rb.right, rb.top),
            }
            thin = [s for s, b in sides.items()
                    if (lic & kdb.Region(b)).count() < MIN_CUTS_PER_SIDE
                    or (mc & kdb.Region(b)).count() < MIN_CUTS_PER_SIDE]
            if thin:
                res["reason"] = "ring not contacted (licon/mcon) on side " + ",".join(thin)
            else:
                res["contacted"] = True
        out[name] = res
    missing = [n for n, r in out.items() if not (r["closed"] and r["contacted"])]
    return {"ok": not missing, "groups": out, "missing": missing}


def format_result(res: dict) -> str:
    lines = []
    for n, r in res["groups"].items():
        lines.append(f"{n}: {'ring ok' if r['closed'] and r['contacted'] else 'FAIL: ' + r['reason']}")
    return "\n".join(lines)
