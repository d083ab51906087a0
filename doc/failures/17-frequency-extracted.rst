Bands below the LO band on the extracted core (open)
====================================================

**Failed.** With the core simulated from its extraction the bands lie 42.7
to 49.1 GHz at slow_hot and 47.2 to 53.4 GHz at fast_cold (tuning,
extracted), and band 1 at vtune 0.6 V runs at 49.3 GHz at tt (osc,
extracted): cover_high and osc_tt miss. On the schematic the same circuit
reaches 58.0 GHz in band 1 at tt (halfstep, 0.1 ps, schematic).

**Cause.** The extracted core holds far more capacitance than the schematic's
wire-load estimate. At 54 GHz the tank half reads 112 fF in the top band
against 66 fF on the schematic, the active half 138 fF against 95 fF
(captable, tt; the wiring estimate in both). Two parts of the layout carry
most of it. The ap/an straps cross the whole bank over the switches' drain
and source straps, and the switches' finger metal couples drain to source
(see the finger-coupling note). The added capacitance sits mostly in the top
band, so the range shrinks as well as drops. A smaller Ls would centre the
bands but raises the coil's loss faster than the pair's gain allows.

**Attempts.** Each was run on the extracted core.

1. Half-size bank switches (45 to 23 fingers): small-signal span at tt from
   1.12 to 1.17, slow_hot ratio 2.66 (ymargin), bands still 8 to 10 % low.
2. Larger bank units (5.8 and 5.7 um) and varactor (14 um, 9.4 um coupling):
   span 1.22 at tt, but with the rsil against the route mode the slow_hot
   ratio fell to 1.79 (ymargin) and the bands went lower still (tuning, tt:
   40.5 to 49.1 GHz).
3. Ls from 42.5 to 26 pH on attempt 2, to centre the bands: 48.1 to 55.8 GHz
   small-signal at tt, but the slow_hot ratio fell to 1.33 (ymargin).

**Fix (planned).** Ls stays at 42.5 pH, where every ratio row holds with
margin. The layout is to put the pair at the edge that faces the coil, beside
the bank's feed, so that the ap/an route neither crosses the bank nor adds
inductance, and to thin the switches' finger metal. The rows stay on the
pending list with these figures.
