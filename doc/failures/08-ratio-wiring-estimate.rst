Ratio under 2 once the drawn wiring was estimated
=================================================

**Failed.** With the estimated R and L of the drawn tank wiring in the runs
(first numbers: 0.3 ohm and 5 pH a side on the pair, 0.15 ohm and 8 pH on the
tank), the worst ratio fell from 2.09 to 1.81 (ymargin, slow_hot, band 3,
vtune 0, schematic), and to 1.73 with Ls re-chosen for the band.

**Cause.** The wiring adds loss, and the tail fell to 2.95 mA at slow_hot
against 3.47 mA at slow_cold (DC operating point, schematic): the tail device
runs denser than the reference, so the mirror's Vbe difference takes current
away as the die warms, and gm per milliamp falls with temperature besides.

**Fix.** A corner steal: an nmos from the reference node, its gate at 0.7 vdd,
takes more of iref where the nmos is fast, vdd high or the die cold, so the
tail rises toward slow_hot and falls toward fast_cold. With the tail at Nx 8,
the coupling at 12 um and Ls at 43 pH the ratio read 2.38 at slow_hot and
2.13 at iref 10 % low (ymargin, schematic). The extracted core needed more
current still (see the route-mode note); the tail now gives 4.9 mA at
slow_hot and 3.2 mA at fast_cold (DC operating point, schematic).
