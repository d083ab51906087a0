vbb's current sink at 1.575 V in power-down
===========================================

**Failed.** vbb was set by an npn mirror sinking 100 uA through 800 ohm from
vdd. In power-down the mirror was off, its collector stayed at vdd and its
emitter at vss: Vce = 1.575 V at fast_cold (stress), over the 1.5 V limit.

**Cause.** The same fault as the plan's power-down finding, moved to the
bias device.

**Fix.** vbb is a resistive divider, 0.95 vdd, in both modes; no npn is left
with its collector at vdd and its emitter at vss.
