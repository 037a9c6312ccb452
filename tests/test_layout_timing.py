"""Timing half ``ctbv_timing`` laid out whole and hierarchically (blocks/ctbv_timing.py): DRC 0 on
both decks, LVS "Circuits match uniquely" against the fresh xschem netlist with every block
compared as its own subckt, each delay line in its own contacted guard ring; planted faults on
copies: a tap of one line opened fails LVS, a gap in one line's ring fails the ring check
naming that line. Plus unit checks of the logic-row builder's channel packing and unit stacks."""
from __future__ import annotations

import json
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from qushape import QushapeError
from qushape.layout import faults, ring
from qushape.layout.blocks import ctbv_timing, logic_rows, timing_met5
from qushape.layout.blocks.common import inst_nodes, subckts
from qushape.layout.place import bbox_area
from qushape.tools import build_dir
from qushape.verify import drc, lvs

from .conftest import need

LINES = ("XL80", "XL120", "XL160", "XL240")
WORK = build_dir("layout", "ctbv_timing_test").resolve()


@pytest.fixture(scope="module", autouse=True)
def _tools():
    """EDA tools are part of the machine: a missing one fails every layout test here."""
    for t in ("magic", "netgen", "klayout", "xschem"):
        need(t)


@pytest.fixture(scope="module")
def tim():
    return ctbv_timing.build(outdir=WORK)


@pytest.fixture(scope="module")
def tim_lvs(tim):
    return lvs.lvs(tim["gds"], tim["cell"], tim["netlist"], workdir=WORK / "lvs", sch_cell=tim["cell"])


def test_timing_lvs_hierarchical_match(tim, tim_lvs):
    res = tim_lvs
    assert res["ok"], res
    assert res["final"] == "Circuits match uniquely."
    assert not res["property_errors"] and not res["pin_mismatch"] and not res["black_boxes"]
    text = Path(res["report"]).read_text()
    # every block is compared as its own subckt (hierarchical), not flattened into the top
    for sub in ("ctrl_io", "ptat_ref", "ctbv_bias", "ctbv_line", "tapmux", "pulse_drive"):
        assert re.search(rf"Circuit 1: {sub} +\|Circuit 2: {sub}\s", text), sub
        assert f"Flattening unmatched subcell {sub} " not in text
    # the top's own device lines (MPH, CDS) and block instances are all there
    top = subckts(Path(tim["netlist"]))["ctbv_timing"]["lines"]
    n = len(top)
    assert re.search(rf"Number of devices: {n} +\|Number of devices: {n}\s", text), text[-2000:]


def test_timing_drc_clean(tim):
    res = drc.drc(tim["gds"], tim["cell"], workdir=WORK / "drc")
    assert res["klayout"]["total"] == 0, drc.format_counts(res)
    assert res["magic"]["total"] == 0, drc.format_counts(res)


def test_timing_each_line_in_its_ring(tim):
    res = ring.check_rings(tim["gds"])
    assert sorted(res["groups"]) == sorted(LINES)
    assert res["ok"], ring.format_result(res)
    # four separate rings: no two line boxes overlap
    boxes = [kdb.DBox(*res_box) for res_box in
             (json.loads(Path(tim["groups"]).read_text())["groups"][g]["ring_outer"] for g in LINES)]
    for i, b in enumerate(boxes):
        for c in boxes[i + 1:]:
            assert not b.overlaps(c)


def test_timing_pins_on_top_edge(tim):
    """Every top-level pin is also a met4 pin at the cell's top edge (for the parent's router)."""
    ly = kdb.Layout()
    ly.read(str(tim["gds"]))
    top = ly.cell(tim["cell"])
    li = ly.find_layer(71, 16)
    assert li is not None
    texts = {s.text_string: s.dtext.trans.disp for s in top.shapes(li).each() if s.is_text()}
    pins = subckts(Path(tim["netlist"]))["ctbv_timing"]["pins"]
    assert sorted(texts) == sorted(pins)
    ytop = top.dbbox().top
    assert all(ytop - t.y < 1.0 for t in texts.values())


def test_timing_area(tim):
    a = bbox_area(tim["gds"], tim["cell"])
    # the whole shaper must be <= 0.1 mm^2: the timing half's share is <= 0.042 mm^2, and it
    # stacks over the RF half, so it is no wider than 340 um (session 4, compact lines two by two:
    # 311 x 123 um = 0.0383 mm^2)
    assert a["area_mm2"] <= 0.042, a
    assert a["width_um"] <= 340.0, a


def test_met5_spacing_rules():
    """The met5 router's met4 check: other nets keep 0.3 um; the same net may only share an x."""
    m = timing_met5._Met4(0.3)
    m.add([(0.0, 0.0, 0.4, 10.0)], "A", 0.2)
    assert not m.clear([(0.6, 0.0, 1.0, 10.0)], "B", 0.8)      # 0.2 um from another net
    assert m.clear([(0.7, 0.0, 1.1, 10.0)], "B", 0.9)          # 0.3 um
    assert m.clear([(0.0, 5.0, 0.4, 20.0)], "A", 0.2)          # same net, same x: one column
    assert not m.clear([(0.5, 0.0, 0.9, 10.0)], "A", 0.7)      # same net, notch of 0.1 um
    assert m.clear([(0.6, 10.4, 1.0, 12.0)], "B", 0.8)         # beside it in x, clear in y


def _top_nets(res: dict, cell: str) -> tuple[int, int]:
    """(layout, schematic) net counts of ``cell`` in the LVS gate's verdict."""
    assert cell in res["cells"], f"no net counts for {cell} in the verdict: {sorted(res['cells'])}"
    return tuple(res["cells"][cell]["nets"])


def _region(top: kdb.Cell, layer: tuple[int, int]) -> kdb.Region:
    ly = top.layout()
    return kdb.Region(top.begin_shapes_rec(ly.layer(*layer))).merged()


def _same_piece(reg: kdb.Region, a: kdb.DPoint, b: kdb.DPoint, dbu: float) -> bool:
    """Do points ``a`` and ``b`` lie on one merged polygon of ``reg``?"""
    pa = kdb.Region(kdb.DBox(a.x - 0.01, a.y - 0.01, a.x + 0.01, a.y + 0.01).to_itype(dbu))
    pb = kdb.Region(kdb.DBox(b.x - 0.01, b.y - 0.01, b.x + 0.01, b.y + 0.01).to_itype(dbu))
    ia, ib = reg.interacting(pa), reg.interacting(pb)
    assert ia.count() == 1 and ib.count() == 1, (a, b)
    return not (ia & ib).is_empty()


@pytest.fixture(scope="module")
def lines_flat(tim):
    """Copy of the top with all four ctbv_line instances flattened into it, their pin labels
    dropped first (flattened labels of one name would join the four lines' T0..T5 by name).
    The layout then has no ctbv_line cell and netgen flattens the schematic's ctbv_line as
    well: the lines are compared flat against flat, every other block still as its subckt.
    Returns {'gds', 'trans': {line: line cell -> top}}."""
    groups = json.loads(Path(tim["groups"]).read_text())["groups"]
    ly = kdb.Layout()
    ly.read(str(tim["gds"]))
    top = ly.cell(tim["cell"])
    line = ly.cell("ctbv_line")
    for li in ly.layer_indexes():
        sh = line.shapes(li)
        for t in list(sh.each(kdb.Shapes.STexts)):
            sh.erase(t)
    trans = {}
    for inst in list(top.each_inst()):
        if inst.cell.name != "ctbv_line":
            continue
        name = [n for n in LINES if inst.dbbox().contains(kdb.DBox(*groups[n]["box"]).center())]
        assert len(name) == 1, name
        trans[name[0]] = inst.dcplx_trans
        inst.flatten()
    assert sorted(trans) == sorted(LINES)
    line.prune_cell()                      # no longer placed: one top cell in the copy
    assert not [i for i in top.each_inst() if i.cell.name == "ctbv_line"]
    fdir = WORK / "lines_flat"
    fdir.mkdir(parents=True, exist_ok=True)
    out = fdir / "flat.gds"
    ly.write(str(out))
    return {"gds": out, "trans": trans}


def test_fault_tap_opened_fails_lvs(tim, lines_flat):
    """Open tap T2 of XL120 on met2 between its driver (the XD2 output vertical) and its met3
    pin stub, on the lines-flat copy: that copy without the cut matches; the cut splits T2's
    met2 in two and LVS fails with exactly one net more in the layout."""
    fdir = WORK / "fault_tap"
    fdir.mkdir(parents=True, exist_ok=True)
    flat = Path(lines_flat["gds"])
    # (a) control: the same flat copy without the cut matches
    ok = lvs.lvs(flat, tim["cell"], tim["netlist"], workdir=fdir / "lvs_flat", sch_cell=tim["cell"])
    assert ok["ok"] and ok["final"] == "Circuits match uniquely.", ok
    text = Path(ok["report"]).read_text()
    assert "Flattening unmatched subcell ctbv_line in circuit ctbv_timing (1)(4 instances)" in text
    n_lay, n_sch = _top_nets(ok, tim["cell"])
    assert n_lay == n_sch, (n_lay, n_sch)
    # the T2 stub: a via2 on the met2 run from the driver vertical (left) to the next cell's input
    tr = lines_flat["trans"]["XL120"]
    y, xs, _ = tim["line"]["tracks"]["T2"]
    ly = kdb.Layout()
    ly.read(str(flat))
    top = ly.cell(tim["cell"])
    m2 = _region(top, (69, 20))
    stub = tr * kdb.DPoint(xs, y)
    run = (m2 & kdb.Region((tr * kdb.DBox(xs - 20.0, y - 0.05, xs, y + 0.05)).to_itype(ly.dbu))
           ).interacting(kdb.Region((tr * kdb.DBox(xs - 0.3, y - 0.05, xs, y + 0.05)).to_itype(ly.dbu)))
    assert run.count() == 1
    left = (tr.inverted() * run.bbox().to_dtype(ly.dbu)).left      # the driver vertical's edge
    assert xs - left > 2.0, (left, xs)
    xc = (left + 0.3 + xs - 0.2) / 2                # mid-run, clear of the vertical and the via2 pad
    drv = tr * kdb.DPoint(left + 0.15, y)
    assert _same_piece(m2, drv, stub, ly.dbu)
    hole = tr * kdb.DBox(xc - 0.15, y - 0.25, xc + 0.15, y + 0.25)
    bad = faults.cut(flat, fdir / "tap_open.gds", ["met2"], hole, cell=tim["cell"])
    # (b) the cut splits T2's met2: driver and stub on two pieces now
    ly2 = kdb.Layout()
    ly2.read(str(bad))
    m2c = _region(ly2.cell(tim["cell"]), (69, 20))
    assert not _same_piece(m2c, drv, stub, ly2.dbu)
    assert m2c.count() == m2.count() + 1
    # (c) LVS fails, and for the cut: one net more in the layout, the rest as in the control
    res = lvs.lvs(bad, tim["cell"], tim["netlist"], workdir=fdir / "lvs", sch_cell=tim["cell"])
    assert not res["ok"] and not res["match"], res["final"]
    text = Path(res["report"]).read_text()
    assert _top_nets(res, tim["cell"]) == (n_sch + 1, n_sch), text[-3000:]
    assert not res["pin_mismatch"] and not res["property_errors"]
    # the one schematic net netgen cannot match is XL120's T2 (its top-level name)
    subs = subckts(Path(tim["netlist"]))
    xl = next(inst_nodes(l) for l in subs[tim["cell"]]["lines"] if inst_nodes(l)[0] == "XL120")
    t2 = xl[1][subs["ctbv_line"]["pins"].index("T2")]
    frag = text.split("NET mismatches")[1].split("Netlists do not match")[0]
    assert re.findall(r"\|Net: (\S+)", frag) == [t2], frag


def test_fault_met5_track_cut_fails_lvs(tim, tim_lvs):
    """Cut the met5 track of a two-pin net between its two via4s (on a copy): the uncut design
    matches, the cut splits the track in two and LVS fails with one net more, that net named."""
    assert tim_lvs["ok"]
    n_lay, n_sch = _top_nets(tim_lvs, tim["cell"])
    assert n_lay == n_sch
    pins = set(subckts(Path(tim["netlist"]))["ctbv_timing"]["pins"])
    two = sorted((n, y, xs) for n, (y, xs) in tim["met5_tracks"].items()
                 if n not in pins and len(xs) == 2 and xs[1] - xs[0] > 4.0)
    assert two, "no two-pin met5 net to cut"
    net, y, (xa, xb) = two[0]
    fdir = WORK / "fault_met5"
    fdir.mkdir(parents=True, exist_ok=True)
    xm = (xa + xb) / 2
    ly = kdb.Layout()                      # met5 (72/20) is not in layout/tech.yaml: cut here
    ly.read(str(tim["gds"]))
    shapes = ly.cell(tim["cell"]).shapes(ly.layer(72, 20))
    hole = kdb.Region(kdb.DBox(xm - 0.5, y - 1.0, xm + 0.5, y + 1.0).to_itype(ly.dbu))
    reg = kdb.Region(shapes)
    assert not (reg & hole).is_empty()
    a, b = kdb.DPoint(xa, y), kdb.DPoint(xb, y)
    assert _same_piece(reg.merged(), a, b, ly.dbu)
    shapes.clear()
    shapes.insert(reg - hole)
    assert not _same_piece((reg - hole).merged(), a, b, ly.dbu)
    bad = fdir / "met5_open.gds"
    ly.write(str(bad))
    res = lvs.lvs(bad, tim["cell"], tim["netlist"], workdir=fdir / "lvs", sch_cell=tim["cell"])
    assert not res["ok"] and not res["match"], res["final"]
    text = Path(res["report"]).read_text()
    assert _top_nets(res, tim["cell"]) == (n_sch + 1, n_sch), text[-3000:]
    frag = text.split("NET mismatches")[1].split("Netlists do not match")[0]
    assert re.search(rf"\|Net: {re.escape(net)}\s", frag), frag


def test_fault_ring_gap_names_the_line(tim, lines_flat):
    """A gap through tap/li1/met1 and the cuts on the left side of XL160's ring (on the
    lines-flat copy, which passes the ring check uncut): the check fails, naming XL160 only,
    for an open ring."""
    fdir = WORK / "fault_ring"
    fdir.mkdir(parents=True, exist_ok=True)
    flat = Path(lines_flat["gds"])
    ok = ring.check_rings(flat, tim["cell"], tim["groups"])
    assert ok["ok"] and sorted(ok["groups"]) == sorted(LINES), ring.format_result(ok)
    g = json.loads(Path(tim["groups"]).read_text())["groups"]["XL160"]
    ol, ob, _, ot = g["ring_outer"]
    il = g["ring_inner"][0]
    yc = (ob + ot) / 2 + 2.0
    bad = faults.cut(flat, fdir / "ring_gap.gds", ["tap", "li1", "met1", "licon", "mcon"],
                     kdb.DBox(ol - 0.3, yc - 0.5, il + 0.05, yc + 0.5), cell=tim["cell"])
    res = ring.check_rings(bad, tim["cell"], tim["groups"])
    assert not res["ok"]
    assert res["missing"] == ["XL160"], ring.format_result(res)
    assert not res["groups"]["XL160"]["closed"], ring.format_result(res)


# ---------------------------------------------------------------- logic-row builder units
def test_pack_tracks_shares_and_orders():
    spans = {"A": (0, 5), "B": (6, 9), "C": (2, 8), "D": (10, 12)}
    slot = logic_rows._pack_tracks(spans, 0.4)
    assert slot["A"] == slot["B"] == slot["D"] and slot["C"] != slot["A"]
    # A must lie below C (C above A): C gets the top track, A a lower one
    slot = logic_rows._pack_tracks(spans, 0.4, {"A": {"C"}})
    assert slot["C"] < slot["A"]
    with pytest.raises(QushapeError):
        logic_rows._pack_tracks({"A": (0, 1), "B": (0, 1)}, 0.4, {"A": {"B"}, "B": {"A"}})


def test_split_netlist_stacks(tmp_path):
    src = tmp_path / "n.spice"
    src.write_text(".subckt t A B\nXM1 A B 0 0 sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=14 m=14\n"
                   "XC1 A B sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=3 m=3\n.ends\n")
    out = logic_rows.split_netlist(src, tmp_path / "o.spice", 6).read_text().splitlines()
    fets = [l for l in out if l.startswith("XM1_")]
    sizes = [int(re.search(r"\bm=(\d+)", l).group(1)) for l in fets]
    assert sizes == [5, 5, 4] and all(f"mult={s}" in l for s, l in zip(sizes, fets))
    caps = [l for l in out if l.startswith("XC1_")]
    assert len(caps) == 3 and all("MF=1" in l and " m=1" in l for l in caps)
