* the schematic of a cell that the netlist also holds
.subckt core a b
r1 a b 1k
.ends core
