* captable: capacitance a side of each part of the tank, small-signal AC
* ---------------------------------------------------------------------------
* Each part is driven on its own with a 1 V differential port at 54 GHz;
* C a side = Im(Y a side)/w. Top band: band 0, vtune 1.2 V; bottom band:
* band 3, vtune 0. The routes' capacitors are fixed and are read from
* wires_route.sp and wires_core.sp.
* ---------------------------------------------------------------------------

.include ../ip/junex_core.sp
.include ../ip/wires_core.sp
.include ../ip/wires_route.sp

.param bit=0 vtn=1.2

vdd   vdd   0  {vdd}
vddd  vddd  0  {vddd}
ven   en    0  {vddd}
vbit  bit   0  {bit*vddd}
vtune vtune 0  {vtn}
iref  0     ir  100u

* pair and tail, bank and varactor held at vdd
vap   ap    0  dc {vdd} ac 0.5
van   an    0  dc {vdd} ac 0.5 180
xcore ap an vdd vdd vtune bit bit en ir vbn vdd vddd 0 junex_core

* bank alone
vbp   bp    0  dc 0 ac 0.5
vbn   bn    0  dc 0 ac 0.5 180
xbank bp bn bit bit vddd 0 junex_bank

* varactor alone
vvp   vp    0  dc 0 ac 0.5
vvn   vn    0  dc 0 ac 0.5 180
xvar  vp vn vtune vdd 0 junex_var

* followers with the mixer load, through their route
vfp   fp    0  dc {vdd} ac 0.5
vfn   fn    0  dc {vdd} ac 0.5 180
xwb   fp fn fbp fbn 0 wire_buf
xbuf  fbp fbn outp outn vbn vdd 0 junex_buf
cmp   outp  0  40f
cmn   outn  0  40f
rm    outp  outn 500

.control
set num_threads=1
let w = 2*pi*54e9
foreach k 0 1
  if $k = 0
    set state = top
    alterparam bit = 0
    alterparam vtn = 1.2
  else
    set state = bottom
    alterparam bit = 1
    alterparam vtn = 0
  end
  reset
  ac lin 1 54g 54g
  let core = 1e15*imag(i(van) - i(vap))/(2*pi*54e9)
  let bank = 1e15*imag(i(vbn) - i(vbp))/(2*pi*54e9)
  let var = 1e15*imag(i(vvn) - i(vvp))/(2*pi*54e9)
  let fol = 1e15*imag(i(vfn) - i(vfp))/(2*pi*54e9)
  echo "c_pair_tail_{$state}_ff = $&core"
  echo "c_bank_{$state}_ff = $&bank"
  echo "c_var_{$state}_ff = $&var"
  echo "c_followers_{$state}_ff = $&fol"
end
.endc
.end
