"""Layout of the DAC unit-current array of xschem/dac_steer.sch, as its own subcircuit.

The five DAC cells MU1..MU5 (pfet_01v8_lvt, W/L from the schematic, mult = weight x 10) on a
point-symmetric common-centroid map with a ring of dummy units on every side, one nwell and
one n-tap ring on the units' body net. Built by ``unit_array.build`` (the one unit-array wiring
for the DAC, the mixer quad and the arrays inside dac_steer/gilbert); parameters in
layout/dac_array.yaml.

LVS covers the array subcircuit only: the reference copies the MU1..MU5 lines of the xschem
netlist (sizes and mult track the schematic) plus one line for the layout's dummies. The whole
dac_steer, with its own two-row array and the schematic's MDUM, is ``dac_steer.build``.
"""
from __future__ import annotations

from pathlib import Path

from . import unit_array


def build(cfg: dict | None = None, outdir: Path | None = None) -> dict:
    return unit_array.build("dac_array", cfg, outdir)
