* stress: peak npn Vce and sg13_lv oxide voltage through every mode
* ---------------------------------------------------------------------------
* Nine transients, each from a converged operating point in power-down:
* every band at both tuning ends (enable at 0.3 ns, 4.5 ns long: the peaks
* settle with the bias nodes, about 0.65 ns), then one
* run in band 0 at vtune 0.6 V that changes to band 1 at 2.0 ns, powers down
* at 3.0 ns and enables again at 3.8 ns. A kick follows each enable. vtune
* is static in every run, as a tuning loop moves it far slower than these
* runs.
* ---------------------------------------------------------------------------

.include junex_tb.sp

.param bit0=0 bit1=0 vtn=0 change=0

* pins, 100 ohm sources, 30 ps logic edges
ven   en_s  0  pwl(0 0 0.3n 0 0.33n {vddd} 3.0n {vddd} 3.03n {vddd*(1-change)} 3.8n {vddd*(1-change)} 3.83n {vddd})
ren   en_s  en 100
vb0   b0_s  0  pwl(0 {bit0*vddd} 2.0n {bit0*vddd} 2.03n {(bit0+change)*vddd})
rb0   b0_s  b0 100
vb1   b1_s  0  {bit1*vddd}
rb1   b1_s  b1 100
vvt   vt_s  0  {vtn}
rvt   vt_s  vtune 100

* kick after each enable
ikick xdut.cp kick pwl(0 0 0.9n 0 0.902n 3u 0.907n 3u 0.909n 0 4.4n 0 4.402n {change*3u} 4.407n {change*3u} 4.409n 0)
vkick kick  xdut.cn 0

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
    tran 0.4p 4.5n 0 0.4p
    write stress_b{$band}_v{$end}.raw all
    destroy all
  end
end

* band change and enable toggle
alterparam bit0 = 0
alterparam bit1 = 0
alterparam vtn = 0.6
alterparam change = 1
reset
tran 0.4p 5.5n 0 0.4p
write stress_change.raw all
.endc
.end
