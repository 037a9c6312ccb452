"""Today's per-block figures for spec/budget.yaml: supply current, area, tap load, jitter.

Supply: the supply row's deck (qushape.sim.benches.supply: whole shaper, one trigger, 2 GHz LO,
30 ns record on a 5 ps step, the rest of the 100 ns period at the larger of the operating-point
and end-of-record current) on a COPY of the shaper netlist with a 0 V meter in series with each
block's supply pin (the delay lines: ctbv_timing less its metered parts, split per line by the
operating point).  The top blocks must sum to the deck's total (KCL), and that total must be the
bench's own (run here without meters).  Hand per block: static bias by mirror ratios from the
netlist and the two reference currents, the window-gated DAC/tail current, and C V f of every net
with a pull-up that rises in the run (C from the device sizes and a one-device probe).
Area: bounding boxes in the built layout (build/layout/shaper.gds; built when missing).
Tap load: gate load of each tap-chain net from the device sizes (hand), node capacitance by AC
at the operating point, route capacitance from `qushape pex` output when present.
Jitter: tb_jitter today, and a hand figure of each stage it does not hold.
"""
from __future__ import annotations

import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import QushapeError, project_root
from . import study_main
from ..sim import benches
from ..sim.corners import Corner, gate_corners, nominal, row_vdd
from ..sim.runner import header, prepare_dir
from ..sim.ngspice import run_deck
from ..sim.benches import supply_meas
from ..sim.shaper import netlist as shaper_netlist, pulse_body
from ..tools import atomic_write, build_dir

NAME = "budget_today"
SETTING = 0      # the supply row's worst point runs setting 0: line 80 carries the pulse
K_B = 1.380649e-23
Q_E = 1.602176634e-19


def log(msg: str) -> None:
    print(f"[{NAME}] {msg}", file=sys.stderr, flush=True)


# ================================================================ netlist surgery
@dataclass(frozen=True)
class Meter:
    """A 0 V source in series with pin net `net` of instance `inst` inside subckt `parent`."""
    parent: str
    inst: str
    net: str
    label: str
    group: str      # "top": a block of the shaper; "timing": a block inside ctbv_timing; "rf": inside gilbert_rf


METERS = (
    Meter("shaper", "xwin", "VDD", "trig_win", "top"),
    Meter("shaper", "xtim", "VDD", "ctbv_timing", "top"),
    Meter("shaper", "xdb", "VDD", "dbuf", "top"),
    Meter("shaper", "XCDEC", "VDD", "decap_top", "top"),
    Meter("gilbert_rf", "xdac", "VDD", "dac_steer", "rf"),
    Meter("gilbert_rf", "xmix", "VDD", "gilbert", "rf"),
    Meter("gilbert_rf", "xout", "VDD", "outstage", "rf"),
    Meter("ctbv_timing", "XC", "VDD", "ctrl_io", "timing"),
    Meter("ctbv_timing", "XP", "VDDS", "ptat_ref", "timing"),
    Meter("ctbv_timing", "XB", "VDDS", "ctbv_bias", "timing"),
    # no meter on the four delay lines: one per line made the tt transient 10x slower (>15 min against
    # 2 min), one shared stopped its first step; the lines are ctbv_timing less its metered parts
    # (with the header's bulk and the VDDS decap, both ~0 on average), split by the operating point
    Meter("ctbv_timing", "XM", "VDDS", "tapmux", "timing"),
    Meter("ctbv_timing", "XD", "VDDS", "pulse_drive", "timing"),
)
# blocks without a meter of their own: ctbv_timing less its metered parts
DERIVED = {"lines": ("ctbv_timing", ("XL80", "XL120", "XL160", "XL240"))}
# hierarchical path of each metered subckt in the bench (the shaper is X1 there)
PATHS = {"shaper": "x1", "gilbert_rf": "x1.xrf", "ctbv_timing": "x1.xtim"}


def joined_lines(text: str) -> list:
    """Netlist lines with '+' continuations folded into their card."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def subckt_span(lines: list, name: str) -> tuple:
    """(first, last) line index of the body of .subckt `name`."""
    start = next((i for i, ln in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}\s", ln, re.I)), None)
    if start is None:
        raise QushapeError(f"no .subckt {name} in the netlist")
    end = next(i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I))
    return start + 1, end


def card_nodes(card: str) -> list:
    """Node tokens of an X card: every token after the name that is not a parameter, less the last
    one (the subckt or model name)."""
    bare = re.sub(r"\S+='[^']*'", "", card)   # quoted expressions hold spaces
    toks = [t for t in bare.split()[1:] if "=" not in t]
    return toks[:-1]


def meter_text(text: str, meters=METERS) -> str:
    """The netlist with every meter inserted: the pin net of the meter's instances renamed, one 0 V
    source from the net to the renamed one, inside the parent subckt."""
    lines = joined_lines(text)
    for m in meters:
        first, last = subckt_span(lines, m.parent)
        inner = f"{m.net}_m_{m.label}"
        at = None
        for inst in m.inst.split():
            idx = next((i for i in range(first, last) if lines[i].split()[:1] == [inst]), None)
            if idx is None:
                raise QushapeError(f"no instance {inst} in .subckt {m.parent}")
            nodes = card_nodes(lines[idx])
            if m.net not in nodes:
                raise QushapeError(f"{inst} in {m.parent} has no pin on net {m.net}")
            toks = lines[idx].split()
            lines[idx] = " ".join([toks[0]] + [inner if (t == m.net and k < len(nodes)) else t
                                               for k, t in enumerate(toks[1:])])
            at = idx if at is None else at
        # the source goes just before its (first) instance: the card order is the matrix order, and the
        # deck's first transient step is fragile at TRIGD (a meter at the top of its subckt stopped it)
        lines.insert(at, f"Vm_{m.label} {m.net} {inner} 0")
    return "\n".join(lines) + "\n"


def metered_netlist(net: Path) -> Path:
    out = net.with_name(f"{net.stem}_metered.spice")
    atomic_write(out, meter_text(net.read_text()))
    return out


def meter_vector(m: Meter) -> str:
    return f"i(v.{PATHS[m.parent]}.vm_{m.label})"


LINE_METERS = tuple(Meter("ctbv_timing", inst, "VDDS", f"line{inst[2:]}", "line")
                    for inst in ("XL80", "XL120", "XL160", "XL240"))


def op_split(c: Corner, plain: Path, setting: int = SETTING) -> dict:
    """Operating-point current of each delay line (mA), one meter each: the split of the shared `lines`
    meter (the lines not selected only leak: their average is their operating-point current)."""
    net = plain.with_name(f"{plain.stem}_linemeters.spice")
    atomic_write(net, meter_text(plain.read_text(), LINE_METERS))
    ctl = "set num_threads=1\nop\n" + "".join(
        f"let {m.label}={meter_vector(m)}\necho \"{m.label} = $&{m.label}\"\n" for m in LINE_METERS)
    text = deck_run("budget_lines_op", c, f"_s{setting}", f"* budget_today line currents at {c}\n" + header(c)
                    + supply_body(net, setting) + "\n.control\n" + ctl + "quit\n.endc\n.end\n")
    return {m.label: 1e3 * benches.echoed(text, m.label) for m in LINE_METERS}


# ================================================================ supply per block
T_STOP = 30e-9     # the supply bench's record (qushape.sim.benches.supply)


def supply_body(net: Path, setting: int, f_lo: float = benches.SUPPLY_LO) -> str:
    """The supply bench's netlist body (qushape.sim.benches.supply's)."""
    return pulse_body(net, setting, f_lo)


def supply_control(meters=METERS, raw: Path | None = None, t_stop: float = T_STOP) -> str:
    ctl = f"set num_threads=1\ntran 5p {t_stop:g}\nlet isup=-i(vvdd)\n" + supply_meas("isup", "", t_stop)
    for m in meters:
        ctl += f"let b_{m.label}={meter_vector(m)}\n" + supply_meas(f"b_{m.label}", f"_{m.label}", t_stop)
    if raw is not None:   # node voltages for the activity of each net (hand C V f)
        ctl += f"write {raw}\n"
    return ctl


REUSE = {"on": False}   # --reuse: a deck whose folder holds the same text and its log is read, not run


def deck_run(bench: str, c: Corner, extra: str, text: str) -> str:
    """Write and run one deck in build/sim/<bench>/<corner><extra> (or, under --reuse, read the log of
    the very same deck)."""
    run = prepare_dir(bench, c, extra)
    deck, logf = run / f"{bench}.spice", run / f"{bench}.log"
    if REUSE["on"] and deck.is_file() and logf.is_file() and deck.read_text() == text:
        log(f"  reusing {logf}")
        return logf.read_text()
    deck.write_text(text)
    return run_deck(deck, run, timeout=6000)


def supply_run(c: Corner, setting: int, net: Path, reuse: bool = False) -> tuple:
    """Run the metered supply deck; (log text, node activity {net: (swing, rises)}).  The node voltages
    (~0.1-0.5 GB raw) are read once into run/activity.json and dropped.  reuse: take the folder's log
    and activity when its deck is this very text (a long tt run is ~15 min)."""
    run = prepare_dir("budget_supply", c, f"_s{setting}")
    rawf, deck, actf = run / "nodes.raw", run / "budget_supply.spice", run / "activity.json"
    text = (f"* budget_today supply at {c}\n" + header(c) + supply_body(net, setting)
            + "\n.control\n" + supply_control(raw=rawf) + "quit\n.endc\n.end\n")
    logf = run / "budget_supply.log"
    same = (reuse or REUSE["on"]) and deck.is_file() and deck.read_text() == text and logf.is_file()
    if same and (actf.is_file() or rawf.is_file()):
        log(f"  reusing {logf}")
        out = logf.read_text()
    else:
        deck.write_text(text)
        out = run_deck(deck, run, timeout=6000)
    aborted = re.search(r"^.*(timestep too small|simulation\(s\) aborted).*$", out, flags=re.M | re.I)
    if aborted:   # ngspice ends a failed transient without an error line: its meas print 0
        raise QushapeError(f"supply run at {c} did not finish: {aborted.group(0).strip()}")
    if rawf.is_file():
        act = activity(read_raw(rawf), c.vdd)
        atomic_write(actf, json.dumps(act))
        rawf.unlink()
    return out, {node_name(k): tuple(v) for k, v in json.loads(actf.read_text()).items()}


def average(q: float, rest: float) -> float:
    """Average current over the pulse period: the record's charge plus the rest of the period at `rest`."""
    return (q + rest * (benches.PERIOD - T_STOP)) / benches.PERIOD


def block_currents(log_text: str, meters=METERS) -> dict:
    """Total (benches.supply_figures) and each block's figures in mA: operating point, end of record,
    average; the block's rest-of-period current is taken where the total's is (same formula, so the
    blocks sum to the total exactly when the meters see every branch)."""
    tot = benches.supply_figures(log_text, T_STOP)
    rest_key = "i_idle" if tot["i_idle_ma"] >= tot["i_end_ma"] else "i_end"
    out = {"total": tot, "rest_from": rest_key, "blocks": {}}
    for m in meters:
        i_idle, i_end = benches.echoed(log_text, f"i_idle_{m.label}"), benches.echoed(log_text, f"i_end_{m.label}")
        q = benches.echoed(log_text, f"q_{m.label}")
        rest = i_idle if rest_key == "i_idle" else i_end
        avg = average(q, rest)
        out["blocks"][m.label] = {"group": m.group, "i_idle_ma": 1e3 * i_idle, "i_end_ma": 1e3 * i_end,
                                  "q_pc": 1e12 * q, "i_avg_ma": 1e3 * avg,
                                  "i_switch_ma": 1e3 * (avg - i_idle)}
    if any(m.label == "ctbv_timing" for m in meters):
        b = out["blocks"]
        parts = [v for v in b.values() if v["group"] == "timing"]
        b["lines"] = {"group": "timing", "derived": True,
                      **{k: b["ctbv_timing"][k] - sum(p[k] for p in parts)
                         for k in ("i_idle_ma", "i_end_ma", "q_pc", "i_avg_ma", "i_switch_ma")}}
    return out


def sums(res: dict) -> dict:
    """The closure check: the top blocks (gilbert_rf by its three parts) against the bench total."""
    top = sum(v["i_avg_ma"] for v in res["blocks"].values() if v["group"] in ("top", "rf"))
    total = res["total"]["i_avg_ma"]
    return {"blocks_ma": top, "total_ma": total, "closure_pct": 100 * (top / total - 1)}


# ================================================================ flat device list (hand capacitances)
@dataclass(frozen=True)
class Fet:
    path: str       # hierarchical instance path (ngspice style, lower case)
    block: str      # the metered block it belongs to (deepest meter on its path)
    kind: str       # "n" or "p"
    d: str
    g: str
    s: str
    w: float        # um, per device
    l: float
    m: int
    model: str


BENCH_PORTS = "vdd 0 trig sel0 sel1 en lop lon outp outn".split()   # X1 of ngspice/tb_shaper_pulse.spice
FET_MODEL = re.compile(r"sky130_fd_pr__([np])fet_01v8\w*$")


def subckts(text: str) -> dict:
    """{name: (ports, body cards)} of every .subckt in a netlist."""
    lines, out = joined_lines(text), {}
    for i, ln in enumerate(lines):
        m = re.match(r"\.subckt\s+(\S+)\s+(.*)", ln, re.I)
        if m:
            first, last = subckt_span(lines, m.group(1))
            out[m.group(1)] = (m.group(2).split(), [c for c in lines[first:last] if c[:1] in "xX"])
    return out


def param(card: str, key: str) -> float:
    m = re.search(rf"\b{key}=([-+0-9.eE]+)\b", card)
    if not m:
        raise QushapeError(f"no {key}= on card: {card[:60]}")
    return float(m.group(1))


def flatten(text: str, top: str = "shaper") -> list:
    """Every kit FET of `top` with its nets named as ngspice names them in the bench (X1)."""
    cells = subckts(text)
    owner = {(m.parent, i.lower()): m.label for m in METERS for i in m.inst.split()}
    owner.update({(parent, i.lower()): label for label, (parent, insts) in DERIVED.items() for i in insts})
    fets = []

    def walk(cell, path, netmap, block):
        ports, cards = cells[cell]
        local = lambda n: netmap.get(n, f"{path}.{n}".lower())
        for card in cards:
            name, nodes = card.split()[0], card_nodes(card)
            model = card.split()[len(nodes) + 1]
            sub = f"{path}.{name}".lower()
            if model in cells:
                inner = dict(zip(cells[model][0], (local(n) for n in nodes)))
                walk(model, sub, inner, owner.get((cell, name.lower()), block))
            elif (fm := FET_MODEL.match(model)):
                d, g, s = (local(n) for n in nodes[:3])
                fets.append(Fet(sub, block, fm.group(1), d, g, s, param(card, "W"), param(card, "L"),
                                int(param(card, "mult")), model))

    walk(top, "x1", dict(zip(cells[top][0], BENCH_PORTS)), "shaper")
    return fets


def gate_ff(f: Fet, dev: dict) -> float:
    """Gate capacitance of one device, fF: Cox W L + overlap/fringe per width (both edges)."""
    k = dev[f.kind]
    return f.m * (k["cox_ff_um2"] * f.w * f.l + k["cov_ff_um"] * f.w)


def junction_ff(f: Fet, dev: dict) -> float:
    """Drain (or source) diffusion capacitance of one device, fF (nf=1 layout, per width)."""
    return f.m * dev[f.kind]["cj_ff_um"] * f.w


SUPPLY_NETS = re.compile(r"^(vdd|0|x1\.xtim\.vdds|x1\.xrf\.xdac\.vdda)$")


def net_caps(fets: list, dev: dict) -> dict:
    """{net: {"gate": fF of gates on it, "junction": fF of drains/sources on it}} (supplies left out)."""
    caps = {}
    for f in fets:
        caps.setdefault(f.g, {"gate": 0.0, "junction": 0.0})["gate"] += gate_ff(f, dev)
        for n in {f.d, f.s}:
            caps.setdefault(n, {"gate": 0.0, "junction": 0.0})["junction"] += junction_ff(f, dev)
    return {n: c for n, c in caps.items() if not SUPPLY_NETS.match(n)}


def pullup_block(fets: list) -> dict:
    """{net: block} of the block whose pfet drain sits on the net: the supply that charges it."""
    out = {}
    for f in fets:
        if f.kind == "p":
            for n in (f.d, f.s):
                if not SUPPLY_NETS.match(n):
                    out.setdefault(n, f.block)
    return out


# ================================================================ ngspice raw file (node activity)
def read_raw(path: Path) -> dict:
    """{vector name: array} of an ngspice binary raw file (real, one plot)."""
    data = Path(path).read_bytes()
    head, _, body = data.partition(b"Binary:\n")
    lines = head.decode(errors="replace").splitlines()
    nvar = int(next(ln for ln in lines if ln.startswith("No. Variables")).split(":")[1])
    npts = int(next(ln for ln in lines if ln.startswith("No. Points")).split(":")[1])
    at = next(i for i, ln in enumerate(lines) if ln.startswith("Variables:"))
    names = [lines[at + 1 + k].split()[1] for k in range(nvar)]
    arr = np.frombuffer(body[:8 * nvar * npts], dtype="<f8").reshape(npts, nvar)
    return {n.lower(): arr[:, k] for k, n in enumerate(names)}


def rises(v: np.ndarray, frac: float = 0.1, vdd: float = 1.8) -> tuple:
    """(swing V, number of rising transitions) of a node: crossings of the middle of its range with
    hysteresis of a quarter of the swing; a swing under frac * VDD counts as none."""
    lo, hi = float(v.min()), float(v.max())
    if hi - lo < frac * vdd:
        return hi - lo, 0
    up, dn = lo + 0.75 * (hi - lo), lo + 0.25 * (hi - lo)
    level = np.where(v > up, 1, np.where(v < dn, -1, 0))
    seq = level[level != 0]
    if v[0] <= up:   # starts low (or between): its first pass above `up` is a rise
        seq = np.concatenate(([-1], seq))
    return hi - lo, int(np.count_nonzero((seq[:-1] == -1) & (seq[1:] == 1)))


def node_name(vec: str) -> str:
    """A raw file's node vector as the netlist names it: `v(x1.d1)` and `x1.d1` are both x1.d1."""
    m = re.fullmatch(r"v\((.*)\)", vec)
    return m.group(1) if m else vec


def activity(raw: dict, vdd: float) -> dict:
    """{net: (swing, rises)} of every node voltage in the raw file (currents and time left out)."""
    return {node_name(n): rises(np.asarray(v), vdd=vdd) for n, v in raw.items()
            if n != "time" and not n.startswith("i(")}


def switching_hand(fets: list, dev: dict, act: dict, vdd: float) -> dict:
    """Hand C V f per block, mA: every net with a pull-up that rises in the record costs its supply
    C (gates + diffusions on it) x swing per rise, once per pulse period."""
    caps, owner = net_caps(fets, dev), pullup_block(fets)
    q, c_sw = {}, {}
    for net, (swing, n) in act.items():
        if n == 0 or net not in owner or net not in caps:
            continue
        c = caps[net]["gate"] + caps[net]["junction"]
        b = owner[net]
        q[b] = q.get(b, 0.0) + 1e-15 * c * min(swing, vdd) * n   # overshoot past the rail is coupled, not supplied
        c_sw[b] = c_sw.get(b, 0.0) + c * n
    return {b: {"i_ma": 1e3 * q[b] / benches.PERIOD, "c_switched_ff": c_sw[b]} for b in q}


# ================================================================ device constants (probe at the corner)
F_PROBE = 100e6
W_PROBE = 10.0


def _fet_card(name: str, kind: str, d: str, g: str, s: str, b: str, w: float, l: float) -> str:
    # nf=1 diffusion geometry as xschem writes it: AD = 0.29 W, PD = 2 (W + 0.29)
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind}fet_01v8 W={w:g} L={l:g} nf=1 ad={0.29 * w:g} "
            f"as={0.29 * w:g} pd={2 * (w + 0.29):g} ps={2 * (w + 0.29):g} mult=1 m=1\n")


def probe_deck(c: Corner) -> str:
    """Per FET type: gate capacitance on (Vgs = VDD, Vds = 0) at L = 1 and 0.15 um (Cox from the
    difference, overlap from the rest), drain capacitance off at Vds = VDD/2, and Id at Vgs = Vds = VDD."""
    v, body = c.vdd, ""
    for k in "np":
        on, off, rail, gnd = (v, 0, 0, 0) if k == "n" else (0, v, v, v)
        for tag, l in (("long", 1.0), ("short", 0.15)):
            body += f"VG{k}{tag} g{k}{tag} 0 dc {on:g} ac 1\n" + _fet_card(f"{k}{tag}", k, f"s{k}", f"g{k}{tag}",
                                                                             f"s{k}", f"s{k}", W_PROBE, l)
        body += f"VS{k} s{k} 0 {rail:g}\n"
        body += f"VD{k} d{k} 0 dc {v / 2:g} ac 1\nVGO{k} go{k} 0 {off:g}\n" + _fet_card(f"{k}off", k, f"d{k}", f"go{k}",
                                                                                       f"s{k}", f"s{k}", W_PROBE, 0.15)
        body += (f"VDI{k} di{k} 0 {v - rail:g}\nVGI{k} gi{k} 0 {on:g}\n"
                 + _fet_card(f"{k}ion", k, f"di{k}", f"gi{k}", f"s{k}", f"s{k}", 1.0, 0.15))
    ctl = "set num_threads=1\nop\n"
    ctl += "".join(f"let ion_{k}=abs(i(vdi{k}))\necho \"ion_{k} = $&ion_{k}\"\n" for k in "np")
    ctl += f"ac lin 1 {F_PROBE:g} {F_PROBE:g}\n"
    for k in "np":
        for tag in ("long", "short"):
            ctl += f"let c_{k}{tag}=abs(imag(i(vg{k}{tag})))/(2*pi*{F_PROBE:g})\necho \"c_{k}{tag} = $&c_{k}{tag}\"\n"
        ctl += f"let c_{k}off=abs(imag(i(vd{k})))/(2*pi*{F_PROBE:g})\necho \"c_{k}off = $&c_{k}off\"\n"
    return header(c) + body + ".control\n" + ctl + "quit\n.endc\n.end\n"


def device_constants(c: Corner) -> dict:
    """{'n'|'p': cox_ff_um2, cov_ff_um (both gate edges), cj_ff_um (off drain per width), ion_ua_um}."""
    text = deck_run("budget_devices", c, "", f"* budget_today device probe at {c}\n" + probe_deck(c))
    out = {}
    for k in "np":
        long_, short = (1e15 * benches.echoed(text, f"c_{k}{t}") for t in ("long", "short"))
        cox = (long_ - short) / (W_PROBE * (1.0 - 0.15))
        out[k] = {"cox_ff_um2": cox, "cov_ff_um": (short - cox * W_PROBE * 0.15) / W_PROBE,
                  "cj_ff_um": 1e15 * benches.echoed(text, f"c_{k}off") / W_PROBE,
                  "ion_ua_um": 1e6 * benches.echoed(text, f"ion_{k}")}
    return out


# ================================================================ tap loads
TAPS = 6


def tap_chain(k: int, line: int = SETTING) -> list:
    """(stage, subckt, local net, ngspice name) of the nets tap k drives on its way to the DAC:
    the line tap (next delay cell + mux NOR4 input), the NOR output (mux buffer + pulse_drive),
    the drive output D (dbuf input + route to the top), the dbuf output (DAC drivers)."""
    return [("line tap", "ctbv_timing", f"T{line}_{k}", f"x1.xtim.t{line}_{k}"),
            ("mux out TB", "ctbv_timing", f"TB{k}", f"x1.xtim.tb{k}"),
            ("drive out DI", "shaper", f"DI{k + 1}", f"x1.di{k + 1}"),
            ("dbuf out D", "shaper", f"D{k + 1}", f"x1.d{k + 1}")]


def probe_text(text: str, probes: list) -> str:
    """The netlist with an AC current source (magnitude 0) on each probed net, inside its subckt."""
    lines = joined_lines(text)
    for i, (_, cell, net, _) in enumerate(probes):
        first, _ = subckt_span(lines, cell)
        lines.insert(first, f"Iprobe{i} 0 {net} dc 0 ac 0")
    return "\n".join(lines) + "\n"


def tap_ac(c: Corner, net: Path) -> dict:
    """Node capacitance (fF) of every tap-chain net at the operating point before the trigger (setting 0):
    1 A AC into one net at a time (`alter` of its source's magnitude), C = Im(1/V) / omega at 100 MHz (the
    drivers' output conductance is the real part).  It includes the driver's own diffusion, so it reads
    above the gate load the net drives."""
    probes = [p for k in range(TAPS) for p in tap_chain(k)]
    pnet = net.with_name(f"{net.stem}_tapprobe.spice")
    atomic_write(pnet, probe_text(net.read_text(), probes))
    src = lambda i: f"@i.{PATHS[probes[i][1]]}.iprobe{i}[acmag]"
    ctl = "set num_threads=1\n"
    for i, (*_, flat) in enumerate(probes):
        ctl += ((f"alter {src(i - 1)}=0\n" if i else "") + f"alter {src(i)}=1\nac lin 1 {F_PROBE:g} {F_PROBE:g}\n"
                f"let cp{i}=abs(imag(1/v({flat})))/(2*pi*{F_PROBE:g})\necho \"cp{i} = $&cp{i}\"\n")
    text = deck_run("budget_tap_ac", c, "", f"* budget_today tap-node AC probe at {c}\n" + header(c)
                    + supply_body(pnet, SETTING) + "\n.control\n" + ctl + "quit\n.endc\n.end\n")
    return {flat: 1e15 * benches.echoed(text, f"cp{i}") for i, (*_, flat) in enumerate(probes)}


def tap_loads(fets: list, dev: dict, ac: dict | None, route: dict | None = None) -> list:
    """Per tap and stage: gate load by block (hand, fF), diffusion on the net, AC node capacitance."""
    by_gate = {}
    for f in fets:
        by_gate.setdefault(f.g, {}).setdefault(f.block, 0.0)
        by_gate[f.g][f.block] += gate_ff(f, dev)
    caps = net_caps(fets, dev)
    rows = []
    for k in range(TAPS):
        for stage, _, _, flat in tap_chain(k):
            gates = by_gate.get(flat, {})
            rows.append({"tap": k, "stage": stage, "net": flat, "gate_ff": sum(gates.values()),
                         "gate_by_block_ff": gates, "junction_ff": caps.get(flat, {}).get("junction", 0.0),
                         "ac_ff": None if ac is None else ac.get(flat),
                         "route_ff": None if route is None else route.get(flat)})
    return rows


# ================================================================ route capacitance (extracted netlist)
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def cap_value(tok: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+?)([afpnum]?)f?", tok.strip().lower())
    if not m:
        raise QushapeError(f"not a capacitance: {tok!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def net_aliases(text: str, top: str = "shaper") -> dict:
    """{bench net: regex of every name Magic may give it}: the flattened extraction names a net by the
    label of any cell it passes through, instances written <cell>_<n> and joined by '.'
    (x1.xtim.t0_0 -> ctbv_timing_0.tapmux_0.T0_0; x1.d1 -> D1 or dbuf_0.D1, never ptat_ref's own D1)."""
    cells, names = subckts(text), {}

    def walk(cell, path, netmap, prefix):
        ports, cards = cells[cell]
        local = lambda n: netmap.get(n, f"{path}.{n}".lower())
        for n in set(ports) | {n for card in cards for n in card_nodes(card)}:
            names.setdefault(local(n), set()).add(prefix + re.escape(n))
        for card in cards:
            nodes = card_nodes(card)
            model = card.split()[len(nodes) + 1]
            if model in cells:
                inner = dict(zip(cells[model][0], (local(n) for n in nodes)))
                walk(model, f"{path}.{card.split()[0]}".lower(), inner, prefix + rf"{re.escape(model)}_\d+\.")

    walk(top, "x1", dict(zip(cells[top][0], BENCH_PORTS)), "")
    return {n: re.compile("^(" + "|".join(sorted(v)) + ")$", re.I) for n, v in names.items()}


def route_caps(pex: Path, nets: list, text: str) -> dict:
    """Parasitic capacitance (fF) on each net in Magic's extracted netlist (`text`: the schematic netlist,
    for the names): every C card with a terminal on the net, coupling capacitors included."""
    alias = net_aliases(text)
    pats = {n: alias[n] for n in nets}
    out = {n: 0.0 for n in nets}
    for card in joined_lines(pex.read_text()):
        tok = card.split()
        if card[:1] not in "cC" or len(tok) < 4:
            continue
        for n, pat in pats.items():
            if pat.match(tok[1]) or pat.match(tok[2]):
                out[n] += 1e15 * cap_value(tok[3])
    return {n: (v if v else None) for n, v in out.items()}


# ================================================================ area
def layout_build() -> dict:
    """The built layout's record (build/layout/shaper.build.json); built here when missing (~1-2 min)."""
    rec = build_dir("layout") / "shaper.build.json"
    if not rec.is_file():
        from ..verify.signoff import layout
        log("no built layout: running the layout step")
        layout()
    return json.loads(rec.read_text())


def child_boxes(gds: str, cell: str) -> list:
    """(instance cell, width, height) of every cell placed in `cell` of a GDS, um."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise QushapeError(f"{gds}: no cell {cell}")
    return [(i.cell.name, i.dbbox().width(), i.dbbox().height()) for i in top.each_inst()]


def areas(hand_total_mm2: float) -> dict:
    """Bounding boxes: the top, each top block (as placed), and the parts of ctbv_timing and gilbert_rf."""
    from ..layout.place import bbox_area
    rec = layout_build()
    top = bbox_area(Path(rec["gds"]), rec["cell"])
    blocks = {name: {"w_um": w, "h_um": h, "area_mm2": w * h * 1e-6}
              for name, w, h in child_boxes(rec["gds"], rec["cell"])}
    parts = {}
    for cell in ("ctbv_timing", "gilbert_rf"):
        gds = next(g for g in rec["blocks"].values() if Path(g).stem == cell)
        for name, w, h in child_boxes(gds, cell):
            parts.setdefault(cell, []).append({"cell": name, "w_um": w, "h_um": h, "area_mm2": w * h * 1e-6})
    return {"top": {"w_um": top["width_um"], "h_um": top["height_um"], "area_mm2": top["area_mm2"]},
            "blocks": blocks, "parts": parts, "hand_mm2": hand_total_mm2,
            "blocks_sum_mm2": sum(b["area_mm2"] for b in blocks.values())}


# ================================================================ jitter of the stages tb_jitter does not hold
def jitter_paths(k: int, line: int = SETTING) -> dict:
    """Nets (one per stage) from TRIG to the DAC switch gates of tap k that tb_jitter leaves out
    (it holds line 240's seven delay cells and their NB bias noise alone)."""
    return {"trig_win": [f"x1.xwin.nd{j}" for j in range(7)] + ["x1.trigd"],
            "tapmux": ["x1.xtim.xm.i{0}b".format(line), f"x1.xtim.i{line}", f"x1.xtim.tb{k}"],
            "pulse_drive": [f"x1.di{k + 1}"],
            "dbuf": [f"x1.xdb.db{k + 1}", f"x1.d{k + 1}"],
            # cell j (1..5) switches on at D(j) and off at D(j+1): D6 reaches cell 5's switch gate
            "dac_steer": [f"x1.xrf.xdac.db{k + 1}", f"x1.xrf.xdac.gs{min(k + 1, TAPS - 1)}"]}


def stage_jitter(net: str, fets: list, dev: dict, caps: dict, temp_c: float, vdd: float, gamma: float,
                 vt: float) -> float:
    """Thermal jitter of one switching stage, s: the driving device's drain noise S_i = 4 k T gamma gm
    (gm = 2 I / Vov) integrated over the stage's slew time t = C VDD / (2 I) as charge, over the slope:
    sigma_t^2 = S_i / 2 * t / I^2 = 2 k T gamma C VDD / (Vov I^2); mean of the rising and falling edge
    (I: the widest single n or p device on the net at its on-current)."""
    c = 1e-15 * (caps[net]["gate"] + caps[net]["junction"])
    drivers = [f for f in fets if f.d == net or f.s == net]
    var = []
    for kind in "np":
        w = max((f.w * f.m for f in drivers if f.kind == kind), default=0.0)
        if w:
            i = 1e-6 * dev[kind]["ion_ua_um"] * w
            var.append(2 * K_B * (273.15 + temp_c) * gamma * c * vdd / ((vdd - vt) * i * i))
    if not var:
        raise QushapeError(f"no driver on {net}")
    return math.sqrt(sum(var) / len(var))


def jitter_hand(fets: list, dev: dict, c: Corner, gamma: float, vt: float = 0.45) -> dict:
    """Per block (root sum square of its stages), ps; the worst tap."""
    caps = net_caps(fets, dev)
    per_tap = []
    for k in range(TAPS):
        per_tap.append({b: 1e12 * math.sqrt(sum(stage_jitter(n, fets, dev, caps, c.temp, c.vdd, gamma, vt) ** 2
                                                 for n in nets))
                        for b, nets in jitter_paths(k).items()})
    worst = {b: max(t[b] for t in per_tap) for b in per_tap[0]}
    return {"per_block_ps": worst, "stages": {b: len(n) for b, n in jitter_paths(0).items()},
            "rss_ps": math.sqrt(sum(v * v for v in worst.values())), "per_tap_ps": per_tap}


# ================================================================ static current: where it flows
def static_consumers(c: Corner, net: Path, fets: list, top: int = 12) -> list:
    """The largest drain currents of the pfets sourced from a supply (VDD, VDDS, VDDA) at the
    operating point before the trigger (setting 0): where each block's static current goes."""
    heads = [f for f in fets if f.kind == "p" and SUPPLY_NETS.match(f.s) and f.s != "0"]
    ctl = "set num_threads=1\nop\n"
    for i, f in enumerate(heads):
        ctl += f"let id{i}=abs(@m.{f.path}.m{f.model.lower()}[id])\necho \"id{i} = $&id{i}\"\n"
    text = deck_run("budget_static", c, "", f"* budget_today static currents at {c}\n" + header(c)
                    + supply_body(net, SETTING) + "\n.control\n" + ctl + "quit\n.endc\n.end\n")
    rows = [{"device": f.path, "block": f.block, "w_um": f.w, "l_um": f.l, "m": f.m, "gate": f.g,
             "id_ua": 1e6 * benches.echoed(text, f"id{i}")} for i, f in enumerate(heads)]
    return sorted(rows, key=lambda r: -r["id_ua"])[:top]


# ================================================================ hand: static bias per block
VBE_27C, VBE_TC = 0.65, -2.0e-3   # pnp_05v5 emitter-base voltage near 10 uA, V and V/K (hand assumption)


def r_poly(design: dict, c: Corner, length: float, width: float = 0.35) -> float:
    """res_high_po of `length` x `width` um at the corner's R section (design spread +-r_poly for hh/ll)."""
    spread = design["device"]["spread"]["r_poly"]
    k = {"hh": 1 + spread, "ll": 1 - spread}.get(c.rc, 1.0)
    return design["device"]["r_sheet_high_po"] * length / width * k


def ptat_current(design: dict, c: Corner) -> float:
    """ptat_ref's core current VT ln 8 / R1 (R1 res_high_po 0.35 x 5 um), A."""
    return K_B * (273.15 + c.temp) / Q_E * math.log(8) / r_poly(design, c, 5)


def ctat_current(design: dict, c: Corner) -> float:
    """ctbv_bias's CTAT current VBE / R2 (R2 res_high_po 0.35 x 60 um), A."""
    return (VBE_27C + VBE_TC * (c.temp - 27)) / r_poly(design, c, 60)


def ratio(f: Fet) -> float:
    """Mirror weight of a device: W m / L."""
    return f.w * f.m / f.l


def static_hand(design: dict, c: Corner, fets: list, setting: int = SETTING) -> dict:
    """Static bias per block, mA: the two references and every mirror of them, by W m / L from the netlist.
    I_ptat = VT ln 8 / R1 flows in ptat_ref's core device XMPB; every pfet gated by PGP carries I_ptat in
    its ratio to XMPB; I_ctat = VBE / R2 flows in ctbv_bias's XMPC and every pfet gated by PGC carries it in
    ratio; the amplifier tails XMN5 mirror XMP6's current through the NBP diode XMN7; the selected line's
    PB branch XMNM mirrors its NBD branch (XMPP + XMPQ) through XMND; dac_steer's XMN1 mirrors IREF_DAC
    (ptat_ref's XMPO) through XMN0; gilbert's LO-bias divider draws VDD / (R_T + R_B).
    CMOS logic (lines, mux, drive, dbuf, trig_win, ctrl_io): none but leakage."""
    dev = {f.path: f for f in fets}
    i_ptat, i_ctat = ptat_current(design, c), ctat_current(design, c)
    xp, xb = "x1.xtim.xp", "x1.xtim.xb"
    per_ptat, per_ctat = i_ptat / ratio(dev[f"{xp}.xmpb"]), i_ctat / ratio(dev[f"{xb}.xmpc"])
    cur = {}   # device path -> A
    for f in fets:
        if f.kind == "p" and f.g == dev[f"{xp}.xmpb"].g:
            cur[f.path] = per_ptat * ratio(f)
        elif f.kind == "p" and f.g == dev[f"{xb}.xmpc"].g:
            cur[f.path] = per_ctat * ratio(f)
    diode = dev[f"{xp}.xmn7"]
    for tail in (f"{xp}.xmn5", f"{xb}.xmn5"):
        cur[tail] = cur[f"{xp}.xmp6"] * ratio(dev[tail]) / ratio(diode)
    for k in range(len(design["delay"]["settings_ps"])):
        if k != setting:   # lines not selected: their NBD branch has no path to ground (XMNW off)
            cur.pop(f"{xb}.xmpp{k}", None)
            cur.pop(f"{xb}.xmpq{k}", None)
    nbd = cur[f"{xb}.xmpp{setting}"] + cur[f"{xb}.xmpq{setting}"]
    cur[f"{xb}.xmnm{setting}"] = nbd * ratio(dev[f"{xb}.xmnm{setting}"]) / ratio(dev[f"{xb}.xmnd{setting}"])
    dac = "x1.xrf.xdac"
    cur[f"{dac}.xmn1"] = cur[f"{xp}.xmpo"] * ratio(dev[f"{dac}.xmn1"]) / ratio(dev[f"{dac}.xmn0"])
    # XMPO's current leaves ptat_ref's supply and sinks in dac_steer's XMN0: count it in ptat_ref only
    out = {}
    for path, i in cur.items():
        out[dev[path].block] = out.get(dev[path].block, 0.0) + 1e3 * i
    out["gilbert"] = out.get("gilbert", 0.0) + 1e3 * c.vdd / (r_poly(design, c, 28) + r_poly(design, c, 72))
    return out


def gated_hand(design: dict) -> dict:
    """The DAC and mixer tail current gated by the window (spec.hand_supply_avg's terms), mA averaged:
    dac_steer carries the DAC cells' current, gilbert the tail (K x (DAC + pedestal))."""
    m, dac = design["mixer"], design["dac"]
    duty = m["window_ns"] * 1e-9 / benches.PERIOD
    return {"dac_steer": 1e3 * sum(dac["weights"]) * dac["iunit_ua"] * 1e-6 * duty,
            "gilbert": m["i_tail_ma"] * duty}


# ================================================================ the run
def supply_corner(c: Corner, net: Path, plain: Path, fets: list, design: dict, reuse: bool = False) -> dict:
    """Supply per block at one corner with its hand figures (static + gated + C V f), and the split of
    the lines' meter by the operating point."""
    log(f"supply per block at {c} (~2 min + 2 min without meters)")
    text, act = supply_run(c, SETTING, net, reuse)
    res = block_currents(text)
    res["sums"] = sums(res)
    log(f"  the bench itself (no meters) at {c}")
    res["plain"] = plain_supply(c, plain)
    dev = device_constants(c)
    cv, stat, gated = switching_hand(fets, dev, act, c.vdd), static_hand(design, c, fets), gated_hand(design)
    for label, b in res["blocks"].items():
        b["hand_static_ma"] = stat.get(label, 0.0)
        b["hand_gated_ma"] = gated.get(label, 0.0)
        b["hand_cv_ma"] = cv.get(label, {}).get("i_ma", 0.0)
        b["hand_c_switched_ff"] = cv.get(label, {}).get("c_switched_ff", 0.0)
    # ctbv_timing's hand is the sum of its parts' hands
    parts = [b for b in res["blocks"].values() if b["group"] == "timing"]
    for key in ("hand_static_ma", "hand_gated_ma", "hand_cv_ma", "hand_c_switched_ff"):
        res["blocks"]["ctbv_timing"][key] = sum(b[key] for b in parts)
    for b in res["blocks"].values():
        b["hand_ma"] = b["hand_static_ma"] + b["hand_gated_ma"] + b["hand_cv_ma"]
    op = op_split(c, plain)
    lines = res["blocks"]["lines"]
    active = f"line{design['delay']['settings_ps'][SETTING]}"
    idle = sum(v for k, v in op.items() if k != active)
    res["line_split"] = {"op_ma": op, "active": active, "active_avg_ma": lines["i_avg_ma"] - idle,
                         "idle_lines_ma": idle, "op_sum_vs_meter_ma": sum(op.values()) - lines["i_idle_ma"]}
    res["corner"], res["devices"] = str(c), dev
    return res


def newer_than_sources(logf: Path) -> bool:
    """A log written after the last change to any schematic or bench file (netlists are rewritten on
    every run, so their dates say nothing)."""
    root = project_root()
    src = [f.stat().st_mtime for d in ("xschem", "ngspice") for f in (root / d).iterdir() if f.is_file()]
    return logf.is_file() and logf.stat().st_mtime > max(src)


PLAIN = "_budget"   # run-folder suffix of this module's runs of the project's own benches


def plain_supply(c: Corner, plain: Path) -> dict:
    """The supply bench itself (benches.supply, no meters); under --reuse the log it left is read."""
    logf = prepare_dir(benches.SUPPLY, c, benches.supply_dir(SETTING, extra=PLAIN) + benches.TAG) / "tb_supply.log"
    if REUSE["on"] and newer_than_sources(logf):
        log(f"  reusing {logf}")
        return benches.supply_figures(logf.read_text())
    return benches.supply(c, SETTING, {"shaper": plain}, extra=PLAIN)


def jitter_corner() -> Corner:
    """The jitter row's one condition (spec conditions; R/C nominal), as qushape.sim.sweep plans it."""
    from ..tables import spec_row
    cond = spec_row("jitter")["conditions"]
    return Corner(cond["process"][0], nominal().rc, float(cond["temp_c"][0]), float(cond["vdd_v"][0]))


def jitter_today(c: Corner) -> dict:
    """tb_jitter as the sweep runs it (noisy and noiseless, 20 triggers): today's jitter row figure."""
    log(f"tb_jitter at {c}, noisy and noiseless (~2 x 13 min on one core)")
    nets = benches.netlists(("tb_jitter",))
    runs = [stored_edges(c, nets["tb_jitter"], noise) if REUSE["on"] else None for noise in (True, False)]
    noisy, quiet = (r or benches.jitter_edges(c, nets, noise=noise) for r, noise in zip(runs, (True, False)))
    return benches.jitter(noisy["edges_s"], quiet["edges_s"], noisy["period_s"])


def stored_edges(c: Corner, net: Path, noise: bool) -> dict | None:
    """--reuse: the T5 edges of the tb_jitter log benches.jitter_edges left (newer than the netlist), as
    it returns them; None when there is none."""
    logf = prepare_dir("tb_jitter", c, ("" if noise else "_noiseless") + benches.TAG) / "tb_jitter.log"
    if not newer_than_sources(logf):
        return None
    log(f"  reusing {logf}")
    text = logf.read_text()
    edges = [float(v) for _, v in sorted((int(k), v) for k, v in re.findall(r"^t5_(\d+)\s*=\s*(\S+)", text, re.M))]
    pulse = re.search(r"^VIN\s+\S+\s+\S+\s+pulse\(([^)]*)\)", net.read_text(), flags=re.M | re.I)
    return {"edges_s": edges, "period_s": benches._spice_num(pulse.group(1).split()[6])}


def run(corners: list, with_jitter_bench: bool = True, reuse: bool = False) -> dict:
    REUSE["on"] = reuse
    from ..gates import limits
    from ..spec import hand_area
    from ..tables import load_design
    design = load_design()
    plain = shaper_netlist()
    net, fets = metered_netlist(plain), flatten(plain.read_text())
    out = {"supply": {}, "limits": {r: limits(r) for r in ("supply_avg", "area", "jitter")}}
    for c in corners:
        try:
            out["supply"][str(c)] = supply_corner(c, net, plain, fets, design, reuse)
        except QushapeError as exc:   # a corner that does not run is reported, not hidden
            out["supply"][str(c)] = {"error": str(exc)}
            log(f"  {c}: {exc}")
    ok = {k: v for k, v in out["supply"].items() if "error" not in v}
    if ok:
        worst = max(ok, key=lambda k: ok[k]["total"]["i_avg_ma"])
        out["supply_worst"] = worst
        log(f"static currents at {worst}")
        out["static_consumers"] = static_consumers(next(c for c in corners if str(c) == worst), net, fets)
    log("area from the built layout")
    out["area"] = areas(hand_area(design)["value"])
    tc = nominal()
    log(f"tap loads at {tc}")
    dev_t = device_constants(tc)
    pex = build_dir("pex") / "shaper.spice"   # `qushape pex` output, when the layout has been extracted
    route = (route_caps(pex, [p[3] for k in range(TAPS) for p in tap_chain(k)], plain.read_text())
             if pex.is_file() else None)
    out["tap"] = {"corner": str(tc), "devices": dev_t, "pex": str(pex) if route else None,
                  "rows": tap_loads(fets, dev_t, tap_ac(tc, net), route)}
    jc = jitter_corner()
    dev_j = device_constants(jc)
    out["jitter"] = {"corner": str(jc), "hand": jitter_hand(fets, dev_j, jc, design["delay"]["noise_gamma"]),
                     "devices": dev_j,
                     "bench": jitter_today(jc) if with_jitter_bench else None}
    return out


# ================================================================ report
def _f(x, nd=3) -> str:
    return "-" if x is None else f"{x:.{nd}f}"


def supply_table(res: dict, limit: float) -> list:
    tot = res["total"]["i_avg_ma"]
    rows = ["| block | inside | static (op) mA | switching mA | average mA | share | hand static | hand gated | "
            "hand C V f (C switched) | hand total |", "|" + "---|" * 10]
    for label, b in res["blocks"].items():
        rows.append(f"| {label} | {b['group']} | {_f(b['i_idle_ma'])} | {_f(b['i_switch_ma'])} | {_f(b['i_avg_ma'])} | "
                    f"{100 * b['i_avg_ma'] / tot:.1f} % | {_f(b['hand_static_ma'])} | {_f(b['hand_gated_ma'])} | "
                    f"{_f(b['hand_cv_ma'])} ({b['hand_c_switched_ff'] / 1e3:.2f} pF) | {_f(b['hand_ma'])} |")
    s, t = res["sums"], res["total"]
    rows += ["", f"Bench total (benches.supply_figures): **{tot:.4f} mA** (op {t['i_idle_ma']:.4f} mA, end of record "
             f"{t['i_end_ma']:.4f} mA, record charge {t['q_pc']:.2f} pC; rest of period at the {res['rest_from']} "
             f"current); limit {limit:g} mA, margin {limit - tot:+.3f} mA ({100 * (1 - tot / limit):+.1f} % of limit).",
             f"Closure: top blocks (group top + rf) sum to {s['blocks_ma']:.4f} mA, {s['closure_pct']:+.4f} % of the "
             f"metered deck's total; the same deck without meters (benches.supply) reads "
             f"{res['plain']['i_avg_ma']:.4f} mA ({100 * (tot / res['plain']['i_avg_ma'] - 1):+.4f} %)."]
    ls = res["line_split"]
    rows.append(f"Lines (ctbv_timing less its metered parts; includes the header's bulk and the VDDS decap): "
                "operating point per line (op, one meter each) " + ", ".join(f"{k} {1e3 * v:.2f}" for k, v in ls["op_ma"].items())
                + f" uA, their sum {1e3 * ls['op_sum_vs_meter_ma']:+.3f} uA off the derived static figure; the selected "
                f"{ls['active']} averages {ls['active_avg_ma']:.4f} mA, the three others only leak "
                f"({ls['idle_lines_ma']:.4f} mA).")
    tim = res["blocks"]["ctbv_timing"]
    rows.append(f"Timing half (ctbv_timing): static {tim['i_idle_ma']:.4f} mA "
                f"({100 * tim['i_idle_ma'] / tim['i_avg_ma']:.0f} %), switching {tim['i_switch_ma']:.4f} mA "
                f"({100 * tim['i_switch_ma'] / tim['i_avg_ma']:.0f} %) of {tim['i_avg_ma']:.4f} mA.")
    return rows


def report_md(r: dict) -> str:
    lim = r["limits"]
    md = ["# Today's per-block figures (supply, area, tap load, jitter)", "",
          f"Written by `python -m qushape.arch.{NAME}` (src/qushape/arch/{NAME}.py) from one run. "
          "Figures of the design as it is on main; hand figure beside each, margin against the spec row's "
          "limit where the row is whole-shaper (allocations per block are the lead's, spec/budget.yaml).", "",
          "## 1. Supply current per block (supply row's bench: setting 0, 2 GHz LO, 10 MHz pulse rate)", "",
          "Bench: `ngspice/tb_shaper_pulse.spice` as `qushape.sim.benches.supply` runs it (one trigger, 30 ns "
          "record on a 5 ps step, charge of the record + the rest of the 100 ns period at the larger of the "
          "operating-point and end-of-record current), on a copy of the shaper netlist with a 0 V source in "
          "series with each block's supply pin (a block's rest-of-period current taken where the total's is). "
          "Static = the operating point before the trigger; switching = average - static. "
          "Hand: static bias from the topology (`static_hand`), the window-gated DAC/tail current "
          "(`gated_hand`, spec.hand_supply_avg's terms), and C V f: every net with a pull-up that rises in the "
          "run (node voltages of the same run) costs C x swing per rise, C = gates (Cox W L + overlap W) + "
          "diffusions (per width) from the device sizes with the corner's Cox/overlap/junction from a "
          "one-device ngspice probe.", ""]
    for name, res in r["supply"].items():
        md += [f"### {name}", ""]
        md += [f"Did not run: {res['error']}", ""] if "error" in res else supply_table(res, lim["supply_avg"]["max"]) + [""]
    if r.get("static_consumers"):
        md += [f"Largest static currents at {r['supply_worst']} (pfets sourced from VDD/VDDS/VDDA, op):", "",
               "| device | block | W/L um x m | gate | Id uA |", "|---|---|---|---|---|"]
        md += [f"| {s['device']} | {s['block']} | {s['w_um']:g}/{s['l_um']:g} x {s['m']} | {s['gate']} | "
               f"{s['id_ua']:.1f} |" for s in r["static_consumers"]] + [""]
    a = r["area"]
    md += ["## 2. Area (bounding boxes of the built layout, build/layout/shaper.gds)", "",
           f"Top: {a['top']['w_um']:.2f} x {a['top']['h_um']:.2f} um = **{a['top']['area_mm2']:.4f} mm2**; limit "
           f"{lim['area']['max']:g} mm2, margin {lim['area']['max'] - a['top']['area_mm2']:+.4f} mm2; hand "
           f"(spec.hand_area) {a['hand_mm2']:.4f} mm2. Top blocks' bboxes sum to {a['blocks_sum_mm2']:.4f} mm2 "
           f"(the rest, {a['top']['area_mm2'] - a['blocks_sum_mm2']:.4f} mm2, is channel and white space).", "",
           "| block | w x h um | mm2 | share of top |", "|---|---|---|---|"]
    md += [f"| {n} | {b['w_um']:.1f} x {b['h_um']:.1f} | {b['area_mm2']:.4f} | "
           f"{100 * b['area_mm2'] / a['top']['area_mm2']:.1f} % |" for n, b in a["blocks"].items()]
    for cell, parts in a["parts"].items():
        tot = sum(p["area_mm2"] for p in parts)
        overlap = " (outstage's coupling MIMs sit over dac_steer: the bboxes overlap)" if cell == "gilbert_rf" else ""
        md += ["", f"Inside {cell}, placed cells{overlap}: sum {tot:.4f} mm2 against the block's "
               f"{a['blocks'][cell]['area_mm2']:.4f} mm2.", "",
               "| cell | w x h um | mm2 |", "|---|---|---|"]
        md += [f"| {p['cell']} | {p['w_um']:.1f} x {p['h_um']:.1f} | {p['area_mm2']:.4f} |" for p in parts]
    t = r["tap"]
    md += ["", f"## 3. Tap load per tap (schematic, setting 0: line 80, {t['corner']})", "",
           "Hand: gate capacitance on the net from the device sizes (Cox W L + overlap W, by block), and the "
           "diffusions on it; measured: node capacitance at the operating point (1 A AC into the net, "
           "Im(1/V)/omega at 100 MHz; it includes the driver's own diffusion and the Miller part of the "
           "loads' overlap). Route: every capacitor on the net (and its R-network nodes) in `qushape pex`'s "
           f"extracted netlist ({t['pex'] or 'not built: no route figures'}); it holds the devices' "
           "diffusion too where Magic extracts it as a capacitor.", "",
           "| tap | stage | net | gate load fF (by block) | diffusion fF | hand total fF | AC measured fF | "
           "route fF (extracted) |", "|---|---|---|---|---|---|---|---|"]
    for row in t["rows"]:
        by = ", ".join(f"{b} {v:.1f}" for b, v in row["gate_by_block_ff"].items())
        md.append(f"| T{row['tap']} | {row['stage']} | {row['net']} | {row['gate_ff']:.1f} ({by}) | "
                  f"{row['junction_ff']:.1f} | {row['gate_ff'] + row['junction_ff']:.1f} | {_f(row['ac_ff'], 1)} | "
                  f"{_f(row['route_ff'], 1)} |")
    dv = t["devices"]
    md += ["", "Device constants at this corner (one-device probe): " + "; ".join(
        f"{k}fet Cox {v['cox_ff_um2']:.2f} fF/um2, overlap {v['cov_ff_um']:.3f} fF/um, diffusion "
        f"{v['cj_ff_um']:.3f} fF/um, Ion {v['ion_ua_um']:.0f} uA/um" for k, v in dv.items()) + ".", ""]
    j = r["jitter"]
    h = j["hand"]
    md += [f"## 4. Jitter ({j['corner']}, the jitter row's condition)", ""]
    if j["bench"]:
        b = j["bench"]
        md.append(f"tb_jitter today (line 240's seven delay cells with their NB noise, ideal trigger edge): "
                  f"**{b['jitter_ps']:.3f} ps** over {b['edges']} edges; limit {lim['jitter']['max']:g} ps.")
    md += ["", "Stages the bench does not hold, hand per block (worst tap): thermal drain noise of each stage's "
           "driver over its slew, sigma_t^2 = 2 k T gamma C VDD / (Vov I^2), C the net's gates + diffusions, "
           "I the widest single driver at its on-current (probe), Vov = VDD - 0.45 V, gamma from design.yaml; "
           "root sum square over the stages.", "",
           "| block | stages | hand ps |", "|---|---|---|"]
    md += [f"| {blk} | {h['stages'][blk]} | {v:.3f} |" for blk, v in h["per_block_ps"].items()]
    md.append(f"| all not held (RSS) | {sum(h['stages'].values())} | {h['rss_ps']:.3f} |")
    if j["bench"]:
        tot = math.hypot(j["bench"]["jitter_ps"], h["rss_ps"])
        md += ["", f"Bench + not-held stages (RSS): {tot:.3f} ps; limit {lim['jitter']['max']:g} ps, margin "
               f"{lim['jitter']['max'] - tot:+.3f} ps. Not in any figure here: supply and substrate noise, "
               "the PB (pfet starve) noise of the line, flicker noise."]
    return "\n".join(md) + "\n"


def main(argv=None) -> int:
    def opts(ap):
        ap.add_argument("--no-jitter-bench", action="store_true", help="skip the two tb_jitter runs (~25 min)")
        ap.add_argument("--reuse", action="store_true",
                        help="read the log a run left in its folder when the deck there is the same text (the "
                             "project's benches: a log newer than the netlist) instead of running it again")
    return study_main(f"python -m qushape.arch.{NAME}", __doc__, opts, _run, argv)


def _run(args) -> None:
    """The runs are sequential (--jobs is accepted for the common interface)."""
    corners = gate_corners(row_vdd("supply_avg"))
    r = run(corners, with_jitter_bench=not args.no_jitter_bench, reuse=args.reuse)
    out = project_root() / "reports" / "arch"
    atomic_write(out / f"{NAME}.json", json.dumps(r, indent=1, default=str))
    atomic_write(out / f"{NAME}.md", report_md(r))
    log(f"wrote {out / NAME}.md and .json")


if __name__ == "__main__":
    raise SystemExit(main())
