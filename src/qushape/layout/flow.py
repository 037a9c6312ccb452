"""One call for the whole check chain on a laid-out cell: DRC (both decks), LVS, ring, PEX, area, picture."""
from __future__ import annotations

import json
import time
from pathlib import Path

from ..tools import atomic_write, build_dir
from ..verify import drc, lvs, pex
from . import picture, ring
from .place import bbox_area


def check(gds: Path, cell: str, schematic: Path, sch_cell: str | None = None,
          groups: Path | None = None, area_limit_mm2: float | None = None) -> dict:
    """Run every check on ``cell`` in ``gds`` against ``schematic`` (.sch or .spice).

    Returns {'ok', 'drc', 'lvs', 'ring', 'pex', 'area', 'picture', 'seconds': {step: s}}
    and writes build/layout/<cell>/flow.json. Does not raise on a failed check.
    """
    out: dict = {"seconds": {}}
    steps = [
        ("drc", lambda: drc.drc(gds, cell)),
        ("lvs", lambda: lvs.lvs(gds, cell, schematic, sch_cell=sch_cell)),
        ("ring", lambda: ring.check_rings(gds, cell, groups)),
        ("pex", lambda: pex.pex(gds, cell)),
        ("area", lambda: bbox_area(gds, cell)),
        ("picture", lambda: str(picture.picture(gds))),
    ]
    for name, fn in steps:
        t0 = time.time()
        out[name] = fn()
        out["seconds"][name] = round(time.time() - t0, 1)
    area_ok = area_limit_mm2 is None or out["area"]["area_mm2"] <= area_limit_mm2
    out["ok"] = bool(out["drc"]["ok"] and out["lvs"]["ok"] and out["ring"]["ok"] and area_ok)
    atomic_write(build_dir("layout", cell) / "flow.json", json.dumps(out, indent=1, default=str))
    return out
