"""The layout-flow sample block (tests/cases/layout_sample/sample.sch).

Two inverter taps (IN -> TAP1 -> TAP2, the delay-line stand-in) in their own
p-tap guard ring, then a res_high_po (TAP2 -> ROUT) and a MIM cap (ROUT -> VSS).
Parameters come from layout/sample.yaml; nothing here is a kit macro.
"""
from __future__ import annotations

from pathlib import Path

import yaml

from .. import QushapeError, project_root
from ..tools import build_dir
from . import gen
from .place import Assembly, box, snap


def config(path: Path | None = None) -> dict:
    path = Path(path) if path else project_root() / "layout" / "sample.yaml"
    return yaml.safe_load(path.read_text())


def netlist(cfg: dict | None = None) -> Path:
    from ..verify.lvs import xschem_netlist
    cfg = cfg or config()
    sch = project_root() / cfg["schematic"]
    return xschem_netlist(sch, build_dir("layout", cfg["cell"], "xschem"))


def build(cfg: dict | None = None, outdir: Path | None = None) -> dict:
    """Generate, place and wire the sample. Returns {'gds', 'cell', 'netlist', 'groups', 'devices'}."""
    cfg = cfg or config()
    cell = cfg["cell"]
    outdir = Path(outdir) if outdir else build_dir("layout", cell)
    sch_net = netlist(cfg)
    devs = gen.generate(sch_net, cfg["generator"], cell, outdir)
    a = Assembly(cell)
    for name, d in devs["devices"].items():
        a.add_device(name, d["gds"], d["kind"])
    p = cfg["placement"]
    pitch = p["inverter_pitch"]
    inv = [("M1", "M2"), ("M3", "M4")]          # (nfet, pfet) per tap
    for n in ("M1", "M2", "M3", "M4"):
        if n not in devs["devices"]:
            raise QushapeError(f"sample: device {n} missing from {sch_net}")
    # rows: nfets at y=0, pfets above with np_gap between nfet top and pfet well bottom
    for i, (mn, mp) in enumerate(inv):
        a.place(mn, i * pitch, 0)
    nb = a.bbox("M1")
    a.place("M2", 0, 0)
    pb = a.bbox("M2")
    yp = snap(nb.top + p["np_gap"] - pb.bottom)
    a.insts.pop("M2").delete()
    for i, (mn, mp) in enumerate(inv):
        a.place(mp, i * pitch, yp)

    w1 = a.tech["wire_width"]["met1"]
    vpad = a.tech["vias"]["via1"]["lower_pad"]
    outs = []
    stubs = []
    for i, (mn, mp) in enumerate(inv):
        tn, tp = a.terminals(mn), a.terminals(mp)
        (ns, nd), (ps, pd) = tn["sd"], tp["sd"]
        ng, pg = tn["gate"][-1], tp["gate"][0]
        x0 = ng.center().x
        # gate bar between the nfet top gate pad and the pfet bottom gate pad
        a.rect("met1", box(ng.left, ng.bottom, ng.right, pg.top))
        ymid = snap((ng.top + pg.bottom) / 2)
        xs = snap(x0 - p["gate_stub"])
        a.rect("met1", box(xs - vpad / 2, ymid - vpad / 2, x0, ymid + vpad / 2))
        a.via("via1", xs, ymid)
        stubs.append((xs, ymid))
        # drains: via1 on each drain strip, met2 between them
        xd = snap(nd.center().x)
        a.via("via1", xd, snap(nd.center().y))
        a.via("via1", xd, snap(pd.center().y))
        a.wire("met2", [(xd, snap(nd.center().y)), (xd, snap(pd.center().y))])
        outs.append((xd, ymid))
        # pfet source up to the generator's n-tap ring (met1 top side) = VDD
        well = tp["well"][0]
        a.rect("met1", box(ps.left, ps.top - 0.1, ps.right, well.bottom + 0.05))
    # VDD strap across the pfet wells' met1
    wl = a.terminals("M2")["well"][0]
    wr = a.terminals("M4")["well"][0]
    a.rect("met1", box(wl.left, wl.bottom, wr.right, wl.top))
    a.pin("VDD", "met1", snap(wl.center().x), snap(wl.center().y))

    # guard ring around the chain
    members = cfg["groups"]["chain"]
    gb = a.declare_group("chain", members).enlarged(p["ring_margin"], p["ring_margin"])
    ring = a.guard_ring("chain", gb, members)
    tw = a.tech["guard_ring"]["tap_width"]
    for mn, _ in inv:
        ns = a.terminals(mn)["sd"][0]
        a.rect("met1", box(ns.left, gb.bottom - 0.05, ns.right, ns.bottom + 0.1))
    ybot = snap(gb.bottom - tw / 2)
    a.pin("VSS", "met1", snap(gb.left - tw / 2), snap(gb.center().y))

    # IN: met2 stub left of the first gate via
    xs, ym = stubs[0]
    a.wire("met2", [(xs, ym), (snap(xs - 0.6), ym)])
    a.pin("IN", "met2", snap(xs - 0.6), ym)
    # TAP1: inverter-1 drain -> inverter-2 gate via
    a.wire("met2", [outs[0], stubs[1]])
    a.pin("TAP1", "met2", outs[0][0], outs[0][1])

    # resistor right of the ring, vertically centred on it
    a.place("R1", 0, 0)
    rb0 = a.bbox("R1")
    xr = snap(ring.right + p["res_gap"] - rb0.left)
    yr = snap(gb.center().y - rb0.center().y)
    a.insts.pop("R1").delete()
    a.place("R1", xr, yr)
    rlo, rhi = a.terminals("R1")["ends"]
    a.via("via1", snap(rhi.center().x), snap(rhi.center().y))
    a.via("via1", snap(rlo.center().x), snap(rlo.center().y))
    # TAP2: inverter-2 drain -> right -> up/down to the resistor top end
    xo, yo = outs[1]
    xj = snap(rhi.center().x - 1.0)
    a.wire("met2", [(xo, yo), (xj, yo), (xj, snap(rhi.center().y)), (snap(rhi.center().x), snap(rhi.center().y))])
    a.pin("TAP2", "met2", xo, yo)

    # MIM cap right of the resistor; ROUT stack left of it, VSS stack right of it
    a.place("C1", 0, 0)
    cb0 = a.bbox("C1")
    xc = snap(a.bbox("R1").right + p["cap_gap"] + p["stack_gap"] - cb0.left)
    yc = snap(gb.center().y - cb0.center().y)
    a.insts.pop("C1").delete()
    a.place("C1", xc, yc)
    cb = a.bbox("C1")
    ct = a.terminals("C1")
    top, bot = ct["top"][0], ct["bot"][0]
    ys = snap(top.center().y)
    xsl = snap(cb.left - p["stack_gap"])
    a.stack(xsl, ys, "met2", "met4")
    a.wire("met4", [(xsl, ys), (snap(top.left + 0.5), ys)])
    a.wire("met2", [(snap(rlo.center().x), snap(rlo.center().y)), (xsl, snap(rlo.center().y)), (xsl, ys)])
    a.pin("ROUT", "met2", xsl, snap(rlo.center().y))
    xsr = snap(cb.right + p["stack_gap"])
    ysb = snap(bot.center().y)
    a.stack(xsr, ysb, "met1", "met4")
    a.wire("met4", [(snap(bot.center().x), ysb), (xsr, ysb)])
    # VSS met1 from the stack down and left to the guard ring
    wv = a.tech["guard_ring"]["met1_width"]
    ylow = snap(min(ybot, a.bbox("R1").bottom - 1.0, cb.bottom - 1.0))
    xrr = snap(ring.right - wv / 2)
    a.wire("met1", [(xsr, ysb), (xsr, ylow), (xrr, ylow), (xrr, ybot)], wv)

    gds = a.write(outdir / f"{cell}.gds")
    return {"gds": gds, "cell": cell, "netlist": sch_net, "groups": gds.with_suffix(".groups.json"),
            "devices": devs}
