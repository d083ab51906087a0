* stress: peak npn Vce and sg13_lv oxide voltage through every mode
* ---------------------------------------------------------------------------
* Power-down, enable, every band at both tuning ends, band changes, and an
* enable toggle while running, in one transient. A kick follows each enable.
*   0.3 ns  enable          band 0, vtune 0
*   2.0 ns  vtune to 1.2 V  band 0
*   3.0 ns  band 1          vtune 1.2 V, then to 0 at 3.8 ns
*   4.8 ns  band 2          vtune 0, then to 1.2 V at 5.6 ns
*   6.6 ns  band 3          vtune 1.2 V, then to 0 at 7.4 ns
*   8.4 ns  power-down      9.2 ns enable again
* ---------------------------------------------------------------------------

.include junex_tb.sp

* pins, 100 ohm sources, 30 ps logic edges, 200 ps vtune ramps
ven   en_s  0  pwl(0 0 0.3n 0 0.33n {vddd} 8.4n {vddd} 8.43n 0 9.2n 0 9.23n {vddd})
ren   en_s  en 100
vb0   b0_s  0  pwl(0 0 3.0n 0 3.03n {vddd} 4.8n {vddd} 4.83n 0 6.6n 0 6.63n {vddd})
rb0   b0_s  b0 100
vb1   b1_s  0  pwl(0 0 4.8n 0 4.83n {vddd})
rb1   b1_s  b1 100
vvt   vt_s  0  pwl(0 0 2.0n 0 2.2n 1.2 3.8n 1.2 4.0n 0 5.6n 0 5.8n 1.2 7.4n 1.2 7.6n 0)
rvt   vt_s  vtune 100

* kick after each enable
ikick xdut.cp kick pwl(0 0 0.9n 0 0.902n 6u 0.907n 6u 0.909n 0 9.8n 0 9.802n 6u 9.807n 6u 9.809n 0)
vkick kick  xdut.cn 0

.control
set num_threads=1
tran 0.4p 11n 0 0.4p
write stress.raw all
.endc
.end
