"""Run ngspice in batch and read wrdata output.

Every ngspice process of the package starts in ``ngspice()``: in a run folder of its own (one per
worker), which ``prepare_run`` gives a ``.spiceinit`` with one thread (``set num_threads=1``) and, for
decks on the kit's models, the kit's spinit (``set ngbehavior=hsa``, ``set ng_nomodcheck``). ngspice
sources the first ``.spiceinit`` it finds: the current folder, then $SPICE_USERINIT_DIR, then $HOME
(ngspice(1), -n; measured with ngspice 45). ngspice starts with the run folder as its current folder
and both variables pointing at it, so the user's ``~/.spiceinit`` (or an empty HOME in CI) never counts.
"""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

import numpy as np

from .. import QushapeError
from ..tools import KIT, atomic_write, pdk_root, tool

ONE_THREAD = "set num_threads=1\n"


def spiceinit_text(kit: bool = True) -> str:
    """The run folder's .spiceinit: the kit's spinit (kit=True) and one thread."""
    if not kit:
        return "* qushape run folder (no kit models)\n" + ONE_THREAD
    spinit = pdk_root() / KIT / "libs.tech" / "ngspice" / "spinit"
    text = spinit.read_text() if spinit.is_file() else "set ngbehavior=hsa\nset ng_nomodcheck\n"
    return text + "\n" + ONE_THREAD


def prepare_run(folder: Path, kit: bool = True) -> Path:
    """Make ``folder`` a run folder: created, holding the .spiceinit of ``spiceinit_text``."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rc, text = folder / ".spiceinit", spiceinit_text(kit)
    if not rc.is_file() or rc.read_text() != text:
        atomic_write(rc, text)
    return folder


def ngspice(deck: Path, cwd: Path, timeout: float, kit: bool = True) -> subprocess.CompletedProcess:
    """``ngspice -b deck`` in the run folder ``cwd`` (prepared here); a timeout is a one-line error."""
    exe = tool("ngspice")
    deck, cwd = Path(deck).resolve(), prepare_run(cwd, kit).resolve()
    env = {**os.environ, "HOME": str(cwd), "SPICE_USERINIT_DIR": str(cwd), "OMP_NUM_THREADS": "1"}
    try:
        return subprocess.run([exe, "-b", str(deck)], cwd=cwd, env=env, capture_output=True, text=True,
                              timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as exc:
        raise QushapeError(f"ngspice did not finish {deck.name} within {timeout:.0f} s") from exc


def run_deck(deck: Path, cwd: Path, timeout: float = 3000.0, kit: bool = True) -> str:
    """Run one deck; raise with the first error line when ngspice fails. The timeout is
    generous: an extracted whole-shaper pulse takes ~4 min alone and far longer on a loaded
    2-core machine. kit=False: a deck on no kit models (the Verilog-A twin) needs no PDK."""
    proc = ngspice(deck, cwd, timeout, kit)
    log = proc.stdout + proc.stderr
    atomic_write(Path(cwd) / (Path(deck).stem + ".log"), log)
    bad = [ln for ln in log.splitlines() if ln.lower().startswith(("error", "fatal")) or "cannot" in ln.lower()]
    if proc.returncode != 0 or bad:
        first = bad[0] if bad else f"exit code {proc.returncode}"
        raise QushapeError(f"ngspice failed on {Path(deck).name}: {first.strip()}")
    return log


def read_wrdata(path: Path) -> dict:
    """wrdata with wr_singlescale and wr_vecnames: one time column, then vectors."""
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n: data[:, i] for i, n in enumerate(names)}
