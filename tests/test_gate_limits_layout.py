"""The layout gates just past their limits, on tiny layouts built here (seconds, not the
shaper): the DRC gate (verify.drc.drc) with one error in the KLayout deck only and one in
Magic's drc(full) only, against the same layout just inside both rules; the LVS gate
(verify.lvs.lvs) with one property error, one unmatched net and one black box of our own
cell, against a match; the ring gate (layout.ring.check_rings) with one gap and one ring
shared by two lines, against lines in rings of their own. Each failure is checked for its
reason, not only for failing."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb
import pytest

from qushape import project_root
from qushape.layout import faults, gen, ring
from qushape.layout.place import Assembly, box, snap
from qushape.verify import drc, lvs

from .conftest import need

CASES = project_root() / "tests" / "cases" / "lvs_tiny"


# ---------------------------------------------------------------- DRC: one error in each deck
def _drc_layout(path: Path, hole: tuple[float, float], poly_gap: float) -> Path:
    """Two structures, each at the edge of one rule:
    - a met1 frame around a hole of ``hole`` um (KLayout m1.7: hole area >= 0.14 um2; Magic
      has no hole rule);
    - a poly line ``poly_gap`` um beside an n-diffusion, with a contacted p-tap in reach for
      latch-up (Magic poly.4: poly to diff >= 0.075 um; the KLayout deck has no poly.4)."""
    a = Assembly("drc_edge")
    a.rect("diff", box(0, 0, 1, 1))
    a.rect("nsdm", box(-0.2, -0.2, 1.2, 1.2))
    a.rect("poly", box(1 + poly_gap, 0, 1.15 + poly_gap, 1))
    a.rect("tap", box(2.0, 0, 2.5, 1))
    a.rect("psdm", box(1.8, -0.2, 2.7, 1.2))
    a.rect("licon", box(2.165, 0.415, 2.335, 0.585))
    a.rect("li1", box(2.085, 0.335, 2.415, 0.665))
    hw, hh = hole
    frame = kdb.Region(box(5, 0, 6 + hw, 1 + hh).to_itype(a.ly.dbu)) - kdb.Region(
        box(5.5, 0.5, 5.5 + hw, 0.5 + hh).to_itype(a.ly.dbu))
    a.top.shapes(a.li("met1")).insert(frame)
    return a.write(path)


@pytest.fixture(scope="module")
def drc_cases(tmp_path_factory):
    for t in ("magic", "klayout"):
        need(t)
    d = tmp_path_factory.mktemp("drc_edge")
    layouts = {"inside": ((0.375, 0.375), 0.075),      # hole 0.1406 um2, poly-diff 0.075 um
               "klayout": ((0.370, 0.375), 0.075),     # hole 0.1388 um2 < 0.14
               "magic": ((0.375, 0.375), 0.070)}       # poly-diff 0.070 um < 0.075
    return {k: drc.drc(_drc_layout(d / f"{k}.gds", *v), "drc_edge", d / k) for k, v in layouts.items()}


def test_drc_gate_passes_just_inside_both_rules(drc_cases):
    r = drc_cases["inside"]
    assert r["ok"] and r["failures"] == [], drc.format_counts(r)
    assert r["klayout"]["total"] == 0 and r["magic"]["total"] == 0


def test_drc_gate_fails_on_one_klayout_error(drc_cases):
    r = drc_cases["klayout"]
    assert not r["ok"]
    assert r["klayout"]["rules"] == {"m1.7": 1} and r["magic"]["total"] == 0, drc.format_counts(r)
    assert r["failures"] == ["klayout: 1 error (m1.7: 1)"]


def test_drc_gate_fails_on_one_magic_error(drc_cases):
    r = drc_cases["magic"]
    assert not r["ok"]
    assert r["klayout"]["total"] == 0, drc.format_counts(r)
    assert r["magic"]["total"] == 1 and list(r["magic"]["rules"]) == [
        "poly spacing to Diffusion < 0.075um (poly.4)"], drc.format_counts(r)
    assert len(r["failures"]) == 1 and r["failures"][0].startswith("magic: 1 error (") and "poly.4" in r["failures"][0]


# ---------------------------------------------------------------- LVS: property, net, black box
@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    """lvs_top: two instances of our own cell lvs_cap (one MIM cap, Magic's generator) in
    series on met4, hierarchical, pins P M N; from tests/cases/lvs_tiny/lvs_top.spice."""
    for t in ("magic", "netgen"):
        need(t)
    d = tmp_path_factory.mktemp("lvs_tiny")
    sch = CASES / "lvs_top.spice"
    devs = gen.generate(sch, {}, "lvs_cap", d / "gen")["devices"]
    a = Assembly("lvs_cap")
    a.add_device("C1", devs["C1"]["gds"], "cap")
    a.place("C1", 0, 0)
    t = a.terminals("C1")
    for pin, term in (("A", t["top"][0]), ("B", t["bot"][0])):
        a.pin(pin, "met4", snap(term.center().x), snap(term.center().y))
    cap = a.write(d / "lvs_cap.gds")
    b = Assembly("lvs_top")
    for i, x in (("X1", 0.0), ("X2", 6.0)):
        b.add_device(i, cap, "cap")
        b.place(i, x, 0)
    t1, t2 = b.terminals("X1"), b.terminals("X2")
    xm1, xm2 = snap(t1["bot"][0].center().x), snap(t2["top"][0].center().x)
    b.wire("met4", [(xm1, 0), (xm2, 0)])
    for pin, x in (("P", t1["top"][0].center().x), ("M", (xm1 + xm2) / 2), ("N", t2["bot"][0].center().x)):
        b.pin(pin, "met4", snap(x), 0)
    return {"gds": b.write(d / "lvs_top.gds"), "sch": sch, "dir": d}


def _lvs(tiny, name: str, edit=None) -> dict:
    """The LVS gate on the tiny layout against the schematic, edited by ``edit`` on a copy."""
    sch = tiny["sch"]
    if edit:
        text = sch.read_text()
        sch = tiny["dir"] / f"{name}.spice"
        sch.write_text(edit(text))
        assert sch.read_text() != text, "the edit changed nothing"
    return lvs.lvs(tiny["gds"], "lvs_top", sch, tiny["dir"] / name, sch_cell="lvs_top")


def test_lvs_gate_passes_the_match(tiny):
    r = _lvs(tiny, "match")
    assert r["ok"] and r["failures"] == [], r
    assert r["final"] == "Circuits match uniquely."
    # both cells compared device by device: our cell is no black box
    assert r["cells"]["lvs_cap"] == {"devices": [1, 1], "nets": [2, 2], "result": "Netlists match uniquely."}
    assert r["cells"]["lvs_top"]["devices"] == [2, 2] and r["cells"]["lvs_top"]["nets"] == [3, 3]


def test_lvs_gate_fails_on_one_property_error(tiny):
    """The cap 1.5 % wider in the schematic (2.03 um), past netgen's 1 % property tolerance."""
    r = _lvs(tiny, "w203", lambda t: t.replace("W=2 L=2", "W=2.03 L=2"))
    assert not r["ok"]
    assert r["property_errors"] == ["lvs_cap: sky130_fd_pr__cap_mim_m3_1:C1 w layout 2, schematic 2.03"], r
    assert r["failures"] == ["property error: " + r["property_errors"][0]]
    # nothing else is wrong: the topology matches
    assert r["match"] and not r["unmatched_nets"] and not r["black_boxes"] and not r["pin_mismatch"]


def test_lvs_tolerance_is_netgens_one_percent(tiny):
    """0.5 % wider (2.01 um) is inside the kit setup's 1 % tolerance: the gate's resolution."""
    r = _lvs(tiny, "w201", lambda t: t.replace("W=2 L=2", "W=2.01 L=2"))
    assert r["ok"] and not r["property_errors"], r["failures"]


def test_lvs_gate_fails_on_one_unmatched_net(tiny):
    """X2's A pin on a net of its own (M2) in the schematic: one net more there."""
    r = _lvs(tiny, "net", lambda t: t.replace("X2 M N lvs_cap", "X2 M2 N lvs_cap"))
    assert not r["ok"] and not r["match"]
    assert r["cells"]["lvs_top"]["nets"] == [3, 4]
    assert r["unmatched_nets"] == [{"cell": "lvs_top", "side": "schematic", "net": "M2"}]
    assert r["failures"] == ["lvs_top: 3 nets in the layout, 4 in the schematic",
                             "lvs_top: schematic net M2 has no match"]
    assert not r["property_errors"] and not r["black_boxes"]


def test_lvs_gate_fails_on_our_own_black_box(tiny):
    """lvs_cap emptied in the schematic: netgen compares it by its pins only (a black box)
    and still says "Circuits match uniquely."; the gate must not."""
    r = _lvs(tiny, "bbox", lambda t: re.sub(r"^XC1 .*\n", "", t, flags=re.M))
    assert r["final"] == "Circuits match uniquely."      # netgen alone would pass it
    assert not r["ok"]
    assert r["black_boxes"] == ["lvs_cap"]
    assert r["failures"] == ["black box: lvs_cap (our own subcircuit, not compared device by device)"]
    assert "lvs_cap" not in r["cells"]                  # no device-by-device summary of it
    # the report alone says it too (a cell compared by its pins only), without netgen's console
    assert lvs.parse_report(Path(r["report"]))["black_boxes"] == ["lvs_cap"]


# ---------------------------------------------------------------- ring: a gap, a shared ring
L1, L2 = (0.5, 0.5, 3.5, 3.5), (6.7, 0.5, 9.7, 3.5)      # two delay lines' device boxes


def _rings(path: Path, inners: list[tuple]) -> Path:
    """Closed contacted p-tap rings (Assembly.tap_ring) just outside each inner box."""
    a = Assembly("rings")
    for x1, y1, x2, y2 in inners:
        a.tap_ring(box(x1, y1, x2, y2), "psdm")
    return a.write(path)


def test_ring_gate_passes_lines_in_rings_of_their_own(tmp_path):
    own = _rings(tmp_path / "own.gds", [(0, 0, 4, 4), (6.2, 0, 10.2, 4)])
    r = ring.check_rings(own, "rings", {"L1": L1, "L2": L2})
    assert r["ok"] and r["missing"] == [], ring.format_result(r)
    # abutting rings (one tap polygon, two holes) and a ring around both rings: each line still
    # has its own innermost ring
    abut = _rings(tmp_path / "abut.gds", [(0, 0, 4, 4), (5.2, 0, 10.2, 4)])
    nest = _rings(tmp_path / "nest.gds", [(0, 0, 4, 4), (6.2, 0, 10.2, 4), (-2, -2, 12.2, 6)])
    for g in (abut, nest):
        r = ring.check_rings(g, "rings", {"L1": L1, "L2": L2})
        assert r["ok"], (g.name, ring.format_result(r))
    ly = kdb.Layout()
    ly.read(str(abut))
    tap = kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(65, 44))).merged()
    assert tap.count() == 1 and next(tap.each()).holes() == 2     # what the abutting case claims


def test_ring_gate_fails_on_one_gap_naming_the_line(tmp_path):
    own = _rings(tmp_path / "own.gds", [(0, 0, 4, 4), (6.2, 0, 10.2, 4)])
    # a 1 um gap through tap/li1/met1 and the cuts in the left side of L2's ring
    gap = faults.cut(own, tmp_path / "gap.gds", ["tap", "li1", "met1", "licon", "mcon"],
                     kdb.DBox(5.5, 1.5, 6.3, 2.5))
    r = ring.check_rings(gap, "rings", {"L1": L1, "L2": L2})
    assert not r["ok"] and r["missing"] == ["L2"], ring.format_result(r)
    assert r["groups"]["L2"]["reason"] == "no closed p-tap ring around the group"
    assert "L2: FAIL: no closed p-tap ring" in ring.format_result(r) and "L1: ring ok" in ring.format_result(r)


def test_ring_gate_fails_on_a_ring_shared_by_two_lines(tmp_path):
    shared = _rings(tmp_path / "shared.gds", [(0, 0, 10.2, 4)])
    r = ring.check_rings(shared, "rings", {"L1": L1, "L2": L2})
    assert not r["ok"] and r["missing"] == ["L1", "L2"], ring.format_result(r)
    for me, other in (("L1", "L2"), ("L2", "L1")):
        g = r["groups"][me]
        assert g["closed"] and g["contacted"] and not g["own"] and g["shared_with"] == [other]
        assert g["reason"] == f"shares its ring with {other}"
