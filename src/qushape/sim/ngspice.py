"""Run ngspice in batch and read wrdata output."""
from __future__ import annotations

import subprocess
from pathlib import Path

import numpy as np

from .. import QushapeError
from ..tools import tool


def run_deck(deck: Path, cwd: Path, timeout: float = 3000.0) -> str:
    """Run one deck; raise with the first error line when ngspice fails. The timeout is
    generous: an extracted whole-shaper pulse takes ~4 min alone and far longer on a loaded
    2-core machine."""
    exe = tool("ngspice")
    try:
        proc = subprocess.run([exe, "-b", str(deck)], cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise QushapeError(f"ngspice did not finish {deck.name} within {timeout:.0f} s") from exc
    log = proc.stdout + proc.stderr
    (cwd / (deck.stem + ".log")).write_text(log)
    bad = [ln for ln in log.splitlines() if ln.lower().startswith(("error", "fatal")) or "cannot" in ln.lower()]
    if proc.returncode != 0 or bad:
        first = bad[0] if bad else f"exit code {proc.returncode}"
        raise QushapeError(f"ngspice failed on {deck.name}: {first.strip()}")
    return log


def read_wrdata(path: Path) -> dict:
    """wrdata with wr_singlescale and wr_vecnames: one time column, then vectors."""
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n: data[:, i] for i, n in enumerate(names)}
