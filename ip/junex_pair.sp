* ---------------------------------------------------------------------------
* junex_pair.sp  capacitively cross-coupled npn13G2 pair
* ---------------------------------------------------------------------------
* Each base is driven from the opposite collector through cc, so the pair
* gives -Re(Y) = k Re(y21)/2 differential, k = cc/(cc + C at the base).
* Bases are biased from vbb through rb; vbb sits just below vdd.

.subckt junex_pair ap an tail vbb vss

* devices
xq1  cq1 b1  tail  vss  npn13G2  Nx=4    $ 3.0 mA at tt in band 3: ratio 2.35 at slow_hot (ymargin, extracted); its Vce at most the 1.08 V peak, a follower's, at fast_cold (stress); ikf 9 mA
xq2  cq2 b2  tail  vss  npn13G2  Nx=4    $ mirror of xq1 about the tank axis

* collector damping
xrf1 cq1 ap  vss  rsil  w=4.4u  l=0.7u   $ about 2 ohm, damps the pair's series resonance with its feed near 105 GHz: 12.8 mS to spare at fast_cold with the tail 15 % high (ymargin, extracted); without it the mode grew (design failure note on the second mode on the ladder)
xrf2 cq2 an  vss  rsil  w=4.4u  l=0.7u   $ same as xrf1

* cross coupling
xcc1 cq2 c1  cap_cmim  w=12u  l=12u      $ 215 fF against 38 fF at the base: k about 0.85
xcc2 cq1 c2  cap_cmim  w=12u  l=12u      $ same as xcc1
xrc1 c1  b1  vss  rsil  w=2u  l=1.4u     $ about 9 ohm: the collector damping holds the second mode, so the base needs little; at 17.5 ohm the ratio at slow_hot was 2.06 (doc/attempts, attempt 4)
xrc2 c2  b2  vss  rsil  w=2u  l=1.4u     $ same as xrc1

* base bias
xrb1 vbb b1  vss  rppd  w=0.5u  l=3.8u   $ 2 k: loss k^2/(2 rb) about 0.2 mS; at 4 k the bases sank with the pair's self-heating and the swing crept 2 % in the last ns at slow_hot
xrb2 vbb b2  vss  rppd  w=0.5u  l=3.8u   $ same as xrb1

.ends junex_pair
