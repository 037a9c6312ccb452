"""Real shaper blocks laid out with the layout flow: DRC 0 on both decks, LVS match against
the xschem schematic, guard-ring check; planted faults on copies of the GDS."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

pytest.importorskip("klayout.db")
for _t in ("magic", "netgen", "klayout", "xschem"):
    if shutil.which(_t) is None:
        pytest.skip(f"{_t} not on PATH", allow_module_level=True)

import klayout.db as kdb  # noqa: E402

from qushape.layout import faults, ring  # noqa: E402
from qushape.layout.blocks import ctbv_line, dac_array, mixer_quad  # noqa: E402
from qushape.layout.place import bbox_area  # noqa: E402
from qushape.tools import build_dir  # noqa: E402
from qushape.verify import drc, lvs  # noqa: E402


def _lvs_ok(res):
    assert res["ok"], res
    assert res["final"] == "Circuits match uniquely."
    assert not res["property_errors"] and not res["pin_mismatch"] and not res["black_boxes"]


# ---------------------------------------------------------------- ctbv_line
@pytest.fixture(scope="module")
def line():
    return ctbv_line.build()


def test_line_drc_clean(line):
    res = drc.drc(line["gds"], line["cell"])
    assert res["klayout"]["total"] == 0, drc.format_counts(res)
    assert res["magic"]["total"] == 0, drc.format_counts(res)


def test_line_lvs_match(line):
    res = lvs.lvs(line["gds"], line["cell"], line["netlist"], sch_cell=line["cell"])
    _lvs_ok(res)
    # the delay_cell subckt of the schematic was flattened into kit devices, none missing
    text = Path(res["report"]).read_text()
    assert "Flattening unmatched subcell delay_cell" in text
    assert "Number of devices: 56 " in text and "Number of devices: 0 " not in text


def test_line_ring_and_area(line):
    res = ring.check_rings(line["gds"])
    assert res["ok"], ring.format_result(res)
    assert set(res["groups"]) == {"line"}
    assert bbox_area(line["gds"], line["cell"])["area_mm2"] < 0.01


def test_line_ring_gap_caught(line):
    g = json.loads(Path(line["groups"]).read_text())["groups"]["line"]
    ox1, oy1, ox2, oy2 = g["ring_outer"]
    ix1 = g["ring_inner"][0]
    yc = (oy1 + oy2) / 2 + 1.0
    bad = faults.cut(line["gds"], build_dir("layout", line["cell"], "faults") / "ring_gap.gds",
                     ["tap", "li1", "met1", "licon", "mcon"], kdb.DBox(ox1 - 0.2, yc - 0.5, ix1, yc + 0.5))
    res = ring.check_rings(bad, line["cell"], line["groups"])
    assert not res["ok"] and res["missing"] == ["line"]
    assert "line: FAIL" in ring.format_result(res)


def test_line_open_tap_caught(line):
    x, y, layer = line["taps"]["T2"][0], line["taps"]["T2"][1], "met2"
    # cut the T2 drain vertical just below the pin, between the nfet and pfet drains
    bad = faults.cut(line["gds"], build_dir("layout", line["cell"], "faults") / "open_tap.gds",
                     [layer], kdb.DBox(x - 0.3, y - 0.3, x + 0.3, y + 0.1))
    res = lvs.lvs(bad, line["cell"], line["netlist"], build_dir("layout", line["cell"], "faults", "lvs_open"),
                  sch_cell=line["cell"])
    assert not res["ok"] and not res["match"], res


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
    _lvs_ok(lvs.lvs(dac["gds"], dac["cell"], dac["netlist"], sch_cell=dac["cell"]))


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
    _lvs_ok(lvs.lvs(quad["gds"], quad["cell"], quad["netlist"], sch_cell=quad["cell"]))
    res = ring.check_rings(quad["gds"])
    assert res["ok"] and set(res["groups"]) == {"quad"}, ring.format_result(res)
