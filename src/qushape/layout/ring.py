"""Guard-ring check with klayout.db region operations.

For each named group (a delay line) the devices' bounding box must lie inside a
hole of a closed p-tap ring (tap outside nwell), and the ring must be contacted
all the way up: a closed li1 ring over it with licon cuts, and a closed met1 ring
over the li1 with mcon cuts. Each group must have a ring of its own: two groups
in the same ring hole both fail. Any group failing is reported by name.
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


def _closing_holes(region: "kdb.Region", target: "kdb.Box"):
    """(polygon, its holes that overlap ``target``) for each polygon of ``region`` that closes
    around ``target``: the polygon with its holes filled covers the target and one of its
    holes overlaps it (wires may reach in from the ring to the devices, so the hole need
    not hold the whole target)."""
    t = kdb.Region(target)
    for poly in region.each():
        if poly.holes() == 0 or not (t - kdb.Region(kdb.Polygon(list(poly.each_point_hull())))).is_empty():
            continue
        holes = [kdb.Polygon(list(poly.each_point_hole(h))) for h in range(poly.holes())]
        holes = [h for h in holes if not (kdb.Region(h) & t).is_empty()]
        if holes:
            yield poly, holes


def _closed_around(region: "kdb.Region", target: "kdb.Box") -> "kdb.Region":
    """The polygons of ``region`` that close around ``target``."""
    hit = kdb.Region()
    for poly, _ in _closing_holes(region, target):
        hit.insert(poly)
    return hit


def _own_hole(region: "kdb.Region", target: "kdb.Box") -> "kdb.Polygon | None":
    """The innermost hole of ``region`` that closes around ``target``: the group's own ring
    (a ring drawn around several groups' rings closes around each of them as well)."""
    return min((h for _, holes in _closing_holes(region, target) for h in holes),
               key=lambda h: h.area(), default=None)


def check_rings(gds: Path, cell: str | None = None, groups: dict | Path | None = None,
                tech: dict | None = None) -> dict:
    """Check each group's ring. ``groups``: {name: [x1,y1,x2,y2]} or {name: {'box': [...]}}
    (the members' bounding box in um), or the <cell>.groups.json written by
    place.Assembly (default: beside the GDS).

    The ring gate: returns {'ok', 'groups': {name: {'ok', 'closed', 'contacted', 'own',
    'shared_with', 'reason'}}, 'missing': [names of the failing groups]}. Called by
    `qushape drc` (signoff.drc), layout.flow.check and the layout tests.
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
    holes: dict[str, "kdb.Polygon"] = {}
    for name, g in groups.items():
        x1, y1, x2, y2 = g["box"] if isinstance(g, dict) else g
        target = kdb.DBox(x1, y1, x2, y2).to_itype(ly.dbu)
        res = {"ok": False, "closed": False, "contacted": False, "own": True, "shared_with": [], "reason": ""}
        tap_ring = _closed_around(ptap, target)
        if tap_ring.is_empty():
            res["reason"] = "no closed p-tap ring around the group"
            out[name] = res
            continue
        res["closed"] = True
        holes[name] = _own_hole(ptap, target)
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
    # one ring per group: groups whose innermost closed tap ring has the same hole share it
    for n, h in holes.items():
        others = [m for m, k in holes.items() if m != n and k == h]
        if others:
            r = out[n]
            r["own"], r["shared_with"] = False, others
            r["reason"] = "; ".join(filter(None, [r["reason"], "shares its ring with " + ", ".join(others)]))
    for r in out.values():
        r["ok"] = r["closed"] and r["contacted"] and r["own"]
    missing = [n for n, r in out.items() if not r["ok"]]
    return {"ok": not missing, "groups": out, "missing": missing}


def format_result(res: dict) -> str:
    lines = []
    for n, r in res["groups"].items():
        lines.append(f"{n}: {'ring ok' if r['ok'] else 'FAIL: ' + r['reason']}")
    return "\n".join(lines)
