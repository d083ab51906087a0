* a file of the project's own, above the cells
.subckt wire a b
r1 a b 0.5
.ends wire
