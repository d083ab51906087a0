* a deck whose control block runs no transient
.control
op
.endc
.end
