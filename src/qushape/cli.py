"""qushape command line: spec | open | char | sim envelope | sim mc | agree | layout | drc | lvs | pex | views."""
from __future__ import annotations

import argparse
import sys

from . import QushapeError
from .sim.corners import FETS, RCS, cli_ranges, mc_plan, nominal

CORNERS = FETS        # FET corners; the resistor/MIM pair is --rc


class _Parser(argparse.ArgumentParser):
    """argparse that reports bad input in one line, exit code 2."""

    def error(self, message):
        raise QushapeError(f"{self.prog}: {message}")


def _setting(text: str) -> int:
    n = cli_ranges()["settings"]
    try:
        v = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"setting must be an integer 0..{n-1}, not {text!r}")
    if not 0 <= v < n:
        raise argparse.ArgumentTypeError(f"setting {v} out of range 0..{n-1}")
    return v


def _corner(text: str) -> str:
    if text in RCS:
        raise argparse.ArgumentTypeError(f"{text!r} is a resistor/MIM corner, not a FET corner: give it as --rc {text} "
                                         f"(FET corners: {', '.join(CORNERS)})")
    if text not in CORNERS:
        raise argparse.ArgumentTypeError(f"unknown FET corner {text!r}: choose one of {', '.join(CORNERS)}")
    return text


def _rc(text: str) -> str:
    if text not in RCS:
        raise argparse.ArgumentTypeError(f"unknown resistor/MIM corner {text!r}: choose one of {', '.join(RCS)}")
    return text


def _positive(text: str) -> int:
    try:
        v = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"need a positive integer, not {text!r}")
    if v < 1:
        raise argparse.ArgumentTypeError(f"need at least 1, not {v}")
    return v


SEED_MAX = 2**31 - 1   # ngspice's setseed / .option seed take 1..INT_MAX and skip 0 with a warning


def _seed(text: str) -> int:
    try:
        v = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"seed must be a whole number 1..{SEED_MAX}, not {text!r}")
    if not 1 <= v <= SEED_MAX:
        raise argparse.ArgumentTypeError(f"seed {v} out of range 1..{SEED_MAX}")
    return v


def _in_range(key: str, what: str, unit: str):
    """A type for a number inside the spec's range (cli_ranges()[key]: the conditions' extremes)."""
    def parse(text: str) -> float:
        lo, hi = cli_ranges()[key]
        try:
            v = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{what} must be a number in {unit}, not {text!r}")
        if not lo <= v <= hi:
            raise argparse.ArgumentTypeError(f"{what} {v:g} {unit} outside {lo:g}..{hi:g} (spec/shaper.yaml)")
        return v
    return parse


_lo_ghz = _in_range("lo_ghz", "LO frequency", "GHz")
_temp = _in_range("temp_c", "temperature", "C")
_vdd = _in_range("vdd_v", "supply", "V")


def _floorplan(text: str):
    from pathlib import Path
    p = Path(text)
    if not p.is_file():
        raise argparse.ArgumentTypeError(f"floorplan {text} not found")
    return p.resolve()


def build_parser() -> argparse.ArgumentParser:
    ap = _Parser(prog="qushape", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True, parser_class=_Parser)
    sp = sub.add_parser("spec", help="print the specification table with hand figures")
    sp.add_argument("--json", action="store_true")
    op = sub.add_parser("open", help="print the open-figures list (spec/open.yaml): every figure not yet met")
    op.add_argument("--propose", metavar="REPORT_JSON", default=None,
                    help="print the entries a `qushape sim corners` report's failing figures need (YAML, to review)")
    ch = sub.add_parser("char", help="characterise the behavioural view (numpy and Verilog-A)")
    ch.add_argument("--no-va", action="store_true", help="skip the Verilog-A twin")
    sim = sub.add_parser("sim", help="run benches")
    simsub = sim.add_subparsers(dest="bench", required=True, parser_class=_Parser)
    env = simsub.add_parser("envelope", help="tap delay, DAC cell currents, envelope sigma and fit, output peak "
                                             "(worst LO phase), each held to its spec row; exit 1 if one fails")
    nom = nominal()
    env.add_argument("--corner", type=_corner, default=nom.fet, help=f"FET corner: {', '.join(CORNERS)}")
    env.add_argument("--rc", type=_rc, default=None,
                     help=f"resistor/MIM corner: {', '.join(RCS)} (default: the pair the spec's gate corners "
                          "give the FET corner; typ for sf/fs)")
    env.add_argument("--setting", type=_setting, default=1)
    env.add_argument("--temp", type=_temp, default=nom.temp)
    env.add_argument("--vdd", type=_vdd, default=nom.vdd)
    env.add_argument("--view", choices=("behavioural", "schematic", "extracted"), default="schematic",
                     help="schematic (default): transistor netlist in ngspice; behavioural: the nominal model")
    mc = simsub.add_parser("mc", help="Monte Carlo of DAC weight error")
    runs, seed = mc_plan("dac_weight_error")
    mc.add_argument("--runs", type=_positive, default=runs)
    mc.add_argument("--seed", type=_seed, default=seed)
    mc.add_argument("--view", choices=("behavioural", "schematic", "extracted"), default="behavioural")
    mc.add_argument("--pulse", action="store_true", help="schematic: also the whole-shaper pulse with mismatch (sigma, fit and peak spread)")
    mc.add_argument("--setting", type=_setting, default=2, help="setting of the pulse Monte Carlo")
    ck = simsub.add_parser("check", help="the CI gate: every row at the gate corners, the planted faults, held to the "
                                         "open-figures list; writes reports/schematic-short.md")
    ck.add_argument("--jobs", type=_positive, default=None, help="ngspice runs in parallel (default: the CPUs allowed)")
    ck.add_argument("--resume", action="store_true", help="reuse points in build/sim/corners whose inputs did not change")
    co = simsub.add_parser("corners", help="every bench over its corner plan; writes reports/schematic.md and .json")
    co.add_argument("--short", action="store_true", help="typical and the extremes of each row (CI)")
    co.add_argument("--rows", default=None, help="comma-separated spec rows, e.g. tap_delay,out_peak (default: all simulated rows)")
    co.add_argument("--jobs", type=_positive, default=None, help="ngspice runs in parallel (default: all cores)")
    co.add_argument("--resume", action="store_true", help="reuse points in build/sim/corners whose inputs did not change")
    co.add_argument("--report", default=None, help="report path without suffix (default: reports/schematic for the full run)")
    ag = sub.add_parser("agree", help="compare transistor and behavioural views")
    ag.add_argument("--view", choices=("schematic", "extracted", "va"), default="va")
    ag.add_argument("--setting", type=_setting, action="append", help="schematic/extracted: only this setting (repeatable)")
    ag.add_argument("--lo", type=_lo_ghz, action="append", help="schematic/extracted: only this LO in GHz (repeatable)")
    ag.add_argument("--jobs", type=_positive, default=2, help="ngspice runs in parallel")
    for name, what in (("layout", "build every block and the top into build/layout/shaper.gds; area against the limit"),
                       ("drc", "KLayout sky130A_mr.drc (feol, beol, offgrid) and Magic drc(full) on the top, plus the ring check"),
                       ("lvs", "netgen (kit setup) of the top layout against the xschem netlist, hierarchical"),
                       ("pex", "Magic R+C extraction of the top into build/pex/shaper.spice")):
        lp = sub.add_parser(name, help=what)
        lp.add_argument("--floorplan", type=_floorplan, default=None,
                        help="floorplan YAML of another top (default layout/shaper.yaml; tests use a reduced top)")
        if name == "pex":
            lp.add_argument("--full-rc", action="store_true",
                            help="keep the VDD/VSS resistor meshes too (~65k R; transient impractical)")
    vw = sub.add_parser("views", help="write views/ (symbol, LEF, Verilog-A) and docs/datasheet.md")
    vw.add_argument("--jobs", type=_positive, default=2, help="ngspice runs in parallel")
    vw.add_argument("--short", action="store_true", help="short datasheet: one setting, tt tap delay, 8 MC runs")
    return ap


def main(argv=None) -> int:
    try:
        args = build_parser().parse_args(argv)
        from . import commands
        return commands.dispatch(args)
    except QushapeError as exc:
        print(f"qushape: error: {exc}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("qushape: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
