Bands low and narrow on the extracted core
==========================================

**Failed.** With the core simulated from its extraction the bands first lay
42.7 to 49.1 GHz at slow_hot and 47.2 to 53.4 GHz at fast_cold with Ls at
42.5 pH, and band 1 at vtune 0.6 V ran at 49.3 GHz at tt (tuning and osc,
extracted): cover_high and osc_tt missed. With Ls at 36 pH band 1 lands at
53.2 GHz (osc, extracted), where the schematic runs it at 61.6 GHz (halfstep,
0.1 ps, schematic), but the highest frequency at slow_hot is
52.8 GHz against the 56 GHz of cover_high, while fast_cold's lowest is
51.0 GHz against 52 GHz.

**Cause.** The extracted core holds far more capacitance than the schematic's
wire-load estimate. At 54 GHz the tank half reads 112 fF in the top band
against 66 fF on the schematic, the active half 116 fF against 78 fF
(captable, tt; the wiring estimate in both). Most of it sits in
the top band, so the range shrinks as well as drops: the highest frequency at
slow_hot over the lowest at fast_cold is 1.034, against the 56/52 = 1.077
that coverage needs. The parts are the switches' finger metal (15 fF between
drain and source, see the finger-coupling note), 22 fF of wiring on each
varactor gate, 11 fF of it to ground and 7 fF to vtune, and the ap/an straps
that cross the bank.

**Attempts.** Each was run on the extracted core.

1. Half-size bank switches (45 to 23 fingers): small-signal span at tt from
   1.12 to 1.17, slow_hot ratio 2.66 (ymargin), bands still 8 to 10 % low.
2. Larger bank units (5.8 and 5.7 um) and varactor (14 um, 9.4 um coupling):
   span 1.22 at tt, but with the rsil against the route mode the slow_hot
   ratio fell to 1.79 (ymargin) and the bands went lower still (tuning, tt:
   40.5 to 49.1 GHz).
3. Ls from 42.5 to 26 pH on attempt 2, to centre the bands: 48.1 to 55.8 GHz
   small-signal at tt, but the slow_hot ratio fell to 1.33 (ymargin).
4. The ap/an straps 11 um apart again and Ls at 36 pH on the small bank: the
   slow_hot ratio 2.49 (ymargin), band 1 at 53.2 GHz at tt (osc), overlaps of
   122 MHz and more, and the range above; cover_high stays 3.3 GHz short at
   slow_hot.

**Fix.** A new floor plan: the pair at the edge that faces the coil with a
6 pH feed that crosses nothing, the tank's caps in a column each side of it,
the switches' drain and source fingers leaving at opposite ends (4.8 fF
across a switch where 15 fF was), and the varactor gates wired short and
off vtune. It took three attempts (the notes on the pair above the bank and
on the bands apart on the first column floor plan). The highest frequency
at slow_hot is now 56.34 GHz and fast_cold's lowest 51.68 GHz (tuning,
extracted), with the worst ratio 2.06 at slow_hot (ymargin).
