# Cell set with no cell list

[library]
verilog = "verilog/{cell}.v"
