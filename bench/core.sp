* core: negative-conductance margin of the core alone, small-signal AC
* ---------------------------------------------------------------------------
* ymargin without the followers: the core with its wiring estimate, driven
* at ap/an, against the coil, routes, bank and varactor of a second core,
* driven at the same plane. The resonance sits higher than the oscillator's
* (no follower capacitance), so this is a check of the drawn block, not the
* margin of record. 4 bands x 2 tuning ends, one raw file a case.
* The sweep runs from 10 to 300 GHz in 0.1 GHz steps: the main resonance is
* judged from 30 to 90 GHz, every further one in the sweep must not grow.
* vpair, the pair's collector voltage per volt at the plane, refers Ytotal
* to the collectors for the count of growing modes, as in ymargin.
* ---------------------------------------------------------------------------

.include ../ip/junex_core.sp
.include ../ip/junex_coil.sp
.include ../ip/wires_route.sp
.include ../build/layout/wires_drawn.sp

.param bit0=0 bit1=0 vtn=0 mc=0 mt=0 iref=100u

* supplies and static pins
vdd   vdd   0  {vdd}
vddd  vddd  0  {vddd}
ven   en    0  {vddd}
vb0   b0    0  {bit0*vddd}
vb1   b1    0  {bit1*vddd}
vtune vtune 0  {vtn}

* each reference with 1 Mohm of output resistance, as in the oscillator's
* bench, and the default solver: under KLU some mismatch samples found no
* operating point at slow_hot, a singular first step sending the rppd and
* npn self-heating nodes to NaN
.option sparse
iref1 0     ir1  {iref}
iref2 0     ir2  {iref}
riref1 vdd  ir1  1meg
riref2 vdd  ir2  1meg

* core half
vcp   pc    0  dc {vdd} ac {mc}
vcn   nc    0  dc {vdd} ac {mc} 180
xcc   pcc ncc vdd vdd vtune b0 b1 en ir1 vbn1 vdd vddd 0 junex_core
xdac  pcc ncc pc nc drawn_active

* tank half
vtp   pt    0  dc {vdd} ac {mt}
vtn   nt    0  dc {vdd} ac {mt} 180
xct   vdd vdd tpc tnc vtune b0 b1 en ir2 vbn2 vdd vddd 0 junex_core
xdat  tpc tnc tp tn drawn_tank
xwt   tp tn cp cn 0 wire_tank
xwa   pt nt cp cn 0 wire_active
xcoil cp cn vdd junex_coil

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

    * core half
    alterparam mc = 0.5
    alterparam mt = 0
    reset
    ac lin 2901 10g 300g
    let ycore = (i(vcn) - i(vcp))/2
    let vpair = v(pcc) - v(ncc)
    set pcore = $curplot

    * tank half
    alterparam mc = 0
    alterparam mt = 0.5
    reset
    ac lin 2901 10g 300g
    let ytank = (i(vtn) - i(vtp))/2

    let ycore = {$pcore}.ycore
    let vpair = {$pcore}.vpair
    write core_b{$band}_v{$end}.raw ycore ytank vpair
  end
end
.endc
.end
