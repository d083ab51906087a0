* osc: the whole oscillator, band 1 at vtune 0.6 V
* ---------------------------------------------------------------------------
* en rises 0.3 ns after a converged operating point; the kick is a bench
* charge into the coil nodes that stands for the tank's noise, given after
* the tail current has reached 90 % at slow_cold.
* ---------------------------------------------------------------------------

.include junex_tb.sp

.param tkick=0.9n

* pins, 100 ohm sources, 30 ps edges
ven   en_s  0  pwl(0 0 0.3n 0 0.33n {vddd})
ren   en_s  en 100
vb0   b0_s  0  {vddd}
rb0   b0_s  b0 100
vb1   b1_s  0  0
rb1   b1_s  b1 100
vvt   vt_s  0  0.6
rvt   vt_s  vtune 100

* kick: 6 uA for 7 ps, about 0.6 mV differential
ikick xdut.cp kick pulse(0 6u {tkick} 2p 2p 5p 1)
vkick kick  xdut.cn 0

.control
set num_threads=1
save v(outp) v(outn) v(xdut.cp) v(xdut.cn) v(xdut.xcore.xtail.et) v(en) v(vdd) v(vddd) v(en_s) v(b0_s) v(b1_s) v(vt_s) i(vdd) i(vddd) i(ven) i(vb0) i(vb1) i(vvt) i(vkick)
tran 0.2p 3.5n 0 0.2p
let vout = v(outp) - v(outn)
let vtank = v(xdut.cp) - v(xdut.cn)
let tail = 1*v(xdut.xcore.xtail.et)
let power = -(v(vdd)*i(vdd) + v(vddd)*i(vddd) + v(en_s)*i(ven) + v(b0_s)*i(vb0) + v(b1_s)*i(vb1) + v(vt_s)*i(vvt))
let kick = 1*i(vkick)
write osc.raw vout vtank tail kick v(en) v(outp) v(outn) power
.endc
.end
