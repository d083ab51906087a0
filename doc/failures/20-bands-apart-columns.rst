Bands apart and the ratio low on the first column floor plan
============================================================

**Failed.** The first drawing of the column floor plan kept the bank's
switches at 45 um and 0.9 of the bit, the varactors at 10 fingers, the tail
at 4.9 mA at slow_hot and Ls at 36 pH. Bands 0 and 1 came 1.06 GHz apart at
slow_hot (tuning: band 1 up to 54.13 GHz, band 0 from 55.19 GHz) and the
worst ratio fell to 1.38 at slow_hot (ymargin, band 3, vtune 0), while the
coverage from slow_hot's highest frequency (58.40 GHz) to fast_cold's lowest
(51.43 GHz) was wider than needed (extracted).

**Cause.** The new switches' finger metal halved the off state's
capacitance, so a unit's step (on less off) outgrew the varactors' range in
the large signal. The feed's 28 pH no longer multiplied the pair's negative
conductance (by about 1.7 at slow_hot), and the three units that are on in
band 3 were half the tank's loss there: 4.2 of 8.9 mS (ymargin, band 3
against band 0 less the coil's part, slow_hot).

**Fix.** The coverage to spare went into the ratio. The switches are twice
as wide (90 um) and their gates sit at 0.95 of the bit: their loss about
halves and their off capacitance closes the step. The varactors have 14
fingers behind 140 fF. The tail mirror's reference resistor is 5.1 k and the
corner steal larger, so the tail is 7.6 mA at slow_hot and 3.7 mA at
fast_cold. Ls is 32.04 pH. The ratio is 2.06 at slow_hot and the bands
overlap by 317 MHz or more (ymargin and tuning, extracted, the final sizes);
each step was run on the extracted core at slow_hot and fast_cold.
