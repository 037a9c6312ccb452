"""Benches on the whole shaper (xschem/shaper.sch) at one corner."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import numpy as np

from .. import QushapeError, measure, project_root
from ..tools import build_dir, pdk_root, tool
from .corners import Corner, row_lo
from .runner import run_bench

F_LO = row_lo("out_peak")   # the pulse benches' LO: the out_peak row's condition


def netlist(cell: str = "shaper", fault: str | None = None) -> Path:
    """xschem netlist of a cell into build/net/ (a planted fault edits a copy)."""
    out = build_dir("net")
    rc = pdk_root() / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    sch = project_root() / "xschem" / f"{cell}.sch"
    if not sch.is_file():
        raise QushapeError(f"schematic {sch.name} not found")
    proc = subprocess.run([tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", "set top_is_subckt 1",
                           "-o", str(out), "-N", f"{cell}.spice", str(sch)], cwd=sch.parent, capture_output=True, text=True)
    net = out / f"{cell}.spice"
    if proc.returncode != 0 or not net.is_file():
        raise QushapeError(f"xschem could not netlist {sch.name}")
    if fault:
        net = plant(net, fault)
    return net


def _halve(m) -> str:
    """Both multiplier fields of a matched device line (groups 2 and 4) halved."""
    return f"{m.group(1)}{int(m.group(2))//2}{m.group(3)}{int(m.group(4))//2}"


FAULTS = {
    # mixer tail device XMTA halved (planted on a copy, never in the design)
    "tail_half": (r"^(XMTA .*?mult=)(\d+)( m=)(\d+)", _halve),
    # weight-4 DAC cell built with weight-2 unit count
    "dac_w4_as_2": (r"^(XMU3 .*?mult=)(\d+)( m=)(\d+)", _halve),
    # ptat_ref core ratio 1:8 built as 1:4 (Q8 with half its devices): dVbe = VT ln 4, reference x ln4/ln8 = 2/3
    "ptat_q8_as_4": (r"^(XQ8 .*?pnp_05v5\S* m=)(\d+)( mult=)(\d+)", _halve),
}


def plant(net: Path, fault: str) -> Path:
    if fault not in FAULTS:
        raise QushapeError(f"unknown fault {fault!r}: choose one of {', '.join(FAULTS)}")
    pat, rep = FAULTS[fault]
    text, n = re.subn(pat, rep, net.read_text(), flags=re.M | re.S)
    if n != 1:
        raise QushapeError(f"fault {fault}: expected one device to edit, found {n}")
    out = net.with_name(f"{net.stem}_{fault}.spice")
    out.write_text(text)
    return out


def pulse(c: Corner, setting: int, f_lo: float = F_LO, lo_phase_deg: float = 0.0, net: Path | None = None,
          tag: str = "", probe: str = "tail", t_stop: float = 10e-9, seed: int | None = None) -> dict:
    """One trigger through the whole shaper; returns waveforms on a 1 ps grid.

    probe="tail": env is the mixer tail current difference (schematic only);
    probe="out": only outputs, supply and D1/D5 are probed (names that survive
    extraction), env is None: take it from an I/Q pair (qushape.sim.extracted)."""
    net = net or netlist()
    root = project_root() / "ngspice"
    t_trig, t_fall = 1e-9, 7e-9
    if t_stop != 10e-9:   # a longer record only (same trigger): its own run folder
        tag = f"_rec{t_stop * 1e9:g}ns{tag}"
    body = (root / "tb_shaper_pulse.spice").read_text().format(
        netlist=net, en="{vdd}", s0="{vdd}" if setting & 1 else 0, s1="{vdd}" if setting & 2 else 0,
        t_trig=t_trig, t_trig_r=t_trig + 50e-12, t_fall=t_fall, t_fall_r=t_fall + 50e-12,
        lo_amp=0.5, lo_amp_n=-0.5, f_lo=f_lo, ph=lo_phase_deg)
    bench = {"tail": "tb_shaper_pulse", "out": "tb_shaper_pulse_out"}[probe]
    ctl = (root / f"{bench}.control").read_text().format(t_stop=t_stop)
    if seed is not None:   # Monte Carlo (c.mm): this run's mismatch is drawn at parse time from its seed
        body = body + f"\n.option seed={seed}\n"
        tag = f"_seed{seed}{tag}"
    w = run_bench(bench, body, ctl, c, extra=f"_s{setting}_lo{f_lo/1e9:g}_ph{lo_phase_deg:g}{tag}")["out.txt"]
    return {"t": w["time"], "vout": w["vdiff"], "env": w.get("ienv"), "isup": w["isup"],
            "d1": w["v(x1.d1)"], "d5": w["v(x1.d5)"], "vdd": c.vdd}


def tap_from_drive(w: dict) -> float:
    """Tap interval seen by the DAC: (D5 rise - D1 rise) / 4."""
    vdd = w["vdd"]
    r1 = measure.crossings(w["t"], w["d1"], vdd / 2)
    r5 = measure.crossings(w["t"], w["d5"], vdd / 2)
    return float((r5[0] - r1[0]) / 4) if r1.size and r5.size else float("nan")


def pulse_figures(w: dict) -> dict:
    """Spec figures of one shaper pulse: the tap interval seen by the DAC (drive edges), the envelope
    fit (sigma held at the hand figure for that interval, and free), sigma/tau against the hand figure,
    peak, spectrum and mean supply current."""
    from ..spec import hand_envelope_sigma
    from ..tables import load_design
    t, tau = w["t"], tap_from_drive(w)
    hs = hand_envelope_sigma(load_design())["value"]
    fit = measure.envelope_fit(t, w["env"] - np.median(w["env"]), sigma_hold=hs * tau)
    sp = measure.centre_and_bw(t, w["vout"])
    sig = fit["sigma"] / tau
    return {"tau_ps": 1e12 * tau, "sigma_ps": 1e12 * fit["sigma"], "mu_s": fit["mu"],
            "rms_dev_pct": fit["rms_dev_pct"], "rms_free_pct": fit["rms_free_pct"],
            "sigma_over_tau": sig, "sigma_dev_pct": 100 * (sig / hs - 1),
            "peak_mv": 1e3 * measure.diff_peak(w["vout"]),
            "fc_ghz": sp["fc"] / 1e9, "bw_ghz": sp["bw"] / 1e9, "i_avg_ma": 1e3 * measure.avg_current(t, w["isup"])}
