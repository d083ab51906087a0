Layout traps met drawing the bank and varactors
===============================================

Each was found by the kit's DRC deck and mended in layout/junex_core.tcl.

- The varactor generator at w 1 um, l 0.5 um with joined gates failed M2.b;
  the varactor uses viasrc and viadrn 60 with widened Metal2 fingers.
- rppd heads joined on Metal1 alone failed M2.d (Metal2 area); the joints are
  drawn on Metal2 too.
- A 0.06 um Metal2 step where a strap met a pad failed as a width error; the
  strap now runs into a full-height pad.
- MASKHINTS_EXTBLOCK values without 'um' drew a 47.6 um EXTBlock box.
- Larger bank units put two Metal5 plates 0.2 um apart (M5.b); the unit rows
  are now placed from the cap sizes, 0.35 um apart.
- Taller varactor fingers left a 0.13 um Metal1 notch at the ring tie (M1.b);
  the ties follow the finger height and are 0.4 um wide.
