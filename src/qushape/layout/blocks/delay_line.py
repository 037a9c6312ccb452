"""Hand floor plan of the delay line ``ctbv_line`` (xschem/ctbv_line.sch: 7 delay_cell, flattened).

Why not the logic-row builder: its met2-verticals-to-met3-channel style puts ~10 fF of wiring
on every node, and a starved delay cell is a C*dV/I circuit: the extracted line ran 2.0x (row
builder) / 1.4x (row builder, cells aligned) slower than its schematic (docs/extraction.md).
Here every cell is the same column pattern and the two timing nodes stay local:

    n-tap strip (VDD)  ==========================================================
    p row  [MPS1 x3  MPS0 |MP0| MP1 |MP1| MPS1 ]         gates at the bottom (botc); MP1 = 2 units
    gap    PB met3 rail on the p gate-pad line
           IN  : met1 from MP0 gate straight down to MN0 gate (column A)
           MID : met2 from MP0/MN0 drain strips (x_A + 0.3), met2 across to column B,
                 met1 from MP1 gate straight down to MN1 gate, met1 on to the MC gate and
                 along the gate-pad line to the second MP1 unit
           OUT : met2 from MP1/MN1 drain strips (x_B + 0.3), met2 on to the next cell's IN
           NB met3 rail on the n gate-pad line
    n row  [MNS0 x4      |MN0| MNS1 |MN1| MC ]           gates at the top (topc)
    p-tap strip (VSS)  ==========================================================

The series node xn1 is a met1 bridge between neighbouring strips; xp0, xp1 and xn0 are met2
bars across the far end of the row. VDD/VSS strips run on met1 to the tap strips.
The whole line sits in one closed, contacted p-tap guard ring (ring group 'line').
Pins for the parent's router: met3 segments (IN, T0..T5, NB, PB, VDD, VSS).
Parameters: layout/ctbv_line.yaml.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from ... import QushapeError
from ...tools import atomic_write, build_dir
from .. import gen
from ..place import Assembly, box, snap
from .common import cell_bbox, config, ring_box, schematic_netlist
from .logic_rows import flatten, split_netlist

# slot of each device role in a cell (column index; A = input column, B = output column)
P_SLOTS = {"MPS1_1": 0, "MPS1_2": 1, "MPS1_3": 2, "MPS0": 3, "MP0": 4, "MP1_2": 5, "MP1_1": 6, "MPS1_4": 7}
N_SLOTS = {"MNS0_1": 0, "MNS0_2": 1, "MNS0_3": 2, "MNS0_4": 3, "MN0": 4, "MNS1": 5, "MN1": 6, "MC": 7}
# which terminal (d: drain node, s: source node) goes on the device's left / right strip
STRIPS = {"MP0": ("s", "d"), "MP1_1": ("s", "d"), "MP1_2": ("s", "d"), "MN0": ("s", "d"),
          "MNS1": ("s", "d"), "MN1": ("s", "d")}


def _tap_strip(a: Assembly, b: kdb.DBox, implant: str) -> None:
    """Contacted tap strip (tap, licon, li1, mcon, met1, implant) filling box ``b``."""
    g = a.tech["guard_ring"]
    for layer in ("tap", "li1", "met1"):
        a.rect(layer, b)
    e = g["psdm_enclosure"]
    a.rect(implant, box(b.left - e, b.bottom - e, b.right + e, b.top + e))
    yc = snap(b.center().y)
    for cut, pitch in (("licon", g["licon_pitch"]), ("mcon", g["mcon_pitch"])):
        s = g[cut] / 2
        n = int((b.width() - 2 * g["corner_keepout"]) / pitch) + 1
        x0 = b.center().x - (n - 1) * pitch / 2
        for j in range(n):
            x = snap(x0 + j * pitch)
            a.rect(cut, box(x - s, yc - s, x + s, yc + s))


def build(outdir: Path | None = None, netlist: Path | None = None, cfg: dict | None = None) -> dict:
    """Lay out ctbv_line. Returns {'gds','cell','netlist','devices','pins','groups','tracks'}."""
    cfg = cfg or config("ctbv_line")
    cell = cfg["cell"]
    p = cfg["placement"]
    outdir = (Path(outdir) if outdir else build_dir("layout", cell)).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    net = Path(netlist) if netlist else schematic_netlist(cfg, outdir / "xschem")
    pins, lines = flatten(net, cell)
    flat = outdir / f"{cell}_flat.spice"
    atomic_write(flat, f".subckt {cell} {' '.join(pins)}\n" + "\n".join(lines) + "\n.ends\n")
    units = split_netlist(flat, outdir / f"{cell}_units.spice", 1, p["max_w"])
    devs = gen.generate(units, cfg["generator"], cell, outdir)
    D = devs["devices"]

    # cells in chain order: follow IN -> OUT through the MP0 gates
    cells: dict[str, dict[str, str]] = {}
    for name in D:
        pre, role = name.split("_", 1)
        cells.setdefault(pre, {})[role] = name
    gate_of = {pre: D[r["MP0"]]["nodes"][1] for pre, r in cells.items()}
    out_of = {pre: D[r["MP1_1"]]["nodes"][0] for pre, r in cells.items()}
    order, cur = [], "IN"
    while True:
        nxt = [pre for pre, g in gate_of.items() if g == cur]
        if not nxt:
            break
        order.append(nxt[0])
        cur = out_of[nxt[0]]
    if len(order) != len(cells):
        raise QushapeError(f"{cell}: the delay cells do not form one chain from IN")
    for pre in order:
        missing = (set(P_SLOTS) | set(N_SLOTS)) - set(cells[pre])
        if missing:
            raise QushapeError(f"{cell}: cell {pre} lacks {sorted(missing)} (delay_cell changed? "
                               f"update P_SLOTS/N_SLOTS in delay_line.py)")

    a = Assembly(cell)
    for name, d in D.items():
        a.add_device(name, d["gds"], d["kind"])
    pitch, gap = p["slot_pitch"], p["row_gap"]
    vdd, vss = "VDD", "VSS"

    # ------------------------------------------------ placement: cells left to right
    x0 = 0.0
    cx: dict[str, float] = {}                      # x of column 0 of each cell
    for pre in order:
        r = cells[pre]
        cx[pre] = x0
        right = x0
        for role, k in P_SLOTS.items():
            b = cell_bbox(a, r[role])
            a.place(r[role], snap(x0 + k * pitch - b.center().x), snap(-b.bottom))
            right = max(right, a.bbox(r[role]).right)
        for role, k in N_SLOTS.items():
            b = cell_bbox(a, r[role])
            xc = x0 + k * pitch
            if role == "MC":                       # wide device: its left edge one gap past MN1
                xc = a.bbox(r["MN1"]).right + p["device_gap"] + b.width() / 2
            a.place(r[role], snap(xc - b.center().x), snap(-gap - b.top))
            right = max(right, a.bbox(r[role]).right)
        x0 = snap(right + p["device_gap"] + 0.62)
    prow = a.group_box([n for pre in order for n in (cells[pre][k] for k in P_SLOTS)])
    nrow = a.group_box([n for pre in order for n in (cells[pre][k] for k in N_SLOTS)])

    def term(n: str) -> dict:
        t = a.terminals(n)
        sd = sorted(t["sd"], key=lambda b: b.left)
        if len(sd) != 2 or len(t["gate"]) != 1:
            raise QushapeError(f"{cell}: {n} is not a single-finger FET (sd {len(sd)}, gate {len(t['gate'])})")
        return {"L": sd[0], "R": sd[1], "g": t["gate"][0]}

    def strip_nets(n: str, role: str) -> dict[str, str]:
        dn, _, sn = D[n]["nodes"][:3]
        lk, rk = STRIPS.get(role, ("d", "s"))
        return {"L": dn if lk == "d" else sn, "R": dn if rk == "d" else sn}

    # ------------------------------------------------ taps, well
    tw = a.tech["guard_ring"]["tap_width"]
    ntap = box(prow.left, prow.top + p["tap_space"], prow.right, prow.top + p["tap_space"] + tw)
    ptap = box(nrow.left, nrow.bottom - p["tap_space"] - tw, nrow.right, nrow.bottom - p["tap_space"])
    _tap_strip(a, ntap, "nsdm")
    _tap_strip(a, ptap, "psdm")
    # one implant over each row: the devices' own psdm/nsdm leave 0.37 um slots between columns
    for names, imp in ((P_SLOTS, "psdm"), (N_SLOTS, "nsdm")):
        reg = kdb.Region()
        for pre in order:
            for role in names:
                reg += a._region(cells[pre][role], imp)
        a.top.shapes(a.li(imp)).insert(reg.bbox())
    ne = p["nwell_enclosure"]
    a.rect("nwell", box(prow.left - ne, prow.bottom, prow.right + ne, ntap.top + ne))

    ypg = None                                      # p gate-pad line (y centre)
    yng = None
    y_mid = snap(-gap / 2)                          # the gap's routing line (met2 / met1 jogs)
    jog = p["jog"]
    v1 = a.tech["vias"]["via1"]["upper_pad"] / 2

    def to_rail(s: kdb.DBox, up: bool) -> None:
        """met1 strip on to the tap strip above (p row) or below (n row)."""
        if up:
            a.rect("met1", box(s.left, s.top - 0.1, s.right, ntap.bottom + 0.1))
        else:
            a.rect("met1", box(s.left, ptap.top - 0.1, s.right, s.bottom + 0.1))

    pb_x, nb_x = [], []
    prev_out = None                                 # (net, x of its met2 vertical)
    pins_xy: dict[str, tuple[float, float, float]] = {}
    for i, pre in enumerate(order):
        r = cells[pre]
        T = {role: term(r[role]) for role in list(P_SLOTS) + list(N_SLOTS)}
        ypg = snap(T["MP0"]["g"].center().y)
        yng = snap(T["MN0"]["g"].center().y)
        # rails, internal bars
        for role in P_SLOTS:
            nets = strip_nets(r[role], role)
            for side in "LR":
                if nets[side] == vdd:
                    to_rail(T[role][side], True)
        for role in N_SLOTS:
            nets = strip_nets(r[role], role) if role != "MC" else {"L": vss, "R": vss}
            for side in "LR":
                if nets[side] == vss:
                    to_rail(T[role][side], False)
        # xn1: MNS1.R - MN1.L (met1 bridge between neighbours)
        ls, rs = T["MNS1"]["R"], T["MN1"]["L"]
        yb = snap((max(ls.bottom, rs.bottom) + min(ls.top, rs.top)) / 2)
        a.rect("met1", box(ls.left, yb - 0.115, rs.right, yb + 0.115))
        # xp1, xp0: met2 bars across the p row below the shortest strip top (xp0 one level lower);
        # xn0 likewise in the n row
        for roles, net_role, top, inset in (
                ([k for k in P_SLOTS if k.startswith(("MPS1", "MP1"))], "xp1", True, p["bar_inset"]),
                ([k for k in P_SLOTS if k.startswith(("MPS0", "MP0"))], "xp0", True, p["bar_inset"] + p["bar_pitch"]),
                ([k for k in N_SLOTS if k.startswith("MNS0")] + ["MN0"], "xn0", False, p["bar_inset"])):
            pts = []
            for role in roles:
                nets = strip_nets(r[role], role)
                for side in "LR":
                    if nets[side].endswith("_" + net_role):
                        pts.append(T[role][side])
            if top:
                yb = snap(min(s.top for s in pts) - inset)
            else:
                yb = snap(max(s.bottom for s in pts) + inset)
            xs = [snap(s.center().x) for s in pts]
            for xx in xs:
                a.via("via1", xx, yb)
            a.rect("met2", box(min(xs) - v1, yb - v1, max(xs) + v1, yb + v1))
        # PB / NB gate pads: via stack to the met3 rails
        # (the via1 pad must not reach past the gate pad toward the device's own strips)
        for role in P_SLOTS:
            if D[r[role]]["nodes"][1] == "PB":
                g = T[role]["g"]
                pb_x.append((snap(g.center().x), snap(g.top - v1)))
        for role in N_SLOTS:
            if D[r[role]]["nodes"][1] == "NB":
                g = T[role]["g"]
                nb_x.append((snap(g.center().x), snap(g.bottom + v1)))
        # column A (IN): gate to gate on met1, jog left to a via1 on the gap line
        xa = snap(T["MP0"]["g"].center().x)
        xb = snap(T["MP1_1"]["g"].center().x)
        for col, (pg, ng) in ((xa, ("MP0", "MN0")), (xb, ("MP1_1", "MN1"))):
            gp, gn = T[pg]["g"], T[ng]["g"]
            a.rect("met1", box(col - 0.115, gn.center().y, col + 0.115, gp.center().y))
            a.rect("met1", box(col - jog - 0.115, y_mid - 0.115, col + 0.115, y_mid + 0.115))
            a.via("via1", col - jog, y_mid)
        # MC gate joins MN1's gate on the n gate-pad line, the second MP1 unit MP1_1's on the p line
        gc, g1 = T["MC"]["g"], T["MN1"]["g"]
        a.rect("met1", box(g1.left, g1.bottom, gc.right, g1.top))
        g2, g1 = T["MP1_2"]["g"], T["MP1_1"]["g"]
        a.rect("met1", box(g2.left, max(g1.bottom, g2.bottom), g1.right, min(g1.top, g2.top)))
        # MID: MP0.R and MN0.R strips on one met2 vertical, across to column B's jog
        xm = snap(T["MP0"]["R"].center().x)
        ym_p = snap(T["MP0"]["R"].bottom + 0.16)
        ym_n = snap(T["MN0"]["R"].top - 0.16)
        for yy in (ym_p, ym_n):
            a.via("via1", xm, yy)
        a.rect("met2", box(xm - 0.1, ym_n, xm + 0.1, ym_p))
        a.rect("met2", box(xm - 0.1, y_mid - 0.1, xb - jog, y_mid + 0.1))
        # OUT: MP1.R and MN1.R on one met2 vertical; met2 on the gap line to the next IN jog;
        # the second MP1 unit's drain joins on met2 across the strip ends
        xo = snap(T["MP1_1"]["R"].center().x)
        yo_p = snap(T["MP1_1"]["R"].bottom + 0.16)
        x2 = snap(T["MP1_2"]["R"].center().x)
        a.via("via1", x2, yo_p)
        a.rect("met2", box(x2 - 0.1, yo_p - 0.1, xo + 0.1, yo_p + 0.1))
        yo_n = snap(T["MN1"]["R"].center().y)
        for yy in (yo_p, yo_n):
            a.via("via1", xo, yy)
        a.rect("met2", box(xo - 0.1, yo_n, xo + 0.1, yo_p))
        out_net = D[r["MP1_1"]]["nodes"][0]
        in_net = D[r["MP0"]]["nodes"][1]
        if prev_out is None:                        # the line's input: a met3 pin stub to the left
            xs = snap(xa - jog - p["pin_stub"])
            a.rect("met2", box(xs - 0.2, y_mid - 0.1, xa - jog, y_mid + 0.1))
            pins_xy[in_net] = (xs, y_mid, 0.0)
        else:
            if prev_out[0] != in_net:
                raise QushapeError(f"{cell}: chain broken at {pre}")
            a.rect("met2", box(prev_out[1] - 0.1, y_mid - 0.1, xa - jog, y_mid + 0.1))
            if in_net in pins:                      # a tap: met3 stub halfway along its met2
                pins_xy[in_net] = (snap((prev_out[1] + xa - jog) / 2), y_mid, 0.0)
        prev_out = (out_net, xo)
    # the last cell's output (dummy load) ends on its vertical: nothing to add
    if prev_out[0] in pins:
        raise QushapeError(f"{cell}: the last cell's output {prev_out[0]} is a pin; expected a dummy")

    # ------------------------------------------------ PB / NB met3 rails, pins
    xl, xr = snap(min(prow.left, nrow.left)), snap(max(prow.right, nrow.right))
    for net_, xs, y in (("PB", pb_x, ypg), ("NB", nb_x, yng)):
        for xx, yv in xs:
            a.via("via1", xx, yv)
            a.via("via2", xx, yv)
        a.rect("met3", box(xl, y - 0.3, xr, y + 0.3))
        pins_xy[net_] = (xl + 0.3, y, xr)
    for net_, (xx, yy, _) in list(pins_xy.items()):
        if net_ in ("PB", "NB"):
            continue
        a.via("via2", xx, yy)
        a.rect("met3", box(xx - 0.5, yy - 0.3, xx + 0.5, yy + 0.3))
    # supply pins: met3 segments over the tap strips, stacked down at every pitch
    for net_, tb in ((vdd, ntap), (vss, ptap)):
        y = snap(tb.center().y)
        x = xl + 1.0
        while x < xr - 1.0:
            a.via("via1", snap(x), y)
            a.via("via2", snap(x), y)
            x += p["supply_via_pitch"]
        a.rect("met3", box(xl, y - 0.3, xr, y + 0.3))
        pins_xy[net_] = (xl + 0.3, y, xr)
    for net_ in pins:
        if net_ not in pins_xy:
            raise QushapeError(f"{cell}: pin {net_} has no place in the floor plan")
        xx, yy, _ = pins_xy[net_]
        a.pin(net_, "met3", snap(xx), yy)

    # ------------------------------------------------ guard ring around the line
    gr = cfg["guard_ring"]
    full = a.top.dbbox()
    ring_in = ring_box(full, gr["margin"])
    a.guard_ring(gr["group"], ring_in, list(D))
    a.groups[gr["group"]]["box"] = [full.left, full.bottom, full.right, full.top]
    # the p-tap strip (VSS) and the guard ring: one met1 bridge
    xbr = snap(ptap.left + 1.0)
    a.rect("met1", box(xbr, ring_in.bottom - 0.1, xbr + 0.6, ptap.bottom + 0.1))
    groups = outdir / f"{cell}.groups.json"
    gds = a.write(outdir / f"{cell}.gds")
    tracks = {n: (xy[1], xy[0], xy[2] or xy[0]) for n, xy in pins_xy.items()}
    return {"gds": gds, "cell": cell, "netlist": net, "devices": devs, "tracks": tracks,
            "pins": pins, "flat": flat, "groups": groups}
