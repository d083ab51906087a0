Tail fault at widths off the resistor grid
==========================================

**Failed.** With the degeneration drawn at 22.9, 7.3 and 15.1 um, the
tail_degeneration_narrow patch drew it at a quarter of that (5.725, 1.825
and 3.775 um), and the faulted layout failed DRC: Rppd.d, EXTBlock
enclosure of GatPoly under 0.18 um, at xrta and xrtb.

**Cause.** The kit's rppd generator rounds w to 10 nm, so the body grew
5 nm past the EXTBlock that the layout script draws from the width it
asked for.

**Fix.** The widths are 22.92, 7.32, 15.12 and 7.2 um, each a quarter of
which lies on the 10 nm grid; the tail's currents moved by under 0.1 %.
The faulted layout passes DRC and LVS, and pn at tt gives -79.5 dBc/Hz at
1 MHz (band 0, vtune 0.4 V), against the row's -86 (the fault's run in
the sign-off of signoff/junex.toml).
