"""Top assembly of the shaper (or any two-row block floorplan): block GDS cells placed by
layout/<top>.yaml, top-level kit devices (CDEC MIM array) in their own subcell, top nets routed
on met3 tracks in a channel between the two rows with met4 risers to the block pins.

Connectivity comes from the schematic: each block instance line of the xschem netlist maps
the block's pins to top nets, so the router connects exactly what the schematic connects.
Every riser is checked against all block geometry (spacing on each layer it touches, the pin's
own polygon excepted) and against the risers already drawn; a pin with no clean riser is a
one-line QushapeError naming block and pin.

Hierarchical: every block stays a subcell named as its schematic subckt, so netgen compares
them by name (no black boxes of own cells: lvs() fails on one).
"""
from __future__ import annotations

import importlib
import json
import time
from pathlib import Path

import klayout.db as kdb
import yaml

from .. import QushapeError, project_root
from ..tools import atomic_write, build_dir
from . import gen
from .blocks.common import inst_nodes, subckts
from .place import Assembly, box, snap

METALS = ["li1", "met1", "met2", "met3", "met4"]
UP_VIA = {"li1": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}
# spacing kept to other geometry (um): kit minimum (m3.2/m4.2 0.3) or minimum + margin; wide tracks keep 0.6 by track_space
KEEP = {"li1": 0.25, "met1": 0.2, "met2": 0.2, "met3": 0.3, "met4": 0.3,
        "mcon": 0.25, "via1": 0.25, "via2": 0.25, "via3": 0.25, "capm": 0.6}


def floorplan(name: str = "shaper", path: Path | None = None) -> dict:
    path = Path(path) if path else project_root() / "layout" / f"{name}.yaml"
    if not path.is_file():
        raise QushapeError(f"floorplan {path} not found")
    return yaml.safe_load(path.read_text())


# ---------------------------------------------------------------- blocks
def build_block(spec: dict) -> dict:
    """Build one block from its module (imported lazily): {'gds', 'cell', ...}."""
    mod_name, _, fn = spec["builder"].partition(":")
    try:
        mod = importlib.import_module(mod_name)
    except ModuleNotFoundError as exc:
        raise QushapeError(f"block {spec['cell']}: layout module {mod_name} does not exist yet") from exc
    try:
        res = getattr(mod, fn or "build")(*spec.get("args", []))
    except QushapeError:
        raise
    except Exception as exc:   # a block builder's own failure, in one line
        raise QushapeError(f"block {spec['cell']} ({spec['builder']}): {type(exc).__name__}: {exc}") from exc
    if res.get("cell") != spec["cell"]:
        raise QushapeError(f"block builder {spec['builder']} made cell {res.get('cell')}, expected {spec['cell']}")
    return res


def top_netlist(cfg: dict, outdir: Path) -> Path:
    """The schematic netlist of the top (xschem .sch, or a .spice case file)."""
    from ..verify.lvs import xschem_netlist
    sch = project_root() / cfg["schematic"]
    if sch.suffix != ".spice":
        return xschem_netlist(sch, outdir / "xschem")
    # a test top written as SPICE: its block subckts come from their xschem schematics
    parts = [sch.read_text()]
    for s in cfg.get("include_schematics", []):
        parts.append(xschem_netlist(project_root() / s, (outdir / "xschem" / Path(s).stem).resolve()).read_text())
    out = outdir / f"{cfg['cell']}_sch.spice"
    atomic_write(out, "\n".join(parts))
    return out


def instances(net: Path, top: str) -> tuple[list[str], dict[str, dict]]:
    """(top pins, {instance: {'cell', 'nodes', 'params'}}) of the top subckt."""
    sub = subckts(net).get(top)
    if sub is None:
        raise QushapeError(f"{net}: no .subckt {top}")
    out = {}
    for line in sub["lines"]:
        name, nodes, cell, kv = inst_nodes(line)
        out[name[1:] if name[0] in "Xx" and cell.startswith("sky130_fd_pr__") else name] = {
            "cell": cell, "nodes": nodes, "params": kv, "line": line}
    return sub["pins"], out


def build_prims(cfg: dict, prims: dict[str, dict], outdir: Path) -> dict:
    """Top-level kit devices (MIM caps only) as one subcell: each array's bottom plates joined on
    met3 with a met3 stub out to the left (pin), top plates by met4 risers to a bus on the
    channel side (pin). Returns a block result {'gds', 'cell', 'pins'}."""
    cell = cfg["prims"]["cell"]
    outdir.mkdir(parents=True, exist_ok=True)
    ny = int(cfg["prims"].get("ny", 1))    # rows of each MIM array (same caps, squarer tile)
    lines = [f".subckt {cell} " + " ".join(sorted({n for p in prims.values() for n in p["nodes"]}))]
    for name, p in prims.items():
        if "cap_mim" not in p["cell"]:
            raise QushapeError(f"top-level device {name} ({p['cell']}) has no top layout: only MIM caps")
        lines.append(_cap_rows(p["line"], ny))   # gen counts MF=k m=k (xschem writes both) as one array of k
    lines.append(".ends")
    spice = outdir / f"{cell}.spice"
    spice.write_text("\n".join(lines) + "\n")
    devs = gen.generate(spice, {"cap": {"ny": ny}}, cell, outdir)
    a = Assembly(cell)
    pp = cfg["prims"]
    x = 0.0
    for name, d in devs["devices"].items():
        a.add_device(name, d["gds"], d["kind"])
        b = a._pending[name].dbbox()
        a.place(name, snap(x - b.left), snap(-b.bottom))
        bb = a.bbox(name)
        top_net, bot_net = prims[name]["nodes"][:2]
        m3 = a._region(name, "met3")
        a.top.shapes(a.li("met3")).insert(kdb.Region(m3.bbox()) - m3)
        hb = m3.bbox().to_dtype(a.ly.dbu)
        ys = snap(hb.bottom + 1.0)
        a.rect("met3", box(hb.left - pp["stub"], ys, hb.left + 1.0, ys + 1.0))
        a.pin(bot_net, "met3", snap(hb.left - pp["stub"] + 0.5), snap(ys + 0.5))
        tops = a.terminals(name)["top"]
        below = pp.get("bus", "below") == "below"
        yb0 = snap(bb.bottom - pp["bus_offset"] - pp["bus_width"]) if below else snap(bb.top + pp["bus_offset"])
        yb1 = snap(yb0 + pp["bus_width"])
        rw = pp["riser_width"]
        for tp in tops:
            xc = tp.center().x
            if below:
                a.rect("met4", box(xc - rw / 2, yb1 - 0.1, xc + rw / 2, tp.bottom + 1.0))
            else:
                a.rect("met4", box(xc - rw / 2, tp.top - 1.0, xc + rw / 2, yb0 + 0.1))
        xl, xr = min(t.left for t in tops), max(t.right for t in tops)
        a.rect("met4", box(xl, yb0, xr, yb1))
        a.pin(top_net, "met4", snap((xl + xr) / 2), snap((yb0 + yb1) / 2))
        x = a.bbox(name).right + pp["gap"]
    gds = a.write(outdir / f"{cell}.gds")
    return {"gds": gds, "cell": cell, "devices": devs}


def _cap_rows(line: str, ny: int) -> str:
    """The instance line for the generator when an array of k caps is drawn as ny rows of
    k/ny: the generator takes nx = MF (m) per row and ny rows; the layout keeps all k caps,
    so LVS still sees the schematic's k."""
    if ny == 1:
        return line
    out = []
    for tok in line.split():
        key, eq, val = tok.partition("=")
        if eq and key.lower() in ("mf", "m"):
            k = int(float(val))
            if k % ny:
                raise QushapeError(f"MIM array {line.split()[0]}: {key}={val} does not split into {ny} rows")
            tok = f"{key}={k // ny}"
        out.append(tok)
    return " ".join(out)


# ---------------------------------------------------------------- geometry helpers
def _copy_block(ly: "kdb.Layout", gds: Path, cell: str) -> "kdb.Cell":
    src = kdb.Layout()
    src.read(str(gds))
    c = src.cell(cell)
    if c is None:
        raise QushapeError(f"{gds}: no cell {cell}")
    if ly.cell(cell) is not None:
        raise QushapeError(f"two blocks bring a cell named {cell}")
    new = ly.create_cell(cell)
    new.copy_tree(c)
    return new


def _pins(ly: "kdb.Layout", cell: "kdb.Cell", tech: dict) -> dict[str, tuple[float, float, str]]:
    """{net: (x, y, metal)} of the pin texts in ``cell`` (first text per net, lowest metal last)."""
    out = {}
    for m in reversed(METALS):
        l, d = tech["layers"].get(m + "_pin", (None, None))
        if l is None:
            continue
        idx = ly.find_layer(l, d)
        if idx is None:
            continue
        for s in cell.shapes(idx).each():
            if s.is_text():
                t = s.dtext.trans.disp
                out.setdefault(s.text_string, (t.x, t.y, m))
    return out


def _uniquify(ly: "kdb.Layout") -> None:
    """KLayout adds '$n' to a clashing cell name; Magic and netgen want plain names."""
    for c in ly.each_cell():
        if "$" in c.name:
            c.name = c.name.replace("$", "_d")


class Router:
    """Risers from block pins to channel tracks, checked against all geometry."""

    def __init__(self, a: Assembly, track_pad: float = 0.6):
        self.a = a
        # via3 pads where a riser lands on its track: no wider than the narrowest track, so
        # pads on neighbouring tracks keep the track spacing (0.4 still encloses via3 by 0.1)
        self.track_pad = track_pad
        self.dbu = a.ly.dbu
        layers = METALS + ["mcon", "via1", "via2", "via3", "capm"]
        self.obst = {m: kdb.Region(a.top.begin_shapes_rec(a.li(m))).merged() for m in layers}
        self.drawn: dict[str, list[tuple[str, "kdb.Region"]]] = {m: [] for m in layers}
        self.risers: list[dict] = []
        self.why: dict[str, int] = {}   # conflicts met by the current pin's candidates

    def _r(self, b: "kdb.DBox") -> "kdb.Region":
        return kdb.Region(b.to_itype(self.dbu))

    def stack_shapes(self, x: float, y: float, lower: str) -> dict[str, list]:
        """Pads and cuts of a via stack from ``lower`` to met4 at (x, y)."""
        t = self.a.tech["vias"]
        sh: dict[str, list] = {}
        for m in METALS[METALS.index(lower):METALS.index("met4")]:
            v = dict(t[UP_VIA[m]])
            if m == "met3":    # 0.4 pads (enclosure 0.1 > via3.4/.5) fit on the blocks' 0.4 um met3 tracks
                v["lower_pad"] = v["upper_pad"] = 0.4
            for lay, s in ((UP_VIA[m], v["cut"]), (v["lower"], v["lower_pad"]), (v["upper"], v["upper_pad"])):
                sh.setdefault(lay, []).append(box(x - s / 2, y - s / 2, x + s / 2, y + s / 2))
        return sh

    def own(self, pt: "kdb.Region", metal: str) -> dict[str, "kdb.Region"]:
        """The pin's shape and the met3/met4 of its net joined to it through vias inside the
        block (the block's own routing of that net may be touched and used)."""
        own = {metal: self.obst[metal].interacting(pt)}
        m = metal
        while m != "met4" and not own[m].is_empty():
            up = METALS[METALS.index(m) + 1]
            cuts = self.obst[UP_VIA[m]].interacting(own[m])
            own[up] = self.obst[up].interacting(cuts) if not cuts.is_empty() else kdb.Region()
            m = up
        m3, m4 = own.get("met3", kdb.Region()), own.get("met4", kdb.Region())
        for _ in range(12):      # met3 <-> met4 through via3 until nothing new joins
            n4 = m4 + self.obst["met4"].interacting(self.obst["via3"].interacting(m3))
            n3 = m3 + self.obst["met3"].interacting(self.obst["via3"].interacting(n4))
            n4, n3 = n4.merged(), n3.merged()
            if n4.count() == m4.merged().count() and n3.count() == m3.merged().count():
                break
            m3, m4 = n3, n4
        if metal in ("met3", "met4") or not m3.is_empty():
            own["met3"], own["met4"] = m3.merged(), m4.merged()
        return own

    def window(self, b: "kdb.DBox") -> None:
        """Restrict the obstruction checks to a box (big blocks make whole-layer checks slow)."""
        w = self._r(b.enlarged(2.0, 2.0))
        self.local = {m: r & w for m, r in self.obst.items()}

    def clear(self, net: str, shapes: dict[str, list], own: dict[str, "kdb.Region"]) -> bool:
        """True when the shapes keep their spacing to all block geometry (the pin net's own
        shapes excepted) and to other nets' risers; else False, with the reason in self.why."""
        obst_all = getattr(self, "local", None) or self.obst
        for lay, boxes in shapes.items():
            reg = kdb.Region()
            for b in boxes:
                reg.insert(b.to_itype(self.dbu))
            grown = reg.sized(int(round(KEEP[lay] / self.dbu)) - 1)
            # the net's own shapes are fine where the new shape overlaps them (they merge);
            # an own shape left a sliver away is a spacing error like any other
            # shape by shape: an own shape one box merges with is no excuse for another box
            # (e.g. a riser beside the pin pad its jog lands on) to come within a sliver of it
            for b in boxes:
                rb = kdb.Region(b.to_itype(self.dbu))
                obst = obst_all[lay].not_interacting(own[lay].interacting(rb)) if lay in own else obst_all[lay]
                if not (rb.sized(int(round(KEEP[lay] / self.dbu)) - 1) & obst).is_empty():
                    self.why[f"block {lay}"] = self.why.get(f"block {lay}", 0) + 1
                    return False
            for n2, r2 in self.drawn[lay]:
                if n2 != net and not (grown & r2).is_empty():
                    self.why[f"riser of {n2} ({lay})"] = self.why.get(f"riser of {n2} ({lay})", 0) + 1
                    return False
            if lay == "met4" and not (grown & obst_all["capm"]).is_empty():
                self.why["block capm"] = self.why.get("block capm", 0) + 1
                return False
        return True

    def track_clear(self, net: str, b: "kdb.DBox") -> None:
        """A channel track keeps m3.2 to the blocks' met3 and capm.11 (1.34 um, MIM to unrelated
        met3) to their MIMs; raises naming the track when a block edge comes too close."""
        reg = self._r(b)
        for lay, keep in (("met3", KEEP["met3"]), ("capm", 1.4)):
            near = reg.sized(int(round(keep / self.dbu)) - 1) & self.obst[lay]
            if not near.is_empty():
                raise QushapeError(f"channel track {net}: block {lay} at {near.bbox().to_dtype(self.dbu)} is closer "
                                   f"than {keep} um (raise placement.channel_gap)")

    def commit(self, net: str, shapes: dict[str, list]) -> None:
        for lay, boxes in shapes.items():
            reg = kdb.Region()
            for b in boxes:
                reg.insert(b.to_itype(self.dbu))
                self.a.rect(lay, b)
            self.drawn[lay].append((net, reg))

    def room(self, x: float, y: float, metal: str) -> tuple[float, float]:
        """x range where a stack can sit on the pin's own shape."""
        pt = self._r(box(x - 0.01, y - 0.01, x + 0.01, y + 0.01))
        b = self.obst[metal].interacting(pt).bbox().to_dtype(self.dbu)
        if b.width() >= b.height():
            return (snap(b.left + 0.3), snap(max(b.left + 0.3, b.right - 0.3)))
        return (snap(x), snap(x))

    def edge_riser(self, net: str, where: str, x: float, y: float, metal: str, y_track: float,
                   width: float, x_col: float) -> dict:
        """For a pin on a block's side edge: a stub on the pin's metal out to the column x_col
        beside the block, then a met4 riser there to the track (small 0.4 via3 pads, so stubs
        of pins 0.7 um apart pass each other's pads)."""
        if metal not in ("met3", "met4"):
            raise QushapeError(f"{where}: edge pin {net} on {metal}; edge escape takes met3/met4 pins")
        pt = self._r(box(x - 0.01, y - 0.01, x + 0.01, y + 0.01))
        own = {metal: self.obst[metal].interacting(pt)}
        ob = own[metal].bbox().to_dtype(self.dbu)
        sw = min(max(ob.height(), 0.3), 0.6) if ob.height() < 1.0 else 0.6
        cy = snap(min(max(y, ob.bottom + sw / 2), ob.top - sw / 2))
        h = width / 2
        sh: dict[str, list] = {metal: [box(min(x_col, x), cy - sw / 2, max(x_col, x), cy + sw / 2)]}
        if metal == "met3":
            sh["met3"].append(box(x_col - 0.2, cy - 0.2, x_col + 0.2, cy + 0.2))
            sh["via3"] = [box(x_col - 0.1, cy - 0.1, x_col + 0.1, cy + 0.1)]
        sh.setdefault("met4", []).append(box(x_col - h, min(cy, y_track) - h, x_col + h, max(cy, y_track) + h))
        sh.setdefault("via3", []).append(box(x_col - 0.1, y_track - 0.1, x_col + 0.1, y_track + 0.1))
        p = self.track_pad / 2
        sh["met3"] = sh.get("met3", []) + [box(x_col - p, y_track - p, x_col + p, y_track + p)]
        sh["met4"].append(box(x_col - p, y_track - p, x_col + p, y_track + p))
        self.window(box(x_col - 1, min(cy, y_track) - 1, x + 1, max(cy, y_track) + 1))
        if not self.clear(net, sh, own):
            raise QushapeError(f"{where}: edge escape of pin {net} to x={x_col:.2f} is not clean")
        self.commit(net, sh)
        r = {"net": net, "x": x_col, "y_track": y_track, "y_pin": cy, "where": where}
        self.risers.append(r)
        return r

    def riser(self, net: str, where: str, x: float, y: float, metal: str, y_track: float,
              width: float, jog: float, prefer: float | None = None) -> dict:
        """Stack at a point of the pin's own polygon, met4 to the track's y; tries points along
        the polygon and met4 jogs sideways. Returns {'net','x','y_track'}."""
        self.why = {}
        pt = self._r(box(x - 0.01, y - 0.01, x + 0.01, y + 0.01))
        own = self.own(pt, metal)
        if own[metal].is_empty():
            raise QushapeError(f"{where}: pin {net} text is on no {metal} shape")
        ob = self.obst[metal].interacting(pt).bbox().to_dtype(self.dbu)   # the pin's shape alone
        # candidate stack points along the long axis of the pin's polygon, nearest first
        cands = []
        step = 0.25
        if ob.width() >= ob.height():
            n = int(ob.width() / step)
            cands = [(snap(ob.left + 0.3 + i * step), snap(y)) for i in range(n) if ob.left + 0.3 + i * step < ob.right - 0.3]
        else:
            n = int(ob.height() / step)
            cands = [(snap(x), snap(ob.bottom + 0.3 + i * step)) for i in range(n) if ob.bottom + 0.3 + i * step < ob.top - 0.3]
        px = x if prefer is None else prefer
        cands = sorted(cands or [(snap(x), snap(y))], key=lambda p: abs(p[0] - px) + abs(p[1] - y))
        jogs = [0.0] + [s * k * 0.5 for k in range(1, int(jog / 0.5) + 1) for s in (1, -1)]
        if prefer is not None and abs(cands[0][0] - prefer) > 0.01:
            jogs.insert(0, snap(prefer - cands[0][0]))   # the slot lies off the shape: jog to it
        h = width / 2
        cands = cands[:200]
        xs = [c[0] for c in cands] + [x, px]
        ys = [c[1] for c in cands] + [y]
        self.window(box(min(xs) - jog - 1, min(ys + [y_track]) - 1, max(xs) + jog + 1, max(ys + [y_track]) + 1))
        # second choice: any met3/met4 shape of the net in the block, nearest the channel first
        more = []
        for m in ("met3", "met4"):
            for poly in own.get(m, kdb.Region()).each():
                b = poly.bbox().to_dtype(self.dbu)
                if b.width() >= b.height():
                    yy = snap(b.center().y)
                    more += [(snap(b.left + 0.3 + i * step), yy, m) for i in range(int(b.width() / step))
                             if b.left + 0.3 + i * step < b.right - 0.3]
                else:
                    xx = snap(b.center().x)
                    more += [(xx, snap(b.bottom + 0.3 + i * step), m) for i in range(int(b.height() / step))
                             if b.bottom + 0.3 + i * step < b.top - 0.3]
        more.sort(key=lambda p: (abs(p[1] - y_track), abs(p[0] - px)))
        more = more[:300]
        phases = [[(cx, cy, metal) for cx, cy in cands], more]
        for k, tries in enumerate(phases):
            if not tries:
                continue
            if k:
                self.window(box(min(t[0] for t in tries) - jog - 1, min([t[1] for t in tries] + [y_track]) - 1,
                                max(t[0] for t in tries) + jog + 1, max([t[1] for t in tries] + [y_track]) + 1))
            r = self._try(net, where, tries, jogs if k == 0 else jogs[:9], y_track, h, own)
            if r:
                return r
        top3 = ", ".join(k for k, _ in sorted(self.why.items(), key=lambda kv: -kv[1])[:3])
        raise QushapeError(f"{where}: no clean met4 riser from pin {net} ({metal} at {x:.2f},{y:.2f}) "
                           f"to the channel (blocked by {top3}); bring the pin to the block's channel side")

    def _try(self, net, where, tries, jogs, y_track, h, own):
        for cx, cy, cm in tries:
            base = self.stack_shapes(cx, cy, cm) if cm != "met4" else {}
            for dx in jogs:
                xv = snap(cx + dx)
                sh = {k: list(v) for k, v in base.items()}
                m4 = sh.setdefault("met4", [])
                if dx:
                    m4.append(box(min(cx, xv) - h, cy - h, max(cx, xv) + h, cy + h))
                m4.append(box(xv - h, min(cy, y_track) - h, xv + h, max(cy, y_track) + h))
                v3 = self.a.tech["vias"]["via3"]
                sh.setdefault("via3", []).append(box(xv - v3["cut"] / 2, y_track - v3["cut"] / 2,
                                                     xv + v3["cut"] / 2, y_track + v3["cut"] / 2))
                p = self.track_pad / 2
                sh.setdefault("met3", []).append(box(xv - p, y_track - p, xv + p, y_track + p))
                m4.append(box(xv - p, y_track - p, xv + p, y_track + p))
                # the track pad is checked against blocks only (tracks are drawn afterwards)
                if self.clear(net, sh, own):
                    self.commit(net, sh)
                    r = {"net": net, "x": xv, "y_track": y_track, "y_pin": cy, "where": where}
                    self.risers.append(r)
                    return r
        return None


# ---------------------------------------------------------------- assembly
def _orient(spec: dict) -> "kdb.DTrans":
    """Block orientation from the floorplan (rot: 0/90/180/270, mirror: true = flipped about x)."""
    rot = spec.get("rot", 0)
    if rot not in (0, 90, 180, 270):
        raise QushapeError(f"block {spec.get('cell')}: rot {rot} is not one of 0, 90, 180, 270")
    return kdb.DTrans(rot // 90, bool(spec.get("mirror")), kdb.DVector())


def _drawn(a: Assembly, inst: "kdb.Instance") -> "kdb.Region":
    """Every drawn shape (no pin/label purposes) of a placed block, in top coordinates, merged."""
    reg = kdb.Region()
    for li in a.ly.layer_indexes():
        if a.ly.get_info(li).datatype not in (5, 16):
            reg += kdb.Region(inst.cell.begin_shapes_rec(li))
    return reg.merged().transformed(inst.cplx_trans)


def _tuck(a: Assembly, cfg: dict, cells: dict, column: list[str], row: str, edge: float,
          placed: dict, row_insts: set[str]) -> None:
    """Place a column of small blocks (first one nearest the channel, block_gap apart) over the
    blocks already placed in this row where their drawn shapes leave room (a shelf on a block
    whose side away from the channel is ragged), at the x that keeps the bbox of everything
    placed so far smallest (then the x nearest the row's start). Every drawn shape of the column
    stays block_gap from every drawn shape of the blocks under it (any layer); its risers pass
    over them on met4 (checked by the router)."""
    pl = cfg["placement"]
    gap = pl["block_gap"]
    dbu = a.ly.dbu
    mine = [placed[n] for n in placed if n in row_insts]
    under = kdb.Region()
    for inst in mine:
        under += _drawn(a, inst)
    under = under.merged()
    bbs = [(_orient(cfg["blocks"][n]) * cells[n].dbbox()) for n in column]
    w = max(b.width() for b in bbs)
    h = sum(b.height() for b in bbs) + gap * (len(bbs) - 1)
    allb = a.top.dbbox()
    step = 0.5
    best = None
    x = snap(allb.left)
    while x <= allb.right + step:
        # the column as one box (grown by gap) at x; its channel-side edge as near the channel as
        # the shapes under it allow
        probe = kdb.DBox(x - gap, -1e5, x + w + gap, 1e5)
        hit = under & kdb.Region(probe.to_itype(dbu))
        if row == "top":
            lo = max(edge, (hit.bbox().to_dtype(dbu).top + gap) if not hit.is_empty() else edge)
            b = kdb.DBox(x, lo, x + w, lo + h)
        else:
            hi = min(edge, (hit.bbox().to_dtype(dbu).bottom - gap) if not hit.is_empty() else edge)
            b = kdb.DBox(x, hi - h, x + w, hi)
        u = allb + b
        key = (round(u.area(), 1), x)
        if best is None or key < best[0]:
            best = (key, b)
        x = snap(x + step)
    b = best[1]
    y = b.bottom if row == "top" else b.top
    for n, bb in zip(column, bbs):
        o = _orient(cfg["blocks"][n])
        dy = y - bb.bottom if row == "top" else y - bb.top
        t = kdb.DCplxTrans(kdb.DTrans(snap(b.left - bb.left), snap(dy))) * kdb.DCplxTrans(o)
        placed[n] = a.top.insert(kdb.DCellInstArray(cells[n].cell_index(), t))
        pb = placed[n].dbbox()
        y = pb.top + gap if row == "top" else pb.bottom - gap


def place_rows(a: Assembly, cfg: dict, cells: dict, ch_top: float) -> dict:
    """Two rows around the channel: the top row's blocks stand on y=ch_top, the bottom row's hang
    from y=0, left to right with block_gap. A row entry that is a list is a column of small blocks
    stacked away from the channel (first entry nearest it), block_gap apart: their risers pass
    over the blocks nearer the channel on met4 (checked by the router like any other geometry).
    An entry {tuck: [..]} is such a column placed on a shelf of the blocks already placed
    (see _tuck), not beside them."""
    pl = cfg["placement"]
    placed = {}
    for row in ("bottom", "top"):
        entries = cfg["rows"].get(row) or []
        first = entries[0] if entries and isinstance(entries[0], str) else None
        x = pl.get("edge_room", 0.0) if first in cfg.get("edge_escape", []) else 0.0
        for entry in entries:
            if isinstance(entry, dict):
                _tuck(a, cfg, cells, list(entry["tuck"]), row, ch_top if row == "top" else 0.0, placed,
                      {n for e in entries if not isinstance(e, dict) for n in ([e] if isinstance(e, str) else e)})
                continue
            column = [entry] if isinstance(entry, str) else list(entry)
            edge = ch_top if row == "top" else 0.0     # channel-side edge of the next block
            right = x
            for inst in column:
                c = cells[inst]
                o = _orient(cfg["blocks"][inst])
                b = (o * c.dbbox())
                dy = edge - b.bottom if row == "top" else edge - b.top
                t = kdb.DCplxTrans(kdb.DTrans(snap(x - b.left), snap(dy))) * kdb.DCplxTrans(o)
                placed[inst] = a.top.insert(kdb.DCellInstArray(c.cell_index(), t))
                pb = placed[inst].dbbox()
                edge = pb.top + pl["block_gap"] if row == "top" else pb.bottom - pl["block_gap"]
                right = max(right, pb.right)
            x = right + pl["block_gap"]
    return placed


def assemble(cfg: dict, results: dict[str, dict], net: Path, outdir: Path) -> dict:
    """Place the built blocks by the floorplan and route the top nets. Returns
    {'gds', 'cell', 'groups', 'nets', 'risers'}."""
    top = cfg["cell"]
    pins, insts = instances(net, top)
    a = Assembly(top)
    tech = a.tech
    pl = cfg["placement"]
    cells, pinmap = {}, {}
    for inst, spec in cfg["blocks"].items():
        cells[inst] = _copy_block(a.ly, results[inst]["gds"], spec["cell"])
        pinmap[inst] = _pins(a.ly, cells[inst], tech)
    _uniquify(a.ly)
    # nets each block pin connects to (from the schematic's instance line)
    conn: dict[str, dict[str, str]] = {}
    for inst, spec in cfg["blocks"].items():
        if spec.get("prims"):
            conn[inst] = {n: n for p in (insts[d] for d in spec["prims"]) for n in p["nodes"]}
            continue
        if inst not in insts:
            raise QushapeError(f"floorplan block {inst} is not an instance of {top} in the schematic")
        sub = subckts(net).get(spec["cell"])
        if sub is None:
            raise QushapeError(f"no .subckt {spec['cell']} for block {inst}")
        if len(sub["pins"]) != len(insts[inst]["nodes"]):
            raise QushapeError(f"{inst}: {len(insts[inst]['nodes'])} nodes in {top}, {spec['cell']} has "
                               f"{len(sub['pins'])} pins (schematics out of step)")
        conn[inst] = dict(zip(sub["pins"], insts[inst]["nodes"]))
    # two rows around one channel: top row bottoms on the channel's top edge, bottom row tops on y=0
    nets_used: dict[str, list[tuple[str, str]]] = {}
    for inst, m in conn.items():
        for bpin, tnet in m.items():
            nets_used.setdefault(tnet, []).append((inst, bpin))
    routed = [n for n in cfg.get("track_order", []) if n in nets_used]
    routed += sorted(n for n, u in nets_used.items() if n not in routed and len(u) > 1)
    # a top pin on one block only needs no track: its pin goes on the block's pin shape
    direct = sorted(n for n, u in nets_used.items() if len(u) == 1 and n in pins and n not in routed)
    widths = {n: cfg.get("track_width", {}).get(n, pl["track_width"]) for n in routed}
    ty, y = {}, pl["channel_gap"]
    for n in routed:
        y += widths[n] / 2
        ty[n] = snap(y)
        y += widths[n] / 2 + pl["track_space"]
    ch_top = snap(y - pl["track_space"] + pl["channel_gap"])
    placed = place_rows(a, cfg, cells, ch_top)
    missing = set(cfg["blocks"]) - set(placed)
    if missing:
        raise QushapeError(f"floorplan rows do not place {sorted(missing)}")
    r = Router(a, min([pl.get("track_pad", 0.6)] + list(widths.values())))
    jobs = []
    for n in routed:
        for inst, bpin in nets_used[n]:
            if bpin not in pinmap[inst]:
                raise QushapeError(f"block {inst} ({cfg['blocks'][inst]['cell']}) has no pin {bpin} for net {n}")
            px, py, metal = pinmap[inst][bpin]
            p = placed[inst].dcplx_trans * kdb.DPoint(px, py)
            jobs.append((r.room(p.x, p.y, metal), n, inst, bpin, p, metal))
    # riser x slots: per block, earliest-deadline-first over each pin shape's x range, one
    # slot every riser_pitch, so risers of one block do not box each other in
    slots = {}
    for inst in placed:
        mine = sorted((j for j in jobs if j[2] == inst), key=lambda j: (j[0][1], j[0][0]))
        taken: list[float] = []
        for (lo, hi), n, _, bpin, p, metal in mine:
            xs = lo
            while any(abs(xs - t) < pl["riser_pitch"] for t in taken):
                xs = snap(xs + 0.05)
            taken.append(xs)
            slots[(inst, bpin)] = xs
    # pins on a block's left edge (blocks listed under edge_escape) leave sideways to columns
    # left of the block; the pin nearest the channel takes the innermost column
    edge_jobs = []
    for inst in cfg.get("edge_escape", []):
        bb = placed[inst].dbbox()
        # met3 pins only: a met4 pin at the edge is a vertical bar that rises along itself
        mine = [j for j in jobs if j[2] == inst and j[0][0] - 0.3 - bb.left < pl["edge_reach"] and j[5] == "met3"]
        below = bb.top <= 0.01
        mine.sort(key=lambda j: -j[4].y if below else j[4].y)
        for k, j in enumerate(mine):
            edge_jobs.append((j, snap(bb.left - pl["edge_gap"] - k * pl["riser_pitch"])))
    done = {(j[2], j[3]) for j, _ in edge_jobs}
    for ((lo, hi), n, inst, bpin, p, metal), xc in edge_jobs:
        r.edge_riser(n, f"{inst}/{bpin}", p.x, p.y, metal, ty[n], pl["riser_width"], xc)
    jobs = [j for j in jobs if (j[2], j[3]) not in done]
    for (lo, hi), n, inst, bpin, p, metal in sorted(jobs, key=lambda j: j[0][1] - j[0][0]):
        r.riser(n, f"{inst}/{bpin}", p.x, p.y, metal, ty[n], pl["riser_width"], pl["jog"],
                prefer=slots[(inst, bpin)])
    # tracks span their risers; top pins on the track's left end (extended to the layout edge)
    xmin = a.top.dbbox().left
    for n in routed:
        xs = [q["x"] for q in r.risers if q["net"] == n]
        x0 = snap(xmin) if n in pins else snap(min(xs) - 0.6)
        x1 = snap(max(xs) + 0.6)
        w = widths[n]
        r.track_clear(n, box(x0, ty[n] - w / 2, x1, ty[n] + w / 2))
        a.rect("met3", box(x0, ty[n] - w / 2, x1, ty[n] + w / 2))
        if n in pins:
            a.pin(n, "met3", snap(x0 + 0.4), ty[n])
        else:   # a net name (label purpose, no port) so extraction keeps the schematic's name
            l, _ = tech["layers"]["met3"]
            a.top.shapes(a.ly.layer(l, 5)).insert(kdb.DText(n, kdb.DTrans(snap(x0 + 0.4), ty[n])))
    for n in direct:
        inst, bpin = nets_used[n][0]
        if bpin not in pinmap[inst]:
            raise QushapeError(f"block {inst} ({cfg['blocks'][inst]['cell']}) has no pin {bpin} for net {n}")
        px, py, metal = pinmap[inst][bpin]
        p = placed[inst].dcplx_trans * kdb.DPoint(px, py)
        # a patch of the pin's metal inside the block's shape carries the top-level pin text
        shape = r.obst[metal].interacting(r._r(box(p.x - 0.01, p.y - 0.01, p.x + 0.01, p.y + 0.01)))
        patch = shape & r._r(box(p.x - 0.15, p.y - 0.15, p.x + 0.15, p.y + 0.15))
        if patch.is_empty():
            raise QushapeError(f"{inst}/{bpin}: pin text of {n} is on no {metal} shape")
        a.top.shapes(a.li(metal)).insert(patch)
        a.pin(n, metal, p.x, p.y)
    lost = [p for p in pins if p not in routed and p not in direct]
    if lost:
        raise QushapeError(f"top pins {lost} connect to no block")
    # ring groups of the blocks, moved into top coordinates
    groups = {}
    for inst, res in results.items():
        side = Path(res["gds"]).with_suffix(".groups.json")
        if side.is_file():
            for g, d in json.loads(side.read_text()).get("groups", {}).items():
                t = placed[inst].dcplx_trans
                bx = (t * kdb.DBox(*d["box"]))
                groups[f"{inst}/{g}"] = {"members": d.get("members", []),
                                         "box": [bx.left, bx.bottom, bx.right, bx.top]}
    a.groups = groups
    gds = a.write(outdir / f"{top}.gds")
    return {"gds": gds, "cell": top, "groups": groups, "nets": routed, "direct_pins": direct, "risers": len(r.risers),
            "riser_list": r.risers, "track_y": ty,
            "schematic_netlist": str(net)}


def build(name: str = "shaper", cfg: dict | None = None, outdir: Path | None = None,
          reuse: bool = False) -> dict:
    """Build every block and the top (``reuse``: take a block's GDS already in
    build/layout/<cell>/ instead of rebuilding it; for layout work on the top only). Returns the assemble() result plus 'seconds' per step
    and 'blocks' {instance: gds}; writes <outdir>/<top>.build.json."""
    cfg = cfg or floorplan(name)
    top = cfg["cell"]
    outdir = (Path(outdir) if outdir else build_dir("layout", top)).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    secs: dict[str, float] = {}
    t0 = time.time()
    net = top_netlist(cfg, outdir)
    _, insts = instances(net, top)
    results = {}
    for inst, spec in cfg["blocks"].items():
        t = time.time()
        if spec.get("prims"):
            prims = {d: insts[d] for d in spec["prims"]}
            results[inst] = build_prims({"prims": dict(cfg["prims"], cell=spec["cell"])}, prims,
                                        build_dir("layout", spec["cell"]).resolve())
        elif reuse and (build_dir("layout", spec["cell"]) / f"{spec['cell']}.gds").is_file():
            results[inst] = {"gds": build_dir("layout", spec["cell"]) / f"{spec['cell']}.gds", "cell": spec["cell"]}
        else:
            results[inst] = build_block(spec)
        secs[inst] = round(time.time() - t, 1)
    t = time.time()
    res = assemble(cfg, results, net, outdir)
    secs["assemble"] = round(time.time() - t, 1)
    secs["total"] = round(time.time() - t0, 1)
    res["seconds"] = secs
    res["blocks"] = {i: str(r["gds"]) for i, r in results.items()}
    atomic_write(outdir / f"{top}.build.json", json.dumps(res, indent=1, default=str))
    return res
