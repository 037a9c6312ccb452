"""Views written for users of the block: symbol, LEF, Verilog-A, datasheet."""
