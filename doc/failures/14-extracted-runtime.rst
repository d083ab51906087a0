Extracted transients seven to ten times slower
==============================================

**Failed.** One osc transient at tt took 599 s on signoff's extraction,
against 33 s on the schematic (osc, tt).

**Cause.** Magic extracts each MOS finger apart (168 instances), the layout
draws each long rppd as straight segments (96 instances for 36 resistors),
and the extraction adds about 1300 capacitors. The number of time points was
the same (35026); each step cost more.

**Fix.** The simulated netlist is signoff's extraction with parallel fingers
merged (13 MOS) and series segments merged (35 resistors), all of Magic's
capacitance kept but for the halves that would join a node to itself
(junex/merge.py): 439 s with the fingers merged, 332 s with both. The KLU
solver then took a shortened run from 37 s to 5.8 s; with it one extracted
osc transient takes about a minute.
