Junex run records
=================

1. CPU time
-----------

Each bench was run alone with `signoff sim signoff/junex.toml BENCH --corner
CORNER --samples 0` on the schematic, one ngspice thread a run, on the 8-core
machine of this project; the table below gives the user CPU time of one
corner. A whole sign-off run, `signoff run signoff/junex.toml`, runs its
benches in parallel.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs in the deck
     - CPU time (s)
   * - ymargin
     - tt
     - 8 cases x 3 AC sweeps
     - 9.5
   * - osc
     - tt
     - 1 transient, 3.5 ns at 0.1 ps
     - 33.7
   * - tuning
     - tt
     - 8 transients, 3.5 ns at 0.1 ps
     - 218.9
   * - stress
     - fast_cold
     - 9 transients, 4.5 ns (5.5 ns) at 0.4 ps
     - 335.1
   * - halfstep
     - tt
     - 2 transients, at 0.1 and 0.05 ps
     - 88.6
   * - switch
     - slow_cold
     - 2 AC points
     - 1.6
   * - captable
     - tt
     - 2 AC points
     - 2.1

The whole sign-off run (ymargin at four corners and eight mismatch samples,
osc at four corners and eight samples, tuning at four corners, stress at
fast_cold, and the planted fault's ymargin at four corners) took 6 min 49 s
of wall time and 1818 s of user CPU time. The stress bench, a single deck, is
the longest path.

2. Step of the transients
-------------------------

The halfstep bench runs the osc deck at tt at 0.1 ps and at 0.05 ps. The
frequency reads 55.396 GHz and 55.459 GHz, a shift of -0.11 %; the swing
shifts by -0.18 %. With the 0.2 ps step first used, the frequency read
55.614 GHz against 55.722 GHz at 0.1 ps (-0.19 %). On an ideal LC tank the
bias falls with the square of the step; here it does not, and its cause is
not found yet. It is on the pending list.
Every frequency-bearing deck (osc, tuning, halfstep) uses 0.1 ps.

3. Bank switch at slow_cold
---------------------------

The switch bench drives the bank at 50 GHz at slow_cold with the b0 unit on
and then all units off, and takes the b0 unit from the difference. The table
below gives its figures on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Ron of the b0 switch (88 um, 0.13 um, gate 0.9 vddd)
     - 14.0 ohm
   * - On capacitance a side
     - 47.3 fF
   * - Q of the on unit at 50 GHz
     - 9.6
   * - Off capacitance a side
     - 23.9 fF
   * - Switch-side capacitance in series with cu
     - 48.1 fF
   * - tau = Ron x that capacitance
     - 0.67 ps

The unit's Q at slow_cold is under the 15 of the plan: the b0 unit was made
larger than the b1 units to bring band 1 down, with the same switch. Its loss
is in the ymargin ratio at every corner.
