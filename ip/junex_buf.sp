* ---------------------------------------------------------------------------
* junex_buf.sp  emitter followers into the mixer LO input
* ---------------------------------------------------------------------------

.subckt junex_buf ap an outp outn vbn vdd vss

* followers
xqf1 vdd  ap  outp vss  npn13G2  Nx=4    $ 3.2 mA bias plus 4 mA peak load current, under ikf 9 mA
xqf2 vdd  an  outn vss  npn13G2  Nx=4    $ same as xqf1

* sinks: nmos, since an npn under 0.47 V saturates at the trough
xms1 outp vbn vss  vss  sg13_lv_nmos  w=42u l=0.2u ng=35 as=8.16p ad=8.16p ps=56.8u pd=56.8u $ 35 fingers of the vbn replica: 3.2 mA at tt
xms2 outn vbn vss  vss  sg13_lv_nmos  w=42u l=0.2u ng=35 as=8.16p ad=8.16p ps=56.8u pd=56.8u $ same as xms1

.ends junex_buf
