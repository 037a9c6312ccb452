"""Worst LO phase of one pulse, found by search (spec `gate.lo_phase_search`).

The design does not yet fix the LO phase under the envelope, so out_peak and
the envelope rows are judged at the worst LO phase.  A first run measures the
envelope centre; the LO zero is placed there and a coarse grid runs from it
(every `coarse_deg`: the zero and the crest-aligned phase are on it); then the
worst so far is refined by runs at +-d around it for each d of `refine_deg`
(e.g. 20, 10, 5: the bracket halves each time).  Why not the zero alone:
measured on the schematic (tt, setting 0, sigma ~110 ps at 1 GHz), the peak
against LO phase is V-shaped where the largest lobe hands over to the next,
with its minimum 20 degrees from crest alignment and 70 from the zero; a long
pulse has its minimum nearer the zero.  Every run made counts towards the
worst: never the larger of two runs.  The crest-aligned peak is reported.

The bench LO is sin(2 pi f t + ph) (ngspice `sin(0 A f 0 0 ph)`); |vout| of a
double-balanced mixer repeats every 180 degrees of LO phase, so phases are
kept in [0, 180).
"""
from __future__ import annotations

from typing import Callable

from .. import QushapeError
from ..gates import worst
from ..tables import load_spec


def settings() -> dict:
    """coarse_deg and refine_deg from spec/shaper.yaml."""
    s = load_spec()["gate"]["lo_phase_search"]
    r = s["refine_deg"]
    ok = (0 < s["coarse_deg"] <= 90 and 90 % s["coarse_deg"] == 0 and r and all(x > 0 for x in r)
          and list(r) == sorted(r, reverse=True) and r[0] < s["coarse_deg"])
    if not ok:
        raise QushapeError(f"gate.lo_phase_search in spec/shaper.yaml is not a search: {s}")
    return s


def wrap(ph: float) -> float:
    """LO source phase in [0, 180), rounded to 0.01 deg (it names run folders)."""
    return round(ph % 180.0, 2) % 180.0


def zero_phase(mu: float, f_lo: float) -> float:
    """Source phase that puts an LO zero crossing at time mu."""
    return wrap(-360.0 * f_lo * mu)


def distance(a: float, b: float) -> float:
    """Distance of two phases on the 180-degree circle."""
    d = (a - b) % 180.0
    return min(d, 180.0 - d)


def search(peaks_at: Callable[[list], dict], mu: float, f_lo: float, done: dict | None = None,
           refine: bool = True) -> dict:
    """peaks_at(phases) runs the pulse at each source phase and returns {phase: peak}.

    done: peaks already measured (the run that found mu); they count too.
    refine=False stops at the coarse grid: an upper bound of the worst peak, enough to show that a
    planted fault fails a minimum (if the bound is under the limit, the worst is too), never a gated figure.
    Returns the zero and crest phases, every phase run with its peak, the worst
    (lowest) peak with its phase and offset from the zero, and the crest peak."""
    cfg = settings()
    coarse = float(cfg["coarse_deg"])
    z = zero_phase(mu, f_lo)
    crest = wrap(z + 90.0)
    peaks = dict(done or {})
    grid = [wrap(z + k * coarse) for k in range(int(round(180.0 / coarse)))]
    peaks.update(peaks_at([ph for ph in grid if ph not in peaks]))
    for d in cfg["refine_deg"] if refine else ():   # +-d around the worst so far; not again within d/2 of a run
        low = worst("out_peak", peaks)
        nxt = [ph for ph in (wrap(low - d), wrap(low + d)) if all(distance(ph, q) > d / 2 for q in peaks)]
        if nxt:
            peaks.update(peaks_at(nxt))
    low = worst("out_peak", peaks)
    return {"zero_phase_deg": z, "crest_phase_deg": crest, "peaks": {f"{ph:g}": v for ph, v in sorted(peaks.items())},
            "worst_phase_deg": low, "worst_offset_deg": offset(low, z),
            "peak_worst": peaks[low], "peak_crest": peaks[crest], "runs": len(peaks)}


def offset(ph: float, z: float) -> float:
    """Phase ph relative to the zero phase z, in (-90, 90]."""
    d = (ph - z) % 180.0
    return round(d - 180.0 if d > 90.0 else d, 2)
