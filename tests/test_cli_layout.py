"""`qushape layout|drc|lvs|pex` command-line behaviour without running the tools:
missing inputs give one line and exit 2."""
import subprocess
import sys

import pytest

from qushape import project_root
from qushape.tools import build_root
from qushape.verify import signoff


def run(*args):
    return subprocess.run([sys.executable, "-m", "qushape.cli", *args], capture_output=True, text=True,
                          cwd=project_root())


@pytest.mark.parametrize("cmd", ["drc", "lvs", "pex"])
def test_needs_layout_first(cmd, tmp_path):
    fp = tmp_path / "fp.yaml"
    fp.write_text("cell: no_such_top\nschematic: xschem/shaper.sch\nblocks: {}\nrows: {}\nplacement: {}\n")
    r = run(cmd, "--floorplan", str(fp))
    lines = [l for l in r.stderr.splitlines() if l.strip()]
    assert r.returncode == 2 and len(lines) == 1 and "run qushape layout first" in lines[0]


def test_bad_floorplan_path():
    r = run("layout", "--floorplan", "/nonexistent/fp.yaml")
    assert r.returncode == 2 and "not found" in r.stderr and len(r.stderr.strip().splitlines()) == 1


def test_report_lists_every_step(tmp_path):
    cfg = {"cell": "no_such_top"}
    out = signoff.write_report(cfg)
    text = out.read_text()
    for step in ("layout", "drc", "lvs", "pex"):
        assert f"## {step}" in text


# ---------------------------------------------------------------- the whole shaper (CI line of issue 4)
@pytest.fixture(scope="module")
def shaper_chain():
    """`qushape layout && drc && lvs && pex` on the real shaper, each step run whatever the
    previous exit code (so every check reports)."""
    out = {}
    for cmd in ("layout", "drc", "lvs", "pex"):
        out[cmd] = run(cmd)
    return out


def test_shaper_layout_builds(shaper_chain):
    r = shaper_chain["layout"]
    assert r.returncode in (0, 1), r.stderr          # 1 = over the area limit, still built
    assert "bbox" in r.stdout and (build_root() / "layout" / "shaper.gds").is_file()


def test_shaper_area(shaper_chain):
    """Area row (0.1 mm2): the built bbox read back from the GDS, the command prints what was built and
    exits 1 over the limit, and the figure is held to the open-figures list (view layout)."""
    from qushape.gates import Figure, reconcile
    from qushape.layout.place import bbox_area
    r = shaper_chain["layout"]
    area = bbox_area(build_root() / "layout" / "shaper.gds", "shaper")
    fig = Figure("area", "layout", (), area["area_mm2"])
    assert f"= {area['area_mm2']:.4f} mm2" in r.stdout      # the command prints what was built
    assert r.returncode == (0 if fig.verdict().ok else 1) and (("OVER" in r.stdout) != fig.verdict().ok)
    problems = reconcile([fig])
    assert not problems, "\n".join(problems)


def test_shaper_drc_and_rings(shaper_chain):
    r = shaper_chain["drc"]
    assert r.returncode == 0, r.stdout + r.stderr
    assert "klayout: 0 errors" in r.stdout and "magic: 0 errors" in r.stdout
    for line in ("XL80", "XL120", "XL160", "XL240"):
        assert f"xtim/{line}: ring ok" in r.stdout


def test_shaper_lvs(shaper_chain):
    """The verdict `qushape lvs` saved (the LVS gate's, read from netgen's report): the top and
    every block cell compared as its own cell, all matching, no failure of any kind."""
    import json
    r = shaper_chain["lvs"]
    verdict = json.loads((build_root() / "verify" / "shaper_lvs.json").read_text())
    cells = {c: v["result"] for c, v in verdict["cells"].items()}
    # the top assembly itself (blocks, CDEC and the top wiring) must match with its pins
    assert cells.get("shaper") == "Netlists match uniquely.", cells.get("shaper")
    assert not verdict["pin_mismatch"]
    # every block cell of the hierarchical comparison matches as well (the four schematic
    # blocks compared as their own cells; shaper_cdec has no subckt, netgen flattens it)
    for blk in ("ctbv_timing", "gilbert_rf", "trig_win", "dbuf"):
        assert blk in cells, f"{blk} not compared as its own cell: {sorted(cells)}"
    bad = {c: v for c, v in sorted(cells.items()) if v != "Netlists match uniquely."}
    assert not bad, f"cells failing LVS: {bad}"
    assert verdict["ok"] and verdict["failures"] == [] and verdict["black_boxes"] == [], verdict["failures"]
    assert r.returncode == 0, r.stdout


def test_shaper_pex(shaper_chain):
    r = shaper_chain["pex"]
    assert r.returncode == 0, r.stderr
    net = build_root() / "pex" / "shaper.spice"
    assert net.is_file() and ".subckt shaper" in net.read_text()
