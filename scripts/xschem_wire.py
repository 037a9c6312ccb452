"""Write an xschem schematic that instantiates block symbols and names every
pin's net with a lab_pin on the pin's own point (how xschem connects by label).

    python scripts/xschem_wire.py spec.yaml out.sch

spec.yaml: {title, pins: {NAME: in|out|inout}, instances: [{sym, name, x, y,
nets: {PIN: NET}, attrs: "..."}]}.  Kept small: the schematic is the source,
this only saves placing fifty labels by hand.
"""
import re
import sys
from pathlib import Path

import yaml

from qushape import QushapeError
from qushape.tools import atomic_write, pdk_root


def sym_pins(sym: Path) -> dict:
    pins = {}
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=", sym.read_text(), re.M):
        x1, y1, x2, y2 = map(float, m.groups()[:4])
        pins[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def main(spec_file, out_file):
    spec = yaml.safe_load(Path(spec_file).read_text())
    base = Path(out_file).parent
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{spec['title']}}} -400 -300 0 0 0.4 0.4 {{}}"]
    kind = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
    for i, (name, d) in enumerate(spec["pins"].items()):
        lines.append(f"C {{{kind[d]}}} -400 {-200 + 30 * i} 0 0 {{name=p{i} lab={name}}}")
    n = 0
    for inst in spec["instances"]:
        sym = inst["sym"]
        x, y = inst["x"], inst["y"]
        attrs = inst.get("attrs", "")
        lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={inst['name']} {attrs}}}".replace(" }", "}"))
        path = base / sym
        if not path.exists():  # a kit symbol
            path = pdk_root() / "sky130A" / "libs.tech" / "xschem" / sym
        pins = sym_pins(path)
        for pin, net in inst["nets"].items():
            px, py = pins[pin]
            flip = 1 if px < 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 {flip} {{name=l{n} sig_type=std_logic lab={net}}}")
            n += 1
    for lab in spec.get("labels", []):
        lines.append(f"C {{lab_pin.sym}} {lab['x']:g} {lab['y']:g} 0 {lab.get('flip', 0)} {{name=l{n} lab={lab['net']}}}")
        n += 1
    atomic_write(Path(out_file), "\n".join(lines) + "\n")




def write_sym(spec_file, out_sym):
    """A box symbol whose pins follow the spec's pin order (inputs left, outputs right)."""
    spec = yaml.safe_load(Path(spec_file).read_text())
    pins = list(spec["pins"].items())
    h = 20 * len(pins) + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"P 4 5 -100 -20 100 -20 100 {h - 20} -100 {h - 20} -100 -20 {{}}"]
    for i, (name, d) in enumerate(pins):
        y = 20 * i
        lines += [f"L 4 -120 {y} -100 {y} {{}}",
                  f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={name} dir={d}}}",
                  f"T {{{name}}} -95 {y - 6} 0 0 0.2 0.2 {{}}"]
    lines.append(f"T {{@symname}} -60 {h - 15} 0 0 0.3 0.3 {{}}")
    atomic_write(Path(out_sym), "\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: python scripts/xschem_wire.py spec.yaml out.sch [out.sym]")
    try:
        main(*sys.argv[1:3])
        if len(sys.argv) > 3:
            write_sym(sys.argv[1], sys.argv[3])
    except (QushapeError, OSError, KeyError, TypeError) as exc:   # bad input: one line, exit 2
        print(f"xschem_wire: error: {exc}", file=sys.stderr)
        sys.exit(2)
