"""Size tb_jitter's trnoise sources from .noise (ngspice/timing_noise.spice), never by hand.

    PYTHONPATH=src python scripts/jitter_noise.py [--fet tt --temp 125 --vdd 1.62] [--write]

1. netlists xschem/ctbv_timing.sch (top_is_subckt) into build/netlist/ctbv_timing.spice;
2. runs ngspice/timing_noise.spice (corner lines swapped for the ones given) in build/jitter_noise/;
3. local = copy B at 10 MHz, shared = sqrt(A^2 - B^2) at 10 MHz (A/rtHz, drain current of MNS0);
   v_n = i_n / gm(MNS0); trnoise(NA NT 0 0) has one-sided PSD 2 NA^2 NT, so NA = v_n / (R sqrt(2 NT))
   with NT = 5 ps, R = 100 ohm (shared, RNS) and 1 kohm (per cell, RN0..RN6);
4. prints the figures as JSON; --write puts NT and the two NA values into xschem/tb_jitter.sch as
   trrandom(2 NT 0 NA 0) sources (same PSD as trnoise(NA NT 0 0), repeatable under setseed;
   docs/design-timing.md 4.11), which is the spec corner's bench (tt, 125 C, 1.62 V).
`amplitudes(...)` returns the same dict for other corners (e.g. the 27 C check).
"""
from __future__ import annotations

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# Noise held for NT: white to 1/(2 NT) = 100 GHz.  Each source reaches its gate through R into the
# starve gates (~35 fF on a cell's NB: pole ~4.5 GHz; the shared 100 ohm one far lower), so the gate
# sees atan(100/4.5)/(pi/2) = 97 % of the power a 1 ps hold gives (sigma -1.5 %), at a third of the
# transient's time steps (measured: 0.752 ps at 5 ps, 0.783 ps at 1 ps, 10 edges, other draws).
NT = 5e-12
R_SHARED, R_LOCAL = 100.0, 1e3


def _pdk() -> Path:
    sys.path.insert(0, str(ROOT / "src"))
    from qushape.tools import pdk_root
    return pdk_root()


def amplitudes(fet: str = "tt", temp: float = 125, vdd: float = 1.62) -> dict:
    pdk = _pdk()
    from qushape.tools import build_dir
    net = build_dir("netlist")
    rc = pdk / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", "set top_is_subckt 1",
                    "-o", str(net), "-N", "ctbv_timing.spice", "ctbv_timing.sch"],
                   cwd=ROOT / "xschem", check=True, capture_output=True)
    run = build_dir("jitter_noise", f"{fet}_{temp:g}_{vdd:g}")
    from qushape.sim.ngspice import ngspice, prepare_run
    prepare_run(run / "ngspice")   # the kit's spinit and one thread, as every run folder of the package
    deck = (ROOT / "ngspice" / "timing_noise.spice").read_text()
    deck = re.sub(r"^\.lib (\S+) \S+$", rf".lib \1 {fet}", deck, flags=re.M)
    deck = re.sub(r"^\.option temp=.*$", f".option temp={temp:g}", deck, flags=re.M)
    deck = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd:g}", deck, flags=re.M)
    deck = deck.replace("../build/netlist/", str(net) + "/").replace("../build/", str(run) + "/")
    (run / "ngspice" / "timing_noise.spice").write_text(deck)
    p = ngspice(run / "ngspice" / "timing_noise.spice", run / "ngspice", timeout=3000)
    log = p.stdout + p.stderr
    (run / "timing_noise.log").write_text(log)

    def val(name):
        m = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not m:
            raise SystemExit(f"{name} missing in {run / 'timing_noise.log'}")
        return float(m.group(1))

    gm = val("gm_mns0")
    out = {"corner": f"{fet} {temp:g} C {vdd:g} V", "gm_mns0_S": gm, "id_mns0_A": val("id_mns0"),
           "vnb3_V": val("vnb3")}
    for f in ("10m", "100m", "1g"):
        a, b = val(f"in_total_{f}"), val(f"in_local_{f}")
        out[f"total_{f}_pA"] = a * 1e12
        out[f"local_{f}_pA"] = b * 1e12
        out[f"shared_{f}_pA"] = math.sqrt(max(a * a - b * b, 0.0)) * 1e12
    vl = out["local_10m_pA"] * 1e-12 / gm
    vs = out["shared_10m_pA"] * 1e-12 / gm
    out["vn_local_nV"], out["vn_shared_nV"] = vl * 1e9, vs * 1e9
    out["na_local_uA"] = vl / (R_LOCAL * math.sqrt(2 * NT)) * 1e6
    out["na_shared_uA"] = vs / (R_SHARED * math.sqrt(2 * NT)) * 1e6
    return out


def trnoise_edit(a: dict):
    """Text edit of a tb_jitter netlist/schematic: hold time and the shared (INS) and per-cell (INk)
    amplitudes of its trrandom(2 NT 0 NA 0) sources."""
    hold = f"{NT * 1e12:g}p"
    def edit(text: str) -> str:
        for name, key in (("INS", "na_shared_uA"), ("IN[0-6]", "na_local_uA")):
            text, n = re.subn(rf"(name={name}\b[^\n]*?trrandom\(2\s+)\S+(\s+0\s+)\S+",
                              rf"\g<1>{hold}\g<2>{a[key]:.4g}u", text)
            if n == 0:
                raise SystemExit(f"tb_jitter: no trrandom source {name} to write")
        return text
    return edit


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--fet", default="tt")
    ap.add_argument("--temp", type=float, default=125)
    ap.add_argument("--vdd", type=float, default=1.62)
    ap.add_argument("--write", action="store_true", help="write the amplitudes into xschem/tb_jitter.sch")
    a = ap.parse_args()
    res = amplitudes(a.fet, a.temp, a.vdd)
    print(json.dumps(res, indent=1))
    if a.write:
        sch = ROOT / "xschem" / "tb_jitter.sch"
        sch.write_text(trnoise_edit(res)(sch.read_text()))
        print(f"written into {sch.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
