"""PNG of a layout through KLayout in batch (klayout -zz with pya.LayoutView)."""
from __future__ import annotations

import subprocess
from pathlib import Path

from .. import QushapeError
from ..tools import atomic_write, build_dir, pdk_root, tool

_SCRIPT = """
import pya
view = pya.LayoutView()
view.load_layout(gds, 0)
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, int(width), int(height))
"""


def picture(gds: Path, png: Path | None = None, width: int = 1600, height: int = 900) -> Path:
    """Render ``gds`` (all layers, full hierarchy) to ``png``; default build/layout/<stem>/<stem>.png."""
    gds = Path(gds).resolve()
    png = Path(png) if png else build_dir("layout", gds.stem) / f"{gds.stem}.png"
    png = png.resolve()
    png.parent.mkdir(parents=True, exist_ok=True)
    script = png.parent / "picture.py"
    atomic_write(script, _SCRIPT)
    lyp = pdk_root() / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    cmd = [tool("klayout"), "-zz", "-nc", "-rx", "-rd", f"gds={gds}", "-rd", f"png={png}",
           "-rd", f"lyp={lyp if lyp.is_file() else ''}", "-rd", f"width={width}", "-rd", f"height={height}",
           "-r", str(script)]
    if png.exists():
        png.unlink()
    r = subprocess.run(cmd, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    if not png.is_file():
        raise QushapeError(f"klayout wrote no picture: {(r.stderr or r.stdout).strip().splitlines()[-1:]}")
    return png
