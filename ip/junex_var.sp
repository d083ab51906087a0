* ---------------------------------------------------------------------------
* junex_var.sp  sg13_lv_nmos inversion varactors for fine tuning
* ---------------------------------------------------------------------------
* Gate at 0.5 vdd through rg, channel at vtune: frequency rises with vtune.
* The low gate bias leaves room for the gate swing under the oxide limit.
* The gates move the frequency as vtune does (about -8 GHz/V), so the bias
* is kept low in impedance: its noise at 1 MHz sets close-in phase noise.

.subckt junex_var tp tn vtune vdd vss

* gate bias
xrv1 vdd  vg   vss  rppd  w=11u  l=12.4u  $ 300 ohm, 2.5 mA: vg behind 150 ohm; 0.5 vdd keeps the gate's peak under 1.32 V at fast_cold (stress)
xrv2 vg   vss  vss  rppd  w=11u  l=12.4u  $ 11 um wide: its flicker noise at 1 MHz stays well under its thermal noise
xcvg vg   vss  cap_cmim  w=6u  l=6u       $ 55 fF: holds vg at the second harmonic

* coupling and varactors
xcp  tp   gp   cap_cmim  w=9.7u  l=9.7u  $ 140 fF: the tank half moves 46 to 53 fF a side over the tuning range (captable, tt, extracted)
xcn  tn   gn   cap_cmim  w=9.7u  l=9.7u
xmp  vtune gp vtune vss sg13_lv_nmos w=14u l=0.5u ng=7 as=3.08p ad=3.08p ps=19.08u pd=19.08u $ 14 fingers: each band's tuning spans the one-unit step at every corner (845 MHz of overlap or more, tuning)
xmn  vtune gn vtune vss sg13_lv_nmos w=14u l=0.5u ng=7 as=3.08p ad=3.08p ps=19.08u pd=19.08u
xrgp vg   gp   vss  rppd  w=0.5u  l=1.7u  $ 1 k: 3.3 nV/rtHz on the mean gate at 1 MHz with the divider (tt); 0.5 to 0.9 mS of loss a side, ratio 2.35 at slow_hot (ymargin)
xrgn vg   gn   vss  rppd  w=0.5u  l=1.7u

* vtune decoupling
xcvt vtune vss cap_cmim  w=10u  l=10u   $ 150 fF: vtune quiet at the second harmonic

.ends junex_var
