"""Real shaper blocks laid out with the layout flow: DRC 0 on both decks, LVS match against
the xschem schematic, guard-ring check; planted faults on copies of the GDS."""
from __future__ import annotations

from pathlib import Path

import klayout.db  # noqa: F401  (a declared dependency: missing = a collection error)
import pytest

from qushape.layout import ring
from qushape.layout.blocks import dac_array, mixer_quad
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


# The delay line is laid out by the netlist-driven row builder inside ctbv_timing; its
# DRC/LVS/ring checks and planted faults live in tests/test_layout_timing.py.


# ---------------------------------------------------------------- DAC unit array
@pytest.fixture(scope="module")
def dac():
    return dac_array.build()


def test_dac_map_common_centroid(dac):
    grid = dac["map"]
    # dummies on every side
    assert all(v < 0 for v in grid[0] + grid[-1] + [r[0] for r in grid] + [r[-1] for r in grid])
    counts = [sum(v == k for r in grid for v in r) for k in range(5)]
    assert counts == [10, 20, 40, 20, 10] and dac["units"] == 100 and dac["dummies"] > 0
    assert all(abs(dx) < 1e-9 and abs(dy) < 1e-9 for dx, dy in dac["centroids"])


def test_dac_drc_clean(dac):
    res = drc.drc(dac["gds"], dac["cell"])
    assert res["klayout"]["total"] == 0, drc.format_counts(res)
    assert res["magic"]["total"] == 0, drc.format_counts(res)


def test_dac_lvs_match(dac):
    assert_lvs_match(lvs.lvs(dac["gds"], dac["cell"], dac["netlist"], sch_cell=dac["cell"]))


def test_dac_weight4_resized_caught(dac):
    """The weight-4 cell resized to weight 2 in the reference: LVS must fail on the sizes."""
    ref = Path(dac["netlist"]).read_text().splitlines()
    bad = [l.replace("mult=40", "mult=20").replace(" m=40", " m=20") if l.startswith("XMU3 ") else l for l in ref]
    assert bad != ref
    d = build_dir("layout", dac["cell"], "faults")
    d.mkdir(parents=True, exist_ok=True)
    net = d / "dac_array_w2.spice"
    net.write_text("\n".join(bad) + "\n")
    res = lvs.lvs(dac["gds"], dac["cell"], net, d / "lvs_w2", sch_cell=dac["cell"])
    assert not res["ok"], res


# ---------------------------------------------------------------- mixer switching quad
@pytest.fixture(scope="module")
def quad():
    return mixer_quad.build()


def test_quad_map(quad):
    grid = quad["map"]
    assert all(v < 0 for v in grid[0] + grid[-1] + [r[0] for r in grid] + [r[-1] for r in grid])
    assert [sum(v == k for r in grid for v in r) for k in range(4)] == [16] * 4
    assert all(abs(dx) < 1e-9 and abs(dy) < 1e-9 for dx, dy in quad["centroids"])


def test_quad_drc_clean(quad):
    res = drc.drc(quad["gds"], quad["cell"])
    assert res["klayout"]["total"] == 0, drc.format_counts(res)
    assert res["magic"]["total"] == 0, drc.format_counts(res)


def test_quad_lvs_match_and_ring(quad):
    assert_lvs_match(lvs.lvs(quad["gds"], quad["cell"], quad["netlist"], sch_cell=quad["cell"]))
    res = ring.check_rings(quad["gds"])
    assert res["ok"] and set(res["groups"]) == {"quad"}, ring.format_result(res)
