* osc: the whole oscillator, band 1 at vtune 0.6 V
* ---------------------------------------------------------------------------

.include junex_tb.sp
.include pins.sp

.param bit0=1 bit1=0 vtn=0.6

.control
set num_threads=1
save v(outp) v(outn) v(xdut.cp) v(xdut.cn) v(xdut.xcore.et) v(en) v(vdd) v(vddd) v(en_s) v(b0_s) v(b1_s) v(vt_s) i(vdd) i(vddd) i(ven) i(vb0) i(vb1) i(vvt) i(vkick)
tran 0.1p 3.5n 0 0.1p
let vout = v(outp) - v(outn)
let vtank = v(xdut.cp) - v(xdut.cn)
let tail = 1*v(xdut.xcore.et)
let kick = 1*i(vkick)
let power = -(v(vdd)*i(vdd) + v(vddd)*i(vddd) + v(en_s)*i(ven) + v(b0_s)*i(vb0) + v(b1_s)*i(vb1) + v(vt_s)*i(vvt))
write osc.raw vout vtank tail kick v(en) v(outp) v(outn) power
.endc
.end
