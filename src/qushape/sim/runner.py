"""Run ngspice decks of the transistor benches, one process per core."""
from __future__ import annotations

import os
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from ..tools import build_dir
from .corners import Corner, section_lib
from .ngspice import prepare_run, read_wrdata, run_deck


def header(c: Corner) -> str:
    """Model library, temperature and supply of one corner."""
    return "\n".join([f".lib {section_lib(c.section)} {c.section}", f".temp {c.temp:g}", f".param vdd={c.vdd:g}",
                      ".options klu method=gear", ""])


def prepare_dir(bench: str, c: Corner, extra: str = "") -> Path:
    """build/sim/<bench>/<corner tag><extra>: the run folder of one bench point (ngspice.prepare_run)."""
    return prepare_run(build_dir("sim", bench, c.tag + extra))


def run_bench(bench: str, body: str, control: str, c: Corner, extra: str = "", outputs=("out.txt",)) -> dict:
    """Write deck = corner header + netlist body + control; run; read outputs."""
    run = prepare_dir(bench, c, extra)
    deck = run / f"{bench}.spice"
    deck.write_text(f"* {bench} at {c}\n" + header(c) + body + "\n.control\n" + control + "\nquit\n.endc\n.end\n")
    run_deck(deck, run)
    return {name: read_wrdata(run / name) for name in outputs}


def run_parallel(jobs: list, label: str = "", workers: int | None = None, quiet: bool = False) -> list:
    """jobs: zero-argument callables.  Results in job order; progress on stderr (quiet: none, for
    runs nested inside a job that reports its own progress)."""
    workers = workers or max(1, os.cpu_count() or 1)
    results = [None] * len(jobs)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futs = {pool.submit(j): i for i, j in enumerate(jobs)}
        for n, f in enumerate(as_completed(futs), 1):
            results[futs[f]] = f.result()
            if quiet:
                continue
            bar = "#" * int(30 * n / len(jobs))
            print(f"\r[{bar:<30}] {n}/{len(jobs)} {label}", end="" if n < len(jobs) else "\n",
                  file=sys.stderr, flush=True)
    return results
