Bands 2 and 3 apart at slow_hot
===============================

**Failed.** After the varactor's gate bias moved, bands 2 and 3 missed each
other by 16 MHz at slow_hot (tuning, schematic), and on the extracted core by
75 MHz (tuning, slow_hot, extracted).

**Cause.** The step from band 2 to band 3 is the b0 unit, which was larger
than the b1 units, while the varactor's range shrank with the lower gate bias
and again with the extracted capacitance.

**Fix.** The units were rebalanced on the schematic and then made equal
(5.0 um caps): 26 MHz at slow_hot and 108 MHz at slow_cold on the extracted
core with Ls at 42.5 pH, and 119 MHz at slow_hot and 289 MHz at slow_cold
with the final 36 pH (tuning, extracted, the sign-off run).
