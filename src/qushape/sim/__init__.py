"""Simulation runners: ngspice decks for the Verilog-A twin and the transistor benches."""
