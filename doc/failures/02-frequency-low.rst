Bands fell below the plan after the pair grew
=============================================

**Failed.** With an Nx = 6 pair and 100 fF coupling, the whole tuning range
at tt fell to 44.6 to 52.4 GHz (ymargin, small-signal resonance).

**Cause.** The pair's capacitance a side rose from 46 fF to 86 fF, more than
half of the top band's total.

**Fix.** Nx = 4 (see the ratio note) and Ls re-chosen from the transient
frequencies, not the small-signal ones (see the next note).
