"""Verification: KLayout + Magic DRC, Magic extraction + netgen LVS, parasitic extraction."""
