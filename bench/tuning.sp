* tuning: coverage, start-up and swing, 4 bands x 2 tuning ends
* ---------------------------------------------------------------------------
* One transient a case, as in osc, each written to its own raw file; the
* post script reads all eight.
* ---------------------------------------------------------------------------

.include junex_tb.sp

.include pins.sp

.control
set num_threads=1
foreach band 0 1 2 3
  foreach end 0 1.2
    alterparam bit0 = 0
    alterparam bit1 = 0
    if $band = 1
      alterparam bit0 = 1
    end
    if $band = 2
      alterparam bit1 = 1
    end
    if $band = 3
      alterparam bit0 = 1
      alterparam bit1 = 1
    end
    alterparam vtn = $end
    reset
    save v(outp) v(outn) v(xdut.cp) v(xdut.cn) v(xdut.xcore.et) v(en) v(vdd) v(vddd) v(en_s) v(b0_s) v(b1_s) v(vt_s) i(vdd) i(vddd) i(ven) i(vb0) i(vb1) i(vvt) i(vkick)
    tran 0.1p 3.5n 0 0.1p
    let vout = v(outp) - v(outn)
    let vtank = v(xdut.cp) - v(xdut.cn)
    let tail = 1*v(xdut.xcore.et)
    let kick = 1*i(vkick)
    let power = -(v(vdd)*i(vdd) + v(vddd)*i(vddd) + v(en_s)*i(ven) + v(b0_s)*i(vb0) + v(b1_s)*i(vb1) + v(vt_s)*i(vvt))
    write tuning_b{$band}_v{$end}.raw vout vtank tail kick v(en) v(outp) v(outn) power
    destroy all
  end
end
.endc
.end
