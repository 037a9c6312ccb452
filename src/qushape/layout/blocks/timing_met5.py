"""Over-the-block router for ctbv_timing (``placement.router: met5``): no met3 channel.

Every net that joins two or more block pins (or is a top pin) gets one horizontal met5 track
lying over the blocks (met5 is unused inside them); each block pin gets a met4 vertical from
the pin (via3 / via stack) to its net's track (via4). The rows then abut (block_gap only), which
is what removes the channel's quarter of the old bbox.

Tracks: slots at ``met5_pitch`` (1.6 width + 1.6 space) over the whole cell height; each net
takes the free slot nearest the median y of its pins (nets with overlapping x hulls do not share
a slot), so its verticals stay short. Verticals: any 0.1 um x in the pin's free range whose met4
(body 0.4, via3 pad 0.6, via4 pad 1.2) keeps ``met4_spacing`` from every met4 of other nets
(and of its own net unless they touch) and ``met4_space`` from the blocks' own met4.
"""
from __future__ import annotations

import random
from collections import defaultdict

import klayout.db as kdb

from ... import QushapeError
from ..place import Assembly, box, snap

BUCKET = 4.0      # um: x buckets of placed met4 rectangles (fast neighbour look-up)


def _via4(a: Assembly, x: float, y: float, pad4: float, pad5: float) -> None:
    a.rect("via4", box(x - 0.4, y - 0.4, x + 0.4, y + 0.4))
    a.rect("met4", box(x - pad4 / 2, y - pad4 / 2, x + pad4 / 2, y + pad4 / 2))
    a.rect("met5", box(x - pad5 / 2, y - pad5 / 2, x + pad5 / 2, y + pad5 / 2))


SAME_NET_PAD_SPACE = 0.4


class _Met4:
    """Placed met4 rectangles (x0, y0, x1, y1, net) bucketed by x."""

    def __init__(self, space: float):
        self.space = space
        self.buckets: dict[int, list[tuple]] = defaultdict(list)

    def _keys(self, x0: float, x1: float):
        return range(int((x0 - self.space) // BUCKET), int((x1 + self.space) // BUCKET) + 1)

    def clear(self, rects: list[tuple], net: str, x: float) -> bool:
        """Spacing to every placed rectangle; the same net's verticals at the very same x
        may overlap (one via column), nearer ones of the same net would leave notches or
        merged via4 cuts."""
        for (x0, y0, x1, y1) in rects:
            for k in self._keys(x0, x1):
                for (u0, v0, u1, v1, n, ux) in self.buckets.get(k, ()):
                    if n == net and abs(ux - x) < 1e-6:
                        continue
                    # the same net's pads at another x: 0.4 apart, so that their 0.8 via4 cuts
                    # (0.2 inside the 1.2 pads) keep via4.2 (0.8) on a shared met5 track
                    need = max(self.space, SAME_NET_PAD_SPACE) if n == net else self.space
                    if max(u0 - x1, x0 - u1, v0 - y1, y0 - v1) < need - 1e-6:
                        return False
        return True

    def add(self, rects: list[tuple], net: str, x: float) -> None:
        for r in rects:
            for k in self._keys(r[0], r[2]):
                self.buckets[k].append((*r, net, x))


def route(a: Assembly, todo: list[dict], obst: "kdb.Region", p: dict, top_pins: list[str],
          y_lo: float, y_hi: float, ytop_pin: float) -> dict:
    """Route the accesses ``todo`` ({'net','x0','x1','y','layer','fixed','inst','pin'}) in
    Assembly ``a``: met5 slots between y_lo and y_hi, top pins as met4 risers to ytop_pin.
    Returns {'tracks': slots used, 'slot': {net: y}, 'verticals', 'attempts'}."""
    for k, v in (("via4", [71, 44]), ("met5", [72, 20]), ("met5_pin", [72, 16])):
        a.tech["layers"].setdefault(k, v)
    pitch, w5, pad4 = p["met5_pitch"], p["met5_width"], p["via4_met4_pad"]
    s4, s4b, w4 = p["met4_spacing"], p["met4_space"], p["vertical_width"]
    s5 = p["met5_space"]
    by_net: dict[str, list[dict]] = defaultdict(list)
    for acc in todo:
        by_net[acc["net"]].append(acc)
    nets = [n for n, accs in by_net.items() if len(accs) > 1 or n in top_pins]
    # ------------------------------------------------ met5 slot per net
    slots = [snap(y_lo + w5 / 2 + k * pitch) for k in range(int((y_hi - y_lo - w5) // pitch) + 1)]
    obst_boxes = [pl.bbox().to_dtype(a.ly.dbu) for pl in obst.each()]

    def blocked(x0: float, y0: float, x1: float, y1: float) -> bool:
        return any(max(b.left - x1, x0 - b.right, b.bottom - y1, y0 - b.top) < s4b for b in obst_boxes)

    def reachable(q: dict, yt: float) -> bool:
        """Some x of the access's range has a vertical to yt clear of the blocks' met4."""
        lo, hi = min(q["y"], yt) - pad4 / 2, max(q["y"], yt) + pad4 / 2
        x = q["x0"]
        while x <= q["x1"] + 1e-6:
            if not blocked(x - pad4 / 2, lo, x + pad4 / 2, hi):
                return True
            x += 0.25
        return False

    def body_width(y: float, yt: float) -> float:
        """A short vertical is as wide as the via4 pad: no notch between its two pads."""
        return pad4 if abs(y - yt) < pad4 + 0.3 else w4

    def rects(x: float, y: float, yt: float, pin_pad: float) -> list[tuple]:
        """met4 of one vertical: body, pin-end pad, via4 pad."""
        bw = body_width(y, yt)
        return [(x - bw / 2, min(y, yt), x + bw / 2, max(y, yt)),
                (x - pin_pad / 2, y - pin_pad / 2, x + pin_pad / 2, y + pin_pad / 2),
                (x - pad4 / 2, yt - pad4 / 2, x + pad4 / 2, yt + pad4 / 2)]

    def free_of_blocks(rs: list[tuple]) -> bool:
        return not any(blocked(*r) for r in rs)

    # a net's x hull: the shortest one every access can reach (L = min right end, R = max left
    # end), widened by hull_slack; each access then keeps only the part of its range inside it
    hull = {}
    for n in nets:
        lft, rgt = min(q["x1"] for q in by_net[n]), max(q["x0"] for q in by_net[n])
        lft, rgt = min(lft, rgt) - p["hull_slack"], max(lft, rgt) + p["hull_slack"]
        for q in by_net[n]:
            cut = dict(q, x0=snap(max(q["x0"], lft)), x1=snap(min(q["x1"], rgt)))
            if any(reachable(cut, yy) for yy in slots):    # else the whole range (block met4)
                q["x0"], q["x1"] = cut["x0"], cut["x1"]
        hull[n] = (min(q["x0"] for q in by_net[n]) - 1.3, max(q["x1"] for q in by_net[n]) + 1.3)
    want_of: dict[str, float] = {}      # rip-up: nets that failed get their track near the pin
    first: list[str] = []               # that failed, and are assigned first
    rng = random.Random(1)
    for attempt in range(p.get("route_attempts", 40)):
        placed = _Met4(s4)
        used: dict[int, list[tuple[float, float]]] = defaultdict(list)
        slot: dict[str, float] = {}
        for n in sorted(nets, key=lambda m: (m not in first, hull[m][0] - hull[m][1])):  # longest first
            ys = sorted([q["y"] for q in by_net[n]] + ([ytop_pin] if n in top_pins else []))
            want = want_of.get(n, ys[len(ys) // 2])
            tops = [{"x0": hull[n][0] + 1.3, "x1": hull[n][1] - 1.3, "y": ytop_pin}] \
                if n in top_pins else []
            for k in sorted(range(len(slots)), key=lambda i: abs(slots[i] - want)):
                h = hull[n]
                if all(h[1] + s5 <= u0 or u1 + s5 <= h[0] for (u0, u1) in used[k]) \
                        and all(reachable(q, slots[k]) for q in by_net[n] + tops):
                    used[k].append(h)
                    slot[n] = slots[k]
                    break
            else:
                bad = [(q["inst"], q["x0"], q["x1"], q["y"]) for q in by_net[n] + tops
                       if not any(reachable(q, yy) for yy in slots)]
                raise QushapeError(f"{a.name}: no free met5 slot for net {n} (hull {h[0]:.1f}..{h[1]:.1f}, "
                                   f"{len(slots)} slots; pins blocked by block met4: {bad})")
        # ------------------------------------------------ met4 verticals
        accs = [q for n in nets for q in by_net[n]]
        # top-level pins: a met4 riser from the track up to the top edge, within the net's hull
        for n in top_pins:
            if n not in slot:
                raise QushapeError(f"{a.name}: top pin {n} reaches no block")
            accs.append({"net": n, "inst": "top", "pin": n, "layer": "met4", "y": ytop_pin,
                         "x0": snap(hull[n][0] + 1.3), "x1": snap(hull[n][1] - 1.3),
                         "fixed": False, "top_pin": True})
        verts, failed, failed_nets = [], [], {}
        # x candidates clear of the blocks' met4; the accesses with the fewest go first
        for acc in accs:
            yt = slot[acc["net"]]
            n_steps = int(round((acc["x1"] - acc["x0"]) / 0.1)) + 1
            pin_pad = w4 if acc.get("top_pin") else 0.6
            acc["cands"] = [x for x in (snap(acc["x0"] + 0.1 * i) for i in range(n_steps))
                            if free_of_blocks(rects(x, acc["y"], yt, pin_pad))]
        for acc in sorted(accs, key=lambda q: (q.get("top_pin", False), len(q["cands"]))):
            yt = slot[acc["net"]]
            cands = acc["cands"]
            if acc.get("top_pin"):
                own = [v["x"] for v in verts if v["net"] == acc["net"]]
                c = sum(own) / len(own) if own else acc["x0"]
                cands.sort(key=lambda xx: abs(xx - c))
            pin_pad = w4 if acc.get("top_pin") else 0.6
            for x in cands:
                rs = rects(x, acc["y"], yt, pin_pad)
                if placed.clear(rs, acc["net"], x):
                    placed.add(rs, acc["net"], x)
                    break
            else:
                failed_nets.setdefault(acc["net"], acc["y"])
                failed.append(f"{acc['inst']}.{acc['pin']} ({acc['net']}) in [{acc['x0']}, {acc['x1']}] "
                              f"to the met5 track at y={yt}")
                continue
            acc["x"] = x
            verts.append(acc)
        if not failed:
            break
        for n, y in failed_nets.items():
            # first near the pin that failed, later anywhere along the net's pins (seeded)
            ys_n = [q["y"] for q in by_net[n]] + ([ytop_pin] if n in top_pins else [])
            want_of[n] = y if attempt < 4 else rng.uniform(min(ys_n), max(ys_n))
            if n in first:
                first.remove(n)
            first.insert(0, n)
    if failed:
        raise QushapeError(f"{a.name}: no free met4 x for {len(failed)} pin(s): " + "; ".join(failed))
    # ------------------------------------------------ draw
    xs: dict[str, list[float]] = defaultdict(list)
    for v in verts:
        yt = slot[v["net"]]
        x, y = v["x"], v["y"]
        if v.get("top_pin"):
            pass
        elif v["layer"] == "met3":
            a.via("via3", x, y)
        else:
            a.stack(x, y, v["layer"], "met4")
        _via4(a, x, yt, pad4, w5)
        bw = body_width(y, yt)
        a.rect("met4", box(x - bw / 2, min(y, yt), x + bw / 2, max(y, yt)))
        xs[v["net"]].append(x)
        if v.get("top_pin"):
            a.pin(v["net"], "met4", x, snap(y - 0.3))
    for n, xx in xs.items():           # at least 2.6 um long: met5 minimum area 4 um^2
        x0, x1 = min(xx) - w5 / 2, max(xx) + w5 / 2
        if x1 - x0 < 2.6:
            x0, x1 = (x0 + x1) / 2 - 1.3, (x0 + x1) / 2 + 1.3
        a.rect("met5", box(x0, slot[n] - w5 / 2, x1, slot[n] + w5 / 2))
    return {"tracks": len({slot[n] for n in slot}), "slot": slot, "verticals": len(verts),
            "via4_x": {n: sorted(set(xx)) for n, xx in xs.items()},
            "attempts": attempt + 1}
