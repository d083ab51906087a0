* ---------------------------------------------------------------------------
* tests/cases/model/rlc_tank.cir  admittance of a parallel RLC tank
* ---------------------------------------------------------------------------
* 500 ohm, 150 fF and 60 pH: f0 = 53.05 GHz, Q = w0 C R = 25.0.
* ---------------------------------------------------------------------------

vport p 0 dc 0 ac 1
rt    p 0 500
ct    p 0 150f
lt    p 0 60p

.control
set num_threads=1
ac lin 2001 45g 65g
write rlc_tank.raw
.endc

.end
