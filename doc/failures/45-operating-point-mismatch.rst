No operating point in ymargin under mismatch at slow_hot
========================================================

**Failed.** After the follower sinks' switch xmnd grew to twelve 2 um
fingers, ``make mismatch`` ended with ymargin giving no figure in three of
its eight samples at slow_hot (bands 2 and 3 of samples 2, 3 and 5): "The
operating point could not be simulated successfully", after gmin and source
stepping and the transient operating point had all failed. The samples at
tt and every nominal corner passed.

**Cause.** ymargin fed each core's mirror from an ideal current source and
solved under KLU, which the header sets for speed. From the all-zero start
the first Newton matrix was singular (at the clamp's node dmp), and a stray
step sent the rppd and npn self-heating nodes to NaN. Whether a sample
converged hung on small changes: in sample 2, band 3, the same switch at
1 um or 4 um fingers converged and at 2 um it did not, and a larger gmin,
a smaller rshunt or a nodeset each mended some samples and broke others.

**Fix.** Both references in ymargin and in core have the 1 Mohm of output
resistance that the oscillator's own bench gives them (junex_tb.sp), and
both decks solve with the default solver (``.option sparse``), which
pivots past the singular first step. ``signoff sim signoff/junex.toml
ymargin --corner slow_hot --samples 8`` then gives every sample its
figures (ratio 2.17 to 2.50), at 31 CPU-s a run against 28 under KLU. The
design is unchanged.
