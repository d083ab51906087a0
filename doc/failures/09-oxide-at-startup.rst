Varactor gate over the oxide limit during start-up
==================================================

**Failed.** At fast_cold the varactor gate reached 1.347 V against the
substrate 0.15 ns after the kick in band 0 at vtune 1.2 V (stress, schematic),
over the 1.32 V limit; settled, it peaked at 1.25 V.

**Cause.** The envelope overshoots while the bias nodes settle, and the gate
sat at 0.45 vdd, closer to the depleted end, where the gate swings most.

**Fix.** The gate bias moved to 0.4 vdd, nearer the middle of the two tuning
ends: 1.27 V on the schematic, 1.21 V on the extracted core (stress,
fast_cold).
