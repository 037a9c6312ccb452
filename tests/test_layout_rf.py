"""RF half laid out whole: dac_steer (netlist-driven rows + unit arrays) and gilbert_rf
(dac_steer + gilbert + outstage as subcells, compared hierarchically). DRC 0 on both decks,
LVS "Circuits match uniquely" against the xschem schematics; a steering output cut open in a
copy of the layout must fail LVS."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from qushape import QushapeError
from qushape.layout import faults
from qushape.layout.blocks import dac_steer, gilbert_rf
from qushape.layout.blocks.common import inst_nodes, subckts
from qushape.layout.place import bbox_area
from qushape.tools import build_dir
from qushape.verify import drc, lvs
from tests.layout_checks import assert_lvs_match

from .conftest import need


@pytest.fixture(scope="module", autouse=True)
def _tools():
    """EDA tools are part of the machine: a missing one fails every test here."""
    for t in ("magic", "netgen", "klayout", "xschem"):
        need(t)


# ---------------------------------------------------------------- pure helpers (fast)
def test_split_width_exact():
    assert dac_steer._split_width(33, 24) == (2, 16.5)
    assert dac_steer._split_width(48, 24) == (2, 24.0)
    n, w = dac_steer._split_width(1.0, 24)
    assert (n, w) == (1, 1.0)
    n, w = dac_steer._split_width(0.35 * 3, 0.5)   # 1.05 in units of 0.35: exact on the 0.01 grid
    assert abs(n * w - 1.05) < 1e-9 and w <= 0.5


def test_pack_tracks_order_and_sharing():
    spans = {"A": (0, 10), "B": (11, 20), "C": (5, 15)}
    rows = dac_steer.pack_tracks(spans, 0.4)
    assert rows["A"] == rows["B"] != rows["C"]          # disjoint spans share a track
    rows = dac_steer.pack_tracks(spans, 0.4, {"C": {"A"}})  # C must lie above A
    assert rows["C"] < rows["A"]
    with pytest.raises(QushapeError):
        dac_steer.pack_tracks(spans, 0.4, {"C": {"A"}, "A": {"C"}})


# ---------------------------------------------------------------- dac_steer
OUT = build_dir("layout", "test_rf")     # own folders: the shaper's top level builds these blocks too


@pytest.fixture(scope="module")
def ds():
    return dac_steer.build(outdir=OUT / "dac_steer")


def test_dac_steer_devices_from_netlist(ds):
    """Every schematic device is laid out: array cells, MDUM as the array's dummies, and the
    rest as units whose widths add up to the schematic's m x W (what netgen compares)."""
    net = Path(ds["netlist"])
    sch = {inst_nodes(l)[0][1:]: inst_nodes(l) for l in subckts(net)["dac_steer"]["lines"]}
    units = {}
    for name, d in ds["devices"]["devices"].items():
        base = re.sub(r"_\d+$", "", name)
        units[base] = units.get(base, 0.0) + float(d["params"].get("w", 0) or 0)
    arrays = {c for a in ("dac", "hdr", "dump") for c in dac_steer.config("dac_steer")["arrays"][a]["cells"]}
    res = ds["arrays"]["dac"]["res"]
    mdum = sch["MDUM"][3]
    assert res["dummies"] == int(float(mdum.get("m", mdum.get("mult", 1))))
    for name, (_, nodes, model, p) in sch.items():
        if name in arrays or name == "MDUM":
            continue
        assert name in units, f"{name} not laid out"
        if "fet" in model:
            k = float(p.get("m", p.get("mult", "1")))
            assert abs(units[name] - k * float(p["w"])) < 1e-6, (name, units[name])


def test_dac_steer_steering_routes_short_and_matched(ds):
    """The steering switches sit across the channel from the array's X columns: each X net
    is a short track (well under a quarter of the block width), and the five tracks are drawn
    equally long (matched_tracks)."""
    width = bbox_area(ds["gds"], ds["cell"])["width_um"]
    tracks = [ds["routes"][f"X{k}"]["track_um"] for k in range(1, 6)]
    for k in range(1, 6):
        rt = ds["routes"][f"X{k}"]
        assert rt["verticals"] >= 3 and rt["track_um"] < width / 4, (k, rt, width)
    assert max(tracks) - min(tracks) <= 0.02, tracks


def test_dac_steer_output_cut_fails_lvs(ds):
    """Planted on a copy: one steering output (a met2 vertical of X3 to a switch) cut open."""
    v = next(v for v in ds["verticals"] if v[0] == "X3" and v[4] == "t")
    _, x, y0, yt, _ = v
    d = OUT / "faults"
    d.mkdir(parents=True, exist_ok=True)
    bad = faults.cut(ds["gds"], d / "dac_steer_x3_open.gds", ["met2"],
                     kdb.DBox(x - 0.2, -0.8, x + 0.2, -0.3), cell="dac_steer")
    res = lvs.lvs(bad, "dac_steer", ds["netlist"], d / "lvs_x3_open", sch_cell="dac_steer")
    assert not res["ok"] and not res["match"], res


# ---------------------------------------------------------------- gilbert_rf (hierarchical)
@pytest.fixture(scope="module")
def rf(ds):
    return gilbert_rf.build(outdir=OUT / "gilbert_rf", blocks={"dac_steer": ds})


def test_gilbert_rf_drc_clean(rf):
    res = drc.drc(rf["gds"], rf["cell"], OUT / "drc")
    assert res["klayout"]["total"] == 0, drc.format_counts(res)
    assert res["magic"]["total"] == 0, drc.format_counts(res)


def test_gilbert_rf_lvs_hierarchical(rf):
    res = lvs.lvs(rf["gds"], rf["cell"], rf["netlist"], OUT / "lvs", sch_cell=rf["cell"])
    assert_lvs_match(res)
    text = Path(res["report"]).read_text()
    # each block compared as its own cell (not flattened into the top)
    for blk in ("dac_steer", "gilbert", "outstage"):
        assert re.search(rf"Circuit 1: {blk}\s+\|Circuit 2: {blk}", text), blk
        assert f"Flattening unmatched subcell {blk} " not in text
    assert bbox_area(rf["gds"], rf["cell"])["area_mm2"] <= 0.1    # the whole shaper's limit


# ---------------------------------------------------------------- gilbert MIMs under the channel
def test_gilbert_mims_under_channel(rf):
    """caps_below: CLP, CLN, CCM lie below every channel track (over the device rows), none
    above the pfet row, so the block's top is the pfet ring."""
    gds = rf["blocks"]["gilbert"]["gds"]
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    capm = kdb.Region(top.begin_shapes_rec(ly.find_layer(89, 44))).merged()
    boxes = [p.bbox().to_dtype(ly.dbu) for p in capm.each()]
    assert len(boxes) == 3, boxes
    track_y = [y for m, x, y in gilbert_rf.block_pins(gds).values() if m == "met3"]
    assert track_y
    assert max(b.top for b in boxes) < min(track_y), (boxes, min(track_y))
    assert top.dbbox().top < max(track_y) + 10.0      # only the pfet row above the channel


def test_gilbert_caps_below_no_room_is_one_error():
    from qushape.layout.blocks import gilbert
    cfg = gilbert.config("gilbert")
    cfg = dict(cfg, placement=dict(cfg["placement"], cap_gap=150.0))
    with pytest.raises(QushapeError, match="no room under the channel"):
        gilbert.build(cfg, outdir=OUT / "gilbert_noroom")


def test_gilbert_nests_into_dac_steer(rf):
    """drop_clearance: gilbert's bbox reaches below dac_steer's top edge (the blocks nest),
    while no drawn shape of one comes within the clearance of the other's."""
    p = gilbert_rf.config("gilbert_rf")["placement"]
    clr = p["drop_clearance"]
    bb = {}
    for k in ("dac_steer", "gilbert"):
        ly = kdb.Layout()
        ly.read(str(rf["blocks"][k]["gds"]))
        dx, dy = rf["offsets"][k]
        bb[k] = ly.top_cell().dbbox().moved(dx, dy)
    assert bb["gilbert"].bottom < bb["dac_steer"].top, bb
    g = gilbert_rf._drawn(rf["blocks"]["gilbert"]["gds"])
    d = gilbert_rf._drawn(rf["blocks"]["dac_steer"]["gds"])
    to_i = lambda v: int(round(v / 0.001))  # noqa: E731
    (gx, gy), (ddx, ddy) = rf["offsets"]["gilbert"], rf["offsets"]["dac_steer"]
    near = g.moved(to_i(gx), to_i(gy)).sized(to_i(clr) - 1) & d.moved(to_i(ddx), to_i(ddy))
    assert near.is_empty(), near.bbox()
