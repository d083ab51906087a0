* switch: one bank switch's Ron and off capacitance, small-signal AC
* ---------------------------------------------------------------------------
* The bank driven differentially at 50 GHz with its own bias: all units off,
* then the b0 unit on. The units are equal, so one off unit is a third of the
* first, and the on unit is the second less two off units. Per side, an on
* unit is cu in series with Ron/2; an off unit is cu in series with cpar.
* The bank's schematic is included: on the drawn core the bank is not a cell
* of its own.
* ---------------------------------------------------------------------------

.include ../ip/junex_bank.sp

.param bit0=0

vddd  vddd  0  {vddd}
vb0   b0    0  {bit0*vddd}
vb1   b1    0  0
vp    p     0  dc 0 ac 0.5
vn    n     0  dc 0 ac 0.5 180
xbank p n b0 b1 vddd 0 junex_bank

.control
set num_threads=1

* all off
alterparam bit0 = 0
reset
ac lin 1 50g 50g
let yoff = (i(vn) - i(vp))/3
set plotoff = $curplot

* b0 unit on
alterparam bit0 = 1
reset
ac lin 1 50g 50g
let yon = (i(vn) - i(vp)) - 2*{$plotoff}.yoff
let zon = 1/yon
let w = 2*pi*50e9
let ron = 2*real(zon)
let con = -1e15/(w*imag(zon))
let qon = -imag(zon)/real(zon)
let coff = 1e15*imag({$plotoff}.yoff)/w
let cpar = coff*con/(con - coff)
let tau = ron*cpar*1e-3
echo "ron_ohm = $&ron"
echo "c_on_ff = $&con"
echo "q_on_50ghz = $&qon"
echo "c_off_ff = $&coff"
echo "cpar_ff = $&cpar"
echo "tau_ps = $&tau"
.endc
.end
