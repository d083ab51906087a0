* model: the oscillator with its tank plane driven, for the describing functions
* ---------------------------------------------------------------------------
* The nets of junex.sp, in the bench of junex_tb.sp, with the coil nodes
* (the tank plane, cp/cn) driven by a differential sine of set amplitude and
* frequency; the common mode stays free on the coil's centre tap, as in the
* oscillator. Each branch that meets the tank plane passes a 0 V source, so
* its current is read alone:
*   vsa   the pair's route (core and followers), vsb the followers' route
*   vst   the bank's and varactor's route, vsl the coil
* The drive is v(cp) - v(cn) = v(amp) sin(v(ph)); junex/drive.py writes amp
* and ph as a drive that locks onto the oscillation from the current in
* vac, or holds both at zero and reads the small-signal admittance through
* vac in an .ac run; bench/pn.py holds them at the frozen points.
* en is high from the operating point on. tests/test_model_deck.py checks
* that these nets are those of junex.sp.
* ---------------------------------------------------------------------------

.include ../ip/junex_core.sp
.include ../ip/junex_buf.sp
.include ../ip/junex_coil.sp
.include ../ip/wires_route.sp
.include ../build/layout/wires_drawn.sp

.param bit0=0 bit1=0 vtn=0 iref=100u

* supplies, reference and static pins through their source resistances
vdd   vdd   0  {vdd}
vddd  vddd  0  {vddd}
iref  vdd   iref  {iref}
riref vdd   iref  1meg
ven   en_s  0  {vddd}
ren   en_s  en 100
vb0   b0_s  0  {bit0*vddd}
rb0   b0_s  b0 100
vb1   b1_s  0  {bit1*vddd}
rb1   b1_s  b1 100
vvt   vt_s  0  {vtn}
rvt   vt_s  vtune 100

* the oscillator of junex.sp, its tank-plane branches through sense sources
xcore ac anc tc tnc vtune b0 b1 en iref vbn vdd vddd 0 junex_core
xda   ac anc ap an drawn_active
xdt   tc tnc tp tn drawn_tank
xwa   ap an pa na 0 wire_active
xwt   tp tn pt nt 0 wire_tank
xcoil pl nl vdd junex_coil
xwb   fp fn bp bn 0 wire_buf
xbuf  bp bn outp outn vbn vdd 0 junex_buf
vsap  cp pa 0
vsan  cn na 0
vstp  cp pt 0
vstn  cn nt 0
vslp  cp pl 0
vsln  cn nl 0
vsbp  ap fp 0
vsbn  an fn 0

* mixer LO input
cmp   outp  0  40f
cmn   outn  0  40f
rm    outp  outn 500

* the drive: a floating source across the tank plane
bdrv  cp    dm  v = v(amp)*sin(v(ph))
vac   dm    cn  dc 0 ac 1
