"""Further shaper blocks laid out whole with the layout flow: DRC 0 on both decks, LVS match
against the xschem schematic (sizes, counts and pins); a planted count fault must fail LVS."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db  # noqa: F401  (a declared dependency: missing = a collection error)
import pytest

from qushape.layout.blocks import gilbert, outstage, ptat_ref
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


def _ndevices(netlist, cell):
    """Number of device lines of ``cell`` (what netgen reports after merging parallel units,
    as long as no two schematic devices are parallel)."""
    from qushape.layout.blocks.common import subckts
    return len(subckts(Path(netlist))[cell]["lines"])


# ---------------------------------------------------------------- outstage
@pytest.fixture(scope="module")
def ost():
    return outstage.build()


def test_outstage_drc_clean(ost):
    res = drc.drc(ost["gds"], ost["cell"])
    assert res["klayout"]["total"] == 0, drc.format_counts(res)
    assert res["magic"]["total"] == 0, drc.format_counts(res)


def test_outstage_lvs_match(ost):
    res = lvs.lvs(ost["gds"], ost["cell"], ost["netlist"], sch_cell=ost["cell"])
    assert_lvs_match(res)
    text = Path(res["report"]).read_text()
    assert "Number of devices: 3                       |Number of devices: 3" in text
    assert bbox_area(ost["gds"], ost["cell"])["area_mm2"] < 0.02


def test_outstage_cap_count_fault_caught(ost):
    """XCDEC one unit short in a copy of the reference: LVS must fail."""
    ref = Path(ost["netlist"]).read_text()
    line = next(l for l in ref.splitlines() if l.startswith("XCDEC "))
    k = int(re.search(r"\bm=(\d+)", line).group(1))
    work = build_dir("layout", "outstage", "fault").resolve()
    bad = work / "outstage_m3.spice"
    bad.write_text(ref.replace(line, re.sub(r"\b(MF|m)=\d+", lambda mm: f"{mm.group(1)}={k - 1}", line)))
    res = lvs.lvs(ost["gds"], ost["cell"], bad, workdir=work / "lvs", sch_cell=ost["cell"])
    assert not res["ok"]
    assert res["property_errors"]


# ---------------------------------------------------------------- ptat_ref
@pytest.fixture(scope="module")
def ptat():
    return ptat_ref.build()


def test_ptat_drc_clean(ptat):
    res = drc.drc(ptat["gds"], ptat["cell"])
    assert res["klayout"]["total"] == 0, drc.format_counts(res)
    assert res["magic"]["total"] == 0, drc.format_counts(res)


def test_ptat_lvs_match(ptat):
    res = lvs.lvs(ptat["gds"], ptat["cell"], ptat["netlist"], sch_cell=ptat["cell"])
    assert_lvs_match(res)
    text = Path(res["report"]).read_text()
    # every schematic device is there (units merged back), the pnp units on both sides
    ndev = _ndevices(ptat["netlist"], "ptat_ref")
    assert re.search(rf"Number of devices: {ndev} +\|Number of devices: {ndev}\s", text), text[-3000:]
    m = re.search(r"sky130_fd_pr__pnp_05v5_W3p40L3p40 \((\d+)->2\) +\|sky130_fd_pr__pnp_05v5_W3p40L3p40 \((\d+)->2\)", text)
    assert m and m.group(1) == m.group(2)
    assert bbox_area(ptat["gds"], ptat["cell"])["area_mm2"] < 0.01


def test_ptat_pnp_ratio_fault_caught(ptat):
    """Q8 one unit short (m=7 against 8 laid-out units) in a copy of the reference: LVS must fail."""
    ref = Path(ptat["netlist"]).read_text()
    line = next(l for l in ref.splitlines() if l.startswith("XQ8 "))
    k = int(re.search(r"\bm=(\d+)", line).group(1))
    work = build_dir("layout", "ptat_ref", "fault").resolve()
    bad = work / "ptat_ref_q8m7.spice"
    bad.write_text(ref.replace(line, re.sub(r"\b(mult|m)=\d+", lambda mm: f"{mm.group(1)}={k - 1}", line)))
    res = lvs.lvs(ptat["gds"], ptat["cell"], bad, workdir=work / "lvs", sch_cell=ptat["cell"])
    assert not res["ok"]


# ---------------------------------------------------------------- gilbert (whole)
@pytest.fixture(scope="module")
def gil():
    return gilbert.build()


def test_gilbert_drc_clean(gil):
    res = drc.drc(gil["gds"], gil["cell"])
    assert res["klayout"]["total"] == 0, drc.format_counts(res)
    assert res["magic"]["total"] == 0, drc.format_counts(res)


def test_gilbert_reference_is_the_schematic_with_fixed_width_res(gil):
    """gilbert.sch draws the fixed-width res_high_po symbols, so the LVS reference is the
    xschem netlist itself (lvs_reference changes nothing)."""
    from qushape.layout.gen import _join_lines
    raw = _join_lines(Path(gil["xschem_netlist"]).read_text())
    ref = _join_lines(Path(gil["netlist"]).read_text())
    assert [a.split() for a in raw] == [b.split() for b in ref]
    res = [a for a in raw if "res_high_po" in a]
    assert len(res) == 6 and all("sky130_fd_pr__res_high_po_" in a for a in res)


def test_gilbert_lvs_match(gil):
    res = lvs.lvs(gil["gds"], gil["cell"], gil["netlist"], sch_cell=gil["cell"])
    assert_lvs_match(res)
    text = Path(res["report"]).read_text()
    # the arrays are flattened (no black box) and every schematic device is there
    assert "Flattening unmatched subcell gilbert_quad" in text and "Flattening unmatched subcell gilbert_tail" in text
    ndev = _ndevices(gil["netlist"], "gilbert")
    assert re.search(rf"Number of devices: {ndev} +\|Number of devices: {ndev}\s", text), text[-3000:]
    assert bbox_area(gil["gds"], gil["cell"])["area_mm2"] < 0.03


def test_gilbert_tail_halved_caught(gil):
    """MTA halved (the mission's "mixer tail device halved") in a copy of the reference: LVS must fail."""
    ref = Path(gil["netlist"]).read_text()
    line = next(l for l in ref.splitlines() if l.startswith("XMTA "))
    work = build_dir("layout", "gilbert", "fault").resolve()
    bad = work / "gilbert_mta_half.spice"
    k = int(re.search(r"\bm=(\d+)", line).group(1))
    bad.write_text(ref.replace(line, re.sub(r"\b(mult|m)=\d+", lambda mm: f"{mm.group(1)}={k // 2}", line)))
    res = lvs.lvs(gil["gds"], gil["cell"], bad, workdir=work / "lvs", sch_cell=gil["cell"])
    assert not res["ok"]
