"""Layout of the whole current-steering DAC (xschem/dac_steer.sch), netlist-driven.

Floorplan (parameters in layout/dac_steer.yaml, ``top``/``bottom`` left to right): one channel
of met3 tracks with everything else on its two sides, e.g.

    top:    [ VDDA pfet row, MIMs over it ]  [ MHDR array ]  [ steer row ]
    ==== channel: met3 tracks, constrained left-edge packing ====
    bottom: [ VSS nfet row ]  [ MNDUMP array ]  [ VDD row ]  [ DAC array ]

- The big unit arrays (the common-centroid DAC array MU1..MU5 with MDUM as its dummies, the hvt
  header MHDR, the dump diode MNDUMP) are ``unit_array.build`` subcells (YAML ``arrays``); their
  met3 columns are extended past the array ring to a via2 and a met2 vertical to the track.
- Every other device comes from the netlist as it is (no list of device names in the YAML):
  a device of m=k is written as the fewest single-finger units of equal width <= ``w_max``
  adding up to k*W (netgen adds parallel widths); devices whose name matches a named row's
  regex (YAML ``rows``) go there, other pfets to the row of their body net, nfets to the VSS
  row; rows are ordered by the trailing digit of the name (the DAC cell index), so one cell's
  gates sit together. A changed driver schematic only changes what the rows hold.
- Terminals reach their tracks on met2 verticals (via1 at the strip, a narrow via2 pad at the
  track); rail terminals strap on met1 to their ring. Verticals of one side and different nets
  keep ``vertical_space``; a top and a bottom vertical may come closer if the top net's track
  lies above the bottom net's (an edge of a constraint graph, refused when it closes a cycle).
- MIMs sit over a row (``caps_over``; rows use met1/met2 only) and reach their tracks with met4
  risers and via3.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import klayout.db as kdb

from ... import QushapeError, project_root
from ...tools import atomic_write, build_dir
from .. import gen
from ..place import Assembly, box, snap
from . import unit_array
from .common import cell_bbox, config, inst_nodes, ring_box, subckts, tap_ring


def netlist(cfg: dict, outdir: Path | None = None) -> Path:
    from ...verify.lvs import xschem_netlist
    out = Path(outdir) / "xschem" if outdir else build_dir("layout", cfg["cell"], "xschem")
    return xschem_netlist(project_root() / cfg["schematic"], out.resolve())


def _split_width(wtot: float, wmax: float, nmin: int = 1) -> tuple[int, float]:
    """Fewest (at least nmin) equal single-finger units (each <= wmax, on the 0.01 um grid)
    that add to wtot."""
    n = max(nmin, math.ceil(wtot / wmax - 1e-9))
    while abs(round(wtot / n, 2) * n - wtot) > 1e-6:
        n += 1
    return n, round(wtot / n, 2)


def units_netlist(net: Path, cell: str, skip: set[str], wmax: float, out: Path,
                  min_units: dict[str, int] | None = None) -> Path:
    """The cell's devices minus ``skip``, FETs of m=k as single-finger units of equal width
    (``<name>_<i>``, or the name itself for one unit); MIMs keep m (MF dropped, see gen)."""
    sub = subckts(net)[cell]
    lines = [f".subckt {cell} {' '.join(sub['pins'])}"]
    for line in sub["lines"]:
        name, nodes, model, p = inst_nodes(line)
        if name[1:] in skip:
            continue
        if "fet" in model:
            if p.get("nf", "1") != "1":
                raise QushapeError(f"{name}: nf={p['nf']}; the layout expects single-finger devices")
            k = int(float(p.get("m", p.get("mult", "1"))))
            nmin = max([v for pat, v in (min_units or {}).items() if re.fullmatch(pat, name[1:])] or [1])
            n, w = _split_width(k * float(p["w"]), wmax, nmin)
            for i in range(1, n + 1):
                nm = name if n == 1 else f"{name}_{i}"
                lines.append(f"{nm} {' '.join(nodes)} {model} L={p['l']} W={w} nf=1 mult=1 m=1")
        else:
            lines.append(re.sub(r"\bMF=\d+\s*", "", line))
    lines.append(".ends")
    atomic_write(out, "\n".join(lines) + "\n")
    return out


def _order_key(name: str) -> tuple:
    """Row order: devices without a cell index first, then by the DAC cell index (trailing digit
    of the schematic name), units of one device together."""
    base = name.rsplit("_", 1)[0] if re.search(r"_\d+$", name) else name
    m = re.search(r"(\d+)$", base)
    unit = int(name.rsplit("_", 1)[1]) if base != name else 0
    return (int(m.group(1)) if m else 0, base, unit)


class _Router:
    """Terminals -> met2 verticals -> met3 tracks; track rows assigned after placement.

    Verticals of one side (top: down from y=0, bottom: up from the channel's lower edge) always
    overlap near their edge, so two of different nets must be ``vertical_space`` apart. A top
    and a bottom vertical closer than that are allowed when the top net's track lies above the
    bottom net's track: that is recorded as an edge of a constraint graph ("A above B"), and
    refused when it would close a cycle. ``pack_tracks`` then honours the graph."""

    def __init__(self, a: Assembly, p: dict):
        self.a, self.p = a, p
        self.verts: list[tuple[str, float, float, str]] = []   # (net, x, y terminal end, side)
        self.side = "t"
        self.below: dict[str, set[str]] = {}                   # net -> nets whose track is lower
        self.strict: set[str] = set()                          # nets kept 'vertical_space' from all others

    def small_via1(self, x: float, y: float) -> None:
        a = self.a
        a.rect("via1", box(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
        for m in ("met1", "met2"):
            a.rect(m, box(x - 0.13, y - 0.16, x + 0.13, y + 0.16))

    def _needs(self, net: str, x: float):
        """Ordering edges a vertical of ``net`` at ``x`` needs, or None if it cannot go there."""
        s = self.p["vertical_space"]
        edges = []
        for vn, vx, _, vs in self.verts:
            if abs(x - vx) >= s - 1e-9 or (vn == net and abs(x - vx) <= 1e-6):
                continue
            if vs == self.side or vn == net or net in self.strict or vn in self.strict:
                return None
            edges.append((vn, net) if vs == "t" else (net, vn))
        return edges

    def _reaches(self, src: str, dst: str, extra: dict[str, set[str]]) -> bool:
        seen, stack = set(), [src]
        while stack:
            n = stack.pop()
            if n == dst:
                return True
            if n in seen:
                continue
            seen.add(n)
            stack += list(self.below.get(n, ())) + list(extra.get(n, ()))
        return False

    def conflict(self, xs: list[tuple[str, float]]) -> bool:
        extra: dict[str, set[str]] = {}
        for n, x in xs:
            e = self._needs(n, x)
            if e is None:
                return True
            for u, v in e:
                extra.setdefault(u, set()).add(v)
        return any(self._reaches(v, u, extra) for u, vs in extra.items() for v in vs)

    def add(self, net: str, x: float, y: float, via: str | None = "small") -> None:
        if via == "small":
            self.small_via1(x, y)
        elif via == "via1":
            self.a.via("via1", x, y)
        for u, v in self._needs(net, snap(x)) or []:
            self.below.setdefault(u, set()).add(v)
        self.verts.append((net, snap(x), snap(y), self.side))


def pack_tracks(spans: dict[str, tuple[float, float]], gap: float,
                below: dict[str, set[str]] | None = None, first: list[str] | None = None) -> dict[str, int]:
    """Constrained left-edge channel packing: {net: track row, 0 = top}. Nets whose spans are
    ``gap`` apart share a row; a net goes only below every net that must lie above it.
    Nets in ``first`` are offered a row before the others (they end up as high as allowed)."""
    above: dict[str, set[str]] = {n: set() for n in spans}
    for u, vs in (below or {}).items():
        for v in vs:
            above.setdefault(v, set()).add(u)
    out: dict[str, int] = {}
    row = 0
    while len(out) < len(spans):
        ready = [n for n in spans if n not in out and all(u in out for u in above.get(n, ()))]
        if not ready:
            raise QushapeError("pack_tracks: cyclic track order")
        end = None
        for n in sorted(ready, key=lambda n: (n not in (first or ()), spans[n][0], n)):
            if end is None or spans[n][0] >= end + gap:
                out[n] = row
                end = spans[n][1]
        row += 1
    return out


def build(cfg: dict | None = None, outdir: Path | None = None) -> dict:
    cfg = cfg or config("dac_steer")
    cell = cfg["cell"]
    outdir = (Path(outdir) if outdir else build_dir("layout", cell)).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    net = netlist(cfg, outdir)
    p = cfg["placement"]
    # ---------------------------------------------------------------- arrays (subcells)
    arrays, skip = {}, set()
    for key, acfg in cfg["arrays"].items():
        res = unit_array.build(acfg["cell"], acfg, outdir / key)
        arrays[key] = {"res": res}
        skip |= set(acfg["cells"])
        if acfg.get("dummies"):
            # the array's dummy units stand for this schematic device (all pins on the body net)
            _, _, _, dp = inst_nodes(next(l for l in subckts(net)[cell]["lines"]
                                          if inst_nodes(l)[0][1:] == acfg["dummies"]))
            if int(float(dp.get("m", dp.get("mult", "1")))) != res["dummies"]:
                raise QushapeError(f"{acfg['dummies']}: m={dp.get('m')} but array {key} has {res['dummies']} dummies")
            skip.add(acfg["dummies"])
    devs = gen.generate(units_netlist(net, cell, skip, p["w_max"], outdir / f"{cell}_units.spice",
                                      cfg.get("min_units")),
                        cfg["generator"], cell, outdir)
    D = devs["devices"]
    a = Assembly(cell)
    for name, d in D.items():
        a.add_device(name, d["gds"], d["kind"])
    for key, ar in arrays.items():
        a.add_device(key, ar["res"]["gds"], "array")
    tech = a.tech
    tw = tech["guard_ring"]["tap_width"]
    r = _Router(a, p)
    r.strict = set(cfg.get("matched_tracks", []))

    # rows from the netlist: devices matching a named row's pattern (YAML 'rows') go there;
    # other pfets by body net, all other nfets in one row; caps
    rows: dict[str, list[str]] = {}
    caps = []
    named = cfg.get("rows") or {}
    for n, d in D.items():
        base = re.sub(r"_\d+$", "", n)
        hit = next((k for k, pat in named.items() if re.fullmatch(pat, base)), None)
        if hit and d["kind"] in ("pfet", "nfet"):
            rows.setdefault(("p:" if d["kind"] == "pfet" else "n:") + hit, []).append(n)
        elif d["kind"] == "pfet":
            body = d["nodes"][3]
            rows.setdefault(f"p:{body}", []).append(n)
        elif d["kind"] == "nfet":
            rows.setdefault("n:VSS", []).append(n)
            if d["nodes"][3] != "VSS":
                raise QushapeError(f"{n}: nfet body {d['nodes'][3]}, the layout has one p-tap ring (VSS)")
        elif d["kind"] == "cap":
            caps.append(n)
        else:
            raise QushapeError(f"{n}: {d['kind']} has no place in the dac_steer floorplan")
    for k in rows:
        rows[k].sort(key=_order_key)

    def verts_of(n: str, pfet: bool, rail: str):
        """[(net, x, y, kind)] of a placed FET; kind 'gate' | 'sd' ; rail sources are None."""
        t = a.terminals(n)
        (sd0, sd1), g = t["sd"], t["gate"][0]
        dnet, gnet, snet = D[n]["nodes"][:3]
        if snet != rail and dnet == rail:
            dnet, snet = snet, dnet
        out = [(gnet, snap(a.bbox(n).left - p["gate_via_dx"]), snap(g.center().y), "gate", g)]
        for s, nn in ((sd0, dnet), (sd1, snet)):
            if nn == rail:          # rail terminal (source, or both strips of a MOS cap): met1 to the ring
                out.append((nn, None, None, "rail", s))
                continue
            y = s.bottom + 0.16 if pfet else s.top - 0.16
            out.append((nn, snap(s.center().x), snap(y), "sd", s))
        return out

    def place_row(names: list[str], x: float, pfet: bool, rail: str, top: bool):
        """Row inside a tap ring whose outer edge on the channel side is at y=0; starts at x
        (ring outer left). Each device moves right until its verticals are free. pfets have
        their gate pad at the bottom, nfets on top; rail sources strap away from the pad."""
        gpad = p["gate_via_dx"] + 0.2
        ring_in_edge = tw if top else -tw
        yrow = snap(ring_in_edge + p["ring_margin"]) if top else snap(ring_in_edge - p["ring_margin"])
        xc = snap(x + tw + p["ring_margin"] + gpad)
        rails = []
        for n in names:
            b = cell_bbox(a, n)
            while True:
                a.place(n, snap(xc - b.left), snap(yrow - b.bottom) if top else snap(yrow - b.top))
                vs = verts_of(n, pfet, rail)
                if not r.conflict([(v[0], v[1]) for v in vs if v[1] is not None]):
                    break
                a.insts.pop(n).delete()
                xc = snap(xc + 0.1)
            xc = snap(a.bbox(n).right + p["device_gap"] + gpad)
            # verticals go in now, so the next device is checked against them
            for nn, vx, vy, kind, s in vs:
                if kind == "gate":
                    a.rect("met1", box(vx, s.bottom, s.right, s.top))
                    r.add(nn, vx, vy, via="via1")
                elif kind == "rail":
                    rails.append(s)
                else:
                    r.add(nn, vx, vy)
        grp = a.group_box(names)
        grp = kdb.DBox(grp.left - gpad, grp.bottom, grp.right, grp.top)
        rin = ring_box(grp, p["ring_margin"])
        rout = tap_ring(a, rin, "nsdm" if pfet else "psdm")
        if pfet:
            a.rect("nwell", rout.enlarged(p["nwell_enclosure"], p["nwell_enclosure"]))
        for s in rails:
            if pfet:
                a.rect("met1", box(s.left, s.top - 0.1, s.right, rin.top + 0.1))
            else:
                a.rect("met1", box(s.left, rin.bottom - 0.1, s.right, s.bottom + 0.1))
        # ring to its rail track: via1 on the channel side of the ring at a free x
        xr = snap(rin.left + 0.5)
        while r.conflict([(rail, xr)]):
            xr = snap(xr + 0.1)
        r.add(rail, xr, snap(rin.bottom - tw / 2) if top else snap(rin.top + tw / 2), via="via1")
        return rout

    def place_caps(over: "kdb.DBox", top: bool) -> None:
        """MIMs over a placed row (the rows use met1/met2 only; the MIM is met3/capm/met4)."""
        xx = snap(over.left + p["cap_inset"])
        for n in caps:
            cb = cell_bbox(a, n)
            y = snap(p["cap_lift"] - cb.bottom) if top else snap(-p["cap_lift"] - cb.top)
            a.place(n, snap(xx - cb.left), y)
            ct = a.terminals(n)
            xs = [(nn, snap(pl.center().x)) for pl, nn in ((ct["top"][0], D[n]["nodes"][0]),
                                                           (ct["bot"][0], D[n]["nodes"][1]))]
            caps_done.append((n, xs, ct, top))
            xx = snap(a.bbox(n).right + p["cap_gap"])
        if xx - p["cap_gap"] > over.right:
            raise QushapeError(f"dac_steer: the MIMs need {xx - over.left:.1f} um, the row under them is {over.width():.1f} um")

    def place_side(items: list[str], top: bool) -> None:
        x, last = 0.0, None
        for item in items:
            if item.startswith("row:"):
                name = item.split(":", 1)[1]
                key = next((k for k in (f"p:{name}", f"n:{name}") if k in rows), None)
                if key is None:
                    raise QushapeError(f"dac_steer: no FET row {name} (or placed twice)")
                bodies = {D[n]["nodes"][3] for n in rows[key]}
                if len(bodies) != 1:
                    raise QushapeError(f"dac_steer: row {name} mixes body nets {sorted(bodies)}")
                last = place_row(rows.pop(key), x, key[0] == "p", bodies.pop(), top)
                x = snap(last.right + p["nwell_enclosure"] + p["block_gap"])
            elif item == "caps_over":
                place_caps(last, top)
            else:
                last = place_array(item, x, top)
                x = snap(last.right + p["block_gap"])


    def place_array(key: str, x: float, top_side: bool):
        ar = arrays[key]
        res = ar["res"]
        ly = kdb.Layout()
        ly.read(str(res["gds"]))
        ab = ly.top_cell().dbbox()
        cols = res["columns"]
        # met3 column ends facing the channel (array coordinates)
        m3 = kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(70, 20))).merged()
        ends = {}
        for nn, cx in cols.items():
            bs = [q.bbox().to_dtype(ly.dbu) for q in m3.each()]
            bs = [b_ for b_ in bs if b_.left <= cx <= b_.right]
            ends[nn] = min(b_.bottom for b_ in bs) if top_side else max(b_.top for b_ in bs)
        left = ab.left
        while True:
            dx = snap(x - left)
            if not r.conflict([(nn, snap(cx + dx)) for nn, cx in cols.items()]):
                break
            x = snap(x + 0.1)
        dy = snap(-ab.bottom) if top_side else snap(-ab.top)
        a.place(key, dx, dy)
        ystub = snap(-p["column_stub"]) if top_side else snap(p["column_stub"])
        for nn, cx in cols.items():
            xx = snap(cx + dx)
            a.wire("met3", [(xx, snap(ends[nn] + dy)), (xx, ystub)])
            a.via("via2", xx, ystub)
            r.add(nn, xx, ystub, via=None)
        return a.bbox(key)

    # ---------------------------------------------------------------- top side (y >= 0)
    # Everything is placed with the channel edges at y=0 on both sides first; the bottom
    # side is then moved down by the channel height once the tracks are packed.
    caps_done: list = []
    top_cell = a.top
    bot = a.ly.create_cell(f"{cell}_bottom")    # bottom side, moved down by the channel height later

    def side(which: str) -> None:
        r.side = which[0]
        a.top = top_cell if which == "top" else bot
        place_side(cfg[which], which == "top")

    # the side placed second avoids the first one's verticals (matched nets: strictly)
    for which in (("bottom", "top") if cfg.get("first_side") == "bottom" else ("top", "bottom")):
        side(which)
    if rows:
        raise QushapeError(f"dac_steer: rows {sorted(rows)} are not in the floorplan (YAML top/bottom)")

    # ---------------------------------------------------------------- tracks
    risers = [(nn, cx) for _, xs, _, _ in caps_done for nn, cx in xs]
    spans: dict[str, list[float]] = {}
    for nn, vx, _, _ in r.verts:
        spans.setdefault(nn, []).append(vx)
    for nn, cx in risers:
        spans.setdefault(nn, []).append(cx)
    pins = subckts(net)[cell]["pins"]     # the schematic's pins, whatever the driver brings
    half = p["track_width"] / 2 + 0.1
    x_left = min(min(v) for v in spans.values()) - half
    span = {}
    for nn, xs in spans.items():
        # edge pins (YAML) reach the channel's left end, where a parent cell picks them up;
        # every other pin sits at the left end of its own track
        edge = pins if cfg.get("edge_pins", "all") == "all" else cfg["edge_pins"]
        lo = x_left if nn in edge else min(xs) - half
        span[nn] = (snap(lo), snap(max(xs) + half))
    # matched nets (the steering outputs): every track as long as the longest, extended left
    match = [nn for nn in cfg.get("matched_tracks", []) if nn in span]
    if match:
        lmax = max(span[nn][1] - span[nn][0] for nn in match)
        for nn in match:
            span[nn] = (snap(span[nn][1] - lmax), span[nn][1])
    row_of = pack_tracks(span, p["track_space"], r.below, match if cfg.get("matched_first") else None)
    ntr = max(row_of.values()) + 1
    pitch = p["track_pitch"]
    ty = {nn: snap(-p["channel_gap"] - i * pitch) for nn, i in row_of.items()}
    height = snap(2 * p["channel_gap"] + (ntr - 1) * pitch)

    # move the bottom side down by the channel height
    a.top = top_cell
    a.top.insert(kdb.DCellInstArray(bot.cell_index(), kdb.DTrans(0, -height))).flatten(1)
    bot.delete()
    vw = p["vertical_width"]

    def vertical(nn, vx, y0, yt):
        a.rect("met2", box(vx - vw / 2, min(y0, yt), vx + vw / 2, max(y0, yt)))
        # narrow via2 pad (met2 enclosure 0.04 / 0.085) keeps 0.44 um verticals apart
        a.rect("via2", box(vx - 0.1, yt - 0.1, vx + 0.1, yt + 0.1))
        a.rect("met2", box(vx - 0.14, yt - 0.185, vx + 0.14, yt + 0.185))
        a.rect("met3", box(vx - 0.165, yt - 0.165, vx + 0.165, yt + 0.165))

    routes: dict[str, dict] = {}
    verticals = []
    for nn, vx, vy, side in r.verts:
        y0 = vy if side == "t" else snap(vy - height)
        vertical(nn, vx, y0, ty[nn])
        verticals.append((nn, vx, y0, ty[nn], side))
        rt = routes.setdefault(nn, {"verticals": 0, "vertical_um": 0.0, "track_um": 0.0})
        rt["verticals"] += 1
        rt["vertical_um"] = round(rt["vertical_um"] + abs(y0 - ty[nn]), 2)
    for nn, (x0, x1) in span.items():
        routes.setdefault(nn, {"verticals": 0, "vertical_um": 0.0, "track_um": 0.0})["track_um"] = round(x1 - x0, 2)
    for n, xs, ct, top in caps_done:
        for (nn, cx), pl in zip(xs, (ct["top"][0], ct["bot"][0])):
            w = min(p["cap_riser_width"], pl.width())
            dy = 0 if top else -height
            a.rect("met4", box(cx - w / 2, ty[nn] + (-0.3 if top else 0.3), cx + w / 2, pl.center().y + dy))
            # via3 with a pad no wider than the track (no notches between neighbouring tracks)
            a.rect("via3", box(cx - 0.1, ty[nn] - 0.1, cx + 0.1, ty[nn] + 0.1))
            a.rect("met3", box(cx - 0.2, ty[nn] - 0.2, cx + 0.2, ty[nn] + 0.2))
    for nn, (x0, x1) in span.items():
        a.rect("met3", box(x0, ty[nn] - p["track_width"] / 2, x1, ty[nn] + p["track_width"] / 2))
    for nn in pins:
        if nn not in ty:
            raise QushapeError(f"dac_steer: pin {nn} has no track")
        a.pin(nn, "met3", snap(span[nn][0] + 0.2), ty[nn])
    gds = a.write(outdir / f"{cell}.gds")
    return {"gds": gds, "cell": cell, "netlist": net, "devices": devs, "arrays": arrays,
            "tracks": ntr, "channel_height": height, "track_of": ty, "routes": routes,
            "verticals": verticals}
