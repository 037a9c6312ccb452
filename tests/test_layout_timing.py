"""Timing half ``ctbv_timing`` laid out whole and hierarchically (blocks/ctbv_timing.py): DRC 0 on
both decks, LVS "Circuits match uniquely" against the fresh xschem netlist with every block
compared as its own subckt, each delay line in its own contacted guard ring; planted faults on
copies: a tap of one line opened fails LVS, a gap in one line's ring fails the ring check
naming that line. Plus unit checks of the logic-row builder's channel packing and unit stacks."""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

pytest.importorskip("klayout.db")
for _t in ("magic", "netgen", "klayout", "xschem"):
    if shutil.which(_t) is None:
        pytest.fail(f"{_t} not on PATH", pytrace=False)

import klayout.db as kdb  # noqa: E402

from qushape import QushapeError  # noqa: E402
from qushape.layout import faults, ring  # noqa: E402
from qushape.layout.blocks import ctbv_timing, logic_rows, timing_met5  # noqa: E402
from qushape.layout.blocks.common import subckts  # noqa: E402
from qushape.layout.place import bbox_area  # noqa: E402
from qushape.tools import build_dir  # noqa: E402
from qushape.verify import drc, lvs  # noqa: E402

LINES = ("XL80", "XL120", "XL160", "XL240")
WORK = build_dir("layout", "ctbv_timing_test").resolve()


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


def _flat_copy(tim, line: str, out: Path) -> tuple[kdb.Layout, kdb.Cell, kdb.DCplxTrans]:
    """Copy of the top with the instance of ``line`` flattened into the top cell; returns the
    layout, its top and the line's placement (block -> top coordinates)."""
    groups = json.loads(Path(tim["groups"]).read_text())["groups"]
    lg = json.loads(Path(tim["line"]["groups"]).read_text())["groups"]["line"]
    dx = groups[line]["box"][0] - lg["box"][0]
    dy = groups[line]["box"][1] - lg["box"][1]
    ly = kdb.Layout()
    ly.read(str(tim["gds"]))
    top = ly.cell(tim["cell"])
    c = kdb.DPoint(*[(groups[line]["box"][i] + groups[line]["box"][i + 2]) / 2 for i in (0, 1)])
    hit = [i for i in top.each_inst() if i.cell.name == "ctbv_line" and i.dbbox().contains(c)]
    assert len(hit) == 1
    hit[0].flatten()
    ly.write(str(out))
    return ly, top, kdb.DCplxTrans(1.0, 0, False, dx, dy)


def test_fault_tap_opened_fails_lvs(tim, tim_lvs):
    """Cut the met3 track of tap T2 of XL120 between its verticals (on a copy): LVS fails."""
    assert tim_lvs["ok"]
    fdir = WORK / "fault_tap"
    fdir.mkdir(parents=True, exist_ok=True)
    flat = fdir / "flat.gds"
    _, _, tr = _flat_copy(tim, "XL120", flat)
    y, x0, x1 = tim["line"]["tracks"]["T2"]
    xm = (x0 + x1) / 2
    p = tr * kdb.DPoint(xm, y)
    bad = faults.cut(flat, fdir / "tap_open.gds", ["met3"], kdb.DBox(p.x - 0.15, p.y - 0.5, p.x + 0.15, p.y + 0.5))
    res = lvs.lvs(bad, tim["cell"], tim["netlist"], workdir=fdir / "lvs", sch_cell=tim["cell"])
    assert not res["ok"]
    assert not res["match"], res["final"]


def test_fault_met5_track_cut_fails_lvs(tim, tim_lvs):
    """Cut the met5 track of a two-pin net between its two via4s (on a copy): LVS fails."""
    assert tim_lvs["ok"]
    pins = set(subckts(Path(tim["netlist"]))["ctbv_timing"]["pins"])
    two = sorted((n, y, xs) for n, (y, xs) in tim["met5_tracks"].items()
                 if n not in pins and len(xs) == 2 and xs[1] - xs[0] > 4.0)
    assert two, "no two-pin met5 net to cut"
    _net, y, (xa, xb) = two[0]
    fdir = WORK / "fault_met5"
    fdir.mkdir(parents=True, exist_ok=True)
    xm = (xa + xb) / 2
    ly = kdb.Layout()                      # met5 (72/20) is not in layout/tech.yaml: cut here
    ly.read(str(tim["gds"]))
    shapes = ly.cell(tim["cell"]).shapes(ly.layer(72, 20))
    hole = kdb.Region(kdb.DBox(xm - 0.5, y - 1.0, xm + 0.5, y + 1.0).to_itype(ly.dbu))
    reg = kdb.Region(shapes)
    assert not (reg & hole).is_empty()
    shapes.clear()
    shapes.insert(reg - hole)
    bad = fdir / "met5_open.gds"
    ly.write(str(bad))
    res = lvs.lvs(bad, tim["cell"], tim["netlist"], workdir=fdir / "lvs", sch_cell=tim["cell"])
    assert not res["ok"]
    assert not res["match"], res["final"]


def test_fault_ring_gap_names_the_line(tim):
    """A gap through tap/li1/met1 and the cuts on the left side of XL160's ring (on a copy):
    the ring check fails and names XL160 only."""
    fdir = WORK / "fault_ring"
    fdir.mkdir(parents=True, exist_ok=True)
    flat = fdir / "flat.gds"
    _flat_copy(tim, "XL160", flat)
    g = json.loads(Path(tim["groups"]).read_text())["groups"]["XL160"]
    ol, ob, _, ot = g["ring_outer"]
    il = g["ring_inner"][0]
    yc = (ob + ot) / 2 + 2.0
    bad = faults.cut(flat, fdir / "ring_gap.gds", ["tap", "li1", "met1", "licon", "mcon"],
                     kdb.DBox(ol - 0.3, yc - 0.5, il + 0.05, yc + 0.5))
    res = ring.check_rings(bad, tim["cell"], tim["groups"])
    assert not res["ok"]
    assert res["missing"] == ["XL160"], ring.format_result(res)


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
