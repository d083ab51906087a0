* fm: the oscillator for the pn bench's slow-source runs
* ---------------------------------------------------------------------------
* en is high from the operating point and a kick of about 40 mV starts the
* oscillation at once, so that a short transient holds settled cycles. inz
* stands beside iref: it is the input of the .noise runs (ac 1) and, set to
* a few microamps, the iref step of the sensitivity runs. bench/pn.py adds
* the mean of the varactors' gates and of the pair's bases, with a current
* source into each, since it finds those nets from the netlist.
* ---------------------------------------------------------------------------

.include junex_tb.sp

.param bit0=0 bit1=0 vtn=0

ven   en_s  0  {vddd}
ren   en_s  en 100
vb0   b0_s  0  {bit0*vddd}
rb0   b0_s  b0 100
vb1   b1_s  0  {bit1*vddd}
rb1   b1_s  b1 100
vvt   vt_s  0  {vtn}
rvt   vt_s  vtune 100

ikick xdut.cp kick pulse(0 1m 5p 2p 2p 5p 1)
vkick kick  xdut.cn 0

inz   vdd   iref dc 0 ac 1
