"""DAC cell currents (DC, each cell steered on alone) and their Monte Carlo,
on xschem/tb_dac.sch with the control deck ngspice/rf_dac.cir."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import numpy as np

from .. import QushapeError, measure, project_root
from ..tables import load_design
from ..tools import build_dir, pdk_root, tool
from .corners import Corner, section_lib
from .ngspice import run_deck
from .runner import prepare_dir

IREF = 20e-6  # bench reference current into IREF_DAC (the PTAT block's nominal)


def bench_netlist(fault: str | None = None) -> str:
    """Folder holding tb_dac.spice; a planted fault is written to a copy."""
    out = build_dir("net")
    rc = pdk_root() / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    sch = project_root() / "xschem" / "tb_dac.sch"
    proc = subprocess.run([tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(rc), "-o", str(out),
                           "-N", "tb_dac.spice", str(sch)], cwd=sch.parent, capture_output=True, text=True)
    if proc.returncode != 0 or not (out / "tb_dac.spice").is_file():
        raise QushapeError("xschem could not netlist tb_dac.sch")
    if fault:
        from .shaper import plant
        faulty = build_dir("net", f"fault_{fault}")
        plant(out / "tb_dac.spice", fault).replace(faulty / "tb_dac.spice")
        return str(faulty)
    return str(out)


def extracted_bench_netlist() -> str:
    """Folder holding a tb_dac.spice whose dac_steer is the Magic extraction of the laid-out
    block (build/layout/gilbert_rf/dac_steer/dac_steer.gds from `qushape layout`)."""
    from ..verify.pex import bench_with_extracted
    gds = build_dir("layout", "gilbert_rf", "dac_steer") / "dac_steer.gds"
    return str(bench_with_extracted(Path(bench_netlist()) / "tb_dac.spice", "dac_steer", gds,
                                    build_dir("net", "extracted")).parent)


def cell_currents(c: Corner, runs: int = 0, seed: int = 7, fault: str | None = None,
                  view: str = "schematic") -> np.ndarray:
    """(runs or 1, 5) cell currents in A, pedestal removed; view schematic or extracted."""
    if runs < 0:
        raise QushapeError("runs must be >= 0")
    mc = runs > 0
    c = Corner(c.fet, c.rc, c.temp, c.vdd, mm=mc)
    deck_t = (project_root() / "ngspice" / "rf_dac.cir").read_text()
    vals = {"LIB": section_lib(c.section), "CORNER": c.section, "NET": extracted_bench_netlist() if view == "extracted" else bench_netlist(fault), "VDD": c.vdd, "IREF": IREF,
            "TEMP": c.temp, "SEED": seed, "MC": 1 if mc else 0, "RUNS": max(runs, 1)}
    deck = re.sub(r"@([A-Z_]+)@", lambda m: str(vals[m.group(1)]), deck_t)
    if view == "extracted" and fault:
        raise QushapeError("planted DAC faults are schematic edits: use the schematic view")
    run = prepare_dir("tb_dac", c, f"_mc{runs}_seed{seed}" + (f"_{fault}" if fault else "")
                      + ("_extracted" if view == "extracted" else ""))
    (run / "tb_dac.cir").write_text(deck)
    log = run_deck(run / "tb_dac.cir", run, timeout=3000)
    names = ["ped", "c1", "c2", "c3", "c4", "c5"]
    rows, cur = [], {}
    for ln in log.splitlines():
        m = re.match(r"^(\w+)\s*=\s*(\S+)", ln)
        if m and m.group(1) in names:
            cur[m.group(1)] = float(m.group(2))
            if m.group(1) == "c5":
                rows.append([cur[n] - cur["ped"] for n in names[1:]])
                cur = {}
    if not rows:
        raise QushapeError(f"no DAC currents in the log of {run}")
    return np.abs(np.array(rows))


def weight_error(currents: np.ndarray) -> np.ndarray:
    return measure.weight_error(currents, load_design()["dac"]["weights"])
