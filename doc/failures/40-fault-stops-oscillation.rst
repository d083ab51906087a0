A circuit fault that stops the oscillation instead of failing its row
=====================================================================

**Failed.** After the ladder floor plan and the halved base resistors, the
fault tail_degeneration_narrow (xrt drawn at a tenth of its width) was no
longer caught: CI's signoff run of junex.toml ended SIGNOFF FAIL in its
faults check, since the pn bench gave no value on the faulted copy ("band
2, vtune 0.0 V, locking run 1: the drive fell to 33.2 mV"). signoff counts a
fault as caught only when its row goes from pass to fail with a figure; an
error is not a fail.

**Cause.** A tenth of the width is ten times the degeneration (about
100 ohm): the tail falls so far that at tt the pair's gain no longer beats
the loss in band 2, and the model finds no amplitude to lock to. The pn
bench is right to stop there; the fault had become a dead oscillator, not
a noisy one.

**Fix.** The fault patch draws xrt at a quarter of its width (about
40 ohm), a starved tail that still oscillates: on a copy with the patch
applied, pn at tt gives -83.9 dBc/Hz at 1 MHz (band 3, vtune 0 V,
amplitude 0.136 V, Ps -10.9 dBm), against the row's -86, where a third of
the width gave -85.75 (too near the limit to count on). The product is
unchanged.
