"""Short schematic check of the whole shaper: the pulse bench at typical and
two extreme corners, the planted mixer-tail and DAC weight-4 faults, held against the table."""
from __future__ import annotations

import os

import numpy as np

from .. import measure
from ..spec import hand_envelope_sigma
from ..tables import load_design, spec_row
from ..tools import atomic_write, project_root
from .corners import Corner, short_plan
from .runner import run_parallel
from .shaper import netlist, pulse, pulse_figures

PHASES = (0.0, 90.0)  # two LO phases a quarter period apart bracket the crest position


def tap_from_drive(w: dict) -> float:
    """Tap interval seen by the DAC: (D5 rise - D1 rise) / 4."""
    vdd = w["vdd"]
    r1 = measure.crossings(w["t"], w["d1"], vdd / 2)
    r5 = measure.crossings(w["t"], w["d5"], vdd / 2)
    return float((r5[0] - r1[0]) / 4) if r1.size and r5.size else float("nan")


def cases(settings=(0, 1, 2, 3)) -> list:
    plan = short_plan()[:1] + [short_plan()[2], short_plan()[4]]  # tt, ss/hh cold slow, ff/ll hot fast
    # CI budget (a pulse is ~80 s on one core): every setting at tt, the 90 deg LO phase at setting 1,
    # the extreme settings at the extreme corners; the full corner run (qushape sim corners) does the rest
    out = [(plan[0], s, ph, None) for s in settings for ph in (PHASES if s == 1 else PHASES[:1])]
    out += [(c, s, PHASES[0], None) for c in plan[1:] for s in settings if s in (min(settings), max(settings))]
    out += [(plan[0], s, ph, "tail_half") for s in (1,) for ph in PHASES]
    out += [(plan[0], 2, PHASES[0], "dac_w4_as_2")]  # weight-4 cell built as weight 2: the envelope rows must fail
    return out


def caught(r: dict) -> bool:
    """A planted fault is caught when the row it targets fails; out_peak is a worst-LO-phase figure, so the
    tail fault is judged on the lowest peak over the phases run for it."""
    if r["fault"] == "tail_half":
        return r["peak_worst_mv"] < spec_row("out_peak")["limit"]["min"]
    return not (r["fit_ok"] and r["sigma_ok"])


def run(settings=(0, 1, 2, 3), workers: int | None = None) -> list:
    nets = {None: netlist(), **{f: netlist(fault=f) for f in ("tail_half", "dac_w4_as_2")}}
    jobs = cases(settings)

    def one(job):
        c, s, ph, fault = job
        w = pulse(c, s, lo_phase_deg=ph, net=nets[fault], tag=f"_{fault}" if fault else "")
        try:
            f = pulse_figures(w)
        except Exception as exc:  # no pulse at all is a measured failure, not a crash
            f = {"sigma_ps": float("nan"), "rms_dev_pct": float("nan"), "peak_mv": 1e3 * measure.diff_peak(w["vout"]),
                 "error": str(exc)}
        f["tau_ps"] = 1e12 * tap_from_drive(w)
        return {"corner": str(c), "setting": s, "phase": ph, "fault": fault, **f}

    workers = workers or len(os.sched_getaffinity(0))  # the CPUs this process may use (CI: 2), not the machine's
    return run_parallel([lambda j=j: one(j) for j in jobs], "shaper short benches", workers=workers)


def rows(results: list) -> list:
    """Per case: pass/fail of out_peak, envelope fit and sigma rows."""
    hs = hand_envelope_sigma(load_design())["value"]
    out = []
    for r in results:
        sig = r["sigma_ps"] / r["tau_ps"] if r["tau_ps"] == r["tau_ps"] and r["tau_ps"] > 0 else float("nan")
        dev = 100 * (sig / hs - 1)
        out.append({**r, "sigma_over_tau": sig, "sigma_dev_pct": dev,
                    "peak_ok": r["peak_mv"] >= spec_row("out_peak")["limit"]["min"],
                    "fit_ok": r["rms_dev_pct"] <= spec_row("envelope_rms_dev")["limit"]["max"],
                    "sigma_ok": abs(dev) <= spec_row("envelope_sigma")["limit"]["max_abs"]})
    for r in out:  # lowest peak over the LO phases of the same corner, setting and fault
        r["peak_worst_mv"] = min(q["peak_mv"] for q in out
                                 if (q["corner"], q["setting"], q["fault"]) == (r["corner"], r["setting"], r["fault"]))
    return out


def report(rs: list) -> str:
    lines = ["# Whole shaper, schematic view, short form", "",
             "Pulse bench `ngspice/tb_shaper_pulse.spice` on `xschem/shaper.sch`; LO 1 GHz, 0.5 V per side from 50 ohm; "
             "output 50 ohm per side. Limits: out_peak >= 100 mV, envelope RMS <= 10 % of peak, sigma/tau within 7 % "
             "of the hand figure (tau measured from the D1..D5 drive edges).", "",
             "| corner | set | LO phase | fault | tau ps | peak mV | fit RMS % | sigma/tau | verdict |", "|---|---|---|---|---|---|---|---|---|"]
    for r in rs:
        ok = r["peak_ok"] and r["fit_ok"] and r["sigma_ok"]
        v = ("caught" if caught(r) else "NOT CAUGHT") if r["fault"] else ("PASS" if ok else "FAIL: " + ", ".join(
            n for n, k in (("peak", "peak_ok"), ("fit", "fit_ok"), ("sigma", "sigma_ok")) if not r[k]))
        lines.append(f"| {r['corner']} | {r['setting']} | {r['phase']:g} | {r['fault'] or ''} | {r['tau_ps']:.1f} | "
                     f"{r['peak_mv']:.1f} | {r['rms_dev_pct']:.2f} | {r['sigma_over_tau']:.3f} | {v} |")
    return "\n".join(lines) + "\n"


def write(rs: list) -> None:
    atomic_write(project_root() / "reports" / "schematic-short.md", report(rs))
