* pins.sp: static pins, enable and kick of the transient decks
* ---------------------------------------------------------------------------
* en rises 0.3 ns after a converged operating point, through 100 ohm with a
* 30 ps edge. The kick is a bench charge into the coil nodes that stands for
* the tank's noise: kicki (15 uA) for 7 ps, about 0.15 mV differential, centred
* on the enable's 50 % point, so that it is the growth's seed; the nokick
* bench runs the same decks with kicki = 0.
* ---------------------------------------------------------------------------

.param bit0=0 bit1=0 vtn=0 tkick=0.3115n kicki=15u

ven   en_s  0  pwl(0 0 0.3n 0 0.33n {vddd})
ren   en_s  en 100
vb0   b0_s  0  {bit0*vddd}
rb0   b0_s  b0 100
vb1   b1_s  0  {bit1*vddd}
rb1   b1_s  b1 100
vvt   vt_s  0  {vtn}
rvt   vt_s  vtune 100

ikick xdut.cp kick pulse(0 {kicki} {tkick} 2p 2p 5p 1)
vkick kick  xdut.cn 0
