"""Candidate timing core C (issue 12): an open-loop CML delay line.

Each tap is one CML cell (xschem/cml_cell.sch: nfet pair, res_high_po loads RL, tail from the replica
bias, an nfet MOS cap on each output); its delay is about ln2 R C and does not depend on the tail current
as long as the swing I R switches the next pair fully.  xschem/cml_bias.sch holds I R constant with a
replica half-cell (so I tracks 1/R); xschem/cml2cmos.sch turns each tap into a CMOS edge that drives the
mux/drive gates and the route.  The four settings are four lines with one RL and a MOS cap per line
(xschem/cml_core.sch); only the selected line is biased.  Bench: ngspice/arch_cml.spice (ideal supply,
selects, complementary trigger and tap loads) around the xschem netlist of cml_core.

    python -m qushape.arch.cml [--jobs 1] [--stored]

writes reports/arch/cml.md and reports/arch/cml.json from one run; every figure beside its hand figure.
"""
from __future__ import annotations

import json
import math
import re
import sys
from functools import lru_cache
from pathlib import Path

from .. import QushapeError, project_root
from . import study_main
from ..gates import limits
from ..sim.corners import Corner, full_plan, gate_corners, nominal, row_vdd, spec_row
from ..sim.runner import prepare_dir, run_bench, run_parallel
from ..sim.tapdelay import TARGETS_PS, netlist, parse
from ..tools import atomic_write, build_dir

K_B = 1.380649e-23
SETTINGS = (0, 1, 2, 3)
LOADS_F = (23e-15, 58e-15)          # mux/drive gates alone; gates + the longest route (docs/extraction.md)
T_TRIG = 1.025e-9                   # mid-point of the bench's trigger edge
MC_RUNS, MC_SEED = 8, 12            # the brief's 8 runs; the seed is ours (stated in the report)

# ---------------------------------------------------------------- hand constants (sources beside each)
RS_HIGH_PO = 319.0                  # ohm/sq, res_high_po (the kit's figure the brief names)
R_END = 1340.0                      # ohm per end: kit model, L 20 um measured 20.86 k at tt (20.86k - 319*20/0.35)/2
W_RES = 0.35                        # um, res_high_po_0p35
COX_F_PER_UM2 = 8.07e-15            # nfet_01v8 gate C in inversion: W 4 L 1 measured 32.3 fF at 1.4 V, tt
C_FIXED_F = 5.0e-15                 # per CML output: next pair's gate (W 2 L 0.15: 2.6 fF measured at W 4 / 2),
                                    # pair drain, the resistor's body, the converter's pair gate (hand estimate)
K_CHAIN = math.log(2.0)             # stage delay / (R C): the 50 % point of an RC step response
C_LAYOUT_F = 5.0e-15                # hand wiring C per CML node in layout: the present cell's MID node, which
                                    # joins as many devices (load, drain, MOS cap, next gate, converter gate),
                                    # gained ~6 fF in the hand floor plan (docs/extraction.md); 5 +- 2 fF taken
C_LAYOUT_BAND_F = (3.0e-15, 7.0e-15)
ROUTING = 2.5                       # area routing factor (brief)


# ---------------------------------------------------------------- the drawn design (read from its netlist)
@lru_cache(maxsize=None)
def core_netlist() -> Path:
    return netlist("cml_core")


def line_params(net: Path | None = None) -> dict:
    """{setting: {RL, WP, CW, CL}} as drawn in cml_core (instances XL0..XL3)."""
    text = Path(net or core_netlist()).read_text()
    out = {}
    for k, params in re.findall(r"^XL(\d) .* cml_line (.*)$", text, re.M):
        out[int(k)] = {a: float(b) for a, b in re.findall(r"(\w+)=(\S+)", params)}
    if sorted(out) != list(SETTINGS):
        raise QushapeError(f"{net}: cml_core does not hold lines XL0..XL3")
    return out


# ---------------------------------------------------------------- hand figures
def r_load(l_um: float) -> float:
    """res_high_po_0p35 of length l_um: sheet resistance x squares + two contact ends (ohm)."""
    if l_um <= 0:
        raise QushapeError("resistor length must be > 0")
    return RS_HIGH_PO * l_um / W_RES + 2 * R_END


def c_node(p: dict, wiring: float = 0.0) -> float:
    """Capacitance of one CML output (F): MOS cap + fixed device C + ``wiring``."""
    return COX_F_PER_UM2 * p["CW"] * p["CL"] + C_FIXED_F + wiring


def hand_delay(p: dict, wiring: float = 0.0) -> float:
    """Tap delay of one cell (s): K_CHAIN R C."""
    return K_CHAIN * r_load(p["RL"]) * c_node(p, wiring)


def extracted_factor(p: dict, wiring: float = C_LAYOUT_F) -> float:
    """Hand slow-down of a line in layout: (C + wiring)/C, the delay being R C."""
    return c_node(p, wiring) / c_node(p)


def bias_params(net: Path | None = None) -> dict:
    """{RL, WP, LD1, LD2} of the cml_bias instance XB as drawn in cml_core."""
    m = re.search(r"^XB .* cml_bias (.*)$", Path(net or core_netlist()).read_text(), re.M)
    if not m:
        raise QushapeError("cml_core holds no cml_bias instance XB")
    return {a: float(b) for a, b in re.findall(r"(\w+)=(\S+)", m.group(1))}


def swing_fraction(net: Path | None = None) -> float:
    """Swing / VDD set by the divider RD1 (VDD->VREF) / RD2 of cml_bias: R(LD1)/(R(LD1)+R(LD2))."""
    q = bias_params(net)
    return r_load(q["LD1"]) / (r_load(q["LD1"]) + r_load(q["LD2"]))


def hand_jitter(p: dict, swing: float, temp_c: float, stages: int) -> float:
    """Edge jitter (s) after ``stages`` cells: per cell sqrt(2kT/C) (both outputs) over the differential
    slope at the crossing, swing/tau for an RC edge (tau = R C); stages add in rms."""
    if stages < 1 or swing <= 0:
        raise QushapeError("jitter needs stages >= 1 and a positive swing")
    c = c_node(p)
    tau = r_load(p["RL"]) * c
    v_noise = math.sqrt(2 * K_B * (273.15 + temp_c) / c)
    return v_noise / (swing / tau) * math.sqrt(stages)


CONV_UNITS = 1 + 2 * 0.25 + 1.25 * 0.5 + 0.25   # converter, idle, in tail units: tail + two 1/4 bleeds + the
                                               # half-size MON leg (tail + bleed) + MOP carrying the XP bleed


def hand_current(p: dict, swing: float) -> float:
    """Static current of one biased line (A), in tail units of swing/(2R): 7 cells of 2 units and 6 converters
    of CONV_UNITS; the bias block (replica, its mirror, divider, OTA: ~60 uA) not counted."""
    unit = swing / (2 * r_load(p["RL"]))
    return (7 * 2 + 6 * CONV_UNITS) * unit


# gate areas W x L (um^2) of the drawn devices other than the per-line loads and MOS caps
GATES_CELL_FIXED = 2 * 2 * 0.5                     # tail, 2 units of W 2 L 0.5 (pair added per line: WP x 0.15)
GATES_CONV = (2 * 1 * 0.15 + 2 * 0.5 + 2 * 0.25 + 2 * 0.35 + 0.35 + 0.175 + 2 * 0.25 + 4 * 0.15
              + 0.42 * 0.15 + 1.26 * 0.15 + 6 * 0.15)   # pair, tail, bleeds, lvt mirror, nfet mirror, header, inverters
GATES_BIAS = 2 * 0.3 + 4 * 1.0 + 2 * 0.7 + 1.0 + 16.0 + 10 * 0.3   # replica, OTA, MPB/MND, cap on OY, switches
R_OTA_L = 60.0                                     # um, the OTA tail resistor RO of cml_bias
DIFF_FACTOR = 4.0                                  # device area / gate area: diffusion, contacts, spacing


def hand_area(params: dict, bias: dict) -> dict:
    """um^2: resistors as 0.35 um wide res_high_po plus 1 um spacing and 2 x 1.5 um heads, devices as gate
    area x DIFF_FACTOR (MOS caps x 1.5: no diffusion between fingers), all x ROUTING."""
    def resistor(l_um):
        return (l_um + 3.0) * (W_RES + 1.0)
    res = dev = 0.0
    for p in params.values():                      # 7 cells and 7 converters per line
        res += 7 * 2 * resistor(p["RL"])
        dev += 7 * ((2 * p["WP"] * 0.15 + GATES_CELL_FIXED + GATES_CONV) * DIFF_FACTOR + 2 * p["CW"] * p["CL"] * 1.5)
    res += 2 * resistor(bias["RL"]) + resistor(bias["LD1"]) + resistor(bias["LD2"]) + resistor(R_OTA_L)
    dev += GATES_BIAS * DIFF_FACTOR
    return {"res_um2": res, "dev_um2": dev, "core_um2": res + dev, "total_um2": (res + dev) * ROUTING}


# ---------------------------------------------------------------- benches
def stop_time(setting: int) -> float:
    """Long enough for T5 of the slowest line at +60 %: trigger + 8 cells + converter."""
    return 1.5e-9 + 8 * 1.6 * TARGETS_PS[setting] * 1e-12


def _select(setting: int) -> str:
    lines = []
    for k in SETTINGS:
        on = k == setting
        lines += [f"alter VL{k} dc={'$&vdd_c' if on else '0'}", f"alter VL{k}B dc={'0' if on else '$&vdd_c'}"]
    return "\n".join(lines)


def tap_control(settings=SETTINGS) -> str:
    """One tran per setting: tap edges T(k)_0..5 at VDD/2, TRIG->T0 latency, static supply current
    before the trigger; echo lines in qushape.sim.tapdelay.parse's form."""
    out = ["set num_threads=1", "let half=vdd_c/2"]
    for s in settings:
        out += [_select(s), f"tran 2p {stop_time(s):.4g} 0 2p"]
        out += [f"meas tran t{j} when v(T{s}_{j})=$&half rise=1" for j in range(6)]
        out += ["meas tran iq avg i(VDD) from=0.3n to=0.95n",
                "let tap=(t5-t0)/5", f'echo "tap_s{s} = $&tap"',
                f"let lat=t0-{T_TRIG:g}", f'echo "lat_s{s} = $&lat"']
        for j in range(1, 6):
            out += [f"let d=t{j}-t{j - 1}", f'echo "int_s{s}_{j} = $&d"']
        out += ['echo "idd_s%d = $&iq"' % s, "destroy all"]
    return "\n".join(out)


def deck_body(cload: float, setting: int | None = None) -> str:
    """cml_core's netlist + the bench; ``setting``: only that line kept (the others are unbiased, static
    and share nothing with it but the bias block, whose NB they only load with gates: a 4x smaller deck)."""
    bench = (project_root() / "ngspice" / "arch_cml.spice").read_text()
    keep = [ln for ln in core_netlist().read_text().splitlines() if ln.strip().lower() != ".end"]
    if setting is not None:
        keep = [ln for ln in keep if not re.match(rf"^XL[0-3] ", ln) or ln.startswith(f"XL{setting} ")]
        bench = "\n".join(ln for ln in bench.splitlines()
                          if not re.match(r"^CL(\d)_", ln) or ln.startswith(f"CL{setting}_"))
    return "\n".join(keep) + "\n" + bench.replace(".param cload=23f", f".param cload={cload:g}") + "\n.csparam vdd_c={vdd}\n"


def run_taps(c: Corner, cload: float, setting: int, control: str | None = None, tag: str = "",
             add: str = "") -> dict:
    """One setting at one corner and load: {setting: {'tap', 'lat', 'idd', 'int': [5]}} (s, A); ``add``:
    extra bench lines (a diagnostic source)."""
    extra = f"_s{setting}_c{cload * 1e15:.0f}f{tag}"
    try:
        run_bench("arch_cml", deck_body(cload, setting) + add, control or tap_control((setting,)), c, extra=extra,
                  outputs=())
    except QushapeError as e:
        if "measure" not in str(e):
            raise
    return parse((prepare_dir("arch_cml", c, extra) / "arch_cml.log").read_text())



def disabled_control() -> str:
    """EN low, every select low (ctrl_io forces Lk low with EN): operating-point supply current."""
    sel = "\n".join(f"alter VL{k} dc=0\nalter VL{k}B dc=$&vdd_c" for k in SETTINGS)
    return f"set num_threads=1\nalter VEN dc=0\nalter VENB dc=$&vdd_c\n{sel}\nop\nlet ioff=-i(VDD)\necho \"ioff = $&ioff\""


def run_disabled(c: Corner) -> float:
    """Supply current (A) of the whole core (four lines) with EN low."""
    run_bench("arch_cml", deck_body(LOADS_F[0]), disabled_control(), c, extra="_off", outputs=())
    log = (prepare_dir("arch_cml", c, "_off") / "arch_cml.log").read_text()
    m = re.search(r"^ioff = (\S+)", log, re.M)
    if not m:
        raise QushapeError(f"no disabled current in the log at {c}")
    return float(m.group(1))


def mc_control(setting: int, runs: int, seed: int) -> str:
    """``runs`` mismatch draws (setseed + mc_source, as rf_dac.cir), one tran each: tap edges."""
    body = [_select(setting), f"tran 2p {stop_time(setting):.4g} 0 2p"]
    body += [f"meas tran t{j} when v(T{setting}_{j})=$&half rise=1" for j in range(6)]
    body += [f"let d=t{j}-t{j - 1}\necho \"mc $&run {j} = $&d\"" for j in range(1, 6)]
    return "\n".join(["set num_threads=1", "let half=vdd_c/2", f"setseed {seed}", "let run=0",
                      f"while run < {runs}", "mc_source", *body, "destroy all", "let run=run+1", "end"])


def run_mc(setting: int, runs: int = MC_RUNS, seed: int = MC_SEED) -> list:
    """[[5 intervals (s)] per run] at the nominal corner with mismatch."""
    c = nominal(mm=True)
    extra = f"_s{setting}_mc{runs}_seed{seed}"
    run_bench("arch_cml", deck_body(LOADS_F[0], setting), mc_control(setting, runs, seed), c, extra=extra, outputs=())
    log = (prepare_dir("arch_cml", c, extra) / "arch_cml.log").read_text()
    vals = {}
    for r, j, v in re.findall(r"^mc (\S+) (\d) = (\S+)", log, re.M):
        vals.setdefault(int(float(r)), [None] * 5)[int(j) - 1] = float(v)
    if len(vals) != runs or any(None in v for v in vals.values()):
        raise QushapeError(f"Monte Carlo setting {setting}: {len(vals)} of {runs} runs measured")
    return [vals[r] for r in sorted(vals)]


# ---------------------------------------------------------------- sweep and figures
def sweep(corners: list, loads=LOADS_F, workers: int = 1) -> list:
    """Rows {corner, setting, load_ff, tap_ps, int_ps, lat_ps, idd_ua} over corners x settings x loads."""
    jobs = [(c, s, cl) for c in corners for cl in loads for s in SETTINGS]
    res = run_parallel([lambda j=j: run_taps(j[0], j[2], j[1]) for j in jobs], "arch_cml", workers)
    rows = []
    for (c, s, cl), r in zip(jobs, res):
        d = r.get(s, {})
        ps = (lambda x: None if x is None else x * 1e12)
        rows.append({"corner": str(c), "tag": c.tag, "setting": s, "load_ff": round(cl * 1e15),
                     "tap_ps": ps(d.get("tap")), "int_ps": [ps(x) for x in d.get("int", [])],
                     "lat_ps": ps(d.get("lat")), "idd_ua": None if d.get("idd") is None else -d["idd"] * 1e6})
    return rows


def spread(rows: list, setting: int, load_ff: int, nominal_tag: str) -> dict:
    """max/min, extremes with their corners and the margins against +-tol when centred on the nominal."""
    tol = limits("tap_delay")["tol_frac"]
    sel = [r for r in rows if r["setting"] == setting and r["load_ff"] == load_ff]
    bad = [r["corner"] for r in sel if r["tap_ps"] is None]
    ok = [r for r in sel if r["tap_ps"] is not None]
    if not ok:
        raise QushapeError(f"setting {setting}, {load_ff} fF: no tap measured")
    lo, hi = min(ok, key=lambda r: r["tap_ps"]), max(ok, key=lambda r: r["tap_ps"])
    nom = next(r["tap_ps"] for r in ok if r["tag"] == nominal_tag)
    worst_int = max(abs(x / r["tap_ps"] - 1) for r in ok for x in r["int_ps"] if x is not None)
    return {"setting": setting, "load_ff": load_ff, "n": len(ok), "failed": bad, "tt_ps": nom,
            "min_ps": lo["tap_ps"], "min_corner": lo["corner"], "max_ps": hi["tap_ps"], "max_corner": hi["corner"],
            "ratio": hi["tap_ps"] / lo["tap_ps"], "margin_lo_pct": 100 * (lo["tap_ps"] / nom - (1 - tol)),
            "margin_hi_pct": 100 * ((1 + tol) - hi["tap_ps"] / nom), "worst_interval_pct": 100 * worst_int,
            "allowed_ratio": (1 + tol) / (1 - tol)}


def hand_r_spread(rc_frac: float = 0.14, t_ratio: float = 1.71 / 1.58) -> float:
    """max/min of a delay proportional to res_high_po alone: the hh/ll sections +-14 % (docs/design-timing.md
    2.3) times the -40..125 C ratio (4.3: PTAT current ratio 1.58 against 1.71 for pure T: R rises 8 %)."""
    if not 0 <= rc_frac < 1 or t_ratio <= 0:
        raise QushapeError("bad resistor spread inputs")
    return (1 + rc_frac) / (1 - rc_frac) * t_ratio


def mc_figures(intervals: list) -> dict:
    """Interval spread over Monte Carlo runs: sigma of single intervals about each run's mean (%), the
    worst single interval off its run's mean (%), and sigma of the run means (tap delay, %)."""
    import numpy as np
    a = np.asarray(intervals, float)
    if a.ndim != 2 or a.shape[1] != 5:
        raise QushapeError("Monte Carlo intervals must be runs x 5")
    rel = a / a.mean(axis=1, keepdims=True) - 1
    taps = a.mean(axis=1)
    return {"runs": len(a), "sigma_int_pct": 100 * float(rel.std(ddof=1)), "worst_int_pct": 100 * float(abs(rel).max()),
            "sigma_tap_pct": 100 * float(taps.std(ddof=1) / taps.mean()), "mean_tap_ps": 1e12 * float(taps.mean())}


def hand_table(params: dict, swing_frac: float) -> dict:
    """Every hand figure of the report, from the drawn values."""
    jc = spec_row("jitter")["conditions"]
    j_t, j_v, j_s = float(jc["temp_c"][0]), float(jc["vdd_v"][0]), int(jc["setting"])
    vdd = nominal().vdd
    out = {"r_spread": hand_r_spread(), "swing_v": swing_frac * vdd, "settings": {}}
    for k, p in params.items():
        out["settings"][k] = {
            "r_ohm": r_load(p["RL"]), "c_ff": 1e15 * c_node(p), "delay_ps": 1e12 * hand_delay(p),
            "ext_factor": extracted_factor(p), "ext_band": [extracted_factor(p, w) for w in C_LAYOUT_BAND_F],
            "i_cell_ua": 1e6 * swing_frac * vdd / r_load(p["RL"]),
            "i_line_ua": 1e6 * hand_current(p, swing_frac * vdd)}
    p3 = params[j_s]
    out["jitter_ps"] = 1e12 * hand_jitter(p3, swing_frac * j_v, j_t, stages=6)
    out["jitter_point"] = f"tt {j_t:g}C {j_v:.2f}V set{j_s}"
    out["area"] = hand_area(params, bias_params())
    return out


def fixed_swing_taps(setting: int = 0) -> dict:
    """Diagnostic: the swing held by an ideal source (VREF = VDD - the nominal swing) instead of the VDD
    divider, at the FET-grid temperature and supply extremes of tt: how much of the spread is the supply
    term of a swing proportional to VDD.  {corner: (tap divider, tap fixed)} in ps."""
    sw = swing_fraction() * nominal().vdd
    out = {}
    for c in (x for x in full_plan() if x.fet == nominal().fet and x.rc == nominal().rc and x.temp != nominal().temp):
        a = run_taps(c, LOADS_F[0], setting)[setting]["tap"]
        b = run_taps(c, LOADS_F[0], setting, tag="_fixsw", add=f"VFIXSW xb.vref VDD {-sw:.4f}\n")[setting]["tap"]
        out[str(c)] = (1e12 * a, 1e12 * b)
    return out


# ---------------------------------------------------------------- jitter transient (trrandom sources)
JIT_EDGES, JIT_PERIOD, JIT_TS, JIT_SEED = 20, 4e-9, 2e-12, 7
_DEV = "@m.xl{s}.xc{j}.{d}.msky130_fd_pr__nfet_01v8[gm]"


def jitter_point() -> tuple:
    """(corner, setting) of the jitter row's conditions."""
    c = spec_row("jitter")["conditions"]
    return Corner(c["process"][0], "typ", float(c["temp_c"][0]), float(c["vdd_v"][0])), int(c["setting"])


def _tail_gm(c: Corner, s: int) -> float:
    """gm (S) of a cell's tail and of a pair device at the operating point (TRIG low: one side on)."""
    ctl = "\n".join(["set num_threads=1", _select(s), "op",
                      f"print {_DEV.format(s=s, j=2, d='xmt')} {_DEV.format(s=s, j=2, d='xmnp')}"])
    run_bench("arch_cml", deck_body(LOADS_F[0], s), ctl, c, extra=f"_s{s}_gm", outputs=())
    log = (prepare_dir("arch_cml", c, f"_s{s}_gm") / "arch_cml.log").read_text()
    g = [float(v) for v in re.findall(r"\[gm\] = (\S+)", log)]
    if len(g) != 2:
        raise QushapeError(f"no gm in the operating point at {c}")
    return max(g)


def noise_sources(s: int, r_ohm: float, gm: float, temp_c: float) -> str:
    """Gaussian white current sources (trrandom, step JIT_TS: one-sided PSD 2 sigma^2 TS) on every cell of
    line s: 4kT/R across each load, 4kT gm (gamma 1, the larger of the tail's and the on pair device's gm)
    across each tail and each pair device."""
    kt4 = 4 * K_B * (273.15 + temp_c)
    sig = lambda psd: math.sqrt(psd / (2 * JIT_TS))
    out = []
    for j in range(7):
        b = f"T{j}" if j < 6 else "TD"          # the cell's output net in cml_line
        cell = f"xl{s}.xc{j}"
        for n, (p, m, psd) in enumerate([("VDD", f"xl{s}.{b}p", kt4 / r_ohm), ("VDD", f"xl{s}.{b}n", kt4 / r_ohm),
                                          (f"{cell}.ts", "VSS", kt4 * gm), (f"xl{s}.{b}n", f"{cell}.ts", kt4 * gm),
                                          (f"xl{s}.{b}p", f"{cell}.ts", kt4 * gm)]):
            out.append(f"INZ{j}_{n} {p} {m} dc 0 trrandom(2 {JIT_TS:g} 0 {sig(psd):.4g} 0)")
    return "\n".join(out) + "\n"


def jitter_control(s: int) -> str:
    stop = JIT_EDGES * JIT_PERIOD + 1e-9
    lines = ["set num_threads=1", f"setseed {JIT_SEED}", "let half=vdd_c/2", _select(s),
             f"tran {JIT_TS:g} {stop:g} 0 {JIT_TS:g}"]
    lines += [f"meas tran e{n} when v(T{s}_5)=$&half rise={n + 1}\necho \"t5_{n} = $&e{n}\"" for n in range(JIT_EDGES)]
    return "\n".join(lines)


def run_jitter() -> dict:
    """Edge jitter of T5 (noisy - noiseless, qushape.sim.benches.jitter) at the jitter row's point."""
    from ..sim.benches import jitter
    c, s = jitter_point()
    p = line_params()[s]
    gm = _tail_gm(c, s)
    trig = (f"VTP TRIGP 0 pulse(0 {{vdd}} 1n 50p 50p {JIT_PERIOD / 2:g} {JIT_PERIOD:g})\n"
            f"VTN TRIGN 0 pulse({{vdd}} 0 1n 50p 50p {JIT_PERIOD / 2:g} {JIT_PERIOD:g})\n")
    edges = {}
    for noisy in (True, False):
        body = re.sub(r"^VT[PN] .*$\n?", "", deck_body(LOADS_F[0], s), flags=re.M) + trig
        if noisy:
            body += noise_sources(s, r_load(p["RL"]), gm, c.temp)
        extra = f"_s{s}_jitter" + ("" if noisy else "_quiet")
        run_bench("arch_cml", body, jitter_control(s), c, extra=extra, outputs=())
        log = (prepare_dir("arch_cml", c, extra) / "arch_cml.log").read_text()
        edges[noisy] = [float(v) for _, v in sorted((int(k), v) for k, v in re.findall(r"^t5_(\d+) = (\S+)", log, re.M))]
    out = jitter(edges[True], edges[False], JIT_PERIOD)
    return {**out, "gm_ms": gm * 1e3, "point": f"{c} set{s}", "seed": JIT_SEED}


# ---------------------------------------------------------------- the run and its report
CHIP_SUPPLY_MA = 1.63          # the chip's supply_avg today at ff/ll 125 C 1.98 V (reports/schematic-short.md)
PRESENT_LINE_MA = 0.58         # present ctbv_bias + line at that corner, setting 0: docs/design-timing.md 4.7's
                               # 661 uA static timing half less ~80 uA of ptat_ref (hand split)
EXTRACTED_PRESENT = 121.0 / 97.0   # docs/extraction.md, the present line alone: schematic 97 -> extracted 121 ps


def row_corners(row: str) -> list:
    """The corners a row's spec conditions name (process x temp x vdd, typical R/C)."""
    c = spec_row(row)["conditions"]
    return [Corner(f, "typ", float(t), float(v)) for f in c["process"] for t in c["temp_c"] for v in c["vdd_v"]]


def supply_figures(rows: list) -> list:
    """Static supply current per setting at the supply row's corners and the gate's fast corner."""
    fast = [g for g in gate_corners(row_vdd("supply_avg")) if g.fet == "ff"]
    out = []
    for c in row_corners("supply_avg") + fast:
        per = {r["setting"]: r["idd_ua"] for r in rows if r["tag"] == c.tag and r["load_ff"] == round(LOADS_F[0] * 1e15)}
        if per:
            i_ma = max(v for v in per.values() if v is not None) / 1e3
            out.append({"corner": str(c), "idd_ua": per, "core_ma": i_ma,
                        "chip_est_ma": CHIP_SUPPLY_MA - PRESENT_LINE_MA + i_ma})
    return out


def _f(x, fmt=".1f"):
    return "-" if x is None else format(x, fmt)


def write_report(res: dict) -> None:
    out = project_root() / "reports" / "arch"
    atomic_write(out / "cml.json", json.dumps(res, indent=1, default=str) + "\n")
    h = res["hand"]
    tgt = TARGETS_PS
    md = ["# Candidate C: open-loop CML delay line (qushape.arch.cml)", "",
          "Bench: `ngspice/arch_cml.spice` around the xschem netlist of `xschem/cml_core.sch` (cml_bias + four",
          "cml_line of 6 cml_cell + 1 dummy, each tap through cml2cmos). Ideal: supply, EN/ENB, one-hot selects,",
          "the complementary trigger TRIGP/TRIGN (50 ps edges), tap loads (capacitors). Everything in the blocks is",
          "kit devices. Tap delay = (T5 - T0)/5 at VDD/2 on the converter outputs; one setting per deck (the",
          "unselected lines are unbiased and left out).", "",
          f"Design: RL = {res['params'][0]['RL']:g} um res_high_po_0p35 on every line (hand {h['settings'][0]['r_ohm']/1e3:.2f} kohm), "
          f"swing = {100*res['swing_frac']:.1f} % of VDD ({h['swing_v']*1e3:.0f} mV at nominal) from the replica, MOS cap per line "
          + ", ".join(f"s{k} {p['CW']:g}x{p['CL']:g}" for k, p in res["params"].items()) + " um.", "",
          "## (a) Tap delay over full_plan() (51 points)", "",
          "| setting | load | tt | min (corner) | max (corner) | max/min (allowed) | margin -30/+30 % centred on tt | worst interval vs its mean | hand delay R C ln2 | hand ext. factor (C_wire 3/5/7 fF) | ext. tt vs target (5 fF) | ext. tt vs target (x1.25, present line) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for s in res["spread"]:
        k = s["setting"]
        hs = h["settings"][k]
        ext = s["tt_ps"] * hs["ext_factor"] / tgt[k] - 1
        ext125 = s["tt_ps"] * EXTRACTED_PRESENT / tgt[k] - 1
        md.append(f"| {k} ({tgt[k]:g}) | {s['load_ff']} fF | {s['tt_ps']:.1f} | {s['min_ps']:.1f} ({s['min_corner']}) | "
                  f"{s['max_ps']:.1f} ({s['max_corner']}) | {s['ratio']:.3f} ({s['allowed_ratio']:.3f}) | "
                  f"{s['margin_lo_pct']:+.1f} / {s['margin_hi_pct']:+.1f} % | {s['worst_interval_pct']:.1f} % | "
                  f"{hs['delay_ps']:.1f} | {hs['ext_band'][0]:.2f}/{hs['ext_factor']:.2f}/{hs['ext_band'][1]:.2f} | "
                  f"{100*ext:+.1f} % | {100*ext125:+.1f} % |" + (f" failed at {s['failed']}" if s["failed"] else ""))
    md += ["", f"Hand R-only spread: {h['r_spread']:.3f} (hh/ll +-14 %, +8 % over -40..125 C). Monotonic at every point: "
           f"{'yes' if res['monotonic'] else 'NO'}.", "",
           ]
    fs = res.get("fixed_swing")
    if fs:
        md += ["", "Diagnostic, setting 0, 23 fF: the swing from the VDD divider against an ideal VREF = VDD - "
               f"{res['swing_frac'] * nominal().vdd * 1e3:.0f} mV (tt):", "", "| corner | divider | fixed swing |", "|---|---|---|"]
        md += [f"| {c} | {a:.1f} | {b:.1f} |" for c, (a, b) in fs.items()]
    md += ["", "## (b) Static supply current of the core (selected line + its converters + bias), mA", "",
           "| corner | per setting 0/1/2/3 | core (worst setting) | chip estimate = 1.63 - 0.58 (present line) + core | limit 2 mA: margin |",
           "|---|---|---|---|---|"]
    for r in res["supply"]:
        per_ua = {int(k): v for k, v in r["idd_ua"].items()}        # JSON keys are strings
        per = "/".join(_f(None if per_ua.get(k) is None else per_ua[k] / 1e3, ".3f") for k in SETTINGS)
        md.append(f"| {r['corner']} | {per} | {r['core_ma']:.3f} | {r['chip_est_ma']:.2f} | {2.0 - r['chip_est_ma']:+.2f} mA |")
    md += ["", f"Hand at nominal: cells 7 x {h['settings'][0]['i_cell_ua']:.0f} uA + converters 6 x {CONV_UNITS / 2:.2f} cell = "
           f"{h['settings'][0]['i_line_ua']/1e3:.3f} mA + bias (~0.06 mA). All settings draw the same (one RL). The "
           "dynamic part (converter inverters into 58 fF, 12 edges per pulse at 10 MHz) is ~0.01 mA.", "",
           "## (c) Jitter", "",
           f"Hand at {h['jitter_point']}: sqrt(2kT/C)/(swing/RC) per cell x sqrt(6 cells) = {h['jitter_ps']:.2f} ps "
           "(limit 2 ps; present line 0.78 ps measured).", ""]
    j = res.get("jitter")
    if j:
        md += [f"Transient check at {j['point']}: **{j['jitter_ps']:.2f} ps** rms of T5 (noisy - noiseless, {j['edges']} edges "
               f"{JIT_PERIOD * 1e9:g} ns apart, setseed {j['seed']}). Sources (trrandom, white, {JIT_TS * 1e12:g} ps step): 4kT/R across "
               f"every load, 4kT gm (gamma 1, gm {j['gm_ms']:.3f} mS: the larger of tail and on pair device at the operating "
               "point) across every tail and pair device of the 7 cells; converters and bias noiseless. Sized by hand, "
               "not from .noise (conservative: gamma 1, and the pair devices carry that noise at all times).", ""]
    md += ["## (d) Mismatch: Monte Carlo at nominal with mismatch", ""]
    if res.get("mc"):
        md += [f"Seed {res['mc_seed']}, {res['mc_runs']} runs per setting (setseed + mc_source).", "",
               "| setting | mean tap | sigma of tap over runs | sigma of an interval about its run's mean | worst interval |",
               "|---|---|---|---|---|"]
        for k, m in res["mc"].items():
            md.append(f"| {k} | {m['mean_tap_ps']:.1f} ps | {m['sigma_tap_pct']:.2f} % | {m['sigma_int_pct']:.2f} % | {m['worst_int_pct']:.2f} % |")
    md += ["", "## (e) Disabled current, LO, pins", ""]
    for c, i in res.get("disabled", {}).items():
        md.append(f"- EN low, {c}: {i*1e9:.1f} nA (core: bias + four lines; limit 1 uA for the chip)")
    md += ["- No LO needed (open loop, no reference); no pin added (TRIGP/TRIGN are the mux's internal NAND/INV pair).", "",
           "## (f) Area (hand)", "",
           f"Resistors {h['area']['res_um2']:.0f} um2 + devices {h['area']['dev_um2']:.0f} um2 = {h['area']['core_um2']:.0f} um2, "
           f"x {ROUTING} routing = {h['area']['total_um2']/1e6:.4f} mm2 (the whole chip's limit is 0.1 mm2).", ""]
    md += weak_points(res)
    atomic_write(out / "cml.md", "\n".join(md) + "\n")


def weak_points(res: dict) -> list:
    """The candidate's weak points, each with its figure from this run."""
    sp = [s for s in res["spread"] if s["load_ff"] == round(LOADS_F[0] * 1e15)]
    worst = min(sp, key=lambda s: min(s["margin_lo_pct"], s["margin_hi_pct"]))
    r = max(s["ratio"] for s in sp)
    h = res["hand"]["settings"]
    band0 = [f * sp[0]["tt_ps"] / TARGETS_PS[0] - 1 for f in h[0]["ext_band"]]
    out = ["", "## Weak points (this study's view)", "",
           f"- Spread is set by res_high_po: max/min up to {r:.3f} (allowed {sp[0]['allowed_ratio']:.3f}); slowest "
           f"{worst['max_corner']}, fastest {worst['min_corner']}. Centred on tt the margins are "
           f"{worst['margin_lo_pct']:+.1f} / {worst['margin_hi_pct']:+.1f} % (setting {worst['setting']}); centred so that "
           f"both sides are equal they would be {100 * (limits('tap_delay')['tol_frac'] - (r - 1) / (r + 1)):+.1f} % each.",
           f"- Setting 0's CML nodes carry only ~{h[0]['c_ff']:.1f} fF, so the layout's wiring C moves it most: "
           f"3/5/7 fF of wiring put its extracted tt at {100 * band0[0]:+.0f} / {100 * (h[0]['ext_factor'] * sp[0]['tt_ps'] / TARGETS_PS[0] - 1):+.0f} / "
           f"{100 * band0[1]:+.0f} % of 80 ps: the centring error left exceeds the corner margin unless the wiring is known "
           "to ~1 fF (or setting 0 gets more C and current)."]
    if res.get("mc"):
        m0, m3 = res["mc"].get("0") or res["mc"].get(0), res["mc"].get("3") or res["mc"].get(3)
        out.append(f"- Mismatch: each tap's converter adds its own latency (TRIG->T0 ~0.4 ns at tt, mostly the converter) "
                   f"and mismatch scatters it: sigma of an interval {m0['sigma_int_pct']:.0f} % of the tap at setting 0, "
                   f"{m3['sigma_int_pct']:.0f} % at setting 3 ({res['mc_runs']} runs). The CML crossings scatter too, but less (one "
                   "run of setting 0 with an earlier converter: crossing intervals 52-62 ps, its converter outputs' far wider): a "
                   "converter whose timing is decided at its input (a regenerative comparator) is what this candidate lacks.")
    sup = max(res["supply"], key=lambda x: x["core_ma"])
    out.append(f"- Static current: the core draws {sup['core_ma']:.2f} mA at {sup['corner']} at every setting (CML is "
               f"class A); chip estimate {sup['chip_est_ma']:.2f} mA against 2 mA.")
    if res.get("jitter"):
        out.append(f"- Jitter: {res['jitter']['jitter_ps']:.2f} ps in the transient check (conservative sources) against "
                   f"{res['hand']['jitter_ps']:.2f} ps by kT/C; limit 2 ps.")
    out.append("- Swing proportional to VDD (divider): part of the supply term (diagnostic table, section a).")
    return out


def monotonic(rows: list) -> bool:
    """Tap delay rises with the setting at every corner and load (a missing tap counts as not)."""
    by = {}
    for r in rows:
        by.setdefault((r["tag"], r["load_ff"]), {})[r["setting"]] = r["tap_ps"]
    for v in by.values():
        taps = [v[k] for k in sorted(v)]
        if None in taps or any(b <= a for a, b in zip(taps, taps[1:])):
            return False
    return True


def main(argv=None) -> int:
    def args(ap):
        ap.add_argument("--stored", action="store_true", help="reuse build/arch_cml/rows.json for the corner sweep")
        ap.add_argument("--render", action="store_true", help="rewrite the report from reports/arch/cml.json (no run)")
    return study_main("python -m qushape.arch.cml", __doc__, args, _run, argv)


def _run(a) -> None:
    if a.render:
        res = json.loads((project_root() / "reports" / "arch" / "cml.json").read_text())
        res["params"] = {int(k): v for k, v in res["params"].items()}
        res["hand"] = hand_table(line_params(), swing_fraction())
        write_report(res)
        return
    params, sf = line_params(), swing_fraction()
    stored = build_dir("arch_cml") / "rows.json"
    if a.stored:
        if not stored.is_file():
            raise QushapeError(f"{stored} not found: run without --stored first")
        rows = json.loads(stored.read_text())
    else:
        rows = sweep(full_plan(), workers=a.jobs)
        atomic_write(stored, json.dumps(rows))
    nom = nominal().tag
    res = {"params": params, "swing_frac": sf, "hand": hand_table(params, sf),
           "spread": [spread(rows, s, round(cl * 1e15), nom) for cl in LOADS_F for s in SETTINGS],
           "monotonic": monotonic(rows), "supply": supply_figures(rows), "mc_runs": MC_RUNS, "mc_seed": MC_SEED}
    print("disabled current ...", file=sys.stderr)
    res["disabled"] = dict(zip(map(str, row_corners("disabled_current")),
                               run_parallel([lambda c=c: run_disabled(c) for c in row_corners("disabled_current")],
                                            "disabled", a.jobs)))
    res["mc"] = dict(zip(SETTINGS, run_parallel([lambda s=s: mc_figures(run_mc(s)) for s in SETTINGS], "mc", a.jobs)))
    print("jitter transient ...", file=sys.stderr)
    res["jitter"] = run_jitter()
    print("fixed-swing diagnostic ...", file=sys.stderr)
    res["fixed_swing"] = fixed_swing_taps(0)
    res["rows"] = rows
    write_report(res)


if __name__ == "__main__":
    sys.exit(main())
