"""Find the EDA tools and the PDK; a missing one is a one-line error."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

from . import QushapeError, project_root


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise QushapeError(f"required tool '{name}' not found on PATH")
    return path


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A").is_dir():
        raise QushapeError("PDK not found: set PDK_ROOT to the folder holding sky130A")
    return Path(root)


def build_dir(*parts: str) -> Path:
    p = project_root().joinpath("build", *parts)
    p.mkdir(parents=True, exist_ok=True)
    return p


def atomic_write(path: Path, text: str) -> None:
    """Write via a temporary file and rename, so a crash leaves the old file whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
