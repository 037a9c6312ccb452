"""DAC cell currents (DC, each cell steered on alone) and their Monte Carlo,
on xschem/tb_dac.sch with the control deck ngspice/rf_dac.cir. The DAC's IREF_DAC is fed by
the real ptat_ref (wired as in the shaper); each run also reads that reference current."""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import QushapeError, measure, project_root
from ..tables import load_design
from ..tools import build_dir, pdk_root, tool
from .corners import Corner, section_lib
from .ngspice import run_deck
from .runner import prepare_dir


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


@dataclass(frozen=True)
class DacCurrents:
    """One tb_dac run set: ``cells`` (runs or 1, 5) in A, pedestal removed; ``iref`` (runs or 1,)
    in A, the current ptat_ref pushes into the DAC's IREF_DAC in the same run (read by VIREF)."""
    cells: np.ndarray
    iref: np.ndarray


def dac_currents(c: Corner, runs: int = 0, seed: int | None = None, fault: str | None = None,
                 view: str = "schematic") -> DacCurrents:
    """Cell currents and the reference current of tb_dac; view schematic or extracted (dac_steer
    only: ptat_ref stays the schematic).  Monte Carlo (runs > 0) needs its seed (the spec's: mc_plan)."""
    if runs < 0:
        raise QushapeError("runs must be >= 0")
    if runs > 0 and seed is None:
        raise QushapeError("a DAC Monte Carlo needs its seed")
    seed = 1 if seed is None else seed   # a nominal run draws nothing
    if view == "extracted" and fault:
        raise QushapeError("planted DAC faults are schematic edits: use the schematic view")
    mc = runs > 0
    c = Corner(c.fet, c.rc, c.temp, c.vdd, mm=mc)
    deck_t = (project_root() / "ngspice" / "rf_dac.cir").read_text()
    net = extracted_bench_netlist() if view == "extracted" else bench_netlist(fault)
    vals = {"LIB": section_lib(c.section), "CORNER": c.section, "NET": net, "VDD": c.vdd,
            "TEMP": c.temp, "SEED": seed, "MC": 1 if mc else 0, "RUNS": max(runs, 1)}
    deck = re.sub(r"@([A-Z_]+)@", lambda m: str(vals[m.group(1)]), deck_t)
    run = prepare_dir("tb_dac", c, f"_mc{runs}_seed{seed}" + (f"_{fault}" if fault else "")
                      + ("_extracted" if view == "extracted" else ""))
    (run / "tb_dac.cir").write_text(deck)
    log = run_deck(run / "tb_dac.cir", run, timeout=3000)
    names = ["ped", "iref", "c1", "c2", "c3", "c4", "c5"]
    rows, irefs, cur = [], [], {}
    for ln in log.splitlines():
        m = re.match(r"^(\w+)\s*=\s*(\S+)", ln)
        if m and m.group(1) in names:
            cur[m.group(1)] = float(m.group(2))
            if m.group(1) == "c5":
                if "iref" not in cur:
                    raise QushapeError(f"no reference current in the log of {run}")
                rows.append([cur[f"c{k}"] - cur["ped"] for k in range(1, 6)])
                irefs.append(cur["iref"])
                cur = {}
    if not rows:
        raise QushapeError(f"no DAC currents in the log of {run}")
    return DacCurrents(np.abs(np.array(rows)), np.array(irefs))


def cell_currents(c: Corner, runs: int = 0, seed: int | None = None, fault: str | None = None,
                  view: str = "schematic") -> np.ndarray:
    """(runs or 1, 5) cell currents in A, pedestal removed (``dac_currents(...).cells``)."""
    return dac_currents(c, runs, seed, fault, view).cells


def weight_error(currents: np.ndarray) -> np.ndarray:
    return measure.weight_error(currents, load_design()["dac"]["weights"])
