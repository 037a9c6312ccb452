"""Write the CML candidate's schematics: xschem/cml/*.yaml, then xschem/cml_*.sch/.sym through scripts/xschem_wire.py (run from the repo root: .venv/bin/python xschem/cml/make_cml.py); symbol parameters (RL, WP, CW, CL, LD1, LD2) are added to each .sym's format/template."""
import yaml, sys
from pathlib import Path
OUT = Path("xschem/cml")
N, P, R = "sky130_fd_pr/nfet_01v8.sym", "sky130_fd_pr/pfet_01v8.sym", "sky130_fd_pr/res_high_po_0p35.sym"

def fet(kind, name, w, l, d, g, s, b, mult=1, lvt=False):
    model = ("nfet_01v8" if kind == "n" else "pfet_01v8") + ("_lvt" if lvt else "")
    return {"sym": f"sky130_fd_pr/{model}.sym", "name": name,
            "attrs": f"W={w} L={l} nf=1 mult={mult} model={model} spiceprefix=X",
            "nets": {"D": d, "G": g, "S": s, "B": b}}

def res(name, l, p, m, b="VSS", mult=1):
    return {"sym": R, "name": name, "attrs": f"L={l} model=res_high_po_0p35 spiceprefix=X mult={mult}",
            "nets": {"P": p, "M": m, "B": b}}

def sub(sym, name, nets, attrs=""):
    return {"sym": sym, "name": name, "nets": nets, "attrs": attrs}

def place(insts):
    for i, d in enumerate(insts):
        d["x"], d["y"] = 260 * (i % 8), 220 * (i // 8)
    return insts

def write(name, title, pins, insts, params=None):
    spec = {"title": title, "pins": pins, "instances": place(insts)}
    if params:
        spec["params"] = params
    (OUT / f"{name}.yaml").write_text(yaml.safe_dump(spec, sort_keys=False, width=120))

cell = [res("RLP", "RL", "VDD", "OUTP"), res("RLN", "RL", "VDD", "OUTN"),
        fet("n", "MNP", "WP", 0.15, "OUTN", "INP", "TS", "VSS"),
        fet("n", "MNN", "WP", 0.15, "OUTP", "INN", "TS", "VSS"),
        fet("n", "MT", 2, 0.5, "TS", "NB", "VSS", "VSS", mult=2),
        fet("n", "MCP", "CW", "CL", "VSS", "OUTP", "VSS", "VSS"),
        fet("n", "MCN", "CW", "CL", "VSS", "OUTN", "VSS", "VSS")]
write("cml_cell", "cml_cell: nfet pair, res_high_po loads RL, tail 2 units of the replica bias (I*R held by cml_bias), nfet MOS caps CW x CL on each output set the delay (RC, ln2 R C)",
      {"INP": "in", "INN": "in", "NB": "in", "OUTP": "out", "OUTN": "out", "VDD": "inout", "VSS": "inout"},
      cell, {"RL": 8, "WP": 2, "CW": 1, "CL": 1})

conv = [fet("n", "MAP", 1, 0.15, "XP", "INP", "TC", "VSS"),
        fet("n", "MAN", 1, 0.15, "XN", "INN", "TC", "VSS"),
        fet("n", "MTC", 2, 0.5, "TC", "NB", "VSS", "VSS"),
        fet("n", "MBP", 0.5, 0.5, "XP", "NB", "VSS", "VSS"),
        fet("n", "MBN", 0.5, 0.5, "XN", "NB", "VSS", "VSS"),
        {"sym": "sky130_fd_pr/pfet_01v8_hvt.sym", "name": "MH", "attrs": "W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X",
         "nets": {"D": "VDC", "G": "OFF", "S": "VDD", "B": "VDD"}},
        fet("p", "MDP", 1, 0.35, "XP", "XP", "VDC", "VDD", lvt=True),
        fet("p", "MDN", 1, 0.35, "XN", "XN", "VDC", "VDD", lvt=True),
        fet("p", "MOP", 1, 0.35, "Y", "XP", "VDC", "VDD", lvt=True),
        fet("p", "MON", 0.5, 0.35, "W", "XN", "VDC", "VDD", lvt=True),
        fet("n", "MNW", 0.5, 0.5, "W", "W", "VSS", "VSS"),
        fet("n", "MNY", 0.5, 0.5, "Y", "W", "VSS", "VSS"),
        fet("n", "MOFF", 0.42, 0.15, "Y", "OFF", "VSS", "VSS"),
        fet("n", "MN1", 0.42, 0.15, "Z", "Y", "VSS", "VSS"),
        {"sym": "sky130_fd_pr/pfet_01v8_hvt.sym", "name": "MP1", "attrs": "W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X",
         "nets": {"D": "Z", "G": "Y", "S": "VDD", "B": "VDD"}},
        fet("n", "MN2", 2, 0.15, "OUT", "Z", "VSS", "VSS"),
        {"sym": "sky130_fd_pr/pfet_01v8_hvt.sym", "name": "MP2", "attrs": "W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X",
         "nets": {"D": "OUT", "G": "Z", "S": "VDD", "B": "VDD"}}]
write("cml2cmos", "cml2cmos: nfet pair (tail 1 unit from NB, a 1/4-unit bleed in each diode so the mirror gates never turn off: the timed edge moves a current, it does not charge an idle mirror gate) into lvt pfet diodes, mirrored to a rail-to-rail output Y (pfet up 1:1, nfet mirror down 1:2: the timed rising edge does not race an equal, decaying pull-down; a plain mirror-load pair stops at its tail node, ~0.7 V); hvt header MH (gate OFF) cuts the lvt leakage of an unselected or disabled converter; hvt pfets in the inverters (idle OUT low holds MP2 off), then two inverters (last 2/4 for the ~58 fF tap load); OFF high pulls Y and so OUT low (idle line: static low, as tapmux expects)",
      {"INP": "in", "INN": "in", "NB": "in", "OFF": "in", "OUT": "out", "VDD": "inout", "VSS": "inout"}, conv)

bias = [res("RD1", "LD1", "VDD", "VREF"), res("RD2", "LD2", "VREF", "DV"),
        fet("n", "MEN1", 2, 0.15, "DV", "EN", "VSS", "VSS"),
        res("RR1", "RL", "VDD", "RM"), res("RR2", "RL", "RM", "REP"),
        fet("n", "MR", "WP", 0.15, "REP", "VDD", "TR", "VSS"),
        fet("n", "MTR", 2, 0.5, "TR", "NB", "VSS", "VSS"),
        fet("n", "MO1", 2, 0.5, "OX", "VREF", "TO", "VSS"),
        fet("n", "MO2", 2, 0.5, "OY", "REP", "TO", "VSS"),
        fet("p", "MO3", 2, 0.5, "OX", "OX", "VDB", "VDD", lvt=True),
        fet("p", "MO4", 2, 0.5, "OY", "OX", "VDB", "VDD", lvt=True),
        res("RO", 60, "TO", "DO"),
        fet("n", "MEN2", 2, 0.15, "DO", "EN", "VSS", "VSS"),
        fet("p", "MPB", 2, 0.35, "NB", "OY", "VDB", "VDD", lvt=True),
        fet("n", "MND", 2, 0.5, "NB", "NB", "VSS", "VSS"),
        fet("p", "MCY", 4, 4, "VDD", "OY", "VDD", "VDD"),
        fet("p", "MDY", 1, 0.15, "OY", "EN", "VDD", "VDD"),
        {"sym": "sky130_fd_pr/pfet_01v8_hvt.sym", "name": "MHB", "attrs": "W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X",
         "nets": {"D": "VDB", "G": "ENB", "S": "VDD", "B": "VDD"}},
        fet("n", "MDN", 1, 0.15, "NB", "ENB", "VSS", "VSS")]
for k in range(4):
    bias += [fet("n", f"MS{k}", 2, 0.15, "NB", f"L{k}", f"NB{k}", "VSS"),
             fet("n", f"MZ{k}", 1, 0.15, f"NB{k}", f"L{k}B", "VSS", "VSS")]
write("cml_bias", "cml_bias: replica half-cell (2 RL in series, the on-pair device, one tail unit) held by an OTA at VDD - V(swing), V(swing) from the RD1/RD2 divider: tail current tracks 1/R, swing I*R constant; NB mirrored by MND; line k gets NB through MSk when Lk, else 0 V; EN low opens the divider and OTA tail, parks OY at VDD and NB at 0, and the hvt header MHB cuts the lvt pfets' leakage",
      {"EN": "in", "ENB": "in", **{f"L{k}": "in" for k in range(4)}, **{f"L{k}B": "in" for k in range(4)},
       **{f"NB{k}": "out" for k in range(4)}, "VDD": "inout", "VSS": "inout"}, bias,
      {"RL": 8, "WP": 2, "LD1": 20, "LD2": 70})

line = []
nets = ["IN"] + [f"T{j}" for j in range(6)] + ["TD"]
for j in range(7):
    a, b = nets[j], nets[j + 1]
    line.append(sub("cml_cell.sym", f"XC{j}", {"INP": f"{a}P", "INN": f"{a}N", "NB": "NB", "OUTP": f"{b}P", "OUTN": f"{b}N", "VDD": "VDD", "VSS": "VSS"},
                    "RL=RL WP=WP CW=CW CL=CL"))
for j in range(6):
    line.append(sub("cml2cmos.sym", f"XK{j}", {"INP": f"T{j}P", "INN": f"T{j}N", "NB": "NB", "OFF": "OFF", "OUT": f"T{j}", "VDD": "VDD", "VSS": "VSS"}))
line.append(sub("cml2cmos.sym", "XKD", {"INP": "TDP", "INN": "TDN", "NB": "VSS", "OFF": "VDD", "OUT": "TDO", "VDD": "VDD", "VSS": "VSS"}))
write("cml_line", "cml_line: 6 CML cells (taps T0..T5, each through a cml2cmos converter) + 1 dummy cell and an unbiased dummy converter so T5 sees the load of T0..T4; delay per tap set by RL and the MOS caps CW x CL",
      {"INP": "in", "INN": "in", "NB": "in", "OFF": "in", **{f"T{j}": "out" for j in range(6)}, "VDD": "inout", "VSS": "inout"}, line,
      {"RL": 8, "WP": 2, "CW": 1, "CL": 1})

sys.path.insert(0, "scripts")
import xschem_wire as xw
for name in ("cml_cell", "cml2cmos", "cml_bias", "cml_line"):
    y = OUT / f"{name}.yaml"
    xw.main(y, Path("xschem") / f"{name}.sch")
    sym = Path("xschem") / f"{name}.sym"
    xw.write_sym(y, sym)
    params = yaml.safe_load(y.read_text()).get("params")
    if params:
        t = sym.read_text()
        fmt = " ".join(f"{k}=@{k}" for k in params)
        tpl = " ".join(f"{k}={v}" for k, v in params.items())
        t = t.replace('format="@name @pinlist @symname"', f'format="@name @pinlist @symname {fmt}"').replace(
            'template="name=x1"', f'template="name=x1 {tpl}"')
        sym.write_text(t)

LINES = {0: dict(RL=8, WP=2, CW=0.42, CL=0.53), 1: dict(RL=8, WP=2, CW=1, CL=0.98),
         2: dict(RL=8, WP=2, CW=2, CL=0.87), 3: dict(RL=8, WP=2, CW=3.5, CL=0.92)}
import json, os
if os.environ.get("CML_LINES"):
    LINES = {int(k): v for k, v in json.loads(os.environ["CML_LINES"]).items()}
core = [sub("cml_bias.sym", "XB", {"EN": "EN", "ENB": "ENB", **{f"L{k}": f"L{k}" for k in range(4)},
                                   **{f"L{k}B": f"L{k}B" for k in range(4)}, **{f"NB{k}": f"NB{k}" for k in range(4)},
                                   "VDD": "VDD", "VSS": "VSS"}, "RL=8 WP=2 LD1=20 LD2=70")]
for k, p in LINES.items():
    core.append(sub("cml_line.sym", f"XL{k}", {"INP": "TRIGP", "INN": "TRIGN", "NB": f"NB{k}", "OFF": f"L{k}B",
                                               **{f"T{j}": f"T{k}_{j}" for j in range(6)}, "VDD": "VDD", "VSS": "VSS"},
                    " ".join(f"{a}={b}" for a, b in p.items())))
write("cml_core", "cml_core: replica bias + four CML lines (settings 0..3: MOS cap per line, one RL), only the selected line biased; TRIGP/TRIGN the complementary trigger (the mux NAND/INV pair), taps Tk_j to the tap mux",
      {"TRIGP": "in", "TRIGN": "in", "EN": "in", "ENB": "in", **{f"L{k}": "in" for k in range(4)},
       **{f"L{k}B": "in" for k in range(4)}, **{f"T{k}_{j}": "out" for k in range(4) for j in range(6)},
       "VDD": "inout", "VSS": "inout"}, core)
y = OUT / "cml_core.yaml"; xw.main(y, Path("xschem/cml_core.sch")); xw.write_sym(y, Path("xschem/cml_core.sym"))
# the bench: the core with every pin on a net of its own name
pins = yaml.safe_load(y.read_text())["pins"]
tb = {"title": "tb_arch_cml: cml_core alone; the sources, loads and analyses come from qushape.arch.cml", "pins": {},
      "instances": [{"sym": "cml_core.sym", "name": "X1", "x": 0, "y": 0, "nets": {p: p for p in pins}}]}
(OUT / "tb_arch_cml.yaml").write_text(yaml.safe_dump(tb, sort_keys=False))
xw.main(OUT / "tb_arch_cml.yaml", Path("xschem/tb_arch_cml.sch"))
