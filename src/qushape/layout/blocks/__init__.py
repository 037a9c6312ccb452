"""Layout of real shaper blocks with the layout flow (gen + place + verify).

One module per block, the netlist-driven row builder (logic_rows) and shared helpers in common.py.
Parameters live in layout/<block>.yaml.
"""
