"""Layout of the delay line ``ctbv_line`` (xschem/ctbv_line.sch) in its own p-tap guard ring.

The line is a chain of delay_cell instances (XD0..XD5 driving T0..T5, XDUM as the last
load). Each delay_cell is two current-starved inverters (8 FETs). The devices of one
delay_cell are generated once by Magic (from the delay_cell subckt of the xschem netlist)
and placed per instance, flat, so netgen flattens the schematic's delay_cell and sees
no black box.

Floor plan of one delay_cell (four columns, pfet row above a routing channel, nfet row below):

    pfet row:  MPS0  MP0  MPS1  MP1     (VDD rail on top, wells merged into one nwell)
    channel :  PB met3 bus | gate bars (met1) | IN and MID met2 runs | NB met3 bus
    nfet row:  MNS0  MN0  MNS1  MN1     (VSS straps down to the guard ring)

Starve-to-switch nodes (xp*, xn*) are met1 bridges between neighbouring strips; the
inverter outputs (MID, OUT = T<k>) are met2 verticals across the channel.
Parameters: layout/ctbv_line.yaml.
"""
from __future__ import annotations

from pathlib import Path

from ... import QushapeError, project_root
from ...tools import build_dir
from .. import gen
from ..place import Assembly, box, snap
from .common import cell_bbox, config, inst_nodes, place_row, ring_box, subckts


def netlist(cfg: dict) -> Path:
    from ...verify.lvs import xschem_netlist
    return xschem_netlist(project_root() / cfg["schematic"], build_dir("layout", cfg["cell"], "xschem").resolve())


def build(cfg: dict | None = None, outdir: Path | None = None) -> dict:
    """Generate, place and wire the line. Returns {'gds','cell','netlist','groups','devices','taps'}."""
    cfg = cfg or config("ctbv_line")
    cell, sub = cfg["cell"], cfg["subcell"]
    outdir = (Path(outdir) if outdir else build_dir("layout", cell)).resolve()
    sch = netlist(cfg)
    cks = subckts(sch)
    if cell not in cks or sub not in cks:
        raise QushapeError(f"{sch}: needs subckts {cell} and {sub}")
    devs = gen.generate(sch, cfg["generator"], sub, outdir)["devices"]
    # delay_cell pin order -> nets of each instance
    sub_pins = cks[sub]["pins"]
    insts = []
    for line in cks[cell]["lines"]:
        name, nodes, model, _ = inst_nodes(line)
        if model != sub:
            raise QushapeError(f"{cell}: instance {name} of {model}; only {sub} is laid out here")
        insts.append((name[1:], dict(zip(sub_pins, nodes))))

    p = cfg["placement"]
    colp, coln = cfg["columns"]["pfet"], cfg["columns"]["nfet"]
    a = Assembly(cell)
    for iname, _ in insts:
        for d in colp + coln:
            a.add_device(f"{iname}_{d}", devs[d]["gds"], devs[d]["kind"])
    # column pitch from the widest device
    wmax = max(cell_bbox(a, f"{insts[0][0]}_{d}").width() for d in colp + coln)
    pitch = snap(wmax + p["column_gap"])
    ncol = len(colp)
    yn, yp = 0.0, p["channel"]           # nfet-row top, pfet-row bottom
    for k, (iname, _) in enumerate(insts):
        x0 = k * ncol * pitch
        place_row(a, [f"{iname}_{d}" for d in colp], x0, pitch, yp, "b")
        place_row(a, [f"{iname}_{d}" for d in coln], x0, pitch, yn, "t")
    members = [f"{i}_{d}" for i, _ in insts for d in colp + coln]
    gb = a.declare_group("line", members)

    # one nwell over the whole pfet row
    pb = a.group_box([f"{i}_{d}" for i, _ in insts for d in colp])
    a.rect("nwell", pb)

    w1 = a.tech["wire_width"]["met1"]
    y_in, y_mid = yn + p["in_level"], yn + p["mid_level"]
    stub = p["gate_stub"]
    t = {m: a.terminals(m) for m in members}
    rail_y = None
    prev_out = None
    taps = {}
    for k, (iname, nets) in enumerate(insts):
        P = {d: f"{iname}_{d}" for d in colp}
        N = {d: f"{iname}_{d}" for d in coln}
        mps0, mp0, mps1, mp1 = (P[d] for d in colp)
        mns0, mn0, mns1, mn1 = (N[d] for d in coln)
        # xp / xn bridges: starve drain (right strip) to switch source (left strip), met1
        for s, w, pf in ((mps0, mp0, True), (mps1, mp1, True), (mns0, mn0, False), (mns1, mn1, False)):
            ss, ws = t[s]["sd"][1], t[w]["sd"][0]
            y = snap(ws.top - p["bridge_from_end"]) if pf else snap(ws.bottom + p["bridge_from_end"])
            a.rect("met1", box(ss.left, y - w1 / 2, ws.right, y + w1 / 2))
        # drains of each inverter: met2 vertical across the channel
        outs = []
        for pd_, nd_ in ((mp0, mn0), (mp1, mn1)):
            dp, dn = t[pd_]["sd"][1], t[nd_]["sd"][1]
            x = snap(dp.center().x)
            if abs(x - snap(dn.center().x)) > 1e-6:
                raise QushapeError("ctbv_line: pfet and nfet drains are not aligned")
            y1, y2 = snap(dn.top - p["via_from_end"]), snap(dp.bottom + p["via_from_end"])
            a.via("via1", x, y1)
            a.via("via1", x, y2)
            a.wire("met2", [(x, y1), (x, y2)])
            outs.append(x)
        # gate bars of the two switch pairs, with a stub to a via1 on the left
        gvias = []
        for pg_, ng_, y in ((mp0, mn0, y_in), (mp1, mn1, y_mid)):
            g_p, g_n = t[pg_]["gate"][0], t[ng_]["gate"][-1]
            a.rect("met1", box(g_n.left, g_n.bottom, g_n.right, g_p.top))
            xs = snap(g_n.center().x - stub)
            vp = a.tech["vias"]["via1"]["lower_pad"]
            a.rect("met1", box(xs - vp / 2, y - w1 / 2, g_n.center().x, y + w1 / 2))
            a.via("via1", xs, snap(y))
            gvias.append((xs, snap(y)))
        # MID: first drain -> second gate via (met2 at y_mid)
        a.wire("met2", [(outs[0], snap(y_mid)), gvias[1]])
        # IN: previous OUT (or the pin) -> first gate via (met2 at y_in)
        if prev_out is None:
            xin = snap(gvias[0][0] - pitch / 2)
            a.wire("met2", [(xin, snap(y_in)), gvias[0]])
            a.pin(nets["IN"], "met2", xin, snap(y_in))
        else:
            a.wire("met2", [(prev_out, snap(y_in)), gvias[0]])
        prev_out = outs[1]
        out_net = nets["OUT"]
        if out_net in cks[cell]["pins"]:
            a.pin(out_net, "met2", outs[1], snap((y_in + y_mid) / 2))
            taps[out_net] = (outs[1], snap((y_in + y_mid) / 2))
        # starve gates: NB (nfets, pad on top) and PB (pfets, pad at the bottom) stacks to met3
        for d, bias in ((mns0, "NB"), (mns1, "NB"), (mps0, "PB"), (mps1, "PB")):
            g = t[d]["gate"][-1] if bias == "NB" else t[d]["gate"][0]
            a.stack(snap(g.center().x), snap(_bias_y(g, bias, p)), "met1", "met3")
        # VDD: starve sources up to their well ring; short pfets' wells strapped to the rail
        for d in (mps0, mps1):
            s, well = t[d]["sd"][0], t[d]["well"][0]
            a.rect("met1", box(s.left, s.top - 0.1, s.right, well.bottom + 0.05))
            rail_y = well.bottom if rail_y is None else min(rail_y, well.bottom)
        # VSS: starve sources down to the guard ring
        for d in (mns0, mns1):
            s = t[d]["sd"][0]
            a.rect("met1", box(s.left, gb.bottom - p["ring_margin"] - 0.05, s.right, s.bottom + 0.1))
    # VDD rail and short-well straps
    rw = p["rail_width"]
    a.rect("met1", box(pb.left, rail_y, pb.right, rail_y + rw))
    for iname, _ in insts:
        for d in (colp[1], colp[3]):
            well = t[f"{iname}_{d}"]["well"][0]
            xc = well.center().x
            a.rect("met1", box(xc - p["strap_width"] / 2, well.bottom, xc + p["strap_width"] / 2, rail_y + rw / 2))
    a.pin("VDD", "met1", snap(pb.left + 0.3), snap(rail_y + rw / 2))
    # NB / PB met3 buses
    first, last = insts[0][0], insts[-1][0]
    for bias, dev, end in (("NB", coln[0], -1), ("PB", colp[0], 0)):
        g = t[f"{first}_{dev}"]["gate"][end]
        y = snap(_bias_y(g, bias, p))
        xl = snap(gb.left - p["bus_overhang"])
        xr = snap(t[f"{last}_{dev.replace('0', '1')}"]["gate"][end].center().x)
        a.wire("met3", [(xl, y), (xr, y)])
        a.pin(bias, "met3", xl + 0.2, y)
    # guard ring around the whole line
    ring_in = ring_box(gb, p["ring_margin"])
    a.guard_ring("line", ring_in, members)
    tw = a.tech["guard_ring"]["tap_width"]
    a.pin("VSS", "met1", snap(ring_in.left - tw / 2), snap(ring_in.center().y))
    gds = a.write(outdir / f"{cell}.gds")
    return {"gds": gds, "cell": cell, "netlist": sch, "groups": gds.with_suffix(".groups.json"),
            "devices": devs, "taps": taps}


def _bias_y(g, bias: str, p: dict) -> float:
    """Via-stack centre on a starve gate pad: nudged away from the S/D strips into the channel."""
    nudge = p.get("bias_via_nudge", 0.1)
    return g.center().y + nudge if bias == "NB" else g.center().y
