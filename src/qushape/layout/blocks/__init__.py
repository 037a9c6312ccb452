"""Layout of real shaper blocks with the layout flow (gen + place + verify).

One module per block (ctbv_line, dac_array) and shared helpers in common.py.
Parameters live in layout/<block>.yaml.
"""
