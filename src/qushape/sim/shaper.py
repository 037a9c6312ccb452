"""Benches on the whole shaper (xschem/shaper.sch) at one corner."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import numpy as np

from .. import QushapeError, measure, project_root
from ..tools import atomic_write, build_dir, pdk_root, tool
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


T_TRIG, T_FALL = 1e-9, 7e-9   # trigger rise and fall of tb_shaper_pulse (50 ps edges)


def pulse_body(net: Path, setting: int, f_lo: float, lo_phase_deg: float = 0.0) -> str:
    """ngspice/tb_shaper_pulse.spice filled in: enabled, the setting's selects, one trigger, the LO at
    its source phase (the corner header is the runner's)."""
    return (project_root() / "ngspice" / "tb_shaper_pulse.spice").read_text().format(
        netlist=net, en="{vdd}", s0="{vdd}" if setting & 1 else 0, s1="{vdd}" if setting & 2 else 0,
        t_trig=T_TRIG, t_trig_r=T_TRIG + 50e-12, t_fall=T_FALL, t_fall_r=T_FALL + 50e-12,
        lo_amp=0.5, lo_amp_n=-0.5, f_lo=f_lo, ph=lo_phase_deg)


def pulse(c: Corner, setting: int, f_lo: float = F_LO, lo_phase_deg: float = 0.0, net: Path | None = None,
          tag: str = "", probe: str = "tail", t_stop: float = 10e-9, seed: int | None = None,
          record: bool = False) -> dict:
    """One trigger through the whole shaper; returns waveforms on a 1 ps grid.

    probe="tail": env is the mixer tail current difference (schematic only);
    probe="out": only outputs, supply and D1/D5 are probed (names that survive
    extraction), env is None: take it from an I/Q pair (qushape.sim.extracted).
    record: also return "boundary", every net the LO-driven block takes from the timing half
    (``net`` must be ``metered``), for ``replay_netlist``."""
    net = net or netlist()
    if t_stop != 10e-9:   # a longer record only (same trigger): its own run folder
        tag = f"_rec{t_stop * 1e9:g}ns{tag}"
    body = pulse_body(net, setting, f_lo, lo_phase_deg)
    bench = {"tail": "tb_shaper_pulse", "out": "tb_shaper_pulse_out"}[probe]
    ctl = (project_root() / "ngspice" / f"{bench}.control").read_text().format(t_stop=t_stop)
    if seed is not None:   # Monte Carlo (c.mm): this run's mismatch is drawn at parse time from its seed
        body = body + f"\n.option seed={seed}\n"
        tag = f"_seed{seed}{tag}"
    outputs = ("out.txt",)
    if record:
        ctl, outputs = _recording(ctl, net), ("out.txt", "boundary.txt")
    res = run_bench(bench, body, ctl, c, extra=f"_s{setting}_lo{f_lo/1e9:g}_ph{lo_phase_deg:g}{tag}", outputs=outputs)
    w = res["out.txt"]
    out = {"t": w["time"], "vout": w["vdiff"], "env": w.get("ienv"), "isup": w["isup"],
           "d1": w["v(x1.d1)"], "d5": w["v(x1.d5)"], "vdd": c.vdd}
    if record:
        out["boundary"] = res["boundary.txt"]
    return out


# ---------------------------------------------------------------- the timing half replayed
# The LO drives only the analog block (gilbert_rf); the timing half (trig_win, ctbv_timing, dbuf) sees
# the same trigger and ideal supply whatever the LO phase.  A phase search therefore runs the whole
# shaper once, recording every net the analog block takes from the timing half, and runs each further
# phase on the analog block alone, driven by that record (a third of the run time).  The search checks
# one phase both ways (qushape.sim.benches.shaper_search).
ANALOG = "xrf"                 # the LO-driven instance of the shaper subckt
METER = "VMIREF"               # 0 V meter in the one net it takes as a current
CURRENT_NET = "IREF_DAC"
PWL_TOL_V, PWL_TOL_I = 0.5e-3, 1e-3   # replay sources: volts; fraction of the current's largest value


def _shaper_subckt(text: str) -> re.Match:
    m = re.search(r"^\.subckt shaper ([^\n]*)\n(.*?)^\.ends", text, flags=re.M | re.S | re.I)
    if not m:
        raise QushapeError("no .subckt shaper in the netlist")
    return m


def boundary_nets(net: Path) -> list:
    """Nets the analog instance takes as voltages from the timing half: its pins that are neither shaper
    ports nor its current input."""
    m = _shaper_subckt(Path(net).read_text())
    ports = set(m.group(1).split())
    line = re.search(rf"^{ANALOG}\s+([^\n]*)$", m.group(2), flags=re.M)
    if not line:
        raise QushapeError(f"no instance {ANALOG} in the shaper subckt")
    pins = line.group(1).split()[:-1]
    return list(dict.fromkeys(n for n in pins if n not in ports | {CURRENT_NET, f"{CURRENT_NET}_M"}))


def metered(net: Path) -> Path:
    """A copy of the netlist with a 0 V meter between the timing half and the analog instance's
    current input, beside it (shaper_metered.spice)."""
    text = Path(net).read_text()
    m = _shaper_subckt(text)
    body, n = re.subn(rf"^({ANALOG}\s[^\n]*?)\b{CURRENT_NET}\b", rf"\g<1>{CURRENT_NET}_M", m.group(2), count=1,
                      flags=re.M)
    if n != 1:
        raise QushapeError(f"{ANALOG} takes no {CURRENT_NET}")
    body += f"{METER} {CURRENT_NET} {CURRENT_NET}_M 0\n"
    out = Path(net).with_name(f"{Path(net).stem}_metered.spice")
    atomic_write(out, text[:m.start(2)] + body + text[m.end(2):])
    return out


def _recording(ctl: str, net: Path) -> str:
    """The control script with the boundary nets (and the meter's current) linearized and written to
    boundary.txt."""
    vecs = [f"v(x1.{n.lower()})" for n in boundary_nets(net)] + [f"i(v.x1.{METER.lower()})"]
    ctl, n = re.subn(r"^(linearize [^\n]*)$", lambda m: m.group(1) + " " + " ".join(vecs), ctl, flags=re.M)
    if n != 1:
        raise QushapeError("pulse control: no linearize line to record the boundary with")
    return ctl + "\nwrdata boundary.txt " + " ".join(vecs) + "\n"


def pwl_points(t: np.ndarray, y: np.ndarray, tol: float) -> list:
    """Indices of a piecewise-linear fit of y(t) within tol everywhere (greedy: each segment as long as
    the samples it spans stay within tol of the chord)."""
    keep, a, n = [0], 0, len(t)
    while a < n - 1:
        b = a + 1
        while b + 1 < n:
            seg = slice(a, b + 2)
            chord = y[a] + (y[b + 1] - y[a]) * (t[seg] - t[a]) / (t[b + 1] - t[a])
            if np.max(np.abs(y[seg] - chord)) > tol:
                break
            b += 1
        keep.append(b)
        a = b
    return keep


def replay_netlist(net: Path, boundary: dict, out: Path) -> Path:
    """The metered netlist with the timing half replaced by sources that replay a recorded run: a
    voltage source on each boundary net, a current source into the analog block's current input."""
    text = Path(net).read_text()
    m = _shaper_subckt(text)
    ports, t = set(m.group(1).split()), boundary["time"]

    def pwl(y, tol):
        return " ".join(f"{t[i]:.6g} {y[i]:.7g}" for i in pwl_points(t, y, tol))

    def nets(ln):   # an element line's nets: the tokens before its model or subckt name and parameters
        return [x for x in ln.split()[1:] if "=" not in x][:-1]

    keep = [ln for ln in m.group(2).splitlines()
            if ln.startswith(ANALOG + " ") or re.match(r"^[xXcCrR]", ln) and set(nets(ln)) <= ports]
    src = [f"VR_{n} {n} VSS pwl({pwl(boundary[f'v(x1.{n.lower()})'], PWL_TOL_V)})" for n in boundary_nets(net)]
    i = boundary[f"i(v.x1.{METER.lower()})"]
    src.append(f"IR_{CURRENT_NET} VDD {CURRENT_NET}_M pwl({pwl(i, PWL_TOL_I * float(np.max(np.abs(i))))})")
    atomic_write(out, text[:m.start(2)] + "\n".join(src + keep) + "\n" + text[m.end(2):])
    return out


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
