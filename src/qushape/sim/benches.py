"""One function per spec row: run that row's bench at one corner and return
the measured figures as plain numbers (JSON-ready).

Netlists are written once by `netlists()` before a sweep (xschem is not run
from parallel threads); every function takes them as arguments.  Benches of
the timing half (xschem/tb_*.sch) carry the kit's `.lib ... tt`, `.option
temp` and `.param vdd` in their code block: `corner_deck` swaps those three
lines for the corner header of qushape.sim.runner.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from .. import QushapeError, agree, measure, project_root
from ..gates import worst
from ..tables import load_design
from ..tools import build_dir
from . import phase, rf
from .corners import Corner, float_r_mid, pulse_period, row_lo
from .dac import dac_currents, weight_error
from .ngspice import run_deck
from .runner import header, prepare_dir, run_parallel
from .shaper import F_LO, metered, netlist as shaper_netlist, pulse, pulse_body, pulse_figures, replay_netlist
from .tapdelay import netlist as tb_netlist, parse as tapdelay_parse, run_corner as tapdelay_corner

TB_CELLS = ("tb_tapdelay", "tb_jitter", "tb_leak")
PERIOD = pulse_period()   # the supply row's trigger rate
SUPPLY_LO, LEAK_LO = row_lo("supply_avg"), row_lo("lo_leakage")


# ---------------------------------------------------------------- netlists and decks
def netlists(cells=("shaper",) + TB_CELLS) -> dict:
    """Netlist every cell a sweep needs, once, in the calling thread."""
    return {c: shaper_netlist() if c == "shaper" else tb_netlist(c) for c in cells}


def corner_deck(net: Path, c: Corner, edit=None) -> str:
    """Bench netlist with its nominal model/temperature/supply lines replaced by the corner's."""
    text = net.read_text()
    text = re.sub(r"^\.lib .*sky130\.lib\.spice.*$", "", text, flags=re.M)
    text = re.sub(r"^\.option temp=.*$", "", text, flags=re.M)
    text = re.sub(r"^\.param vdd=.*$", "", text, flags=re.M)
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M)
    # the bench's code block names its control script by an absolute path of the tree it was drawn in:
    # take the script of this tree (a clone elsewhere, CI, a worktree), not that one
    text = re.sub(r"^\.include\s+\S*/ngspice/([\w.-]+\.control)\s*$",
                  lambda m: f".include {project_root() / 'ngspice' / m.group(1)}", text, flags=re.M)
    if edit:
        text = edit(text)
    return f"* {net.stem} at {c}\n" + header(c) + text + "\n.end\n"


TAG = "_corners"   # run folders of this module: apart from other commands running the same bench


def run_text(bench: str, deck: str, c: Corner, extra: str = "") -> tuple:
    """Write and run one deck in its own folder; (log, folder)."""
    run = prepare_dir(bench, c, extra + TAG)
    path = run / f"{bench}.spice"
    path.write_text(deck)
    return run_deck(path, run, timeout=3000), run


def echoed(log: str, name: str) -> float:
    """Value of an `echo "name = value"` or `meas` line; a missing one is an error."""
    m = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, flags=re.M)
    if not m:
        raise QushapeError(f"'{name}' not found in the ngspice log")
    return float(m.group(1))


# ---------------------------------------------------------------- tap_delay: tb_tapdelay (ctbv_timing)
def tap_delay(c: Corner, nets: dict) -> dict:
    """Tap delay (T0->T5)/5 of each setting, each interval and the D(j)->D(j+1) drive-edge intervals, ps
    (qushape.sim.tapdelay runs the bench; a failed measurement is None)."""
    warning = None
    try:
        r = tapdelay_corner(c, nets["tb_tapdelay"], tag=TAG)
    except QushapeError as exc:
        # an auxiliary meas (e.g. a D width) that fails stops ngspice's error check,
        # not the tap delays: keep those that were printed, and say what failed
        log = prepare_dir("tapdelay", c, TAG) / "tapdelay.log"
        r = tapdelay_parse(log.read_text()) if log.is_file() else {}
        warning = str(exc)
    ps = lambda x: None if x is None else 1e12 * x
    n = len(load_design()["delay"]["settings_ps"])
    return {"tap_ps": [ps(r.get(s, {}).get("tap")) for s in range(n)],
            "int_ps": [[ps(x) for x in r.get(s, {}).get("int", [None] * 5)] for s in range(n)],
            "dint_ps": [[ps(x) for x in r.get(s, {}).get("dint", [None] * 5)] for s in range(n)],
            "warning": warning}


# ---------------------------------------------------------------- dac_weight_error: tb_dac MC
def dac_mc(c: Corner, runs: int, seed: int) -> dict:
    d = dac_currents(c, runs=runs, seed=seed)
    cur = d.cells
    return {"err_pct": weight_error(cur).tolist(), "runs": int(len(cur)),
            "unit_ua_mean": float(1e6 * cur.sum(axis=1).mean() / sum(load_design()["dac"]["weights"])),
            "iref_ua_mean": float(1e6 * d.iref.mean())}


# ---------------------------------------------------------------- envelope rows + out_peak: whole shaper
def pulse_point(w: dict) -> dict:
    """Spec figures of one pulse run (shaper.pulse_figures); a run with no envelope to fit is a
    measured failure of that point."""
    peak = 1e3 * measure.diff_peak(w["vout"])
    try:
        f = pulse_figures(w)
    except Exception as exc:  # no envelope to fit is a measured failure of that point, not a crash
        raise QushapeError(f"no envelope to fit ({exc}); peak {peak:.1f} mV")
    mu = f["mu_s"]
    if not w["t"][0] < mu < w["t"][-1]:   # a fit that left the record (a planted fault's envelope): centroid
        e = np.abs(w["env"] - np.median(w["env"]))
        mu = float(np.sum(w["t"] * e) / np.sum(e))
    return {**f, "mu_s": mu, "i_rec_ma": f["i_avg_ma"]}


SEARCH_RECORD = 8e-9   # the search's record: the slowest pulse (ss/hh -40 C 1.62 V, setting 3) is over by ~6 ns


def settle_time(w: dict) -> float:
    """Last time the mixer tail-current envelope (the output holds the LO leakage for ever) is more than
    5 % of its peak away from its baseline."""
    e, t = np.abs(w["env"] - np.median(w["env"])), w["t"]
    return float(t[np.nonzero(e > 0.05 * e.max())[0][-1]])


def settled(w: dict) -> bool:
    """The pulse is over before the record ends: settle_time more than 0.5 ns before the end."""
    return settle_time(w) < w["t"][-1] - 0.5e-9


def shaper_search(c: Corner, setting: int, nets: dict, f_lo: float = F_LO, fault: str | None = None,
                  workers: int = 1, model_tau: bool = False, tag: str = TAG) -> dict:
    """The whole-shaper pulse at its worst LO phase, found by search (qushape.sim.phase).

    The phase-0 run gives the envelope centre (mixer tail-current envelope);
    the search runs the phases around the LO zero there and the crest-aligned
    phase.  Gated figures are the worst over every run made: lowest peak,
    largest RMS deviation, largest |sigma/tau - hand|.  The phase-0 run is also
    compared with the behavioural model (agreement figures; model_tau: the
    model takes this run's measured tap interval instead of the design's)."""
    net = metered(nets["shaper" if fault is None else f"shaper_{fault}"])
    tag = tag + (f"_{fault}" if fault else "")   # run folders: each caller its own (tag), each fault its own
    waves, figs = {}, {}
    rec, replay = SEARCH_RECORD, None

    def one(ph, whole=False):
        """The first run (and the check) on the whole shaper, recorded; the others on the replay."""
        run_net, run_tag = (net, tag) if whole or replay is None else (replay, tag + "_replay")
        w = pulse(c, setting, f_lo=f_lo, lo_phase_deg=ph, net=run_net, tag=run_tag, t_stop=rec, record=run_net == net)
        if not settled(w):   # the pulse runs into the end of the record: the full one
            w = pulse(c, setting, f_lo=f_lo, lo_phase_deg=ph, net=run_net, tag=run_tag, record=run_net == net)
        return w

    def peaks_at(phases):
        todo = [ph for ph in phases if ph not in waves]
        jobs = [lambda ph=ph: one(ph) for ph in todo]
        ws = run_parallel(jobs, "", workers=workers, quiet=True) if workers > 1 else [j() for j in jobs]
        for ph, w in zip(todo, ws):
            waves[ph], figs[ph] = w, pulse_point(w)
        return {ph: figs[ph]["peak_mv"] for ph in phases}

    first = peaks_at([0.0])
    # the search's records end 1.5 ns after the first run's envelope has died away: half the run time at tt
    rec = min(rec, max(4e-9, 0.5e-9 * np.ceil((settle_time(waves[0.0]) + 1.5e-9) / 0.5e-9)))
    replay = replay_netlist(net, waves[0.0]["boundary"],
                            build_dir("sim", "replay") / f"{c.tag}_s{setting}_lo{f_lo / 1e9:g}{tag}.spice")
    # a planted fault needs only to fail: the coarse grid's lowest peak bounds the worst from above
    s = phase.search(peaks_at, figs[0.0]["mu_s"], f_lo, done=first, refine=fault is None)
    check = None
    if fault is None:   # the worst phase by the other route too: the replay's error, and one more run that counts
        ph = s["worst_phase_deg"]
        other = pulse_point(one(ph, whole=ph != 0.0))
        pair = {"whole": other, "replay": figs[ph]} if ph != 0.0 else {"whole": figs[ph], "replay": other}
        check = {"phase_deg": ph, **{f"{k}_{v}": f[k] for v, f in pair.items()
                                     for k in ("peak_mv", "rms_dev_pct", "sigma_over_tau")}}
        peaks = {"search": s["peak_worst"], "other route": other["peak_mv"]}
        s["peak_worst"] = peaks[worst("out_peak", peaks)]
    rms_ph = worst("envelope_rms_dev", {ph: f["rms_dev_pct"] for ph, f in figs.items()})
    sig_ph = worst("envelope_sigma", {ph: f["sigma_dev_pct"] for ph, f in figs.items()})
    f0 = figs[0.0]
    ag = agree.compare(setting, f_lo / 1e9, waves[0.0], tau=f0["tau_ps"] * 1e-12 if model_tau else None)
    return {"peak_mv": s["peak_worst"], "peak_crest_mv": s["peak_crest"], "worst_phase_deg": s["worst_phase_deg"],
            "worst_offset_deg": s["worst_offset_deg"], "zero_phase_deg": s["zero_phase_deg"], "peaks_by_phase_mv": s["peaks"],
            "rms_dev_pct": figs[rms_ph]["rms_dev_pct"], "rms_dev_phase_deg": rms_ph,
            "rms_free_pct": figs[rms_ph]["rms_free_pct"],
            "sigma_dev_pct": figs[sig_ph]["sigma_dev_pct"], "sigma_over_tau": figs[sig_ph]["sigma_over_tau"],
            "sigma_ps": figs[sig_ph]["sigma_ps"], "sigma_phase_deg": sig_ph,
            "tau_ps": f0["tau_ps"], "mu_ns": 1e9 * f0["mu_s"], "fc_ghz": f0["fc_ghz"], "bw_ghz": f0["bw_ghz"],
            "i_rec_ma": f0["i_rec_ma"], "runs": len(figs), "replay_check": check,
            "agree": {"sigma_pct": ag["diff_pct"]["sigma_ps"], "bw_pct": ag["diff_pct"]["bw_ghz"],
                      "model_tau_ps": None if not model_tau else f0["tau_ps"]},
            "per_phase": {f"{ph:g}": {k: figs[ph][k] for k in ("peak_mv", "rms_dev_pct", "rms_free_pct",
                                                                              "sigma_over_tau", "tau_ps")}
                          for ph in sorted(figs)}}


def shaper_agree(c: Corner, setting: int, nets: dict, f_lo: float) -> dict:
    """One pulse at LO phase 0 compared with the behavioural model (agreement at another LO)."""
    w = pulse(c, setting, f_lo=f_lo, lo_phase_deg=0.0, net=nets["shaper"], tag=TAG)
    ag = agree.compare(setting, f_lo / 1e9, w)
    return {"agree": {"sigma_pct": ag["diff_pct"]["sigma_ps"], "bw_pct": ag["diff_pct"]["bw_ghz"], "model_tau_ps": None},
            "sigma_ps": ag["transistor"]["sigma_ps"], "bw_ghz": ag["transistor"]["bw_ghz"]}


SUPPLY = "tb_supply"


def supply_dir(setting: int, f_lo: float = SUPPLY_LO, extra: str = "") -> str:
    """Run-folder suffix of one supply run (read back by the extracted view's --stored report)."""
    return f"_s{setting}_lo{f_lo / 1e9:g}{extra}"


def supply_meas(vec: str, suffix: str = "", t_stop: float = 30e-9) -> str:
    """The supply bench's three measurements of one current vector: the operating point before the
    trigger, the end of the record, the charge of the record."""
    return (f"meas tran i_idle{suffix} avg {vec} from=0.1n to=0.9n\n"
            f"meas tran i_end{suffix} avg {vec} from={t_stop - 2e-9:g} to={t_stop:g}\n"
            f"meas tran q{suffix} integ {vec} from=0 to={t_stop:g}\n")


def supply(c: Corner, setting: int, nets: dict, f_lo: float = SUPPLY_LO, t_stop: float = 30e-9, extra: str = "") -> dict:
    """Average supply current at the pulse rate: the whole-shaper pulse deck
    (one trigger, LO running) over a 30 ns record on a 5 ps step; the charge
    of the record plus, for the rest of the period, the larger of the
    operating-point current (before the trigger) and the current at the end
    of the record (in case it has not settled back)."""
    body = pulse_body(nets["shaper"], setting, f_lo)
    ctl = f"set num_threads=1\ntran 5p {t_stop:g}\nlet isup=-i(vvdd)\n" + supply_meas("isup", "", t_stop)
    log, _ = run_text(SUPPLY, header(c) + body + "\n.control\n" + ctl + "quit\n.endc\n.end\n", c,
                      extra=supply_dir(setting, f_lo, extra))
    return supply_figures(log, t_stop)


def supply_figures(log: str, t_stop: float = 30e-9) -> dict:
    """Average supply current at the pulse rate from a tb_supply log of a t_stop record."""
    i_idle, i_end, q = echoed(log, "i_idle"), echoed(log, "i_end"), echoed(log, "q")
    rest = max(i_idle, i_end)
    return {"i_idle_ma": 1e3 * i_idle, "i_end_ma": 1e3 * i_end, "q_pc": 1e12 * q,
            "i_avg_ma": 1e3 * (q + rest * (PERIOD - t_stop)) / PERIOD}


# ---------------------------------------------------------------- lo_leakage: tb_leak MC (window open, no pulse)
def lo_leak_mc(c: Corner, runs: int, seed: int, nets: dict, f_lo: float = LEAK_LO) -> dict:
    """LO fundamental at the output with the window open and no pulse, one
    amplitude per Monte Carlo run (setseed + mc_source: repeatable)."""
    return {"leak_mv": [1e3 * x for x in rf.leak_mc(c, nets["tb_leak"].parent, runs, seed, f_lo)]}


# ---------------------------------------------------------------- currents: whole shaper, static benches
def disabled(c: Corner, nets: dict) -> dict:
    """Supply current with EN driven low, TRIG low, LO at rest; selects low and high."""
    tpl = (project_root() / "ngspice" / "tb_shaper_static.spice").read_text()
    body = tpl.format(netlist=nets["shaper"], en=0, sel0="VS0 sel0 0 {sel}", sel1="VS1 sel1 0 {sel}", ic="")
    ctl = ("set num_threads=1\nop\nlet i0=-i(vvdd)\necho \"idis_sel0 = $&i0\"\n"
           f"alterparam sel={c.vdd:g}\nreset\nop\nlet i1=-i(vvdd)\necho \"idis_sel1 = $&i1\"\n")
    log, _ = run_text("tb_disabled_shaper", header(c) + ".param sel=0\n" + body + "\n.control\n" + ctl
                      + "quit\n.endc\n.end\n", c)
    return {"i_sel0_ua": 1e6 * echoed(log, "idis_sel0"), "i_sel1_ua": 1e6 * echoed(log, "idis_sel1")}


FLOAT_SEL = "tb_float_sel_shaper"
PINS = ("sel0", "sel1")


def float_select(c: Corner, nets: dict, extra: str = "") -> dict:
    """Supply current, EN high, TRIG idle, LO at rest, SEL0/SEL1 undriven:
    (a) pin with only its pull-down and gate load, started at mid-rail
    (.ic), average over the last 10 ns of 20 ns; (b) each pin through the spec's r_mid_ohm to VDD/2 (op).
    Each pin's settled voltage in both, and the static falling threshold VT- of the pins' input cell at
    the same corner (input_vt_fall).  ``extra`` names the run folder (another view of the shaper runs apart)."""
    tpl = (project_root() / "ngspice" / "tb_shaper_static.spice").read_text()
    r_mid = float_r_mid()
    body = tpl.format(netlist=nets["shaper"], en="{vdd}", sel0="RF0 sel0 mid {rf}", sel1="RF1 sel1 mid {rf}",
                      ic=".ic v(sel0)={vdd/2} v(sel1)={vdd/2}\nVMID mid 0 {vdd/2}")
    ctl = ("set num_threads=1\ntran 20p 20n\n"
           "meas tran iavg_a avg i(vvdd) from=10n to=20n\nmeas tran imax_a min i(vvdd) from=0.1n to=20n\n"
           + "".join(f"meas tran v{p}_a find v({p}) at=20n\n" for p in PINS)
           + "let ia=-iavg_a\nlet im=-imax_a\necho \"open_avg = $&ia\"\necho \"open_peak = $&im\"\n"
           + "".join(f"echo \"open_v{p} = $&v{p}_a\"\n" for p in PINS)
           + f"alterparam rf={r_mid:g}\nreset\nop\nlet ib=-i(vvdd)\necho \"mid1meg = $&ib\"\n"
           + "".join(f"let v{p}_b=v({p})\necho \"mid_v{p} = $&v{p}_b\"\n" for p in PINS))
    log, _ = run_text(FLOAT_SEL, header(c) + ".param rf=1e15\n" + body + "\n.control\n" + ctl
                      + "quit\n.endc\n.end\n", c, extra)
    return {**float_select_figures(log), "vt_fall_v": input_vt_fall(c, nets, extra)}


VT_RAMP = 200e-6   # input ramp VDD -> 0 for VT-: slow enough to be static (20 us reads 1-5 % lower, 20 ns 7-14x)


def input_vt_fall(c: Corner, nets: dict, extra: str = "", ramp_s: float = VT_RAMP) -> float:
    """Static falling threshold VT- (V) of the select pins' input cell (ctrl_in: pull-down + 6T Schmitt),
    alone on the corner's supply: its input ramped from VDD to 0 over ramp_s, VT- where Z falls through
    VDD/2.  A floating pin is static, so the ramp is slow: near the trip the Schmitt's ZB node charges by
    subthreshold current (a 20 ns ramp reads 61 mV at tt for a static 426 mV).  A DC sweep is no
    substitute: in this deck it jumps state early (870 mV at tt)."""
    deck = (header(c) + f".include {nets['shaper']}\nVVDD vdd 0 {c.vdd:g}\nVP pin 0 pwl(0 {c.vdd:g} {ramp_s:g} 0)\n"
            "X1 pin z zb vdd 0 ctrl_in\n.control\nset num_threads=1\n"
            f"tran {ramp_s / 2000:g} {ramp_s:g}\nmeas tran t_vt when v(z)={c.vdd / 2:g} fall=1\n"
            "meas tran vt find v(pin) at=t_vt\necho \"vt_fall = $&vt\"\nquit\n.endc\n.end\n")
    log, _ = run_text("tb_ctrl_in_vt", deck, c, extra + ("" if ramp_s == VT_RAMP else f"_ramp{ramp_s * 1e9:g}ns"))
    return echoed(log, "vt_fall")


def float_select_figures(log: str) -> dict:
    """The floating-select figures echoed in a tb_float_sel_shaper log (currents in mA, voltages in V)."""
    return {"open_avg_ma": 1e3 * echoed(log, "open_avg"), "open_peak_ma": 1e3 * echoed(log, "open_peak"),
            "mid1meg_ma": 1e3 * echoed(log, "mid1meg"),
            **{f"open_v{p}_v": echoed(log, f"open_v{p}") for p in PINS},
            **{f"mid_v{p}_v": echoed(log, f"mid_v{p}") for p in PINS}}


def float_select_gated(f: dict) -> list:
    """[(value, case, note)] of the floating-select row: the supply current with the pins open and through
    the mid-rail resistor, and each pin's headroom below VT- of its input (mV, must be > 0) in both."""
    out = [(f["open_avg_ma"], "open", f"largest instantaneous current {f['open_peak_ma']:.2f} mA"),
           (f["mid1meg_ma"], "1 Mohm to mid-rail", "")]
    for cond, key in (("open", "open"), ("1 Mohm to mid-rail", "mid")):
        out += [(1e3 * (f["vt_fall_v"] - f[f"{key}_v{p}_v"]), f"pin {p.upper()} {cond}",
                 f"pin at {1e3 * f[f'{key}_v{p}_v']:.1f} mV, VT- {1e3 * f['vt_fall_v']:.0f} mV") for p in PINS]
    return out


# ---------------------------------------------------------------- jitter: tb_jitter
def jitter_edges(c: Corner, nets: dict, noise: bool = True, edges: int | None = None) -> dict:
    """T5 edge times (s) of tb_jitter's triggers (20, or the first `edges` of them on a record cut to
    match: the CI gate's short form), with its trrandom noise sources or with them zeroed."""
    net = nets["tb_jitter"]
    m = re.search(r"^VIN\s+\S+\s+\S+\s+pulse\(([^)]*)\)", net.read_text(), flags=re.M | re.I)
    if not m or len(m.group(1).split()) < 7:
        raise QushapeError("tb_jitter: no VIN pulse(...) source to read the trigger period from")
    period = _spice_num(m.group(1).split()[6])
    extra = ("" if noise else "_noiseless") + (f"_{edges}edges" if edges else "")
    ctl = project_root() / "ngspice" / "timing_jitter.control"
    if edges:   # a copy of the control script with the first `edges` measurements and a record to match
        text = ctl.read_text()
        text = re.sub(r"^tran 1p \S+$", f"tran 1p {(edges * period + 1e-9) * 1e9:g}n", text, flags=re.M)
        text = re.sub(r"vector\(20\)", f"vector({edges})", text)
        text = "\n".join(ln for ln in text.splitlines()
                         if (m := re.search(r"\b(?:t5_|dt\[)(\d+)", ln)) is None or int(m.group(1)) < edges)
        ctl = prepare_dir("tb_jitter", c, extra + TAG) / f"timing_jitter_{edges}.control"
        ctl.write_text(text + "\n")
    def edit(s):
        s = re.sub(r"^\.include\s+\S*timing_jitter\.control\s*$", f".include {ctl}", s, flags=re.M)
        if noise:
            return s
        quiet, n = re.subn(r"trrandom\(\s*(\S+\s+\S+\s+\S+)\s+\S+", r"trrandom(\1 0", s)   # SIGMA -> 0
        if n == 0:
            raise QushapeError("tb_jitter: no trrandom noise source to silence")
        return quiet
    log, _ = run_text("tb_jitter", corner_deck(net, c, edit=edit), c, extra=extra)
    e = [float(v) for _, v in sorted((int(k), v) for k, v in re.findall(r"^t5_(\d+)\s*=\s*(\S+)", log, flags=re.M))]
    if len(e) < 2:
        raise QushapeError("tb_jitter: fewer than two T5 edges measured")
    if edges and len(e) != edges:
        raise QushapeError(f"tb_jitter: {len(e)} T5 edges measured, {edges} asked for")
    return {"edges_s": e, "period_s": period}


def _spice_num(tok: str) -> float:
    """A SPICE number with its scale suffix (10n, 5p, 1.2u)."""
    m = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumk]?)", tok.strip().lower())
    if not m:
        raise QushapeError(f"not a SPICE number: {tok!r}")
    return float(m.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
                                "meg": 1e6}[m.group(2)]


def jitter(noisy: list, quiet: list, period: float) -> dict:
    """sigma of (noisy - noiseless) T5 edge times: the noiseless run removes the
    deterministic settling of the first edges.

    The edge times are absolute (edge k near k * period), so their own standard deviation is
    that of the trigger grid (59 ns for 20 edges at 10 ns), not a scatter: `raw_sigma_ps` is
    the scatter of the noisy edges about the trigger grid instead, and an edge more than a
    quarter period off its slot (a trigger the line missed: not reset in time) is an error."""
    n = min(len(noisy), len(quiet))
    a, b = np.array(noisy[:n]), np.array(quiet[:n])
    k = np.arange(n)
    for name, e in (("noisy", a), ("noiseless", b)):
        off = e - e[0] - k * period
        if np.any(np.abs(off) > period / 4):
            bad = int(np.argmax(np.abs(off) > period / 4))
            raise QushapeError(f"tb_jitter ({name}): T5 edge {bad} is {1e9 * off[bad]:.2f} ns off its trigger slot "
                               "(missed trigger: the line did not reset inside the low time)")
    return {"jitter_ps": 1e12 * measure.edge_jitter(a - b), "edges": int(n),
            "raw_sigma_ps": 1e12 * measure.edge_jitter(a - k * period),
            "quiet_drift_ps": 1e12 * float(np.ptp(b - k * period))}
