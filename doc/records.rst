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
     - 8 cases x 3 AC sweeps
     - 22
     - 19
   * - core
     - tt
     - 8 cases x 2 AC sweeps
     - 15
     - 12
   * - osc
     - tt
     - 1 transient, 3.5 ns at 0.1 ps
     - 63
     - 53
   * - tuning
     - tt
     - 8 transients, 3.5 ns at 0.1 ps, 4 at a time
     - 118
     - 407
   * - stress
     - fast_cold
     - 9 transients, 4.5 ns (6 ns) at 0.4 ps, 3 at a time
     - 150
     - 354

The model and pn benches print the CPU time of their own ngspice runs
(cpu_s, the children's user and system time) in the sign-off run; the
table below gives it from one CI run on a clean clone, where the corners'
benches shared the 8 cores (a later CI run of the same benches read 1049
to 1167 s for model and 797 s for pn: the times move by up to a fifth with
the load). Each runs its decks four at a time, one thread each, every deck
in its own folder.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - CPU (s)
   * - model
     - tt
     - 1 small-signal deck (4 bands x 13 tuning points), 8 transients
       (3.5 ns), 9 stair runs (2.95 ns), 9 holds (1.65 ns)
     - 1375
   * - model
     - slow_cold
     - the same, with 10 stair runs and 10 holds
     - 1488
   * - model
     - slow_hot
     - as at tt
     - 1300
   * - model
     - fast_cold
     - 9 stair runs, 10 holds
     - 1377
   * - pn
     - tt
     - small-signal deck (8 cases), 9 stair runs, 9 holds keeping every
       net, 8 .noise decks of 16 frozen points
     - 1010

The whole sign-off runs of that CI run on a clean clone took, for
signoff/junex_core.toml, under a minute (DRC, LVS, extraction, the core
bench at four corners and its layout fault), and for signoff/junex.toml
1272 s of wall time for the rows (ymargin and osc at four corners and
eight mismatch samples, tuning and model at four corners, stress at
fast_cold, pn at tt) and 428 s for the two circuit faults on rebuilt
layouts (ymargin at four corners, pn at tt). `make test` as a whole took
29 min 35 s of wall time and 192 CPU minutes. `make layout` takes about 40 s.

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
gives the least ratio (ymargin) and band 1 at vtune 0.6 V (osc).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Least ratio
     - Band 1 (GHz)
     - Swing (mVpp)
     - Start-up (ns)
   * - ss transistors, bcs passives, 1.425 V, 85 C
     - 2.75
     - 53.04
     - 771
     - 1.05
   * - ff transistors, wcs passives, 1.575 V, -20 C
     - 4.45
     - 53.87
     - 961
     - 1.08
   * - ff, 1.425 V, 85 C
     - 4.38
     - 54.48
     - 934
     - 1.07
   * - tt, vdd 1.575 V, vddd 1.08 V
     - 3.69
     - 53.58
     - 943
     - 0.99
   * - tt, vdd 1.425 V, vddd 1.32 V
     - 4.65
     - 52.81
     - 866
     - 1.22
   * - slow_hot, iref 90 uA
     - 2.16
     - 51.31
     - 655
     - 1.28
   * - slow_hot, iref 110 uA
     - 2.77
     - 50.86
     - 750
     - 1.37
   * - fast_cold, iref 90 uA
     - 3.32
     - no figure
     -
     -
   * - fast_cold, iref 110 uA
     - 6.00
     - 55.03
     - 1115
     - 0.90

Every crossing holds the ratio, and every osc run but one gives its figures.
At fast_cold with iref 10 % low the corner steal leaves little current to
charge the mirror node: the tail reaches 90 % 1.25 ns after the enable, after
the kick, and the oscillation, which starts near 1.4 ns, still settles in the
last 1 ns (3.5 % over the window), so the measure gives no figure (osc,
extracted, a rerun of the case). It stays on the pending list.

5. Mismatch at slow_hot
-----------------------

`make mismatch` runs ymargin and osc with eight fixed-seed mismatch samples
at slow_hot, where the ratio is least, on the extracted core. The least ratio
over the samples is 2.42 (2.42 to 2.61, nominal 2.49, band 3 at vtune 0).
Seven osc samples start within 1.36 ns (1.28 to 1.36 ns) and run at 50.86 to
51.58 GHz; in the eighth the envelope still grows by 2.1 % over the last 1 ns
of the 3.5 ns record, so the measure gives no figure for it, and it stays on
the pending list.

6. Bank switch at slow_cold
---------------------------

The switch bench drives the bank's schematic at 50 GHz at slow_cold with the
b0 unit on and then all units off, and takes the b0 unit from the difference
(`make switch`). The table below gives its figures for the 23-finger switch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Ron of the b0 switch (45.08 um, 0.13 um, gate 0.9 vddd)
     - 25.2 ohm
   * - On capacitance a side
     - 41.0 fF
   * - Q of the on unit at 50 GHz
     - 6.2
   * - Off capacitance a side
     - 17.0 fF
   * - Switch-side capacitance in series with cu
     - 29.0 fF
   * - tau = Ron x that capacitance
     - 0.73 ps

The schematic holds no wiring: on the extracted core Magic finds about 15 fF
between each switch's drain and source nets from the finger metal, which
adds to the off state (the capacitance table, section 1, gives the tank
half as extracted).
