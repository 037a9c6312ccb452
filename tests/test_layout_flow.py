"""Layout flow on the sample block: generate, place, DRC (both decks), LVS, PEX, ring check,
and the three planted layout faults, each on a copy of the GDS."""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb
import pytest

from qushape import QushapeError
from qushape.layout import faults, gen, ring, sample
from qushape.layout.place import bbox_area, load_tech as sample_tech
from qushape.tools import build_dir
from qushape.verify import drc, lvs, pex

from .conftest import need


@pytest.fixture(scope="module", autouse=True)
def _tools():
    """EDA tools are part of the machine: a missing one fails every test here."""
    for t in ("magic", "netgen", "klayout", "xschem", "ngspice"):
        need(t)


CELL = "sample"
BENCH = """VDD vdd 0 1.8
VIN in 0 pulse(0 1.8 0.2n 50p 50p 1n 2n)
XDUT vdd 0 in tap1 tap2 rout sample
.tran 1p 2.5n
.meas tran tpd1 trig v(in) val=0.9 rise=1 targ v(tap1) val=0.9 fall=1
.meas tran tpd2 trig v(in) val=0.9 rise=1 targ v(tap2) val=0.9 rise=1
"""


@pytest.fixture(scope="module")
def built():
    return sample.build()


@pytest.fixture(scope="module")
def faultdir():
    d = build_dir("layout", CELL, "faults")
    return d


def test_drc_clean(built):
    res = drc.drc(built["gds"], CELL)
    assert res["klayout"]["total"] == 0, drc.format_counts(res)
    assert res["magic"]["total"] == 0, drc.format_counts(res)
    assert res["ok"]


def test_lvs_match(built):
    res = lvs.lvs(built["gds"], CELL, built["netlist"], sch_cell=CELL)
    assert res["ok"], res
    assert res["final"] == "Circuits match uniquely."
    assert not res["property_errors"] and not res["pin_mismatch"]


def test_ring_and_area(built):
    res = ring.check_rings(built["gds"])
    assert res["ok"], ring.format_result(res)
    assert set(res["groups"]) == {"chain"}
    a = bbox_area(built["gds"], CELL)
    assert 0 < a["area_mm2"] < 0.1


def test_pex_simulates(built):
    p = pex.pex(built["gds"], CELL)
    assert p["devices"] == 6 and p["resistors"] > 0 and p["capacitors"] > 0
    assert pex.subckt_pins(p["netlist"], CELL) == pex.subckt_pins(built["netlist"], CELL)
    r = pex.simulate(p["netlist"], CELL, BENCH, build_dir("layout", CELL, "pex_sim"))
    assert r["ok"], r["log"]
    assert 5e-12 < r["meas"]["tpd1"] < 500e-12
    assert r["meas"]["tpd2"] > r["meas"]["tpd1"]


def test_fault_open_tap_fails_lvs(built, faultdir):
    x, y, layer = faults.pin_position(built["gds"], "TAP1")
    bad = faults.cut(built["gds"], faultdir / "open_tap.gds", [layer],
                     kdb.DBox(x + 0.5, y - 0.3, x + 0.9, y + 0.3))
    res = lvs.lvs(bad, CELL, built["netlist"], faultdir / "lvs_open", sch_cell=CELL)
    assert not res["ok"] and not res["match"], res
    # the reason: TAP1 in two pieces, one net more in the layout, that piece unmatched
    assert res["cells"][CELL]["nets"] == [7, 6], res["cells"]
    assert [u["side"] for u in res["unmatched_nets"]] == ["layout"], res["unmatched_nets"]
    assert not res["property_errors"] and not res["black_boxes"]


def test_fault_ring_gap_fails_ring_check(built, faultdir):
    groups = json.loads(Path(built["groups"]).read_text())["groups"]
    ox1, oy1, ox2, oy2 = groups["chain"]["ring_outer"]
    ix1 = groups["chain"]["ring_inner"][0]
    yc = (oy1 + oy2) / 2 + 1.5
    bad = faults.cut(built["gds"], faultdir / "ring_gap.gds", ["tap", "li1", "met1", "licon", "mcon"],
                     kdb.DBox(ox1 - 0.2, yc - 0.5, ix1, yc + 0.5))
    res = ring.check_rings(bad, CELL, built["groups"])
    assert not res["ok"]
    assert res["missing"] == ["chain"]
    assert "chain" in ring.format_result(res) and "FAIL" in ring.format_result(res)


def test_group_without_ring_is_named(built):
    groups = json.loads(Path(built["groups"]).read_text())["groups"]
    ly = kdb.Layout()
    ly.read(str(built["gds"]))
    cap = [b for b in (i.dbbox() for i in ly.top_cell().each_inst()) if b.width() > 5][0]
    groups["loose"] = [cap.left, cap.bottom, cap.right, cap.top]
    res = ring.check_rings(built["gds"], CELL, groups)
    assert res["missing"] == ["loose"], res


def test_fault_spacing_cut_fails_drc(built, faultdir):
    # move TAP2's vertical met2 drain strap left, to 0.10 um from the met2 pad of the
    # second gate's via1 (met2 minimum spacing 0.14 um, rule m2.2)
    xo, yo, _ = faults.pin_position(built["gds"], "TAP2")
    ly = kdb.Layout()
    ly.read(str(built["gds"]))
    vias = [s.dbbox().center() for s in ly.top_cell().shapes(ly.layer(68, 44)).each()]
    xv = max(v.x for v in vias if abs(v.y - yo) < 0.01 and v.x < xo)
    pad = sample_tech()["vias"]["via1"]["upper_pad"]
    w2 = sample_tech()["wire_width"]["met2"]
    dx = round((xv + pad / 2 + 0.10 + w2 / 2) - xo, 3)
    bad = faults.move(built["gds"], faultdir / "spacing.gds", "met2",
                      kdb.DBox(xo - 0.15, yo - 4.0, xo + 0.15, yo + 4.0), dx, 0)
    res = drc.klayout_drc(bad, CELL, faultdir / "drc_spacing")
    assert res["total"] > 0
    assert any(r.startswith("m2.2") for r in res["rules"]), res["rules"]


def test_generator_clamp_is_caught(tmp_path):
    net = tmp_path / "tiny.spice"
    net.write_text(".subckt tiny d g s\nXM1 d g s s sky130_fd_pr__nfet_01v8 L=0.15 W=0.2 nf=1 m=1\n.ends\n")
    with pytest.raises(QushapeError, match="clamped"):
        gen.generate(net, {"nfet": {"guard": 0}}, "tiny", tmp_path / "gen")


def test_missized_device_gives_property_error(built, faultdir):
    text = Path(built["netlist"]).read_text()
    line = next(l for l in text.splitlines() if l.startswith("XM3 "))
    bad = faultdir / "missized.spice"
    bad.write_text(text.replace(line, line.replace(" W=1 ", " W=1.5 ")))
    res = lvs.lvs(built["gds"], CELL, bad, faultdir / "lvs_missized", sch_cell=CELL)
    assert res["property_errors"] and not res["ok"], res
    assert res["property_errors"] == [f"{CELL}: sky130_fd_pr__nfet_01v8:M3 w layout 1, schematic 1.5"]
    assert res["match"] and not res["unmatched_nets"]
