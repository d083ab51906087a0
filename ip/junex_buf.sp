* ---------------------------------------------------------------------------
* junex_buf.sp  emitter followers into the mixer LO input
* ---------------------------------------------------------------------------

.subckt junex_buf ap an outp outn vbn vdd vss

* followers
xrf1 ap   bf1  vss  rsil  w=1u  l=1.6u     $ 20 ohm: takes the followers' negative conductance out near 140 GHz, where the pair and its feed form a second mode
xrf2 an   bf2  vss  rsil  w=1u  l=1.6u     $ same as xrf1
xqf1 vdd  bf1 outp vss  npn13G2  Nx=4    $ 3.2 mA bias plus 4 mA peak load current, under ikf 9 mA
xqf2 vdd  bf2 outn vss  npn13G2  Nx=4    $ same as xqf1

* sinks: nmos, since an npn under 0.47 V saturates at the trough
xms1 outp vbn vss  vss  sg13_lv_nmos  w=42u l=0.2u ng=35 as=8.16p ad=8.16p ps=56.8u pd=56.8u $ 35 fingers of the vbn replica: 3.2 mA at tt
xms2 outn vbn vss  vss  sg13_lv_nmos  w=42u l=0.2u ng=35 as=8.16p ad=8.16p ps=56.8u pd=56.8u $ same as xms1

.ends junex_buf
