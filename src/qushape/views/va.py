"""The Verilog-A view with the design's parameters as defaults."""
from __future__ import annotations

import re
from importlib import resources
from pathlib import Path

from ..model.behav import params_from_design
from ..tools import atomic_write


def design_va(setting: int = 1) -> str:
    """shaper.va with every parameter default set from spec/design.yaml."""
    src = (resources.files("qushape.model") / "shaper.va").read_text()
    p = params_from_design(setting)
    vals = {"tau": p.tau, "iunit": p.iunit, "t0": p.t0, "t_trig": p.t_trig, "t_first": p.t_first,
            "i_tail": p.i_tail, "eta": p.eta, "peak_units": p.peak_units, "r_load": p.r_load,
            "c_side": p.c_side, "c_couple": p.c_couple, "vsw": p.lo_vsw, "lo_leak": p.lo_leak}
    vals.update({f"w{k+1}": w for k, w in enumerate(p.weights)})
    for name, v in vals.items():
        text = f"{v:.6g}"
        text = text if any(c in text for c in ".e") else text + ".0"  # keep real literals real
        src, n = re.subn(rf"(\b{name}\s*=\s*)[-+0-9.eE]+", rf"\g<1>{text}", src, count=1)
        if n != 1:
            raise RuntimeError(f"parameter {name} not found in shaper.va")
    head = f"// Written by `qushape views` from spec/design.yaml (setting {setting}); do not edit.\n"
    return head + src


def write_va(out: Path, setting: int = 1) -> Path:
    atomic_write(out, design_va(setting))
    return out
