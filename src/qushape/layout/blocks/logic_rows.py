"""Netlist-driven layout of a FET-only block: a logic-row placer with a met3 channel router.

Any subckt of an xschem netlist made of kit FETs (sub-instances of other FET-only subckts are
flattened with an ``<inst>_`` prefix) is laid out by rules, so a changed schematic costs a
re-run, not a rewrite:

    [ pfet row in one nwell, n-tap ring (= the block's VDD net) ]
    ==== channel: met3 tracks, nets with disjoint x spans share a track ====
    [ nfet row, p-tap ring (= the block's VSS net) ]

Devices keep netlist order (the schematic's grouping); a device of m=k is k single units.
Every terminal drops a via1 and runs a met2 vertical to its net's track (via2 there), except
S/D strips on the row's own rail, which go on met1 straight to the ring. Gates are brought
out on met1 to a via left of the device. Each nfet goes to the leftmost free x where no
met2 vertical of another net is closer than ``vertical_space`` to another vertical (an
inverter's nfet lands under its pfet: shared gate and drain verticals). Pins are met3 labels
on the tracks; ``build`` also returns every net's track (y, x span) for the parent's router.
Parameters: layout/<block>.yaml (``generator``, ``placement``, ``rails``).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ... import QushapeError
from ...tools import atomic_write, build_dir
from .. import gen
from ..place import Assembly, box, snap
from .common import cell_bbox, config, inst_nodes, ring_box, subckts, tap_ring, schematic_netlist
from .ptat_ref import _Router


def split_netlist(net: Path, out: Path, stack: int = 1, max_w: float | None = None) -> Path:
    """Copy of ``net`` with every X line of m=k split into generator stacks of at most
    ``stack`` units each (<name>_<i>, m=mult=size): stack=1 gives single units. Other
    devices (MIM: the generator reads MF, not m) are always split into single units.
    A FET wider than ``max_w`` becomes n parallel units of W/n (netgen merges parallel
    devices and adds their W, so it still matches the schematic's one wide device)."""
    import re
    res = []
    for line in gen._join_lines(net.read_text()):
        m = re.search(r"\bm=(\d+)", line) if line[:1] in "Xx" else None
        k = int(m.group(1)) if m else 1
        w = re.search(r"\bW=([0-9.]+)", line)
        if max_w and w and re.search(r"sky130_fd_pr__[np]fet", line) and float(w.group(1)) > max_w + 1e-9:
            n = int(-(-float(w.group(1)) // max_w))
            wu = round(float(w.group(1)) / n / 0.005) * 0.005
            if abs(wu * n - float(w.group(1))) > 1e-6:
                raise QushapeError(f"split: W={w.group(1)} does not divide into {n} units on the 5 nm grid")
            line = line.replace(w.group(0), f"W={wu:g}")
            k *= n
            line = re.sub(r"\bm=\d+", f"m={k}", re.sub(r"\bmult=\d+", f"mult={k}", line))
            if not m:
                line += f" mult={k} m={k}"
        if k <= 1:
            res.append(line)
            continue
        per = stack if re.search(r"sky130_fd_pr__[np]fet", line) else 1   # stacks are FETs only
        n = -(-k // max(1, per))
        sizes = [k // n + (1 if i < k % n else 0) for i in range(n)]
        name, rest = line.split(None, 1)
        rest = re.sub(r"\bMF=\d+", "MF=1", rest)
        for i, sz in enumerate(sizes, 1):
            rr = re.sub(r"\bm=\d+", f"m={sz}", re.sub(r"\bmult=\d+", f"mult={sz}", rest))
            res.append(f"{name}_{i} {rr}")
    out.write_text("\n".join(res) + "\n")
    return out


def _columns(sd: list) -> tuple[list, list]:
    """S/D strips of a device split into its left and right column (one strip each for a
    single unit, one per unit for a generator stack), each sorted bottom to top."""
    xl = min(b.center().x for b in sd)
    left = sorted((b for b in sd if abs(b.center().x - xl) < 0.01), key=lambda b: b.bottom)
    right = sorted((b for b in sd if abs(b.center().x - xl) >= 0.01), key=lambda b: b.bottom)
    if not left or not right:
        raise QushapeError("logic_rows: a FET without two S/D columns")
    return left, right


def flatten(netlist: Path, cell: str) -> tuple[list[str], list[str]]:
    """(pins, kit device lines) of ``cell`` with sub-instances expanded (names and internal
    nets prefixed by the instance name)."""
    cks = subckts(netlist)
    if cell not in cks:
        raise QushapeError(f"{netlist}: no subckt {cell}")

    def expand(name: str, prefix: str, netmap: dict[str, str]) -> list[str]:
        out = []
        for line in cks[name]["lines"]:
            iname, nodes, model, _ = inst_nodes(line)
            mapped = [netmap.get(n, f"{prefix}{n}" if prefix else n) for n in nodes]
            if model in cks:
                sub = cks[model]
                if len(sub["pins"]) != len(mapped):
                    raise QushapeError(f"{cell}: {iname} has {len(mapped)} nodes, {model} {len(sub['pins'])} pins")
                out += expand(model, f"{prefix}{iname[1:]}_", dict(zip(sub["pins"], mapped)))
            elif model.startswith("sky130_fd_pr__"):
                rest = line.split(None, 1)[1]
                toks = rest.split()
                params = " ".join(toks[len(nodes) + 1:])
                out.append(f"X{prefix}{iname[1:]} {' '.join(mapped)} {model} {params}")
            else:
                raise QushapeError(f"{cell}: instance {iname} of {model} is neither a kit device nor a subckt")
        return out

    pins = cks[cell]["pins"]
    return pins, expand(cell, "", {p: p for p in pins})


def _pack_tracks(spans: dict[str, tuple[float, float]], gap: float,
                 above: dict[str, set[str]] | None = None) -> dict[str, int]:
    """Left-edge channel packing, top track first: nets whose x spans are ``gap`` apart share
    a track; a net goes on a track only below every net of ``above[net]``."""
    above = above or {}
    left = sorted(spans, key=lambda n: (spans[n][0], n))
    out: dict[str, int] = {}
    k = 0
    while left:
        end, placed = None, []
        for n in left:
            if any(u not in out or out[u] >= k for u in above.get(n, ()) if u in spans):
                continue
            if end is None or spans[n][0] - end >= gap:
                out[n] = k
                end = spans[n][1]
                placed.append(n)
        if not placed:
            raise QushapeError(f"channel: cyclic track constraints among {left[:6]}")
        left = [n for n in left if n not in out]
        k += 1
    return out


def build(block: str | dict, outdir: Path | None = None, netlist: Path | None = None) -> dict:
    """Lay out the block of layout/<block>.yaml. Returns {'gds','cell','netlist','devices',
    'tracks': {net: (y, x0, x1)}, 'rows': {'pfet': box, 'nfet': box}}."""
    cfg = config(block) if isinstance(block, str) else block
    cell = cfg["cell"]
    outdir = (Path(outdir) if outdir else build_dir("layout", cell)).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    net = Path(netlist) if netlist else schematic_netlist(cfg, outdir / "xschem")
    pins, lines = flatten(net, cfg.get("subckt", cell))
    flat = outdir / f"{cell}_flat.spice"
    atomic_write(flat, f".subckt {cell} {' '.join(pins)}\n" + "\n".join(lines) + "\n.ends\n")
    devs = gen.generate(split_netlist(flat, outdir / f"{cell}_units.spice", cfg["placement"].get("stack", 1),
                                      cfg["placement"].get("max_w")),
                        cfg["generator"], cell, outdir)
    D = devs["devices"]
    vdd, vss = cfg.get("rails", ["VDD", "VSS"])
    a = Assembly(cell)
    pf, nf, res, caps = [], [], [], []
    for name, d in D.items():
        if d["kind"] in ("res", "cap"):
            a.add_device(name, d["gds"], d["kind"])
            (res if d["kind"] == "res" else caps).append(name)
            continue
        if d["kind"] not in ("nfet", "pfet"):
            raise QushapeError(f"{cell}: {name} is a {d['kind']}; logic rows take FETs, res and MIM only")
        body = d["nodes"][3]
        want = vdd if d["kind"] == "pfet" else vss
        if body != want:
            raise QushapeError(f"{cell}: {name} body {body}, the row's well/ring is {want}")
        a.add_device(name, d["gds"], d["kind"])
        (pf if d["kind"] == "pfet" else nf).append(name)
    p = cfg["placement"]
    tw = a.tech["guard_ring"]["tap_width"]
    r = _Router(a, p)
    gdx = p["gate_via_dx"]

    vw = p["vertical_width"]

    def fet_terms(n: str, pfet: bool, rail: str, ring_in) -> None:
        """Gate and S/D of a device (one unit, or a generator stack of units: the units'
        left strips form one column, the right strips another, joined on met2)."""
        t = a.terminals(n)
        left, right = _columns(t["sd"])
        dnet, gnet, snet = D[n]["nodes"][:3]
        xg = snap(a.bbox(n).left - gdx)
        gys = []
        for g in t["gate"]:
            a.rect("met1", box(xg, g.bottom, g.right, g.top))
            a.via("via1", xg, snap(g.center().y))
            gys.append(snap(g.center().y))
        if len(gys) > 1:
            a.rect("met2", box(xg - vw / 2, min(gys), xg + vw / 2, max(gys)))
        r.add(gnet, xg, min(gys) if pfet else max(gys), "top" if pfet else "bot", via="none")
        for col, nn in ((left, dnet), (right, snet)):
            cx = snap(col[0].center().x)
            if nn == rail and len(col) == 1:
                s_ = col[0]
                if pfet:
                    a.rect("met1", box(s_.left, s_.top - 0.1, s_.right, ring_in.top + 0.1))
                else:
                    a.rect("met1", box(s_.left, ring_in.bottom - 0.1, s_.right, s_.bottom + 0.1))
                continue
            ys = [snap(s_.bottom + 0.16 if pfet else s_.top - 0.16) for s_ in col]
            for y in ys:
                r.small_via1(cx, y)
            if nn == rail:          # stack on the rail: met2 column to a via1 on the ring
                yr = snap(ring_in.top + tw / 2) if pfet else snap(ring_in.bottom - tw / 2)
                a.rect("met2", box(cx - vw / 2, min(ys + [yr]), cx + vw / 2, max(ys + [yr])))
                a.via("via1", cx, yr)
                if dnet == snet == rail and nn is snet:   # both columns on the rail: join their pads (m2.2)
                    lx = snap(left[0].center().x)
                    a.rect("met2", box(lx - 0.16, yr - 0.16, cx + 0.16, yr + 0.16))
                continue
            if len(ys) > 1:
                a.rect("met2", box(cx - vw / 2, min(ys), cx + vw / 2, max(ys)))
            r.add(nn, cx, min(ys) if pfet else max(ys), "top" if pfet else "bot", via="none")

    # ------------------------------------------------ pfet row, bottoms at y=0
    x = 0.0
    for n in pf:
        b = cell_bbox(a, n)
        x += gdx + 0.2
        a.place(n, snap(x - b.left), snap(-b.bottom))
        x += b.width() + p["device_gap"] - gdx - 0.2
    prow = a.group_box(pf)
    prow = kdb.DBox(prow.left - gdx - 0.2, prow.bottom, prow.right, prow.top)
    pin_ = ring_box(prow, p["ring_margin"])
    pout = tap_ring(a, pin_, "nsdm")
    a.rect("nwell", pout.enlarged(p["nwell_enclosure"], p["nwell_enclosure"]))
    for n in pf:
        fet_terms(n, True, vdd, pin_)

    def free_x(x0: float, net: str) -> float:
        xx = x0
        while r.conflict([(net, xx)]):
            xx = snap(xx + 0.1)
        return xx
    r.add(vdd, free_x(pin_.left + 0.5, vdd), snap(pin_.bottom - tw / 2), "top", via="via1")

    # ------------------------------------------------ nfet row: first fit (placed at y=0, moved down later)
    # An nfet goes to the leftmost x where it overlaps no other nfet, its verticals keep
    # vertical_space from the other nfet verticals, and a pfet vertical of another net closer
    # than vertical_space is allowed when the pfet net's track can lie above the nfet net's
    # track (the two verticals then do not overlap in y): a vertical constraint graph that
    # must stay acyclic. Same-net verticals merge only on one x.
    vs = p["vertical_space"]
    x_start = pin_.left + p["ring_margin"] + gdx + 0.2
    nxs: list[tuple[str, float]] = []             # (net, x) of the nfet verticals to come
    above: dict[str, set[str]] = {}               # net -> nets whose track must be above it
    used: list[tuple[float, float]] = []          # placed nfet bboxes (left, right)

    def reaches(src: str, dst: str, extra: dict[str, set[str]]) -> bool:
        """dst is (transitively) required above src."""
        seen, todo = set(), [src]
        while todo:
            u = todo.pop()
            for v in above.get(u, set()) | extra.get(u, set()):
                if v == dst:
                    return True
                if v not in seen:
                    seen.add(v)
                    todo.append(v)
        return False

    def clash(xs: list[tuple[str, float]]) -> dict[str, set[str]] | None:
        """None if the nfet verticals xs cannot go there, else the new 'above' edges."""
        new: dict[str, set[str]] = {}
        for nn, vx in xs:
            for on, ox in nxs:
                d = abs(vx - ox)
                if d < vs and (on != nn or d > 1e-6):
                    return None
            for on, ox, _, _ in r.verts:
                d = abs(vx - ox)
                if d >= vs or (on == nn and d <= 1e-6):
                    continue
                if on == nn or reaches(on, nn, new):      # on must be above nn: no cycle
                    return None
                new.setdefault(nn, set()).add(on)
        return new

    for n in nf:
        b = cell_bbox(a, n)
        a.place(n, snap(-b.left), snap(-b.top))
        t = a.terminals(n)
        dn, gn, sn = D[n]["nodes"][:3]
        lc, rc = _columns(t["sd"])
        offs = [(gn, -gdx), (dn, lc[0].center().x), (sn, rc[0].center().x)]
        offs = [(nn, ox) for i, (nn, ox) in enumerate(offs) if i == 0 or nn != vss]
        a.insts.pop(n).delete()
        w, gap = b.width(), p["device_gap"]
        x = x_start
        while True:
            x = snap(x)
            hit = next((u for u in used if x < u[1] + gap - 1e-6 and x + w + gap > u[0] + 1e-6), None)
            if hit:
                x = hit[1] + gap + 0.004
                continue
            xs = [(nn, snap(x + ox)) for nn, ox in offs]
            new = clash(xs)
            if new is not None:
                for k, v in new.items():
                    above.setdefault(k, set()).update(v)
                break
            x += 0.05
        a.place(n, snap(x - b.left), snap(-b.top))
        used.append((x, x + w))
        nxs += xs
    # nets' x spans decide the tracks; the ring tap of VSS joins the spans first
    nrow = a.group_box(nf) if nf else kdb.DBox(pin_.left, -1, pin_.left + 1, 0)
    nrow = kdb.DBox(nrow.left - gdx - 0.2, nrow.bottom, nrow.right, nrow.top)
    nin0 = ring_box(nrow, p["ring_margin"])
    xvss = snap(nin0.left + 0.5)
    while (new := clash([(vss, xvss)])) is None:
        xvss = snap(xvss + 0.05)
    for k, v in new.items():
        above.setdefault(k, set()).update(v)
    r.verts.append((vss, xvss, 0.0, "bot"))         # placeholder; y fixed below
    # resistors lie horizontally in a zone under the lowest track (poly only: met2 verticals
    # pass over them); each end jogs on met1 to a free x and rises like an nfet vertical
    # (placement key res_wrap: a resistor that would end right of the pfet ring starts a new
    # resistor row under the previous one, so long resistors do not widen the block)
    rx = x_start
    m1_right, m1_space = -1e9, 0.14                 # right edge of the last resistor's met1 (m1.2)
    res_ends = []                                   # (inst, end box index, net, x of the vertical)
    res_row: dict[str, int] = {}
    for n in res:
        a.place(n, 0, 0, rot=90)
        rb = a.bbox(n)
        if p.get("res_wrap") and res_row and rx + rb.width() > pout.right:
            rx, m1_right = x_start, -1e9
            res_row[n] = max(res_row.values()) + 1
        else:
            res_row[n] = max(res_row.values(), default=0)
        a.insts[n].transform(kdb.DCplxTrans(1.0, 0, False, snap(rx - rb.left), snap(-rb.top)))
        ends = sorted(a.terminals(n)["ends"], key=lambda e: e.left)
        nets = D[n]["nodes"][:2]
        # the generator's first end (bottom before rotation) is r0: after rot=90 it is on the right
        for k, (e, nn) in enumerate(zip(ends, nets[::-1])):
            vx = snap(e.center().x)
            step = -0.05 if k == 0 else 0.05
            while (new := clash([(nn, vx)])) is None:
                vx = snap(vx + step)
                if k == 0 and vx - 0.16 < m1_right + m1_space:
                    # the left end's met1 jog would reach the previous resistor's end: look right
                    vx, step = snap(e.center().x + 0.05), 0.05
            for kk, v in new.items():
                above.setdefault(kk, set()).update(v)
            nxs.append((nn, vx))
            res_ends.append((n, k, nn, vx))
            if k == 1:
                m1_right = max(e.right, vx + 0.16)
        # the next resistor clears this one's right-end met1 jog too
        rx = max(a.bbox(n).right + 2.0, snap(m1_right + m1_space + 0.3))
    # MIMs right of the pfet ring, bottom cap_lift above the ring's outer bottom
    cx = pout.right + p.get("block_gap", 2.0) + p["nwell_enclosure"]
    risers = []                                     # (net, x, plate box)
    for n in caps:
        cb = cell_bbox(a, n)
        a.place(n, snap(cx - cb.left), snap(pout.bottom + p["cap_lift"] - cb.bottom))
        ct = a.terminals(n)
        for plate_, nn in ((ct["top"][0], D[n]["nodes"][0]), (ct["bot"][0], D[n]["nodes"][1])):
            risers.append((nn, snap(plate_.center().x), plate_))
        cx = a.bbox(n).right + p["block_gap"]
    spans: dict[str, list[float]] = {}
    for nn, vx in [(v[0], v[1]) for v in r.verts] + nxs + [(q[0], q[1]) for q in risers]:
        s = spans.setdefault(nn, [vx, vx])
        s[0], s[1] = min(s[0], vx), max(s[1], vx)
    ext = p["track_overhang"]
    full = (min(v[0] for v in spans.values()), max(v[1] for v in spans.values()))
    for nn in pins:                                 # room for the pin label and the parent's via
        if nn in spans:
            if p.get("pin_span") == "full":         # small blocks: pins along the whole channel
                spans[nn] = [full[0], full[1]]
            spans[nn][1] = max(spans[nn][1], spans[nn][0] + p["pin_room"])
    spans_t = {nn: (snap(s[0] - ext), snap(s[1] + ext)) for nn, s in spans.items()}
    slot = _pack_tracks(spans_t, p["track_space"], above)
    ntr = max(slot.values()) + 1
    pitch = p["track_pitch"]
    ytr = [snap(pout.bottom - p["channel_gap"] - i * pitch) for i in range(ntr)]
    ybot = ytr[-1]
    if res:
        hz = max(a.bbox(n).height() for n in res)
        for row in range(max(res_row.values()) + 1):
            ybot = snap(ybot - (p["channel_gap"] if row == 0 else p.get("res_row_gap", 2.0)) - hz)
            for n in res:
                if res_row[n] == row:
                    a.insts[n].transform(kdb.DCplxTrans(1.0, 0, False, 0, snap(ybot - a.bbox(n).bottom)))
        ybot = snap(ybot - 0.4)
    nout_top = snap(ybot - p["channel_gap"])
    dy = snap(nout_top - tw - p["ring_margin"] - nrow.top)
    for n in nf:
        a.insts[n].transform(kdb.DCplxTrans(1.0, 0, False, 0, dy))
    r.verts = [(nn, vx, vy + dy if side == "bot" else vy, side) for nn, vx, vy, side in r.verts]
    r.verts.pop()                                   # the VSS placeholder
    if nf:
        nrow = a.group_box(nf)
        nrow = kdb.DBox(nrow.left - gdx - 0.2, nrow.bottom, nrow.right, nrow.top)
        nin = ring_box(nrow, p["ring_margin"])
        tap_ring(a, nin, "psdm")
        for n in nf:
            fet_terms(n, False, vss, nin)
        r.add(vss, xvss, snap(nin.top + tw / 2), "bot", via="via1")

    for n, k, nn, vx in res_ends:
        e = sorted(a.terminals(n)["ends"], key=lambda b: b.left)[k]
        ey = snap(e.center().y)
        a.rect("met1", box(min(vx - 0.16, e.left), ey - 0.16, max(vx + 0.16, e.right), ey + 0.16))
        r.add(nn, vx, ey, "bot", via="via1")

    # ------------------------------------------------ verticals, via2, tracks, pins
    vw = p["vertical_width"]
    tracks = {}
    for nn, (x0, x1) in spans_t.items():
        y = ytr[slot[nn]]
        tracks[nn] = (y, x0, x1)
        a.rect("met3", box(x0, y - p["track_width"] / 2, x1, y + p["track_width"] / 2))
    for nn, vx, vy, side in r.verts:
        yt = tracks[nn][0]
        a.rect("met2", box(vx - vw / 2, min(vy, yt), vx + vw / 2, max(vy, yt)))
        # narrow via2 pad (0.28 wide): verticals of an L=0.15 device are only 0.44 apart
        a.rect("via2", box(vx - 0.1, yt - 0.1, vx + 0.1, yt + 0.1))
        a.rect("met2", box(vx - 0.14, yt - 0.2, vx + 0.14, yt + 0.2))
    rw = p.get("cap_riser_width", 1.0)
    for nn, vx, plate_ in risers:
        w = min(rw, plate_.width())
        a.rect("met4", box(vx - w / 2, tracks[nn][0] - 0.3, vx + w / 2, plate_.bottom + 1.0))
        a.via("via3", vx, tracks[nn][0])
    xmin = min(v[1] for v in tracks.values())
    for k, nn in enumerate(nn for nn in pins if nn not in tracks):
        # a pin no device uses (e.g. ENB of a block that ignores it): a labelled met3 stub
        y = ytr[min(k, len(ytr) - 1)]
        tracks[nn] = (y, snap(xmin - 4.0 - 4.0 * k), snap(xmin - 1.0 - 4.0 * k))
        a.rect("met3", box(tracks[nn][1], y - 0.3, tracks[nn][2], y + 0.3))
    for nn in pins:
        y, x0, _ = tracks[nn]
        a.pin(nn, "met3", snap(x0 + 0.3), y)
    groups = None
    if cfg.get("guard_ring"):
        # the whole block in one closed, contacted p-tap guard ring (a delay line), recorded as
        # a ring group; a met1 bridge ties it to the nfet ring (VSS)
        gr = cfg["guard_ring"]
        full = a.top.dbbox()
        ring_in = ring_box(full, gr["margin"])
        a.guard_ring(gr["group"], ring_in, list(D))
        a.groups[gr["group"]]["box"] = list(_box4(a.group_box(list(D))))
        if nf:
            xb = snap(nin.left + 1.0)
            a.rect("met1", box(xb, ring_in.bottom - 0.1, xb + 0.6, nin.bottom - tw + 0.1))
        groups = outdir / f"{cell}.groups.json"
    gds = a.write(outdir / f"{cell}.gds")
    return {"gds": gds, "cell": cell, "netlist": net, "devices": devs, "tracks": tracks,
            "pins": pins, "flat": flat, "groups": groups}


def _box4(b) -> tuple[float, float, float, float]:
    return (b.left, b.bottom, b.right, b.top)
