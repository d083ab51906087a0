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
(cpu_s, the children's user and system time) in the sign-off run; the
table below gives it from the last full run of `make test` on a clean
clone, where the corners' benches shared the 8 cores with the crossing and
mismatch records of section 4 and 5 (the times move by up to a fifth with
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
       (3.5 ns), its stair runs and holds
     - 1386
   * - model
     - slow_cold
     - the same
     - 1364
   * - model
     - slow_hot
     - the same
     - 1316
   * - model
     - fast_cold
     - the same
     - 1229
   * - pn
     - tt
     - small-signal deck (8 cases), stair runs, holds keeping every net,
       8 .noise decks of 16 frozen points
     - 906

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
