* stress: the oscillator, its pins and the kicks of the stress runs
* ---------------------------------------------------------------------------
* Each run starts from a converged operating point in power-down: every band
* at both tuning ends (enable at 0.3 ns, 4.5 ns long: the peaks settle with
* the bias nodes, about 0.65 ns), and one run in band 0 at vtune 0.6 V that
* changes to band 1 at 2.0 ns, powers down at 3.0 ns and enables again at
* 3.8 ns. A kick comes at each enable. vtune is static in every run, as a
* tuning loop moves it far slower than these runs. bench/stress.py writes
* the control blocks and runs the decks, one band a deck.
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

* kick at each enable
ikick xdut.cp kick pwl(0 0 0.3115n 0 0.3135n 15u 0.3185n 15u 0.3205n 0 3.8115n 0 3.8135n {change*15u} 3.8185n {change*15u} 3.8205n 0)
vkick kick  xdut.cn 0
