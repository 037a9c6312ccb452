"""Behavioural view: numpy model (behav.py) and its Verilog-A twin (shaper.va)."""
from .behav import ShaperParams, params_from_design, simulate, time_grid

__all__ = ["ShaperParams", "params_from_design", "simulate", "time_grid"]
