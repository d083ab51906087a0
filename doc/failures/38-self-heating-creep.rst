Swing creep from the pair's self-heating
========================================

**Failed.** At slow_hot the tuning bench gave no figure for band 0,
vtune 0: the envelope still rose 2.03 % over the last 1 ns of the 3.5 ns
record (tuning, slow_hot, extracted); three of eight mismatch samples of
osc at slow_hot had failed in the same way.

**Cause.** The kit's npn13G2 model heats itself (rth 3.26 K/mW, cth
1.6 pJ/K at Nx 4: 5.2 ns). Read from every node of the deck, the pair's
thermal nodes rose 1 K per ns at 3 ns, and the bases sank 12 mV per ns
with them: the base current rises as the pair heats and drops across rb
(4 k) and the vbb divider (950 ohm), so the pair leaves saturation a
little more each ns and the swing grows.

**Fix.** rb 2 k and the vbb divider at half its impedance (0.5 k over
9.5 k): the bases move a quarter as much, and the envelope over the last
1 ns of the same case changes by about a third of what it did (0.27 %
against 0.83 %, peak of the differential tank voltage in 0.25 ns windows).
