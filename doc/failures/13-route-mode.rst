A second mode near 120 GHz on the extracted core
================================================

**Failed.** In band 3 at vtune 0 at tt, and in bands 1 to 3 at fast_cold, the
extracted core settled at 110 to 130 GHz with 70 to 130 mV of swing instead
of the tank's frequency (tuning, extracted). ymargin, which looks from 30 to
90 GHz, did not see it.

**Cause.** The pair sits below the bank and reaches the coil edge over the
bank, about 72 um of strap: 28 pH a side by estimate. That inductance and the
pair's capacitance, with the tank's large capacitance as a short at that
frequency, form a second resonance where the pair still has gain. With the
estimate at 14 pH the tt case ran normally (osc, band 3, vtune 0); a close
TopMetal2 pair of straps (18 pH) still oscillated there.

**Fix.** A 20 ohm rsil between each coupling capacitor and its base: with the
base capacitance it passes the tank's frequency and takes gain away near
120 GHz. Every band then ran at its tank frequency at tt, slow_hot and
fast_cold (tuning, extracted), at the cost of about a tenth of the ratio.
With the rsil in place the straps went back to 4 um, 11 um apart (28 pH a
side): the close pair had held 4.6 fF between ap and an, and the wider pair
gives the pair more gain through its route; every band still runs at its
tank frequency at every corner (tuning, extracted, the sign-off run). A
floorplan with the pair at the coil edge would remove the cause; it is the
next step for the frequency plan.
