* captable: capacitance a side of each half of the tank, small-signal AC
* ---------------------------------------------------------------------------
* Each half is driven on its own with a 1 V differential port at 54 GHz;
* C a side = Im(Y a side)/w. The core's active half (pair and tail) is
* driven at ap/an with its tp/tn held at vdd, its tank half (bank and
* varactor) at tp/tn with ap/an held at vdd, each through the counted
* wiring of wires_drawn.sp. Top band: band 0, vtune 1.2 V; bottom band:
* band 3, vtune 0. The routes' capacitors are fixed and are read from
* wires_route.sp. Then the tank half in every band at both tuning ends,
* with its conductance: a bank unit's step is the difference of two bands.
* ---------------------------------------------------------------------------

.include ../ip/junex_core.sp
.include ../ip/wires_route.sp
.include ../build/layout/wires_drawn.sp

.param bit=0 vtn=1.2 b0bit=0 b1bit=0

vdd   vdd   0  {vdd}
vddd  vddd  0  {vddd}
ven   en    0  {vddd}
vb0   b0    0  {max(bit, b0bit)*vddd}
vb1   b1    0  {max(bit, b1bit)*vddd}
vtune vtune 0  {vtn}
iref1 0     ir1  100u
iref2 0     ir2  100u

* active half
vap   ap    0  dc {vdd} ac 0.5
van   an    0  dc {vdd} ac 0.5 180
xda   apc anc ap an drawn_active
xca   apc anc vdd vdd vtune b0 b1 en ir1 vbn1 vdd vddd 0 junex_core

* tank half
vtp   tp    0  dc {vdd} ac 0.5
vtn   tn    0  dc {vdd} ac 0.5 180
xdt   tpc tnc tp tn drawn_tank
xct   vdd vdd tpc tnc vtune b0 b1 en ir2 vbn2 vdd vddd 0 junex_core

* followers with the mixer load, through their route
vfp   fp    0  dc {vdd} ac 0.5
vfn   fn    0  dc {vdd} ac 0.5 180
xwb   fp fn fbp fbn 0 wire_buf
xbuf  fbp fbn outp outn vbn1 vdd 0 junex_buf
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
  let active = 1e15*imag(i(van) - i(vap))/w
  let tank = 1e15*imag(i(vtn) - i(vtp))/w
  let fol = 1e15*imag(i(vfn) - i(vfp))/w
  echo "c_active_{$state}_ff = $&active"
  echo "c_tank_{$state}_ff = $&tank"
  echo "c_followers_{$state}_ff = $&fol"
end

* the tank half in every band at both tuning ends: capacitance and
* conductance a side, so that a unit's step and its loss come from the
* drawn bank
foreach band 0 1 2 3
  foreach end 0 1.2
    alterparam b0bit = 0
    alterparam b1bit = 0
    if $band = 1
      alterparam b0bit = 1
    end
    if $band = 2
      alterparam b1bit = 1
    end
    if $band = 3
      alterparam b0bit = 1
      alterparam b1bit = 1
    end
    alterparam bit = 0
    alterparam vtn = $end
    set tend = lo
    if $end = 1.2
      set tend = hi
    end
    reset
    ac lin 1 54g 54g
    let ctank = 1e15*imag(i(vtn) - i(vtp))/w
    let gtank = 1e3*real(i(vtn) - i(vtp))
    echo "c_tank_b{$band}_{$tend}_ff = $&ctank"
    echo "g_tank_b{$band}_{$tend}_ms = $&gtank"
  end
end
.endc
.end
