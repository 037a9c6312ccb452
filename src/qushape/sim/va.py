"""Compile shaper.va with OpenVAF and run it in ngspice on the ideal-source bench."""
from __future__ import annotations

import os
import subprocess
from dataclasses import asdict
from importlib import resources
from pathlib import Path

import numpy as np

from .. import QushapeError, project_root
from ..model.behav import R_CM, ShaperParams, time_grid
from ..tools import build_dir, temp_path, tool
from .ngspice import read_wrdata, run_deck


def compile_va() -> Path:
    """build/va/shaper.osdi, rebuilt when the source is newer."""
    src = Path(str(resources.files("qushape.model") / "shaper.va"))
    out = build_dir("va") / "shaper.osdi"
    if not out.exists() or out.stat().st_mtime < src.stat().st_mtime:
        # compiled under a name of this process and thread, then renamed: a broken or half-written
        # .osdi (newer than the source) is never left where the next run would take it
        tmp = temp_path(out)
        try:
            proc = subprocess.run([tool("openvaf"), str(src), "-o", str(tmp)], capture_output=True, text=True)
            if proc.returncode != 0:
                raise QushapeError(f"openvaf failed: {(proc.stderr or proc.stdout).strip().splitlines()[-1]}")
            os.replace(tmp, out)
        finally:
            tmp.unlink(missing_ok=True)
    return out


def run_va(p: ShaperParams, tag: str = "run", dt: float = 0.5e-12) -> dict:
    """Simulate the VA twin; waveforms interpolated onto the model's time grid."""
    osdi = compile_va()
    t = time_grid(p, dt)
    run = build_dir("va", tag)
    vals = asdict(p)
    for k in range(5):
        vals[f"w{k+1}"] = p.weights[k]
        vals[f"e{k+1}"] = p.cell_err[k]
    vals.update(peak_units=p.peak_units, r_cm=R_CM, dt=dt, t_stop=t[-1] + dt,
                osdi=osdi, out="out.txt")
    template = (project_root() / "ngspice" / "tb_va_shaper.spice").read_text()
    deck = run / "tb_va_shaper.spice"
    deck.write_text(template.format(**vals))
    run_deck(deck, run, kit=False)   # no kit models: no PDK needed
    w = read_wrdata(run / "out.txt")
    tv = w["time"]
    vout = np.interp(t, tv, w[[k for k in w if k.startswith("v(outp")][0]])
    env = np.interp(t, tv, w["v(env)"]) * 1e-3
    return {"t": t, "vout": vout, "env": env}
