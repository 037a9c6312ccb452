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

import argparse
import json
import math
import re
import sys
from functools import lru_cache
from pathlib import Path

from .. import QushapeError, project_root
from ..gates import limits
from ..sim.corners import Corner, full_plan, gate_corners, mc_plan, nominal, row_vdd, spec_row
from ..sim.runner import prepare_dir, run_bench, run_parallel
from ..sim.tapdelay import TARGETS_PS, netlist, parse
from ..tables import load_spec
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
C_FIXED_F = 6.0e-15                 # per CML output: next pair's gate (W 2, ~2.6 fF), pair and tail drains,
                                    # the resistor's body, the converter's input pair (hand estimate)
LN2 = math.log(2.0)
K_CHAIN = 1.0                       # stage delay / (R C) in a chain of equal stages: > ln2 because each
                                    # stage is driven by an RC edge, not a step (hand; checked at tt)
C_LAYOUT_F = 3.0e-15                # wiring C per CML node from a hand floor plan: the present cell's MID
                                    # node gained ~6 fF over a longer run (docs/extraction.md); CML nodes are
                                    # short abutted met1 (a cell's output to the next pair's gate + a converter)
EXTRACTED_LINE_ALONE = 121.0 / 97.0  # docs/extraction.md: the present line alone, schematic 97 -> extracted 121 ps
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


def c_node(p: dict, layout: bool = False) -> float:
    """Capacitance of one CML output (F): MOS cap + fixed device C (+ hand wiring C)."""
    return COX_F_PER_UM2 * p["CW"] * p["CL"] + C_FIXED_F + (C_LAYOUT_F if layout else 0.0)


def hand_delay(p: dict, layout: bool = False) -> float:
    """Tap delay of one cell (s): K_CHAIN R C."""
    return K_CHAIN * r_load(p["RL"]) * c_node(p, layout)


def extracted_factor(p: dict) -> float:
    """Hand slow-down of a line in layout: (C + wiring)/C, the delay being R C."""
    return c_node(p, True) / c_node(p)


def hand_jitter(p: dict, swing: float, temp_c: float, stages: int) -> float:
    """Edge jitter (s) after ``stages`` cells: per cell sqrt(2kT/C) (both outputs) over the differential
    slope at the crossing, swing/tau for an RC edge (tau = R C); stages add in rms."""
    if stages < 1 or swing <= 0:
        raise QushapeError("jitter needs stages >= 1 and a positive swing")
    c = c_node(p)
    tau = r_load(p["RL"]) * c
    v_noise = math.sqrt(2 * K_B * (273.15 + temp_c) / c)
    return v_noise / (swing / tau) * math.sqrt(stages)


def hand_current(p: dict, swing: float, cells: int = 7, convs: int = 7, bias_a: float = 0.0) -> float:
    """Static current of one biased line (A): every cell and converter tail is 2 units, a unit carries
    half the cell current swing/R."""
    i_cell = swing / r_load(p["RL"])
    return cells * i_cell + (convs - 1) * i_cell + bias_a


def hand_area(params: dict) -> dict:
    """Resistor area (0.35 um wide res_high_po + 2 x 1.5 um of heads per resistor) + device gate area x 4
    for diffusion/contacts, x ROUTING.  um^2."""
    res = dev = 0.0
    for p in params.values():
        res += 7 * 2 * (p["RL"] + 3.0) * (W_RES + 1.0)      # 2 loads per cell, 7 cells; 1 um spacing
        dev += 7 * (2 * p["WP"] * 0.15 * 4 + 2 * 2 * 0.5 * 4 + 2 * p["CW"] * p["CL"] * 1.5)
        dev += 7 * (2 * 1 * 0.15 + 2 * 2 * 0.15 + 2 * 2 * 0.5 + 0.42 * 0.15 + 1.95 * 0.15 + 6 * 0.15) * 4
    p = params[0]
    bias_res = (2 * (p["RL"] + 3) + 20 + 70 + 60 + 9) * (W_RES + 1.0)
    bias_dev = 200.0 + 16 * 4                              # OTA, replica, MPB/MND, MOS cap on OY (W4 L4 x4)
    core = res + dev + bias_res + bias_dev
    return {"res_um2": res + bias_res, "dev_um2": dev + bias_dev, "core_um2": core, "total_um2": core * ROUTING}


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


def run_taps(c: Corner, cload: float, setting: int, control: str | None = None, tag: str = "") -> dict:
    """One setting at one corner and load: {setting: {'tap', 'lat', 'idd', 'int': [5]}} (s, A)."""
    extra = f"_s{setting}_c{cload * 1e15:.0f}f{tag}"
    try:
        run_bench("arch_cml", deck_body(cload, setting), control or tap_control((setting,)), c, extra=extra, outputs=())
    except QushapeError as e:
        if "measure" not in str(e):
            raise
    return parse((prepare_dir("arch_cml", c, extra) / "arch_cml.log").read_text())


if __name__ == "__main__":
    import time
    for s in SETTINGS:
        t0 = time.time()
        print(run_taps(nominal(), LOADS_F[0], s), time.time() - t0)
