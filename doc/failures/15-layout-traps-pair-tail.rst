Layout traps met drawing the pair and tail
==========================================

Each was found by the kit's DRC deck or by LVS through signoff, and mended in
layout/junex_core.tcl.

- An npn13G2 cell with Nx 8 that had not been generated was read as an empty
  cell and LVS found the tail device short; the script now stops when a cell
  is missing.
- The nmos generator's own Metal2 on 0.67 um fingers failed M2.d and M2.b, and
  pSD.j with the contacts on one end only; the MOS column draws its own via1
  and Metal2, with contacts at both ends of the gate.
- rppd segments of 14.375 um are off the 5 nm grid at their half length and
  failed Rppd.d and Sal.d; lengths are split on the 10 nm grid.
- rppd chains of unequal length side by side at 0.8 um failed Sal.d, Sal.e
  and EXTB.b; unequal neighbours sit w1/2 + w2/2 + 0.45 um apart.
- Tcl's integer division made 230/16 um segments 14.01 um long, which LVS
  found as xrd 224 um against 230 um.
- A 1.3 um TopMetal1 notch between a collector stack and a cap's top plate
  failed TM1.b; the TopMetal1 is filled there, and the ap/an jog sits 1.64 um
  above the coupling caps' plates.
- rsil heads joined by 0.29 um stacks had via areas under the minimum and got
  no cuts, so LVS found both resistors open; the stacks are 0.5 um tall.
