* ---------------------------------------------------------------------------
* junex_bank.sp  2-bit switched cap_cmim coarse bank
* ---------------------------------------------------------------------------
* Three equal units, one on b0 and two on b1, so every band step is one unit.
* An on switch has its drain and source near vss and its gate at 0.95 of the
* bit; an off switch has them at about 0.5 V and its gate at vss, so neither
* sees 1.32 V across the oxide.

.subckt junex_bank tp tn b0 b1 vddd vss

* bit inputs, 0.95 of the pin
xr0a b0   g0   vss  rppd  w=0.5u  l=4.7u $ 2.5 k over 47 k: the gate at 0.95 of the bit
xr0b g0   vss  vss  rppd  w=0.5u  l=90u
xr1a b1   g1   vss  rppd  w=0.5u  l=4.7u
xr1b g1   vss  vss  rppd  w=0.5u  l=90u

* channel bias, inverted bit
xi0  s0   g0   vss  vss  sg13_lv_nmos  w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls the channel bias to about 30 mV against 35 k
xu0  vddd s0   vss  rppd  w=0.5u  l=67.5u $ 35 k over 25 k: 0.42 vddd when off
xd0  s0   vss  vss  rppd  w=0.5u  l=48u
xi1  s1   g1   vss  vss  sg13_lv_nmos  w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu1  vddd s1   vss  rppd  w=0.5u  l=67.5u
xd1  s1   vss  vss  rppd  w=0.5u  l=48u

* units
xua  tp tn g0 s0 vddd vss junex_bank_unit cu=5.3u   $ 42 fF a side: wider bands for the coverage, 5.4 left the ratio at 2.25 and 5.6 at 2.04 (slow_hot); equal units, so every band step is one unit
xub  tp tn g1 s1 vddd vss junex_bank_unit cu=5.3u   $ b1 switches two units
xuc  tp tn g1 s1 vddd vss junex_bank_unit cu=5.3u

.ends junex_bank

* one unit: cu, switch, cu
.subckt junex_bank_unit tp tn g s vddd vss cu=4.9u
xcp  tp   d    cap_cmim  w={cu}  l={cu}
xcn  tn   e    cap_cmim  w={cu}  l={cu}
xm   d    gg   e    vss  sg13_lv_nmos  w=90.16u l=0.13u ng=23 as=17.8p ad=17.8p ps=100u pd=100u $ twice the first width: the three units were half the tank loss in band 3 at slow_hot; drain and source fingers leave at opposite ends (7.2 fF across d and e, extracted, ladder floor plan); odd ng keeps d and s alike
xrg  g    gg   vss  rppd  w=0.5u  l=40u  $ 20 k: gate floats at RF
xrd  s    d    vss  rppd  w=0.5u  l=40u  $ 20 k: channel bias, under 0.1 mS of loss a side
xre  s    e    vss  rppd  w=0.5u  l=40u
.ends junex_bank_unit
