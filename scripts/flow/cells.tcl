# Writes every cell of the routed block, fill and taps included, as a Verilog netlist
read_db $::env(FLOW_ODB)
write_verilog $::env(FLOW_CELLS)
