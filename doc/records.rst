Junex run records
=================

1. CPU time
-----------

Each bench was run alone with `signoff sim signoff/junex.toml BENCH --corner
CORNER --samples 0` (the core bench from signoff/junex_core.toml) on the
extracted core, one ngspice thread a run, with the KLU solver, on the 8-core
machine of this project; the table below gives the wall and user CPU time of
one corner. tuning and stress are commands that run their decks three or
four at a time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - Wall (s)
     - CPU (s)
   * - ymargin
     - tt
     - 8 cases x 3 AC sweeps of 2901 points (10 to 300 GHz)
     - 44
     - 44
   * - core
     - tt
     - 8 cases x 2 AC sweeps of 2901 points
     - 30
     - 31
   * - osc
     - tt
     - 1 transient, 3.5 ns at 0.1 ps
     - 43
     - 43
   * - tuning
     - tt
     - 8 transients, 3.5 ns at 0.1 ps, 4 at a time
     - 103
     - 370
   * - stress
     - fast_cold
     - 9 transients, 4.5 ns (6 ns) at 0.4 ps, 3 at a time
     - 120
     - 310

The wider sweep of ymargin and core (10 to 300 GHz in 0.1 GHz steps,
against 30 to 90 GHz before) costs them about twice their time.

The model and pn benches print the CPU time of their own ngspice runs
(cpu_s, the children's user and system time) and split it by kind
(cpu_small_s, cpu_tran_s and cpu_lock_s; pn gives cpu_lock_s and
cpu_noise_s). The table below gives each bench run alone with `signoff sim
signoff/junex.toml BENCH --corner CORNER --samples 0` on the extracted core,
two decks at a time (JOBS = 2), one thread each, while the other runs on
the machine kept its 8 cores busy (load average about 8; the times move by
up to a fifth with the load). Before is the bench with six stairs and a
1.4 ns hold a case (JOBS = 1 at the three outer corners), after is the
locking drive.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Before (s)
     - After (s)
     - Small signal (s)
     - Transients (s)
     - Locking runs (s)
   * - model
     - tt
     - 1321
     - 627
     - 17
     - 400
     - 209
   * - model
     - slow_cold
     - 1318
     - 673
     - 19
     - 473
     - 181
   * - model
     - slow_hot
     - 1259
     - 640
     - 20
     - 444
     - 175
   * - model
     - fast_cold
     - 1008
     - 679
     - 22
     - 416
     - 241
   * - pn
     - tt
     - 826
     - 256
     - 3
     - none
     - 232

The model bench's decks are one small-signal deck (4 bands x 13 tuning
points and band 1 at vtune 0.6 V with vdd 25 mV either side, 201 points
from 35 to 75 GHz), the eight transients of the tuning bench (3.5 ns) and
one locking run a case (0.72 to 1.53 ns, then two turns of 0.15 ns). A
transient takes 50 to 59 CPU-s and a locking run 22 to 30 s, on average over
a corner; before, each stair run (2.95 ns) took 42 to 47 s and each hold
(1.65 ns) 30 to 33 s, rerun alone at tt. pn's other 20 s are its eight .noise decks of 16
frozen points. The transients the model bench must run are now two thirds
of it. The last full run of `make test` before the locking drive, on a
clean clone and with the crossing and mismatch records of sections 4 and 5
sharing the cores, gave the model bench 1229 to 1386 CPU-s a corner and pn
906 s, four decks at a time.

In that run the whole sign-off of signoff/junex_core.toml took under a
minute (DRC, LVS, extraction, the core bench at four corners and its
layout fault), and signoff/junex.toml 1360 s of wall time for the rows
(ymargin and osc at four corners and eight mismatch samples, tuning and
model at four corners, stress at fast_cold, pn at tt) and 389 s for the two
circuit faults on rebuilt layouts. `make test` as a whole took 30 min 25 s
of wall time and 188 CPU minutes (user and system). `make layout` takes
about 45 s.

2. The simulated netlist
------------------------

One osc transient at tt was timed on each netlist of the core, with the
default solver unless named. The schematic and the first three extracted rows
are of the first drawn core (45-finger bank switches); the last row is of the
final one, whose extraction holds 102 MOS fingers.

.. list-table::
   :header-rows: 1

   * - Netlist of the core
     - Devices
     - CPU (s)
   * - schematic
     - 35 rppd, 13 MOS
     - 33
   * - signoff's extraction
     - 96 rppd segments, 168 MOS fingers, 1281 capacitors
     - 599
   * - MOS fingers merged
     - 96 rppd segments, 13 MOS
     - 439
   * - MOS fingers and rppd segments merged
     - 35 rppd, 13 MOS, about 1000 capacitors
     - 332
   * - the same, KLU solver, final core
     - 35 rppd, 13 MOS, about 1000 capacitors
     - 53

A shortened run (0.6 ns) of the merged netlist took 37 s with the default
solver and 5.8 s with KLU. The number of time points was 35026 in every run.
KLU stays off any .noise run, which it breaks.

3. Step of the transients
-------------------------

The halfstep bench runs the osc deck at tt on the schematic (`make halfstep`
gives the same on the extracted core) under gear integration at 0.1, 0.05
and 0.025 ps and under trapezoidal integration at 0.1 and 0.05 ps. The table
below gives the frequency of the last 1 ns of each run, the window that the
measures now take.

.. list-table::
   :header-rows: 1

   * - Step
     - Gear (GHz)
     - Trapezoidal (GHz)
   * - 0.1 ps
     - 61.607
     - 61.668
   * - 0.05 ps
     - 61.738
     - 61.792
   * - 0.025 ps
     - 61.883
     - not run

The frequency rises by 0.21 % and 0.23 % for each halving under gear and by
0.20 % under trapezoidal integration, which reads 0.09 to 0.10 % above gear
at the same step. Neither converges with the square of the step, as an ideal LC
tank does, so the bias is not the integrator's truncation alone; its cause
is not found, and it stays on the pending list. In an earlier run of the
same deck (Ls 42.5 pH) the whole settled record read 0.18 % below its last
1 ns, as it drifts while the
bias nodes settle; the measures therefore take the last 1 ns. Every
frequency-bearing deck keeps gear at 0.1 ps.

4. Crossings
------------

`make crossings` runs ymargin and osc on the extracted core at the crossings
that the specification's ranges allow, once, outside CI. The table below
gives the least ratio (ymargin) and band 1 at vtune 0.6 V (osc) on the new
floor plan.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Least ratio
     - Band 1 (GHz)
     - Swing (mVpp)
     - Start-up (ns)
   * - ss transistors, bcs passives, 1.425 V, 85 C
     - 2.28
     - 55.60
     - 822
     - 1.11
   * - ff transistors, wcs passives, 1.575 V, -20 C
     - 3.30
     - 56.52
     - 944
     - 1.08
   * - ff, 1.425 V, 85 C
     - 4.03
     - 56.05
     - 1001
     - 1.06
   * - tt, vdd 1.575 V, vddd 1.08 V
     - 3.08
     - 55.78
     - 988
     - 1.04
   * - tt, vdd 1.425 V, vddd 1.32 V
     - 3.70
     - 54.90
     - 919
     - 1.21
   * - slow_hot, iref 90 uA
     - 1.88
     - 53.39
     - 706
     - 1.29
   * - slow_hot, iref 110 uA
     - 2.19
     - 52.95
     - 786
     - 1.30
   * - fast_cold, iref 90 uA
     - 1.70
     - 59.36
     - 633
     - 0.62
   * - fast_cold, iref 110 uA
     - no figure
     - 57.84
     - 1064
     - 0.98

Every crossing of process, supply and temperature holds the ratio, and
every osc run gives its figures, the fast_cold case with iref 10 % low
included, which the first drawn core could not settle. The reference's
tolerance does not hold: with iref 10 % low the ratio falls under 2 at
slow_hot and fast_cold, and with iref 10 % high ymargin finds the second
mode growing at fast_cold (-3.0 mS at 144.5 GHz, band 0, vtune 0), so it
gives no figure. The corner steal takes a current that does not follow
iref, and the tail at fast_cold moves by about three times iref's change.
These three stay on the pending list; at ff with wcs passives the second
mode is damped by only 0.16 mS.

5. Mismatch at slow_hot
-----------------------

`make mismatch` runs ymargin and osc with eight fixed-seed mismatch samples
at slow_hot, where the ratio is least, on the extracted core. The ratio
holds 2.01 to 2.14 over the samples (nominal 2.06, band 3 at vtune 0).
Five osc samples start within 1.34 ns (1.26 to 1.34 ns) and run at 52.75 to
53.23 GHz; in the other three the envelope still changes by 2.1 to 2.2 %
over the last 1 ns of the 3.5 ns record, so the measure gives no figure for
them, and they stay on the pending list.

6. Bank switch
--------------

The switch bench drives the bank's schematic at 50 GHz with the b0 unit on
and then all units off, and takes the b0 unit from the difference (`make
switch`). The table below gives its figures for the 90 um switch at 0.95 of
the bit; the first drawn core's 45 um switch at 0.9 of the bit read 25.2 ohm,
Q 6.2 and 17.0 fF off at slow_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - slow_hot
   * - Ron of the b0 switch (90.16 um, 0.13 um)
     - 10.0 ohm
     - 11.4 ohm
   * - On capacitance a side
     - 41.7 fF
     - 41.6 fF
   * - Q of the on unit at 50 GHz
     - 15.3
     - 13.4
   * - Off capacitance a side
     - 23.8 fF
     - 23.8 fF
   * - Switch-side capacitance in series with cu
     - 55.3 fF
     - 55.7 fF
   * - tau = Ron x that capacitance
     - 0.55 ps
     - 0.63 ps

The schematic holds no wiring. On the extracted core each switch holds
4.8 fF between its drain and source nets, and the units' steps and loss
are read band against band from the drawn bank (the capacitance table,
section 3).

7. Locking drive against the stairs
-----------------------------------

The model bench was run alone at every corner on the extracted core, with
the stairs and holds before and with the locking drive after (section 1).
The table below gives its worst frequency error against the transients,
the case where it lies, and its figures from the model's tuning curves:
Kvco's largest slope over a 0.1 V step over its mean over 0 to 1.2 V (the
worst band), and the supply pushing at band 1, vtune 0.6 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error before (%)
     - Error after (%)
     - Worst case after
     - Largest over mean slope
     - Pushing (GHz/V)
   * - tt
     - 0.135
     - 0.188
     - band 0, vtune 0 V
     - 5.51
     - 5.08
   * - slow_cold
     - 0.263
     - 0.135
     - band 1, vtune 0 V
     - 6.39
     - 1.57
   * - slow_hot
     - 0.077
     - 0.080
     - band 3, vtune 0 V
     - 5.87
     - 2.23
   * - fast_cold
     - 0.251
     - 0.249
     - band 3, vtune 0 V
     - 6.61
     - 14.04

The steepest step lies where the varactors leave inversion: from 0.2 to
0.3 V at tt and slow_hot, 0.1 to 0.2 V at slow_cold and 0.3 to 0.4 V at
fast_cold. The ratio is the same in all four bands within 0.3 %. The pushing is the small-signal resonance at vdd 25 mV either side
scaled by the model's large-signal ratio at vtune 0.6 V. At tt the osc bench
(band 1, vtune 0.6 V) read 55.181 GHz at vdd 1.475 V and 55.445 GHz at
1.525 V (`signoff sim signoff/junex.toml osc --corner tt --samples 0 --at
vdd=1.475,1.525`, extracted), 5.28 GHz/V, against the model's 5.08 GHz/V.

The locking drive's Newton step stayed under 0.10 % in f and 0.9 % in A in
every case, and every case settled in its first locking run. The table
below gives the loaded Q that the pn bench uses beside the tank half's own
Q, (f / 2 G_tank) dB_tank/df from Ytank alone at the oscillation (pn, tt,
extracted). The loaded Q is the higher in every case: its slope also holds
the susceptance of the pair, its feed and the followers, whose stored
energy outweighs the followers' and the mixer's share of the loss.

.. list-table::
   :header-rows: 1

   * - Band
     - Loaded Q, vtune 0 / 1.2 V
     - Tank's own Q, vtune 0 / 1.2 V
   * - 0
     - 12.7 / 14.5
     - 9.8 / 11.1
   * - 1
     - 10.7 / 11.4
     - 8.3 / 8.7
   * - 2
     - 10.0 / 10.7
     - 7.8 / 8.2
   * - 3
     - 9.2 / 9.6
     - 7.3 / 7.4

With the locking drive the pn bench gives -95.5 dBc/Hz at 1 MHz (band 3,
vtune 0 V; -95.4 before), and on the fault tail_degeneration_narrow, whose
tail starves so that the drive locks at 0.150 V, -85.1 dBc/Hz (band 3,
vtune 0 V, Ps -11.4 dBm; -85.0 before), which fails the -86 dBc/Hz row.
pn took 217 CPU-s on the fault and 958 s before.
