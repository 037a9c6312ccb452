"""LO front end of an LO-referenced timing core (issue 12): the squarer ``xschem/lo_sq`` (differential sine LO to
rail-to-rail CK/CKB) and a chain of TSPC divide-by-2 cells ``xschem/lo_div2``, each measured on the short bench
``xschem/tb_arch_lofront.sch`` (parameters ``ngspice/arch_lofront.spice``, control ``arch_lofront.control``) with
its hand figure beside it.

Where the squarer taps the LO: on LOP/LON themselves (the pins, before the mixer's own 20x20 um coupling MIMs),
through its own 6x6 um MIMs into self-biased inverters.  Tapping after the mixer's coupling (GLP/GLN) would put
its gates behind the mixer's 0.8 pF series MIM and bias them at the quad's VCM (~1.3 V), far from an inverter's
trip point (duty error), and would couple the squarer's kick-back straight onto the quad gates.

Why TSPC for the divider: one clock phase (no CK/CKB skew to manage), 9 devices + an output inverter, and at
2 GHz it needs only two series discharges in a half period; a static master-slave latch pair needs both phases
and about twice the switched capacitance.  Its dynamic nodes hold for nanoseconds at the slowest clock here
(the last stage at 0.5 GHz / 8), far above the leakage time.

    python -m qushape.arch.lofront [--jobs 1]
"""
from __future__ import annotations

import json
import math
import re
import sys
from dataclasses import dataclass, replace

import numpy as np

from .. import QushapeError, project_root
from . import study_main
from ..gates import limits
from ..tables import spec_row
from ..tools import atomic_write
from ..sim.corners import Corner, full_plan, gate_corners, pair_corners, row_los, row_vdd
from ..sim.rf import ALO, lo_phasor, render
from ..sim.runner import run_bench, run_parallel
from ..sim.tapdelay import netlist

BENCH = "tb_arch_lofront"
STAGES = ("sq", "d1", "d2", "d3", "d4")                        # chain order: squarer, then divide-by-2 cells
INSTANCE = {"sq": "xsq", **{f"d{k}": f"xd{k}" for k in range(1, 5)}}
SUPPLY = {"sq": "i(vvsq)", **{f"d{k}": f"i(vvd{k})" for k in range(1, 5)}}
OUTPUT = {"sq": "v(ck0)", **{f"d{k}": f"v(q{k})" for k in range(1, 5)}}
DIVIDE = {s: 2 ** i for i, s in enumerate(STAGES)}               # output period in LO periods
C_LOAD = 5e-15            # ideal load on the last output (and the dummy divider's), F
BENCH_LOAD = {"q4": C_LOAD, "qdum": C_LOAD}                    # the bench's ideal caps, by net
T_SETTLE = 4e-9           # bias of the self-biased inputs settles in R_fb (C_c + C_g) ~ 10 ns from zero, but
                          # the run starts at its operating point: 4 ns lets the dividers leave their op state
STEP = 4e-12              # print step = largest time step of the transient
T_DISABLED = 100e-9       # disabled run: the LO pumps the dead rails' nodes through the MIMs at first (up to
                          # ~0.4 uA, decaying over 100s of ns): its last 8 LO periods are reported, an upper bound

# hand constants of a 1.8 V SKY130 device (4.1 nm oxide): typical values, not corner-dependent
COX = 8.3e-15             # F/um^2, gate oxide
COV = 0.25e-15            # F/um per side, gate overlap + fringe
CJ_W = 0.5e-15            # F per um of width, one drain/source (0.29 um deep diffusion + sidewall)
MIM_CA, MIM_DW = 2e-15, 0.15   # F/um^2 and um: the kit's cap_mim_m3_1 area term, C = ca (w + dw)(l + dw)
IDSAT = {"nfet": 500e-6, "pfet": 200e-6}    # A/um at VGS = VDD = 1.8 V, typical
I_OFF_HVT = 1e-9          # A/um: off hvt pfet at ff 125 C (docs/design-timing.md 2.1)
DIFF_EXT = 0.29           # um: source/drain diffusion length of xschem's ad/as (W * 0.29)
ROUTING = 2.5             # area: routing factor over the sum of device areas
K_B = 1.380649e-23
EN_NETS = ("en", "EN")    # the enable net of the bench and of a cell netlisted alone


@dataclass(frozen=True)
class Device:
    """One kit device of a flattened netlist: kind nfet/pfet/mim/res; nodes as in SPICE (fets: D G S B)."""
    name: str
    kind: str
    nodes: tuple
    w: float
    l: float
    m: int = 1
    model: str = ""


# ---------------------------------------------------------------- netlist: devices of the bench, flattened
def _joined_lines(text: str) -> list:
    """SPICE lines with '+' continuations joined."""
    out: list = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    return out


def _device(name: str, words: list) -> Device | None:
    model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
    if model is None:
        return None
    prm = dict(re.findall(r"(\w+)=('[^']*'|\S+)", " ".join(words)))
    nodes = tuple(words[:words.index(model)])
    kind = ("mim" if "cap_mim" in model else "res" if "res_" in model
            else "nfet" if "nfet" in model else "pfet" if "pfet" in model else None)
    if kind is None:
        raise QushapeError(f"{name}: device model {model} not handled by the hand figures")
    w = float(prm.get("W", 0.35))     # a res_high_po_0p35 has no W: its width is in its name
    return Device(name, kind, nodes, w, float(prm["L"]), int(float(prm.get("mult", prm.get("MF", 1)))),
                  model.removeprefix("sky130_fd_pr__"))


def parse_netlist(text: str) -> tuple:
    """(subckts, top): subckts {name: (pins, [Device | (inst, nets, cell)])}, top [(inst, nets, cell)] of an
    xschem netlist (the top level sits between '**.subckt' and '**.ends')."""
    subckts, top, cur = {}, [], None
    for ln in _joined_lines(text):
        words = ln.split()
        if not words or ln.startswith("*") and not ln.startswith("**.subckt"):
            continue
        if words[0].lower() == ".subckt":
            cur = subckts.setdefault(words[1], (words[2:], []))[1]
        elif words[0] == "**.subckt":
            cur = top
        elif words[0].lower() == ".ends":
            cur = None
        elif cur is not None and words[0][0] in "xX":
            dev = _device(words[0], words[1:])
            cur.append(dev if dev else (words[0], tuple(words[1:-1]), words[-1]))
    return subckts, top


def flatten(text: str) -> list:
    """Every kit device of the top level's subckt instances, nodes renamed '<inst>.<node>' unless a pin."""
    subckts, top = parse_netlist(text)
    devices = []
    for inst, nets, cell in top:
        if cell not in subckts:
            continue
        pins, body = subckts[cell]
        rename = dict(zip(pins, nets))
        for d in body:
            if isinstance(d, Device):
                nodes = tuple(rename.get(n, f"{inst}.{n}") for n in d.nodes)
                devices.append(replace(d, name=f"{inst}.{d.name}", nodes=nodes))
    return devices


# ---------------------------------------------------------------- hand figures from device sizes
def gate_cap(d: Device) -> float:
    return d.m * (COX * d.w * d.l + 2 * COV * d.w)


def mim_cap(d: Device) -> float:
    return d.m * MIM_CA * (d.w + MIM_DW) * (d.l + MIM_DW)


def node_cap(devices: list, node: str) -> float:
    """Gate and junction capacitance on a node (F); MIM plates are coupling, not load, and are left out."""
    c = 0.0
    for d in devices:
        if d.kind in ("nfet", "pfet"):
            dr, g, s, _ = d.nodes
            c += gate_cap(d) * (g == node) + d.m * CJ_W * d.w * ((dr == node) + (s == node))
    return c


def series(a: float, b: float) -> float:
    return a * b / (a + b) if a + b > 0 else 0.0


def input_cap(devices: list, pin: str) -> float:
    """Hand capacitance on a pin that feeds gates through coupling MIMs: each MIM in series with the gates
    behind it (the inner node's resistors and the inverter's Miller gain left out)."""
    c = 0.0
    for d in devices:
        if d.kind == "mim" and pin in d.nodes:
            inner = d.nodes[1] if d.nodes[0] == pin else d.nodes[0]
            c += series(mim_cap(d), sum(gate_cap(g) for g in devices if g.kind in ("nfet", "pfet") and g.nodes[1] == inner))
    return c


def block_devices(devices: list, inst: str) -> list:
    return [d for d in devices if d.name.startswith(inst + ".")]


def switching_nodes(devices: list, inst: str) -> list:
    """Nodes the block charges from its supply: drains/sources of its fets gated by a signal.  Left out: the
    rails (every node some fet takes as bulk) and the static nodes that enable-gated fets drive (ENB, VDDL)."""
    fets = [d for d in block_devices(devices, inst) if d.kind in ("nfet", "pfet")]
    rails = {d.nodes[3] for d in devices if d.kind in ("nfet", "pfet")}
    gated = [d for d in fets if d.nodes[1] in EN_NETS or d.nodes[1].endswith(".ENB")]
    static = rails | {n for d in gated for n in (d.nodes[0], d.nodes[2])}
    return sorted({n for d in fets if d not in gated for n in (d.nodes[0], d.nodes[2])} - static)


def hand_current(devices: list, stage: str, vdd: float, f_lo: float) -> float:
    """Switching current of one block: sum over its nodes of C_node * VDD * f_node, every node of the block
    toggling at the block's output rate (the squarer's at f_LO, divider k's at f_LO / 2^k), full swing."""
    inst = INSTANCE[stage]
    f_node = f_lo / DIVIDE[stage]
    return sum((node_cap(devices, n) + BENCH_LOAD.get(n, 0.0)) * vdd * f_node for n in switching_nodes(devices, inst))


def stage_time(devices: list, node: str, driver_w: float, kind: str, vdd: float, stack: int = 1) -> float:
    """Time for a driver of width driver_w (um, `stack` devices in series) to move a node by VDD: C V / I."""
    return node_cap(devices, node) * vdd / (IDSAT[kind] * driver_w / stack)


def fmax_divider(devices: list, inst: str, vdd: float) -> float:
    """TSPC: in the CK-high half period Y discharges through two series nfets (M5, M6), then DQ through two
    (M8, M9): f_max = 1 / (2 (t_Y + t_DQ)) at the cell's input, t = C V / (Idsat W / 2)."""
    w = {d.name.split(".")[-1]: d.w for d in block_devices(devices, inst)}
    t = (stage_time(devices, f"{inst}.Y", w["XM5"], "nfet", vdd, 2)
         + stage_time(devices, f"{inst}.DQ", w["XM8"], "nfet", vdd, 2))
    return 1.0 / (2 * t)


def fmax_squarer(devices: list, inst: str, vdd: float) -> float:
    """Inverter chain: each output must slew fully within a half LO period, on its weaker (pfet) side:
    f_max = 1 / (2 max_stage C_out V / (Idsat_p W_p))."""
    worst = 0.0
    for d in block_devices(devices, inst):
        if d.kind == "pfet" and d.nodes[0] in switching_nodes(devices, inst):
            worst = max(worst, stage_time(devices, d.nodes[0], d.w * d.m, "pfet", vdd))
    return 1.0 / (2 * worst)


def device_area(d: Device) -> float:
    """Footprint in um^2: fet W (L + 2 diffusions), MIM W L, poly resistor 0.35 L."""
    if d.kind in ("nfet", "pfet"):
        return d.m * d.w * (d.l + 2 * DIFF_EXT)
    return d.m * (d.w * d.l if d.kind == "mim" else 0.35 * d.l)


def hand_area(devices: list, insts: list) -> float:
    """Sum of device areas x routing factor, mm^2."""
    return ROUTING * sum(device_area(d) for i in insts for d in block_devices(devices, i)) * 1e-6


def hand_jitter(devices: list, f_lo: float, a_lo: float, vdd: float, temp_c: float) -> float:
    """Added rms jitter, output noise over slope: the squarer's two sine-like nodes (input A after the MIM,
    first output B) carry kT/C each against the input slope 2 pi f A_in (A_in = A_LO C_c / (C_c + C_g));
    each divider adds its state node DQ, a full-swing edge: kT/C over VDD / t_edge, t_edge = C V / (Idsat_n W / 2)."""
    kt = K_B * (temp_c + 273.15)
    inst = INSTANCE["sq"]
    mim = next(d for d in block_devices(devices, inst) if d.kind == "mim")
    a_node = mim.nodes[1]
    c_a = node_cap(devices, a_node)
    a_in = a_lo * series(mim_cap(mim), c_a) / c_a
    b_node = next(d.nodes[0] for d in devices if d.kind == "nfet" and d.nodes[1] == a_node)
    sine = (kt / (c_a + mim_cap(mim)) + kt / node_cap(devices, b_node)) / (2 * math.pi * f_lo * a_in) ** 2
    edges = 0.0
    for s in STAGES[1:]:
        inst = INSTANCE[s]
        c = node_cap(devices, f"{inst}.DQ")
        w = next(d.w for d in block_devices(devices, inst) if d.name.endswith(".XM8"))
        slope = vdd / stage_time(devices, f"{inst}.DQ", w, "nfet", vdd, 2)
        edges += kt / c / slope ** 2
    return math.sqrt(sine + edges)


def hand_disabled(devices: list) -> float:
    """Leakage with EN low: the off hvt headers (gate ENB) of the front end's blocks, W x I_off(ff, 125 C)."""
    insts = tuple(INSTANCE[s] + "." for s in STAGES)
    return sum(d.w * d.m * I_OFF_HVT for d in devices if d.name.startswith(insts) and d.model == "pfet_01v8_hvt"
               and d.nodes[1].endswith(".ENB"))


def source_loss_db(r_src: float, c_in: float, f: float) -> float:
    """LO amplitude loss of an RC divider, a source resistance into a capacitive load: -10 log(1 + (w R C)^2)."""
    return -10 * math.log10(1 + (2 * math.pi * f * r_src * c_in) ** 2)


# ---------------------------------------------------------------- bench
def lo_source_resistance() -> float:
    """LO source resistance per side of the mixer bench (xschem/tb_mixer.sch, RSP)."""
    m = re.search(r"name=RSP value=([0-9.eE+-]+)", (project_root() / "xschem" / "tb_mixer.sch").read_text())
    if not m:
        raise QushapeError("tb_mixer.sch: no LO source resistor RSP")
    return float(m.group(1))


def bench_body() -> str:
    """The bench netlist (xschem) without its final .end: run_bench appends the control and the end."""
    return "\n".join(ln for ln in netlist(BENCH).read_text().splitlines() if ln.strip().lower() != ".end")


def window(f: float, enabled: bool) -> tuple:
    """Measurement window: whole periods of the last divider (2 of them at 2 GHz, 1 below), or the last
    8 LO periods of a disabled run."""
    if not enabled:
        return T_DISABLED - 8 / f, T_DISABLED
    n = 2 if f >= 2e9 else 1
    return T_SETTLE, T_SETTLE + n * DIVIDE["d4"] / f


def _control(template: str, **vals) -> str:
    """A control template's commands, its '*' comment lines dropped (run_bench writes the .control block)."""
    return "\n".join(ln for ln in render(template, **vals).splitlines() if not ln.startswith("*"))


def _params(f: float, enabled: bool) -> str:
    return render("arch_lofront.spice", en=int(enabled), alo=ALO, flo=f"{f:g}", rsrc=f"{lo_source_resistance():g}",
                  cload=f"{C_LOAD:g}")


def run_point(c: Corner, f: float, enabled: bool, body: str, extra: str = "", tag: str = "") -> dict:
    """One transient of the bench (extra: netlist lines added, e.g. noise sources)."""
    _, t1 = window(f, enabled)
    ctl = _control("arch_lofront.control", step=f"{STEP:g}", tstop=f"{t1:g}")
    tag = f"_{f / 1e9:g}G_{'on' if enabled else 'off'}{tag}"
    return run_bench("arch_lofront", body + "\n" + _params(f, enabled) + extra, ctl, c, extra=tag)["out.txt"]


def average(t, y, t0: float, t1: float) -> float:
    m = (t >= t0) & (t <= t1)
    return float(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))


def rising_edges(t, v, th: float, t0: float, t1: float) -> np.ndarray:
    """Times of the rising crossings of th within [t0, t1], interpolated."""
    m = (t >= t0) & (t <= t1)
    tt, vv = t[m], v[m] - th
    k = np.nonzero((vv[:-1] < 0) & (vv[1:] >= 0))[0]
    return tt[k] - vv[k] * (tt[k + 1] - tt[k]) / (vv[k + 1] - vv[k])


def toggles_right(edges: np.ndarray, period: float, span: float) -> bool:
    """A stage toggles correctly: as many rising edges as whole periods fit in the window (-1 for phase) and
    every interval within 25 % of its period."""
    if len(edges) < max(1, math.floor(span / period) - 1):
        return False
    return bool(np.all(np.abs(np.diff(edges) - period) < 0.25 * period))


def active_figures(w: dict, c: Corner, f: float) -> dict:
    """Currents (A, positive into the block), edge counts and toggle verdict per stage, squarer duty, LO pin
    admittance of the running bench."""
    t = w["time"]
    t0, t1 = window(f, True)
    out = {"corner": str(c), "f_lo": f, "i": {}, "edges": {}, "toggles": {}}
    for s in STAGES:
        out["i"][s] = -average(t, w[SUPPLY[s]], t0, t1)
        e = rising_edges(t, w[OUTPUT[s]], c.vdd / 2, t0, t1)
        out["edges"][s] = len(e)
        out["toggles"][s] = toggles_right(e, DIVIDE[s] / f, t1 - t0)
    out["duty"] = average(t, (w[OUTPUT["sq"]] > c.vdd / 2).astype(float), t0, t1)
    v = lo_phasor(t, w["v(lop)"], t0, t1, f)
    i = lo_phasor(t, -w["i(vlop)"], t0, t1, f)
    out["c_in"] = (i / v).imag / (2 * math.pi * f)
    out["r_par"] = 1 / (i / v).real if (i / v).real > 0 else math.inf     # the input's resistive part
    out["loss_db"] = 20 * math.log10(abs(v) / ALO)
    return out


def disabled_figure(w: dict, c: Corner, f: float) -> dict:
    """Supply current of the whole front end (squarer + 4 dividers; the bench's dummy divider left out) with
    EN low: at t = 0 (operating point, LO at zero), and averaged over the first and the last 8 LO periods."""
    t = w["time"]
    total = sum(w[SUPPLY[s]] for s in STAGES)
    t0, t1 = window(f, False)
    return {"corner": str(c), "i_op": -float(total[0]), "i_lo": -average(t, total, t0, t1),
            "i_lo_first": -average(t, total, 0.0, t1 - t0)}


def disabled_corners() -> list:
    """The disabled row's corners (its processes x temperatures at its supply, typical R/C) and the spec's
    slow/fast FET-R/C pairs at that supply (ff/ll 125 C is the leakiest)."""
    cond = spec_row("disabled_current")["conditions"]
    vdd = row_vdd("disabled_current")
    plain = [Corner(p, "typ", float(t), vdd) for p in cond["process"] for t in cond["temp_c"]]
    return plain + [c for c in pair_corners(vdd) if c not in plain]


def chip_worst(row: str) -> float:
    """The shaper's worst measured figure of a row (reports/schematic.json, in the row's unit)."""
    path = project_root() / "reports" / "schematic.json"
    try:
        return float(json.loads(path.read_text())[row]["worst"])
    except (OSError, KeyError, ValueError) as e:
        raise QushapeError(f"{path.name}: no worst figure for {row}") from e


# ---------------------------------------------------------------- jitter: trnoise sized from .noise
NT_NOISE = 5e-12          # trnoise sample interval: white to ~1/(2 NT) = 100 GHz, far above the edges' bandwidth
NOISE_SEED = 7
F_ABOVE = (2.5e9, 3e9, 3.5e9, 4e9, 5e9)    # LO steps above the band: the measured toggle limit


def jitter_corner() -> Corner:
    """The jitter row's corner (its spec conditions), typical R/C."""
    cond = spec_row("jitter")["conditions"]
    return Corner(cond["process"][0], "typ", float(cond["temp_c"][0]), float(cond["vdd_v"][0]))


def input_noise(c: Corner, f: float, body: str) -> float:
    """Noise density of CK referred to its LO source (LON), V/sqrt(Hz) at f: ngspice .noise at the operating
    point.  By symmetry the CKB side (from LOP) has the same."""
    ctl = _control("arch_lofront_noise.control", fmin=f"{f / 10:g}", fmax=f"{f * 10:g}")
    # ngspice's noise analysis does not run on KLU (the corner header's solver): sparse for this one
    out = run_bench("arch_lofront", body + "\n" + _params(f, True) + ".options sparse\n", ctl, c, extra=f"_{f / 1e9:g}G_noise",
                    outputs=("noise.txt",))["noise.txt"]
    return float(np.interp(f, out["frequency"], out["inoise_spectrum"]))


def trnoise_sources(density: float, r_src: float) -> str:
    """Independent white noise currents into LOP and LON, each equal to the referred noise voltage behind the
    source resistance (Norton): one-sided density S = 2 NA^2 NT of ngspice's trnoise, so NA = sqrt(S / (2 NT)) / R."""
    na = density / r_src / math.sqrt(2 * NT_NOISE)
    return f"\n.option seed={NOISE_SEED}\n" + "".join(f"IN{p} 0 {p} dc 0 trnoise({na:g} {NT_NOISE:g} 0 0)\n"
                                                      for p in ("lop", "lon"))


def edge_jitter(quiet: dict, noisy: dict, c: Corner, f: float, stage: str) -> float:
    """rms difference of a stage's rising-edge times, noisy run against the noiseless one."""
    t0, t1 = window(f, True)
    a, b = (rising_edges(w["time"], w[OUTPUT[stage]], c.vdd / 2, t0, t1) for w in (quiet, noisy))
    n = min(len(a), len(b))
    d = b[:n] - a[:n]
    if n < 2 or np.any(np.abs(d) > 0.25 * DIVIDE[stage] / f):
        raise QushapeError(f"jitter run at {c}, {f / 1e9:g} GHz: the {stage} edges of the two runs do not pair")
    return float(np.std(d))


def measured_jitter(c: Corner, f: float, body: str) -> dict:
    density = input_noise(c, f, body)
    quiet = run_point(c, f, True, body, tag="_quiet")
    noisy = run_point(c, f, True, body, extra=trnoise_sources(density, lo_source_resistance()), tag="_trnoise")
    return {"corner": str(c), "f_lo": f, "density": density,
            **{f"sigma_{s}": edge_jitter(quiet, noisy, c, f, s) for s in ("sq", "d1")}}


# ---------------------------------------------------------------- the study
def simulate(jobs: int, short: bool = False) -> dict:
    """Active runs at every LO of the agreement row at the gate corners, the highest LO over the whole plan
    (short: the gate corners only), the disabled runs at the highest LO, the trnoise jitter runs at the
    jitter row's corner at the lowest and highest LO, and LO steps above the band at the typical and slow gate
    corners (where the chain stops toggling)."""
    body = bench_body()
    devices = flatten(netlist(BENCH).read_text())
    los = [x * 1e9 for x in row_los("agreement")]
    f_hi = max(los)
    gates = gate_corners()
    plan = gates if short else full_plan()
    active = [(c, f) for c in gates for f in los if f != f_hi] + [(c, f_hi) for c in plan]
    off = [(c, f_hi) for c in (disabled_corners()[-1:] if short else disabled_corners())]
    jit = [(jitter_corner(), f) for f in (min(los), f_hi)]
    above = [(c, f) for c in gates[:2] for f in F_ABOVE]
    work = ([lambda c=c, f=f: active_figures(run_point(c, f, True, body), c, f) for c, f in active]
            + [lambda c=c, f=f: disabled_figure(run_point(c, f, False, body), c, f) for c, f in off]
            + [lambda c=c, f=f: measured_jitter(c, f, body) for c, f in jit]
            + [lambda c=c, f=f: active_figures(run_point(c, f, True, body), c, f) for c, f in above])
    res = run_parallel(work, "lofront", jobs)
    n_on, n_off, n_jit = len(active), len(off), len(jit)
    return {"devices": devices, "active": res[:n_on], "disabled": res[n_on:n_on + n_off],
            "jitter": res[n_on + n_off:n_on + n_off + n_jit], "above": res[n_on + n_off + n_jit:],
            "los": los,
            "gates": [str(c) for c in gates], "vdd_nom": gates[0].vdd}


def hand_figures(devices: list, los: list, vdd: float) -> dict:
    """Every hand figure of the study, at the nominal supply and typical devices (jitter: at the jitter row's
    temperature and supply)."""
    r_src = lo_source_resistance()
    jc = jitter_corner()
    mixer = flatten_cell("gilbert")
    c_sq, c_mix = input_cap(devices, "lop"), input_cap(mixer, "LOP")
    return {
        "i": {_ghz(f): {s: hand_current(devices, s, vdd, f) for s in STAGES} for f in los},
        "fmax_sq": fmax_squarer(devices, "xsq", vdd), "fmax_div": fmax_divider(devices, "xd1", vdd),
        "c_in": c_sq, "c_in_mixer": c_mix,
        "loss_db": {_ghz(f): source_loss_db(r_src, c_sq, f) for f in los},
        "loss_both_db": {_ghz(f): source_loss_db(r_src, c_sq + c_mix, f) - source_loss_db(r_src, c_mix, f)
                         for f in los},
        "jitter": {_ghz(f): hand_jitter(devices, f, ALO, jc.vdd, jc.temp) for f in los},
        "i_disabled": hand_disabled(devices),
        "area_mm2": hand_area(devices, [INSTANCE[s] for s in STAGES]),
        "area_sq_mm2": hand_area(devices, ["xsq"]), "area_div_mm2": hand_area(devices, ["xd1"]),
        "r_src": r_src,
    }


def flatten_cell(cell: str) -> list:
    """Devices of one xschem cell netlisted alone (its top level is the cell: pins keep their names)."""
    _, top = parse_netlist(netlist(cell).read_text())
    return [d for d in top if isinstance(d, Device)]


def cal_average(i_run: float, t_cal: float, t_repeat: float) -> float:
    """Average current of a block that runs t_cal in every t_repeat and is off (leakage ignored) otherwise."""
    if not 0 < t_cal <= t_repeat:
        raise QushapeError("calibration time must be positive and no longer than its repeat period")
    return i_run * t_cal / t_repeat


# ---------------------------------------------------------------- report
T_CAL = 5e-6                       # one calibration: a few microseconds with the LO front end on
T_REPEAT = (100e-6, 1e-3, 10e-3)   # how often it might be repeated


def _ua(x: float) -> str:
    return f"{x * 1e6:.1f}"


def _ghz(f: float) -> str:
    """Key of a per-LO hand figure: the frequency in GHz."""
    return f"{f / 1e9:g}"


def toggle_limit(rows: list, f_band: float) -> dict:
    """Per corner: the highest LO up to which every stage toggled at every step (the band's top counts as
    passed: the plan checks it)."""
    out = {}
    for c in dict.fromkeys(r["corner"] for r in rows):
        ok = f_band
        for r in sorted((r for r in rows if r["corner"] == c), key=lambda r: r["f_lo"]):
            if not all(r["toggles"].values()):
                break
            ok = r["f_lo"]
        out[c] = ok
    return out


def divider_excess(rows: list, hand: dict) -> dict:
    """The divider stage whose measured current exceeds its hand figure the most (ratio)."""
    cands = [{"ratio": r["i"][s] / hand["i"][_ghz(r["f_lo"])][s], "stage": s, "corner": r["corner"], "f_lo": r["f_lo"]}
             for r in rows for s in STAGES[1:]]
    return max(cands, key=lambda x: x["ratio"])


def summarise(sim: dict, hand: dict) -> dict:
    """Every figure of the report: measured worst, hand, allocation and margin."""
    act, f_hi = sim["active"], max(sim["los"])
    at_gates = [r for r in act if r["corner"] in sim["gates"]]
    at_hi = [r for r in at_gates if r["f_lo"] == f_hi]
    run_total = lambda r: sum(r["i"].values())
    worst_run = max(at_hi, key=run_total)
    i_run = run_total(worst_run)
    supply_lim = float(limits("supply_avg")["max"]) * 1e-3
    supply_alloc = supply_lim - chip_worst("supply_avg") * 1e-3
    dis_lim = float(limits("disabled_current")["max"]) * 1e-6
    dis_alloc = dis_lim - chip_worst("disabled_current") * 1e-6
    worst_off = max(sim["disabled"], key=lambda r: r["i_lo"])
    plan_hi = [r for r in act if r["f_lo"] == f_hi]
    bad = [r["corner"] for r in plan_hi if not all(r["toggles"].values())]
    duty = [r["duty"] for r in plan_hi]
    return {
        "run": {"i_run": i_run, "corner": worst_run["corner"], "i_sq": worst_run["i"]["sq"],
                "i_div": sum(v for s, v in worst_run["i"].items() if s != "sq"),
                "hand": sum(hand["i"][_ghz(f_hi)].values()),
                "alloc": supply_alloc, "margin": supply_alloc - i_run},
        "cal": [{"t_cal": T_CAL, "t_repeat": tr, "i_avg": cal_average(i_run, T_CAL, tr),
                 "margin": supply_alloc - cal_average(i_run, T_CAL, tr)} for tr in T_REPEAT],
        "q_cal": i_run * T_CAL,
        "excess": divider_excess(at_gates, hand),
        "toggle_limit": toggle_limit(sim["above"], f_hi),
        "disabled": {"i_lo": worst_off["i_lo"], "i_op": worst_off["i_op"], "corner": worst_off["corner"],
                     "i_lo_first": max(r["i_lo_first"] for r in sim["disabled"]), "hand": hand["i_disabled"],
                     "alloc": dis_alloc, "margin": dis_alloc - worst_off["i_lo"], "limit": dis_lim},
        "toggle": {"points": len(plan_hi), "failing": bad, "duty_min": min(duty), "duty_max": max(duty)},
    }


NAMED_POINTS = ("ss/hh -40C 1.62V", "ss 125C 1.62V")     # the brief's corners for the 2 GHz divider


def report_md(sim: dict, hand: dict, summ: dict) -> str:
    f_hi = max(sim["los"])
    run, dis, tog = summ["run"], summ["disabled"], summ["toggle"]
    gate_rows = sorted((r for r in sim["active"] if r["corner"] in sim["gates"]), key=lambda r: (r["corner"], r["f_lo"]))
    L = ["# LO front end: squarer + divide-by-2^k chain (issue 12)", "",
         "Written by `python -m qushape.arch.lofront`. Cells `xschem/lo_sq.sch`, `xschem/lo_div2.sch` (kit devices "
         "only); bench `xschem/tb_arch_lofront.sch` + `ngspice/arch_lofront.{spice,control}`. Ideal in the bench: the "
         f"LO sources ({ALO:g} V peak per side, 1 V differential) with {hand['r_src']:g} ohm per side (the mixer "
         f"bench's RSP), the supplies and EN, {C_LOAD * 1e15:g} fF on the last output; a dummy lo_div2 loads CKB. "
         "Hand figures: typical devices at the nominal supply, from the device sizes of the netlist "
         "(constants in the module).", "",
         "## Design", "",
         "- `lo_sq` taps LOP/LON at the pins, before the mixer's own 20x20 um coupling MIMs, through its own 6x6 um "
         "MIMs into self-biased inverters (res_high_po 0.35x20 um feedback, ~110 kohm): each input sits at its own "
         "inverter's trip point, so the duty cycle does not depend on a bias network. After the mixer's MIMs the "
         "gates would sit at the quad's VCM (~1.3 V, far from a trip point) behind 0.8 pF, and the squarer's "
         "kick-back would land on the quad gates. Each side: 4 inverters (W_n 1.26/1.26/0.84/1.68 um, W_p = 3 W_n: "
         "the pfet is the slow side at ss -40 C 1.62 V); the self-biased first stage is lvt (nfet_01v8_lvt L 0.15, "
         "pfet_01v8_lvt L 0.35): with standard devices it sits near threshold at its trip point at ss/hh -40 C "
         "1.62 V and the chain stopped toggling between 2 and 2.5 GHz (with lvt: 3 GHz passes). LON gives CK, LOP "
         "gives CKB; no cross-coupling (a keeper tried between the sides stalled the chain at ss/hh -40 C 1.62 V).",
         "- `lo_div2`: TSPC (Yuan-Svensson 9T, D = its own inverted state DQ) + output inverter: one clock phase, "
         "two series discharges per CK-high half period; a static master-slave would need CK and CKB at every stage "
         "and about twice the switched C.",
         "- Enable: each cell has an always-on EN inverter (hvt pfet, L 1 nfet) and an hvt pfet header (lo_sq 2 x 5 "
         "um, lo_div2 2 x 2 um) onto its local rail VDDL; EN low leaves only the headers' and the EN inverters' "
         "leakage. The cells take EN (the shaper's EN_I).", "",
         f"## What a {f_hi / 1e9:g} GHz LO costs", "",
         "| case | supply current | allocation | margin |", "|---|---|---|---|",
         f"| squarer + 4 dividers running continuously (worst gate corner {run['corner']}) | {_ua(run['i_run'])} uA "
         f"(squarer {_ua(run['i_sq'])}, dividers {_ua(run['i_div'])}; hand {_ua(run['hand'])}) | "
         f"{_ua(run['alloc'])} uA (supply row 2 mA less the shaper's worst) | {_ua(run['margin'])} uA |"]
    for c in summ["cal"]:
        L.append(f"| on for {c['t_cal'] * 1e6:g} us every {c['t_repeat'] * 1e3:g} ms | {_ua(c['i_avg'])} uA | "
                 f"{_ua(run['alloc'])} uA | {_ua(c['margin'])} uA |")
    L += [f"| EN low, LO running at {f_hi / 1e9:g} GHz (worst of {len(sim['disabled'])} corners: {dis['corner']}) | "
          f"{dis['i_lo'] * 1e9:.1f} nA (LO at rest: {dis['i_op'] * 1e9:.1f} nA; hand {dis['hand'] * 1e9:.0f} nA) | "
          f"{dis['alloc'] * 1e9:.0f} nA (1 uA less the shaper's worst) | {dis['margin'] * 1e9:.0f} nA |", "",
          f"Disabled: averaged over the last 8 LO periods of a {T_DISABLED * 1e9:g} ns run; over the first 8 periods "
          f"it is up to {dis['i_lo_first'] * 1e9:.0f} nA (the LO pumps the dead rails' nodes through the squarer's "
          "MIMs; it decays over hundreds of ns, so the figure is an upper bound). Hand: the off hvt headers, "
          f"W x {I_OFF_HVT * 1e9:g} nA/um (ff 125 C), the EN inverters' nfets left out.", "",
          f"One calibration of {T_CAL * 1e6:g} us takes {summ['q_cal'] * 1e12:.0f} pC. Waking takes the input bias "
          "settling, R_fb (C_c + C_g) ~ 10 ns, negligible against the calibration.", "",
          "## Supply current per block (average, uA) at the gate corners", "",
          "| corner | LO GHz | squarer | hand | div1 | hand | div2 | hand | div3 | hand | div4 | hand |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in gate_rows:
        h = hand["i"][_ghz(r["f_lo"])]
        L.append(f"| {r['corner']} | {r['f_lo'] / 1e9:g} | " + " | ".join(f"{_ua(r['i'][s])} | {_ua(h[s])}" for s in STAGES) + " |")
    L += ["", "Hand: sum over each block's switching nodes of C_node VDD f_node (gate + junction C from the sizes; "
          "every node of the squarer at f_LO, of divider k at f_LO/2^k). The squarer's first inverters also run "
          "class A (self-biased at their trip point under a sine): not in the hand figure, and it dominates at the "
          "lowest LO.", f"Largest divider excess over its hand figure: {summ['excess']['ratio']:.1f}x, "
          f"{summ['excess']['stage']} at {summ['excess']['corner']}, {summ['excess']['f_lo'] / 1e9:g} GHz LO "
          "(a TSPC cell holds its state on dynamic nodes; clocked slowly and hot they leak towards mid-rail and the "
          "next gate conducts).", "",
          f"## Toggling at {f_hi / 1e9:g} GHz over the plan, and duty cycle", "",
          f"- {tog['points'] - len(tog['failing'])} of {tog['points']} corners: every stage toggles (rising-edge count "
          "= whole periods in the window less one, every interval within 25 % of 2^k LO periods; the window holds two "
          "periods of the last divider at 2 GHz, one below, where its interval check is void)"
          + (f"; failing: {', '.join(tog['failing'])}" if tog["failing"] else "") + ".",
          f"- squarer duty cycle (CK above VDD/2) over the plan: {100 * tog['duty_min']:.1f} .. "
          f"{100 * tog['duty_max']:.1f} % (allocation 40-60 %: margin {100 * min(tog['duty_min'] - 0.4, 0.6 - tog['duty_max']):+.1f} % points).",
          "- measured toggle limit (LO steps " + "/".join(f"{x / 1e9:g}" for x in F_ABOVE) + " GHz): "
          + ", ".join(f"{c}: every stage toggles up to {f / 1e9:g} GHz" for c, f in summ["toggle_limit"].items())
          + (" (the highest step)" if all(f == max(F_ABOVE) for f in summ["toggle_limit"].values()) else "") + ".",
          "- the brief's named points: " + "; ".join(
              f"{r['corner']}: edges {'/'.join(str(r['edges'][s]) for s in STAGES)}, "
              f"{'all toggle' if all(r['toggles'].values()) else 'FAILS'}, duty {100 * r['duty']:.1f} %"
              for r in sim["active"] if r["f_lo"] == f_hi and r["corner"] in NAMED_POINTS) + ".",
          f"- hand maximum toggle rate: squarer {hand['fmax_sq'] / 1e9:.1f} GHz (each stage slews fully in half a "
          f"period on its pfet), TSPC divider {hand['fmax_div'] / 1e9:.1f} GHz input (two series discharges, Y then "
          "DQ, in the CK-high half); typical devices, so the slow corner's margin is smaller than this suggests.", "",
          "| corner | LO GHz | edges sq/d1/d2/d3/d4 | all toggle | duty % |", "|---|---|---|---|---|"]
    for r in gate_rows:
        L.append(f"| {r['corner']} | {r['f_lo'] / 1e9:g} | {'/'.join(str(r['edges'][s]) for s in STAGES)} | "
                 f"{'yes' if all(r['toggles'].values()) else 'NO'} | {100 * r['duty']:.1f} |")
    L += ["", "## Load on LOP/LON", "",
          "| corner | LO GHz | C_in measured fF | hand fF | parallel R measured kohm | amplitude loss dB | hand dB |",
          "|---|---|---|---|---|---|---|"]
    for r in gate_rows:
        L.append(f"| {r['corner']} | {r['f_lo'] / 1e9:g} | {r['c_in'] * 1e15:.1f} | {hand['c_in'] * 1e15:.1f} | "
                 f"{r['r_par'] / 1e3:.1f} | {r['loss_db']:.4f} | {hand['loss_db'][_ghz(r['f_lo'])]:.5f} |")
    L += ["", f"Hand C_in: the 6x6 um MIM in series with the first inverter's gates (Miller left out). For scale, the "
          f"mixer's own LOP load (20x20 um MIM in series with its quad gates) is {hand['c_in_mixer'] * 1e15:.0f} fF by "
          f"the same hand; the squarer's extra loss on top of it at {f_hi / 1e9:g} GHz is "
          f"{hand['loss_both_db'][_ghz(f_hi)]:.4f} dB. Measured loss: |V(LOP)| against the open-circuit {ALO:g} V "
          "(includes the resistive part of the input, which the hand leaves out: it is the feedback resistor seen "
          "through the first inverter's gain, R_fb / (1 + A); a side trial with R_fb doubled nearly doubled it). "
          "LON carries the same load (the cell is symmetric); only LOP is measured.", "",
          "## Added jitter and area", "",
          "| figure | measured | hand | allocation | margin |", "|---|---|---|---|---|"]
    meas = {_ghz(r["f_lo"]): r for r in sim["jitter"]}
    for f, j in hand["jitter"].items():
        m = meas.get(f)
        got = (f"{m['sigma_sq'] * 1e12:.3f} ps CK, {m['sigma_d1'] * 1e12:.3f} ps div1 ({m['corner']})" if m else "-")
        worst = max(j, m["sigma_sq"], m["sigma_d1"]) if m else j
        L.append(f"| added rms jitter at {f} GHz LO | {got} | {j * 1e12:.3f} ps | 2 ps (jitter row, whole pulse) | "
                 f"{2 - worst * 1e12:.2f} ps |")
    area_lim = float(limits("area")["max"])
    L += [f"| area (sum of device areas x {ROUTING:g}) | no layout | {hand['area_mm2'] * 1e6:.0f} um2 (squarer "
          f"{hand['area_sq_mm2'] * 1e6:.0f}, one divider {hand['area_div_mm2'] * 1e6:.0f}) | {area_lim:g} mm2 whole chip | "
          f"{100 * hand['area_mm2'] / area_lim:.2f} % of it |", "",
          "Jitter hand: kT/C of the squarer's input and first output nodes over the input slope 2 pi f A_in, plus kT/C "
          "of each divider's state node over its edge slope; worst at the lowest LO (shallowest slope). Measured: "
          "ngspice .noise of CK at the operating point referred to the LO source ("
          + ", ".join(f"{r['density'] * 1e9:.1f} nV/rtHz at {_ghz(r['f_lo'])} GHz" for r in sim["jitter"])
          + f"), applied as independent white trnoise currents into LOP and LON behind the {hand['r_src']:g} ohm "
          "source (Norton), rms of the rising-edge time differences against the same run without noise "
          "(fixed seed; the LO source itself is noiseless otherwise).", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    def args(ap):
        ap.add_argument("--short", action="store_true", help="gate corners only, one disabled corner (a check)")
    return study_main("python -m qushape.arch.lofront", __doc__, args, _run, argv)


def _run(a) -> None:
    sim = simulate(a.jobs, a.short)
    hand = hand_figures(sim["devices"], sim["los"], sim["vdd_nom"])
    summ = summarise(sim, hand)
    out = project_root() / "reports" / "arch"
    data = {"hand": hand, "summary": summ, **{k: sim[k] for k in ("active", "disabled", "jitter", "above")}}
    atomic_write(out / "lofront.json", json.dumps(data, indent=1, default=float) + "\n")
    atomic_write(out / "lofront.md", report_md(sim, hand, summ))
    print(f"wrote {out / 'lofront.md'}", file=sys.stderr)


if __name__ == "__main__":
    sys.exit(main())
