* three fingers of one switch, one drawn source-first, and a lone inverter
.subckt cell d s g x vss
X0 d g s vss sg13_lv_nmos ad=0.4p pd=2.3u as=0.6p ps=4.6u w=1.96u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.4p pd=2.3u as=0.4p ps=2.3u w=1.96u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.4p pd=2.3u as=0.4p ps=2.3u w=1.96u l=0.13u pre_layout=0
X3 x g vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X4 d x s vss sg13_lv_nmos ad=0.4p pd=2.3u as=0.4p ps=2.3u w=1.96u l=0.13u pre_layout=0
X5 d g s vss sg13_lv_nmos ad=0.4p pd=2.3u as=0.4p ps=2.3u w=1.96u l=0.5u pre_layout=0
X6 d x cap_cmim l=5u w=5u
Cw0 d vss 1.5e-15
.ends cell
* a resistor drawn as three segments, and one of another width beside it
.subckt chain a b c vss
X10 a net_1 vss rppd l=20u w=0.5u
X11 net_1 net_2 vss rppd l=20u w=0.5u
X12 net_2 b vss rppd l=10u w=0.5u
X13 b c vss rppd l=5u w=1u
C1 net_1 vss 2e-15
C2 net_2 c 1e-15
C3 net_1 a 4e-16
.ends chain
