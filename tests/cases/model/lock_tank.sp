* ---------------------------------------------------------------------------
* tests/cases/model/lock_tank.sp  known oscillator at a driven tank plane
* ---------------------------------------------------------------------------
* The nets and sense sources of bench/model.sp around a parallel tank and a
* cubic core, i = -g1 v + g3 v^3, whose describing function is
* -g1 + (3/4) g3 A^2. The coil's series r (1.5 ohm) adds r C / L = 3.75 mS
* of loss at resonance, so it oscillates at sqrt(1 / (L C) - (r / L)^2)
* / (2 pi) = 52.90 GHz and A = sqrt(4 (g1 - g - gf - r C / L) / (3 g3)) =
* 0.876 V. The script adds the sources amp and ph and the control block.
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* core and follower behind the pair's route
vsap  cp  pa  0
vsan  cn  na  0
bcore pa  na  i = -12m*v(pa,na) + 10m*v(pa,na)*v(pa,na)*v(pa,na)
vsbp  pa  fp  0
vsbn  na  fn  0
rf    fp  fn  2k

* tank: g, C and the coil, its centre grounded; the coil's r lets the
* current that the drive's first cycle leaves in it decay within 40 ps, as
* the real coil's does
vstp  cp  pt  0
vstn  cn  nt  0
rt    pt  nt  500
ct    pt  nt  150f
vslp  cp  pl  0
vsln  cn  nl  0
llp   pl  ml  30p
rlp   ml  0   0.75
lln   nl  mn  30p
rln   mn  0   0.75

* the drive
bdrv  cp  dm  v = v(amp)*sin(v(ph))
vac   dm  cn  dc 0 ac 1
