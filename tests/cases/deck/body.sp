* body of a command bench's deck
.include cell.sp
.include wires.sp
xdut a b core
