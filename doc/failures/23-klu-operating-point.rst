Operating point lost under KLU at tt
====================================

**Failed.** After the varactors were enlarged, ymargin at tt stopped with
'Transient op failed, timestep too small': the operating point did not
converge under the KLU solver, so no AC sweep ran (extracted).

**Cause.** Gmin and source stepping under KLU met singular matrices at nodes
held only by high resistances (the enable divider, the mirror's emitter,
vbb); the same deck converged with the default solver at once.

**Fix.** rshunt=1e12 in the sign-off options of both configurations: 1 pS
from every node to ground, far below any conductance the benches read. The
operating point converges under KLU at every corner.
