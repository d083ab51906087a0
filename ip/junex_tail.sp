* ---------------------------------------------------------------------------
* junex_tail.sp  tail mirror, vbb and vbn bias, enable
* ---------------------------------------------------------------------------
* The reference emitter is degenerated mostly by the thick-oxide nmos xmr,
* whose gate sits one low-density Vbe above its drain. That Vbe falls toward
* hot, and xmr is strongest when fast, so the tail is a corner-shaped ratio
* of iref with no path from vdd. In power-down iref goes to the clamp xqd and
* xmc, which holds the mirror node just below its running level: the tail
* trickles, and the enable only lifts the node by 0.11 to 0.24 V (tail
* bench, extracted: iref_run_v less iref_pd_v).
* The degeneration follows the band bits (band 2 b1 + b0). The top bands
* swing hardest, and the pair's soft saturation there turns the tail's
* noise into FM, so bands 0, 1 and 2 run the tail at 0.65, 0.76 and 0.85 of
* band 3's. Band 3 has all four resistors in parallel, 10 ohm, which leaves
* the tail its Vce at slow_hot. xmsc in series with xmsa makes xrtc a step
* of band 3 alone, so band 3 is set apart from bands 1 and 2.

.subckt junex_tail iref en b0 b1 tail vbb vbn vdd vddd vss et

* reference and tail
xqr  iref iref er   vss  npn13G2  Nx=1    $ all of iref but the 8 uA of xqg, for the least Vbe difference to the tail
xrr  er   vss  vss  rppd  w=0.5u  l=35u   $ 18 k: 16 % of the reference current at slow_hot, 4 % at fast_cold; more of it costs slow_hot's tail
xqt  tail iref et   vss  npn13G2  Nx=10   $ Nx 10: 8.3 mA at slow_hot for 3.1 mA at fast_cold, where Nx 8 gave 7.9 for 3.0

* band-scheduled degeneration
xrt  et   vss  vss  rppd  w=22.92u l=1.6u $ 21 ohm alone in band 0: df/diref there at most 7.4 MHz/uA at tt, 33 at 10 ohm
xrta et   sa   vss  rppd  w=7.32u l=1.6u  $ b0 branch: band 1 at 0.76 of band 3's tail, 7.2 MHz/uA at most
xrtb et   sb   vss  rppd  w=15.12u l=1.6u $ b1 branch: band 2 at 0.85, 6.8 MHz/uA at most
xrtc et   sc   vss  rppd  w=7.2u  l=1.6u  $ band 3 only: with the other three, 10 ohm
xmsa sa   ga   vss  vss  sg13_lv_nmos w=150u l=0.13u ng=16 as=28.5p ad=31.3p ps=156u pd=175u $ wide, so that band 3's tail stays within 1 % of the former plain 10 ohm's at every corner (model bench, operating point)
xmsb sb   gb   vss  vss  sg13_lv_nmos w=150u l=0.13u ng=16 as=31.3p ad=28.5p ps=175u pd=156u $ same as xmsa
xmsc sc   gb   sa   vss  sg13_lv_nmos w=75u  l=0.13u ng=8 as=14.3p ad=17.1p ps=78u pd=97.4u $ in series with xmsa, so xrtc conducts only when both bits are set
xrsa b0   ga   vss  rppd  w=0.5u  l=2u    $ 1.2 k over 21 k: the gates at 0.95 of the bit, so no oxide sees the full vddd
xrsb ga   vss  vss  rppd  w=0.5u  l=40u
xrsc b1   gb   vss  rppd  w=0.5u  l=2u
xrsd gb   vss  vss  rppd  w=0.5u  l=40u

* corner shaping
xmr  er   g    vss  vss  sg13_hv_nmos w=23u l=0.45u ng=4 as=6.1p ad=4.37p ps=36.6u pd=24.5u $ thick oxide, its threshold near the 0.59 to 0.73 V of gate drive: tail 8.3 mA at slow_hot, 3.1 mA at fast_cold
xqg  g    g    er   vss  npn13G2  Nx=8    $ Nx 8 at 8 uA: a low-density Vbe, so xmr runs near its threshold
xrg  iref g    vss  rppd  w=0.5u  l=30u   $ 15 k: 8 uA, so g settles within the enable; at 0.7 uA the tail drifted for nanoseconds
xcg  iref g    cap_cmim  w=9u    l=9u     $ 124 fF: g follows the mirror node at enable; with 75 fF the drawn core peaked at 1.23 times settled at fast_cold

* power-down clamp
xqd  iref iref dmp  vss  npn13G2  Nx=4    $ Nx 4: holds the mirror node where the tail trickles 5.4 to 6.6 % of its settled value in band 0 (tail bench)
xmc  iref iref dmp  vss  sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ takes more of iref when fast; without it the trickle was 9.7 % at fast_cold
xmd  dmp  enb  vss  vss  sg13_lv_nmos w=4u  l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ clamp switch
xrp  en   dmp  vss  rppd  w=0.5u  l=10u   $ 5 k over 16 k: lifts dmp to 0.75 en, so the mirror node does not charge it through xqd
xrq  dmp  vss  vss  rppd  w=0.5u  l=30u

* vbb: a fixed share of vdd, in power-down too, so no npn is left with its
* collector at vdd and its emitter at vss
xrv1 vdd  vbb  vss  rppd  w=1u    l=1.8u  $ 0.5 k over 9.5 k: vbb 0.95 vdd, 150 uA; stiff against the pair's base current as it heats
xrv2 vbb  vss  vss  rppd  w=1u    l=36.5u
xcvb vbb  vss  cap_cmim  w=18u  l=18u     $ 490 fF: holds vbb at the second harmonic

* vbn for the follower sinks
xrn  vdd  vbn  vss  rppd  w=1u    l=4u    $ 1.1 k: about 0.7 mA into the replica
xmn  vbn  vbn  vss  vss  sg13_lv_nmos w=9.6u l=0.2u ng=8 as=2.184p ad=1.824p ps=15.64u pd=12.64u $ eight fingers of the sink (35), so vbn stays where it was; its noise (7.7 nV/rtHz at 1 MHz, tt) moves the sinks, whose load on the tank moves the frequency by 1.1 to 2.0 GHz/V (pn)
xmnd vbn  enb  vss  vss  sg13_lv_nmos w=24u  l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u $ sinks off in power-down: holds vbn at 44 to 68 mV against the replica's 1.1 k (tail bench)

* enable
xre1 en   eni  vss  rppd  w=0.5u  l=2u    $ 1.2 k over 9.3 k: 0.9 en, so no gate sees the full vddd
xre2 eni  vss  vss  rppd  w=0.5u  l=18u
xmi  enb  eni  vss  vss  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.1u pd=11.5u $ inverter pull-down: enb crosses its half 45 ps after en at slow_hot
xru  vddd enb  vss  rppd  w=0.5u  l=38u   $ 20 k pull-up; with xrd the high level is 0.86 vddd
xrd  enb  vss  vss  rppd  w=0.5u  l=230u

* et is a port so that benches reach the tail emitter as a net of the core
.ends junex_tail
