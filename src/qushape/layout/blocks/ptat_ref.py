"""Layout of the PTAT reference (xschem/ptat_ref.sch), the whole schematic.

Floorplan (parameters in layout/ptat_ref.yaml):

    [ pfet row in one nwell, n-tap ring (VDD) ]  [ MIM CC ]
    ==== channel: one met3 track per net (cfg 'tracks', top to bottom) ====
    [ nfet row, p-tap ring (VSS) ]  [ R1 ]  [ 3x3 pnp block: Q1 centre, Q8 x 8 around ]

Every terminal that is not a rail source drops a via1 and runs a met2 vertical to its net's
track (via2 there). Rail sources (pfet VDD, nfet VSS) go on met1 straight to their ring.
Gates are brought out on met1 to a via left of the device. The bottom row is shifted
so that no met2 vertical of another net comes closer than ``vertical_space``. The MIM plates
reach their tracks with met4 risers and via3. The pnp bases and collectors (VSS) are joined
by one met1 plate with holes around the emitters.

Devices with m=k are generated as k single units named <dev>_<k> (gen is fed a split copy of
the netlist); netgen merges the parallel units back against the schematic's m.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from ... import QushapeError
from ...tools import build_dir
from .. import gen
from ..place import Assembly, box, snap
from .common import cell_bbox, config, ring_box, tap_ring, schematic_netlist


def netlist(cfg: dict) -> Path:
    return schematic_netlist(cfg)


def split_netlist(net: Path, out: Path) -> Path:
    """Copy of ``net`` with every X line of m=k (k>1) written as k lines of m=1 (<name>_<i>)."""
    lines = gen._join_lines(net.read_text())
    res = []
    for line in lines:
        if line[:1] in "Xx":
            m = re.search(r"\bm=(\d+)", line)
            k = int(m.group(1)) if m else 1
            if k > 1:
                base = re.sub(r"\bm=\d+", "m=1", re.sub(r"\bmult=\d+", "mult=1", re.sub(r"\bMF=\d+", "MF=1", line)))
                name, rest = base.split(None, 1)
                res += [f"{name}_{i} {rest}" for i in range(1, k + 1)]
                continue
        res.append(line)
    out.write_text("\n".join(res) + "\n")
    return out


class _Router:
    """Terminals -> met2 verticals -> met3 tracks."""

    def __init__(self, a: Assembly, p: dict):
        self.a, self.p = a, p
        self.verts: list[tuple[str, float, float, str]] = []   # (net, x, y_start, side 'top'/'bot')

    def small_via1(self, x: float, y: float) -> None:
        a = self.a
        a.rect("via1", box(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
        for m in ("met1", "met2"):
            a.rect(m, box(x - 0.13, y - 0.16, x + 0.13, y + 0.16))

    def add(self, net: str, x: float, y: float, side: str, via: str = "small") -> None:
        if via == "small":
            self.small_via1(x, y)
        elif via == "via1":
            self.a.via("via1", x, y)
        self.verts.append((net, snap(x), snap(y), side))

    def conflict(self, xs: list[tuple[str, float]]) -> bool:
        s = self.p["vertical_space"]
        return any(abs(x - vx) < s and n != vn for n, x in xs for vn, vx, _, _ in self.verts)


def build(cfg: dict | None = None, outdir: Path | None = None) -> dict:
    cfg = cfg or config("ptat_ref")
    cell = cfg["cell"]
    outdir = (Path(outdir) if outdir else build_dir("layout", cell)).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    net = netlist(cfg)
    devs = gen.generate(split_netlist(net, outdir / f"{cell}_units.spice"), cfg["generator"], cell, outdir)
    D = devs["devices"]
    a = Assembly(cell)
    for name, d in D.items():
        a.add_device(name, d["gds"], d["kind"])
    pnps = [n for row in cfg["pnp_block"] for n in row]
    # rows list schematic names; a device of m=k stands for its units <name>_1..<name>_k
    def units(names):
        out = []
        for nm in names:
            out += [nm] if nm in D else sorted((u for u in D if u.rsplit("_", 1)[0] == nm),
                                               key=lambda u: int(u.rsplit("_", 1)[1]))
        return out
    cfg = dict(cfg, pfet_row=units(cfg["pfet_row"]), nfet_row=units(cfg["nfet_row"]))
    listed = cfg["pfet_row"] + cfg["nfet_row"] + pnps + ["R1", "CC"]
    if sorted(listed) != sorted(D):
        raise QushapeError(f"ptat_ref: layout lists {sorted(listed)}, netlist has {sorted(D)}")
    p = cfg["placement"]
    tech = a.tech
    tw = tech["guard_ring"]["tap_width"]
    r = _Router(a, p)
    tracks = cfg["tracks"]
    for n, d in D.items():
        for node in d["nodes"][:3]:
            if node not in tracks:
                raise QushapeError(f"ptat_ref: net {node} of {n} has no track")

    def fet_terms(n: str, pfet: bool, rail: str, ring_in):
        """Gate via (left), drain via, source via or met1 to the rail ring."""
        t = a.terminals(n)
        (sd0, sd1), g = t["sd"], t["gate"][0]
        dnet, gnet, snet = D[n]["nodes"][:3]
        xg = snap(a.bbox(n).left - p["gate_via_dx"])
        yg = snap(g.center().y)
        a.rect("met1", box(xg, g.bottom, g.right, g.top))
        r.add(gnet, xg, yg, "top" if pfet else "bot", via="via1")
        for s, nn in ((sd0, dnet), (sd1, snet)):
            if nn == rail and s is sd1:
                if pfet:
                    a.rect("met1", box(s.left, s.top - 0.1, s.right, ring_in.top + 0.1))
                else:
                    a.rect("met1", box(s.left, ring_in.bottom - 0.1, s.right, s.bottom + 0.1))
                continue
            y = s.bottom + 0.16 if pfet else s.top - 0.16
            r.add(nn, snap(s.center().x), snap(y), "top" if pfet else "bot")

    # ---------------------------------------------------------------- pfet row (bottoms at y=0)
    x = 0.0
    for n in cfg["pfet_row"]:
        b = cell_bbox(a, n)
        x += p["gate_via_dx"] + 0.2
        a.place(n, snap(x - b.left), snap(-b.bottom))
        x += b.width() + p["device_gap"] - p["gate_via_dx"] - 0.2
    prow = a.group_box(cfg["pfet_row"])
    prow = kdb.DBox(prow.left - p["gate_via_dx"] - 0.2, prow.bottom, prow.right, prow.top)
    pin_ = ring_box(prow, p["ring_margin"])
    pout = tap_ring(a, pin_, "nsdm")
    a.rect("nwell", pout.enlarged(p["nwell_enclosure"], p["nwell_enclosure"]))
    for n in cfg["pfet_row"]:
        fet_terms(n, True, "VDD", pin_)
    # MIM right of the pfet ring, bottom level with the ring's outer bottom
    cb = cell_bbox(a, "CC")
    a.place("CC", snap(pout.right + p["block_gap"] + p["nwell_enclosure"] - cb.left), snap(pout.bottom + p["cap_lift"] - cb.bottom))

    # ---------------------------------------------------------------- channel
    pitch = p["track_pitch"]
    ty = {nm: snap(pout.bottom - p["channel_gap"] - i * pitch) for i, nm in enumerate(tracks)}
    ybot = ty[tracks[-1]]
    nout_top = snap(ybot - p["channel_gap"])
    nin_top = snap(nout_top - tw)
    # VDD ring tap: via1 on the ring's bottom side, at a free x
    def free_x(x0: float, net: str, step: float = 0.1) -> float:
        xx = x0
        while r.conflict([(net, xx)]):
            xx = snap(xx + step)
        return xx
    xv = free_x(pin_.left + 0.5, "VDD")
    r.add("VDD", xv, snap(pin_.bottom - tw / 2), "top", via="via1")

    # ---------------------------------------------------------------- nfet row (tops aligned)
    ytop = snap(nin_top - p["ring_margin"])
    x = pin_.left + p["ring_margin"] + p["gate_via_dx"] + 0.2
    for n in cfg["nfet_row"]:
        b = cell_bbox(a, n)
        while True:
            a.place(n, snap(x - b.left), snap(ytop - b.top))
            t = a.terminals(n)
            xs = [(D[n]["nodes"][1], a.bbox(n).left - p["gate_via_dx"])]
            dn, _, sn = D[n]["nodes"][:3]
            xs.append((dn, t["sd"][0].center().x))
            if sn != "VSS":
                xs.append((sn, t["sd"][1].center().x))
            if not r.conflict(xs):
                break
            a.insts.pop(n).delete()
            x = snap(x + 0.1)
        x = a.bbox(n).right + p["device_gap"] + p["gate_via_dx"] + 0.2
    nrow = a.group_box(cfg["nfet_row"])
    nrow = kdb.DBox(nrow.left - p["gate_via_dx"] - 0.2, nrow.bottom, nrow.right, ytop)
    nin = ring_box(nrow, p["ring_margin"])
    nout = tap_ring(a, nin, "psdm")
    for n in cfg["nfet_row"]:
        fet_terms(n, False, "VSS", nin)
    xs = free_x(nin.left + 0.5, "VSS")
    r.add("VSS", xs, snap(nin.top + tw / 2), "bot", via="via1")

    # ---------------------------------------------------------------- R1
    rb = cell_bbox(a, "R1")
    xr = snap(nout.right + p["block_gap"] + p["res_bottom_dx"])
    while True:
        if not r.conflict([(D["R1"]["nodes"][1], xr), (D["R1"]["nodes"][0], xr - p["res_bottom_dx"])]):
            break
        xr = snap(xr + 0.1)
    a.place("R1", snap(xr - rb.center().x), snap(nout_top - p["block_gap"] - rb.top))
    lo, hi = a.terminals("R1")["ends"]
    r0, r1 = D["R1"]["nodes"][:2]
    r.add(r1, snap(hi.center().x), snap(hi.center().y), "bot", via="via1")
    xl = snap(lo.center().x - p["res_bottom_dx"])
    a.via("via1", snap(lo.center().x), snap(lo.center().y))
    a.wire("met2", [(snap(lo.center().x), snap(lo.center().y)), (xl, snap(lo.center().y))], p["vertical_width"])
    r.verts.append((r0, xl, snap(lo.center().y), "bot"))

    # ---------------------------------------------------------------- pnp block
    pp = p["pnp_pitch"]
    rows = cfg["pnp_block"]
    qb = cell_bbox(a, rows[0][0])
    top_y = snap(nout_top - p["block_gap"] - 0.8)
    xq = snap(a.bbox("R1").right + p["block_gap"] + 1.0)
    def pnp_xs(x0):
        out = []
        for i, row in enumerate(rows):
            for j, n in enumerate(row):
                cx = x0 + j * pp + qb.width() / 2 + (i - 1) * p["pnp_emitter_dx"]
                out.append((D[n]["nodes"][2], cx))
        out.append(("VSS", x0 + 0.4))
        return out
    while r.conflict(pnp_xs(xq)):
        xq = snap(xq + 0.1)
    holes = kdb.Region()
    dbu = a.ly.dbu
    for i, row in enumerate(rows):
        for j, n in enumerate(row):
            a.place(n, snap(xq + j * pp - qb.left), snap(top_y - (i + 1) * pp + (pp - qb.height()) - qb.bottom))
            bb = a.bbox(n)
            em = a.terminals(n)["met1"][0]
            holes.insert(em.enlarged(p["pnp_hole"], p["pnp_hole"]).to_itype(dbu))
            ex = snap(em.center().x + (i - 1) * p["pnp_emitter_dx"])
            r.add(D[n]["nodes"][2], ex, snap(em.center().y), "bot", via="via1")
            # mcons on the base ring (1.125 in) and the collector ring (0.375 in)
            for inset in (1.125, 0.375):
                span = bb.width() - 2 * inset
                k = int((span - 0.9) / 0.5)
                for q in range(k + 1):
                    o = inset + 0.45 + q * 0.5
                    for (cx, cy) in ((bb.left + o, bb.bottom + inset), (bb.left + o, bb.top - inset),
                                     (bb.left + inset, bb.bottom + o), (bb.right - inset, bb.bottom + o)):
                        cx, cy = snap(cx), snap(cy)
                        a.rect("mcon", box(cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085))
    blk = a.group_box(pnps)
    plate = kdb.Region(kdb.DBox(blk.left + 0.13, blk.bottom + 0.13, blk.right - 0.13, blk.top + 0.8).to_itype(dbu)) - holes
    a.top.shapes(a.li("met1")).insert(plate)
    r.add("VSS", snap(xq + 0.4), snap(blk.top + 0.4), "bot", via="via1")

    # ---------------------------------------------------------------- verticals, tracks, MIM
    vw = p["vertical_width"]
    for nn, vx, vy, side in r.verts:
        yt = ty[nn]
        a.rect("met2", box(vx - vw / 2, min(vy, yt), vx + vw / 2, max(vy, yt)))
        a.via("via2", vx, yt)
    ct = a.terminals("CC")
    cnodes = D["CC"]["nodes"]
    rw = p["cap_riser_width"]
    risers = []
    for plate_, nn in ((ct["top"][0], cnodes[0]), (ct["bot"][0], cnodes[1])):
        cx = snap(plate_.center().x)
        w = min(rw, plate_.width())
        a.rect("met4", box(cx - w / 2, ty[nn] - 0.3, cx + w / 2, plate_.bottom + 1.0))
        a.via("via3", cx, ty[nn])
        risers.append(cx)
    allx = [v[1] for v in r.verts] + risers
    x0, x1 = snap(min(allx) - 0.6), snap(max(allx) + 0.6)
    tw3 = p["track_width"]
    for nn, y in ty.items():
        a.rect("met3", box(x0, y - tw3 / 2, x1, y + tw3 / 2))
    for nn in cfg["pins"]:
        a.pin(nn, "met3", snap(x0 + 0.2), ty[nn])
    gds = a.write(outdir / f"{cell}.gds")
    return {"gds": gds, "cell": cell, "netlist": net, "devices": devs}
