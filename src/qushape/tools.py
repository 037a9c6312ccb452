"""Find the EDA tools and the PDK; a missing one is a one-line error."""
from __future__ import annotations

import itertools
import os
import shutil
import threading
from pathlib import Path

from . import QushapeError, project_root

KIT = "sky130A"   # the one kit the benches, decks and rule files are written for


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise QushapeError(f"required tool '{name}' not found on PATH")
    return path


def pdk_root() -> Path:
    """$PDK_ROOT, the folder holding sky130A. $PDK, when set, must name that kit: another name is
    an error here rather than a run on the wrong (or no) models."""
    kit = os.environ.get("PDK")
    if kit and kit != KIT:
        raise QushapeError(f"PDK={kit}: qushape runs on {KIT} only (set PDK={KIT} or unset it)")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise QushapeError(f"PDK not found: set PDK_ROOT to the folder holding {KIT}")
    if not (Path(root) / KIT).is_dir():
        raise QushapeError(f"PDK not found: PDK_ROOT={root} holds no {KIT} folder")
    return Path(root)


def build_root() -> Path:
    """Where runs and generated files go: build/, or $QUSHAPE_BUILD (one folder per worker when two
    test runs share a checkout, as `make test` does)."""
    return project_root() / os.environ.get("QUSHAPE_BUILD", "build")


def build_dir(*parts: str) -> Path:
    p = build_root().joinpath(*parts)
    p.mkdir(parents=True, exist_ok=True)
    return p


_TMP_SEQ = itertools.count()


def temp_path(path: Path) -> Path:
    """A hidden name beside ``path`` that no other process, thread or call uses at the same time."""
    path = Path(path)
    return path.with_name(f".{path.stem}.{os.getpid()}.{threading.get_ident()}.{next(_TMP_SEQ)}{path.suffix}.tmp")


def atomic_write(path: Path, data: str | bytes) -> None:
    """Write via a temporary file in the same folder, fsync, and rename over ``path``: a crash
    leaves the old file whole. The temporary name is this process's, thread's and call's own, so
    writers of one path at once (threads of a sweep, other processes) each rename a whole file and
    the last one stays; a failed write removes its temporary file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    raw = data.encode() if isinstance(data, str) else bytes(data)
    while True:
        tmp = temp_path(path)
        try:   # mode 0666 less the umask, as open() would give the file itself
            fd = os.open(tmp, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
            break
        except FileExistsError:   # left by a crashed process of the same pid: take the next name
            continue
    try:
        with os.fdopen(fd, "wb") as fh:
            fh.write(raw)
            fh.flush()
            os.fsync(fh.fileno())
        os.replace(tmp, path)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise
