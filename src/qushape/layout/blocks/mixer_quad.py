"""Layout of the Gilbert mixer's switching quad (MQ1..MQ4 of xschem/gilbert.sch) as its own
subcircuit: 4 x 16 nfet units on a point-symmetric common-centroid map with dummies on every
side, in a p-tap ring. Built by ``unit_array.build``; parameters in layout/mixer_quad.yaml.

LVS covers the quad only (MQ1..MQ4 lines copied from the xschem netlist + the dummies):
the tail devices, loads, LO coupling caps and bias resistors of gilbert are not laid out here.
"""
from __future__ import annotations

from pathlib import Path

from . import unit_array


def build(cfg: dict | None = None, outdir: Path | None = None) -> dict:
    return unit_array.build("mixer_quad", cfg, outdir)
