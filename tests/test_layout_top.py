"""Top assembly (qushape.layout.top) on a reduced top of real blocks: trig_win and dbuf
(logic rows), ctbv_line in its guard ring, a MIM decoupling array, wired as in the shaper
(tests/cases/layout_top/mini_top.*). Checks: both DRC decks clean, hierarchical LVS match,
ring check, PEX; planted faults on copies: an opened tap fails LVS, a ring gap is named by the
ring check, a spacing cut fails DRC."""
import json
from pathlib import Path

import klayout.db as kdb
import pytest

from qushape import QushapeError, project_root
from qushape.layout import faults, ring, top
from qushape.tools import build_dir
from qushape.verify import drc, lvs, signoff

from .conftest import need

FP = project_root() / "tests" / "cases" / "layout_top" / "mini_top.yaml"


@pytest.fixture(scope="module")
def built():
    for t in ("magic", "klayout", "netgen", "xschem"):
        need(t)
    lay = signoff.layout(FP)
    info = json.loads((build_dir("layout") / "mini_top.build.json").read_text())
    return {"gds": Path(lay["gds"]), "layout": lay, "info": info}


def _riser(info, where):
    return next(r for r in info["riser_list"] if r["where"] == where)


def test_layout_area_and_hierarchy(built):
    a = built["layout"]["area"]
    assert 0 < a["area_mm2"] <= built["layout"]["area_limit_mm2"]
    ly = kdb.Layout()
    ly.read(str(built["gds"]))
    children = {ly.cell(i).name for i in ly.top_cell().each_child_cell()}
    # blocks stay cells named as their schematic subckts (hierarchical LVS)
    assert {"trig_win", "ctbv_line", "dbuf", "mini_top_cdec"} <= children
    assert not [c.name for c in ly.each_cell() if "$" in c.name]


def test_drc_clean_and_ring(built):
    r = signoff.drc(FP)
    assert r["drc"]["klayout"]["total"] == 0, r["drc"]["klayout"]["rules"]
    assert r["drc"]["magic"]["total"] == 0, r["drc"]["magic"]["rules"]
    assert r["ring"]["groups"]["xline/line"]["closed"] and r["ring"]["ok"] and r["ok"]


@pytest.fixture(scope="module")
def lvs_base(built):
    return signoff.lvs(FP)


def test_lvs_match(lvs_base):
    r = lvs_base
    assert r["ok"], r["final"]
    text = Path(r["report"]).read_text()
    for cell in ("trig_win", "dbuf", "ctbv_line"):   # compared as cells, not flattened
        assert f"Circuit 1: {cell}" in text


def test_pex_counts(built):
    r = signoff.pex(FP)
    n = Path(r["netlist"]).read_text()
    assert r["devices"] > 50 and r["resistors"] > 0 and r["capacitors"] > 0
    assert ".subckt mini_top" in n


def test_fault_tap_opened_fails_lvs(built, lvs_base, tmp_path):
    assert lvs_base["ok"], "the unfaulted top must match first, or this fault proves nothing"
    rs = _riser(built["info"], "xline/T2")          # delay-line tap T2 on its way to dbuf
    x, yt = rs["x"], rs["y_track"]
    y0 = yt + 1.0 if rs["y_pin"] > yt else yt - 2.0
    bad = faults.cut(built["gds"], tmp_path / "open.gds", ["met4"], kdb.DBox(x - 0.5, y0, x + 0.5, y0 + 1.0))
    sch = Path(built["info"]["schematic_netlist"])
    r = lvs.lvs(bad, "mini_top", sch, tmp_path / "lvs", sch_cell="mini_top")
    assert not r["ok"] and not r["match"]


def test_fault_ring_gap_named(built, tmp_path):
    side = json.loads((build_dir("layout", "ctbv_line") / "ctbv_line.groups.json").read_text())
    g = side["groups"]["line"]
    il, ib, _, it = g["ring_inner"]
    ol = g["ring_outer"][0]
    yc = (ib + it) / 2
    bad = faults.cut(built["gds"], tmp_path / "gap.gds", ["tap", "li1", "met1", "licon", "mcon"],
                     kdb.DBox(ol - 0.05, yc - 0.5, il + 0.05, yc + 0.5), cell="ctbv_line")
    r = ring.check_rings(bad, "mini_top", groups=built["gds"].with_suffix(".groups.json"))
    assert not r["ok"] and r["missing"] == ["xline/line"]


def test_fault_spacing_cut_fails_drc(built, tmp_path):
    info = built["info"]
    # two neighbouring risers of different nets that run side by side
    rs = info["riser_list"]
    pairs = [(abs(p["x"] - q["x"]), p, q) for p in rs for q in rs
             if p["net"] != q["net"] and p["x"] < q["x"]
             and min(max(p["y_pin"], p["y_track"]), max(q["y_pin"], q["y_track"]))
             - max(min(p["y_pin"], p["y_track"]), min(q["y_pin"], q["y_track"])) > 2.0]
    _, a, b = min(pairs, key=lambda t: t[0])
    gap = abs(b["x"] - a["x"]) - 0.4
    dx = (gap - 0.1) * (1 if b["x"] > a["x"] else -1)     # leave 0.1 um: m4.2 wants 0.3
    lo, hi = sorted((a["y_pin"], a["y_track"]))
    bad = faults.move(built["gds"], tmp_path / "space.gds", "met4",
                      kdb.DBox(a["x"] - 0.21, lo - 0.31, a["x"] + 0.21, hi + 0.31), dx, 0.0)
    r = drc.klayout_drc(bad, "mini_top", tmp_path / "drc")
    assert r["total"] > 0 and any(k.startswith("m4.") for k in r["rules"]), r["rules"]


def test_missing_block_module_is_one_line():
    with pytest.raises(QushapeError, match="does not exist yet"):
        top.build_block({"cell": "nothing", "builder": "qushape.layout.blocks.no_such_block:build"})


def test_pex_bench_netlist_takes_schematic_pin_order(built, tmp_path):
    from qushape.verify.pex import bench_netlist, subckt_pins
    r = signoff.pex(FP)
    sch = Path(built["info"]["schematic_netlist"])
    b = bench_netlist(Path(r["netlist"]), "mini_top", sch)
    assert subckt_pins(b, "mini_top") == subckt_pins(sch, "mini_top")
    # a schematic pin the layout does not bring out is refused
    extra = tmp_path / "sch.spice"
    extra.write_text(sch.read_text().replace(".subckt mini_top VDD", ".subckt mini_top NOPE VDD", 1))
    with pytest.raises(QushapeError, match="NOPE"):
        bench_netlist(Path(r["netlist"]), "mini_top", extra)


# ---------------------------------------------------------------- floorplan pieces (no tools)
def test_mini_top_uses_column_and_mim_rows(built):
    """The reduced top exercises what the shaper floorplan uses: a column of small blocks
    (trig_win further out than dbuf, its risers over dbuf) and the MIM array in 2 rows."""
    ly = kdb.Layout()
    ly.read(str(built["gds"]))
    boxes = {ly.cell(i.cell_index).name: i.dbbox() for i in ly.top_cell().each_inst()}
    db, win = boxes["dbuf"], boxes["trig_win"]
    assert abs(db.top) < 0.01 and win.top <= db.bottom - 3.99     # stacked, 4 um apart, below y=0
    assert abs(win.left - db.left) < 0.01
    cdec = boxes["mini_top_cdec"]
    assert cdec.height() > cdec.width()                           # 2 caps as 2 rows, not 1 x 2


def test_cap_rows_splits_arrays():
    line = "XCDEC VDD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4"
    assert top._cap_rows(line, 2).endswith("MF=2 m=2")
    assert top._cap_rows(line, 1) == line
    with pytest.raises(QushapeError, match="does not split into 3 rows"):
        top._cap_rows(line, 3)


def _boxes_layout(sizes):
    from qushape.layout.place import Assembly
    a = Assembly("fp_test")
    cells = {}
    for name, (w, h) in sizes.items():
        c = a.ly.create_cell(name)
        c.shapes(a.li("met1")).insert(kdb.DBox(0, 0, w, h))
        cells[name] = c
    return a, cells


def test_place_rows_columns_and_orientation():
    a, cells = _boxes_layout({"big": (100, 50), "s1": (30, 10), "s2": (20, 8), "up": (60, 40)})
    cfg = {"rows": {"bottom": ["big", ["s1", "s2"]], "top": ["up"]},
           "blocks": {"big": {}, "s1": {}, "s2": {}, "up": {"mirror": True}},
           "placement": {"block_gap": 4.0}}
    placed = top.place_rows(a, cfg, cells, 10.0)
    assert placed["up"].dcplx_trans.is_mirror() and not placed["big"].dcplx_trans.is_mirror()
    p = {k: v.dbbox() for k, v in placed.items()}
    assert p["big"] == kdb.DBox(0, -50, 100, 0)
    assert p["s1"] == kdb.DBox(104, -10, 134, 0)                 # column: first on the channel
    assert p["s2"] == kdb.DBox(104, -22, 124, -14)               # next one further out
    assert p["up"] == kdb.DBox(0, 10, 60, 50)                    # mirrored, still on the channel
    with pytest.raises(QushapeError, match="rot 45"):
        top._orient({"cell": "x", "rot": 45})


def test_place_rows_tuck_on_shelf():
    """{tuck: [...]}: a column of small blocks stands on the low part of a ragged block already
    in the row (block_gap from its drawn shapes), where the overall bbox stays smallest."""
    a, cells = _boxes_layout({"wide": (100, 40), "s1": (30, 10), "s2": (20, 8)})
    # an L-shaped top-row block: 100 x 20 on the channel, 40 x 40 over its left end
    cells["wide"].shapes(a.li("met1")).clear()
    cells["wide"].shapes(a.li("met1")).insert(kdb.DBox(0, 0, 100, 20))
    cells["wide"].shapes(a.li("met1")).insert(kdb.DBox(0, 0, 40, 40))
    cfg = {"rows": {"top": ["wide", {"tuck": ["s1", "s2"]}]},
           "blocks": {"wide": {}, "s1": {}, "s2": {}}, "placement": {"block_gap": 4.0}}
    p = {k: v.dbbox() for k, v in top.place_rows(a, cfg, cells, 10.0).items()}
    assert p["wide"] == kdb.DBox(0, 10, 100, 50)
    assert p["s1"] == kdb.DBox(44, 34, 74, 44)                   # on the shelf, 4 um from both arms
    assert p["s2"] == kdb.DBox(44, 48, 64, 56)                   # next one further out (over the top)


def test_layout_text_gives_margin():
    r = {"gds": "g", "area": {"width_um": 300, "height_um": 300, "area_mm2": 0.09}, "area_limit_mm2": 0.1,
         "area_ok": True, "nets": [], "risers": 0, "seconds": {}}
    assert "ok, margin 0.0100 mm2 (10.0 % of limit)" in signoff.format_layout(r)
    r.update(area={"width_um": 400, "height_um": 300, "area_mm2": 0.12}, area_ok=False)
    assert "OVER by 0.0200 mm2 (20.0 % of limit)" in signoff.format_layout(r)
