* ---------------------------------------------------------------------------
* junex_tail.sp  tail mirror, vbb and vbn bias, enable
* ---------------------------------------------------------------------------
* iref enters a degenerated npn diode. In power-down iref is dumped through an
* nmos diode, which holds the mirror node near its threshold: the tail and the sink
* bias are off and iref keeps flowing. Enable then charges only the last 0.4 V.

.subckt junex_tail iref en tail vbb vbn vdd vddd vss et

* reference and tail
xqr  iref iref er   vss  npn13G2  Nx=1   $ carries the part of iref that the steal leaves
xrr  er   vss  vss  rppd  w=0.5u  l=9.5u $ 5.1 k: sets the ratio with xrt, high for the tail the ratio needs at slow_hot
xqt  tail iref et   vss  npn13G2  Nx=8   $ 8.0 mA tail at tt; ikf 18 mA
xrt  et   vss  vss  rppd  w=48u   l=1.6u $ 10 ohm: 80 mV of degeneration; 8.0 mA at tt, 7.6 at slow_hot, 3.7 at fast_cold, 9.1 at slow_cold (DC, tail node at 0.55 V)

* corner steal: takes more of iref where the nmos is fast, vdd high or the
* die cold, so the tail holds up toward slow_hot and falls toward fast_cold
xrs1 vdd  gs   vss  rppd  w=0.5u  l=30u  $ 0.7 vdd
xrs2 gs   vss  vss  rppd  w=0.5u  l=70u
xms  iref gs   vss  vss  sg13_lv_nmos  w=0.65u l=1.4u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u $ keeps the tail at fast_cold (3.7 mA) under half of slow_hot's, for Vce and the oxide there
xmgs gs   enb  vss  vss  sg13_lv_nmos  w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the steal off in power-down: after enable the whole of iref charges the mirror node until the steal's gate has charged (about 0.3 ns)

* vbb: a fixed share of vdd, in power-down too, so no npn is left with its
* collector at vdd and its emitter at vss
xrv1 vdd  vbb  vss  rppd  w=1u    l=3.6u $ 1 k over 19 k: vbb 0.95 vdd, 75 uA
xrv2 vbb  vss  vss  rppd  w=1u    l=73u
xcvb vbb  vss  cap_cmim  w=18u  l=18u    $ 490 fF: holds vbb at the second harmonic

* vbn for the follower sinks
xrn  vdd  vbn  vss  rppd  w=0.5u  l=16u  $ 8.5 k: about 95 uA into the replica at tt
xmn  vbn  vbn  vss  vss  sg13_lv_nmos  w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one finger of the sink
xmnd vbn  enb  vss  vss  sg13_lv_nmos  w=2u   l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ sinks off in power-down

* enable
xre1 en   eni  vss  rppd  w=0.5u  l=10u  $ 5 k over 47 k: 0.9 en, so no gate sees the full vddd
xre2 eni  vss  vss  rppd  w=0.5u  l=90u
xmi  enb  eni  vss  vss  sg13_lv_nmos  w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter pull-down
xru  vddd enb  vss  rppd  w=0.5u  l=38u  $ 20 k pull-up; with xrd the high level is 0.86 vddd
xrd  enb  vss  vss  rppd  w=0.5u  l=230u
xmdd iref iref dmp  vss  sg13_lv_nmos  w=3.99u l=0.13u ng=3 as=0.958p ad=0.958p ps=6.75u pd=6.75u $ clamp diode: holds the mirror node near Vth, under the npn turn-on
xmd  dmp  enb  vss  vss  sg13_lv_nmos  w=2.01u l=0.13u ng=3 as=0.482p ad=0.482p ps=4.13u pd=4.13u $ dumps iref in power-down

* et is a port so that benches reach the tail emitter as a net of the core
.ends junex_tail
