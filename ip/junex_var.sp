* ---------------------------------------------------------------------------
* junex_var.sp  sg13_lv_nmos inversion varactors for fine tuning
* ---------------------------------------------------------------------------
* Gate at 0.5 vdd through rg, channel at vtune: frequency rises with vtune.
* The low gate bias leaves room for the gate swing under the oxide limit.

.subckt junex_var tp tn vtune vdd vss

* gate bias
xrv1 vdd  vg   vss  rppd  w=0.5u  l=42u  $ 0.5 vdd: band 1 at vtune 0.6 V 0.3 GHz lower than at 0.4 vdd (osc, tt), the gate's peak still under 1.32 V at fast_cold (stress)
xrv2 vg   vss  vss  rppd  w=0.5u  l=42u
xcvg vg   vss  cap_cmim  w=6u  l=6u      $ 55 fF: holds vg at the second harmonic

* coupling and varactors
xcp  tp   gp   cap_cmim  w=9.7u  l=9.7u  $ 140 fF: the tank half moves 45 to 51 fF a side over the tuning range (captable, tt, extracted)
xcn  tn   gn   cap_cmim  w=9.7u  l=9.7u
xmp  vtune gp vtune vss sg13_lv_nmos w=14u l=0.5u ng=7 as=3.08p ad=3.08p ps=19.08u pd=19.08u $ 14 fingers: each band's tuning spans the one-unit step at every corner (887 MHz of overlap or more, tuning)
xmn  vtune gn vtune vss sg13_lv_nmos w=14u l=0.5u ng=7 as=3.08p ad=3.08p ps=19.08u pd=19.08u
xrgp vg   gp   vss  rppd  w=0.5u  l=40u  $ 20 k: about 0.03 mS of loss a side through xcp
xrgn vg   gn   vss  rppd  w=0.5u  l=40u

* vtune decoupling
xcvt vtune vss cap_cmim  w=10u  l=10u   $ 150 fF: vtune quiet at the second harmonic

.ends junex_var
