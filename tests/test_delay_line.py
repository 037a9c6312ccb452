"""The delay line's hand floor plan (blocks/delay_line.py): clean, matched, and cheap in delay.

Built alone from the schematic netlist: both DRC decks clean, LVS match, its ring group, and
the layout's cost in tap delay (line alone, ideal bias and edge, 20 fF per tap in both views):
the extracted tap interval within 30 % of the schematic's and the same for every cell. The row
builder this replaced ran 1.94x (measured 2026-12-16), this floor plan 1.24x.
"""
import json
from pathlib import Path

import pytest

from qushape.layout.blocks import delay_line
from qushape.sim import line_alone
from qushape.tools import build_dir
from qushape.verify import drc, lvs
from qushape.verify.pex import pex, subckt_pins

from .conftest import need

WORK = build_dir("test", "delay_line")
MAX_RATIO = 1.30   # extracted / schematic tap interval


@pytest.fixture(scope="module")
def line():
    for t in ("magic", "netgen", "klayout", "ngspice", "xschem"):
        need(t)
    return delay_line.build(outdir=WORK / "layout")


def test_line_drc_clean(line):
    r = drc.drc(line["gds"], line["cell"], WORK / "drc")
    assert r["ok"], drc.format_counts(r)


def test_line_lvs_match(line):
    r = lvs.lvs(line["gds"], line["cell"], line["netlist"], WORK / "lvs", sch_cell=line["cell"])
    assert r["ok"] and not r["property_errors"], r["final"]


def test_line_ring_group(line):
    g = json.loads(line["groups"].read_text())["groups"]["line"]
    inner, box = g["ring_inner"], g["box"]
    assert inner[0] <= box[0] and inner[1] <= box[1] and inner[2] >= box[2] and inner[3] >= box[3]


def test_extracted_line_close_to_schematic(line):
    sch = WORK / "sch.spice"
    sch.write_text(line_alone.schematic_subckts(line["netlist"]))
    ext = Path(pex(line["gds"], line["cell"], workdir=WORK / "pex", mode="signal")["netlist"])
    t_sch = line_alone.intervals(sch, line_alone.PINS, WORK / "sim_sch")
    t_ext = line_alone.intervals(ext, subckt_pins(ext, line["cell"]), WORK / "sim_ext")
    ratio = (sum(t_ext) / len(t_ext)) / (sum(t_sch) / len(t_sch))
    spread = (max(t_ext) - min(t_ext)) / (sum(t_ext) / len(t_ext))
    assert 1.0 < ratio <= MAX_RATIO, f"extracted/schematic tap interval {ratio:.2f}"
    assert spread < 0.03, f"cell-to-cell interval spread {100 * spread:.1f} % (cells not identical)"
