* halfstep: osc at falling steps, under gear and trapezoidal integration
* ---------------------------------------------------------------------------
* Integration reads the frequency low by a bias that falls with the step;
* these runs show what the 0.1 ps step of the frequency-bearing decks costs,
* and which method converges first.
* ---------------------------------------------------------------------------

.include junex_tb.sp
.include pins.sp

.param bit0=1 bit1=0 vtn=0.6

.control
set num_threads=1

* gear, as the frequency-bearing decks; reset reads the deck's options
* again, so the method is set after it
foreach step 0.1p 0.05p 0.025p
  reset
  option method=gear
  save v(outp) v(outn) v(xdut.cp) v(xdut.cn) v(xdut.xcore.et) v(en) v(vdd) v(vddd) v(en_s) v(b0_s) v(b1_s) v(vt_s) i(vdd) i(vddd) i(ven) i(vb0) i(vb1) i(vvt) i(vkick)
  tran $step 3.5n 0 $step
  let vout = v(outp) - v(outn)
  let vtank = v(xdut.cp) - v(xdut.cn)
  let tail = 1*v(xdut.xcore.et)
  let kick = 1*i(vkick)
  let power = -(v(vdd)*i(vdd) + v(vddd)*i(vddd) + v(en_s)*i(ven) + v(b0_s)*i(vb0) + v(b1_s)*i(vb1) + v(vt_s)*i(vvt))
  write halfstep_gear_{$step}.raw vout vtank tail kick v(en) v(outp) v(outn) power
  destroy all
end

* trapezoidal
foreach step 0.1p 0.05p
  reset
  option method=trap
  save v(outp) v(outn) v(xdut.cp) v(xdut.cn) v(xdut.xcore.et) v(en) v(vdd) v(vddd) v(en_s) v(b0_s) v(b1_s) v(vt_s) i(vdd) i(vddd) i(ven) i(vb0) i(vb1) i(vvt) i(vkick)
  tran $step 3.5n 0 $step
  let vout = v(outp) - v(outn)
  let vtank = v(xdut.cp) - v(xdut.cn)
  let tail = 1*v(xdut.xcore.et)
  let kick = 1*i(vkick)
  let power = -(v(vdd)*i(vdd) + v(vddd)*i(vddd) + v(en_s)*i(ven) + v(b0_s)*i(vb0) + v(b1_s)*i(vb1) + v(vt_s)*i(vvt))
  write halfstep_trap_{$step}.raw vout vtank tail kick v(en) v(outp) v(outn) power
  destroy all
end
.endc
.end
