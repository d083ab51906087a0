Junex run records
=================

1. CPU time
-----------

Each bench was run alone on the ladder floor plan with `/usr/bin/time
signoff sim signoff/junex.toml BENCH --corner CORNER --samples 0` (the core
bench from signoff/junex_core.toml), on the extracted core with the counted
wiring, one ngspice thread a run, with the KLU solver, on the 8-core machine
of this project while other records ran beside it; the table below gives
the wall time and the CPU time (user and system, the children's included)
of one corner. tuning, stress, model and pn are commands that run their
decks several at a time.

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
     - 28
     - 28
   * - core
     - tt
     - 8 cases x 2 AC sweeps of 2901 points
     - 22
     - 22
   * - osc
     - tt
     - 1 transient, 3.5 ns at 0.1 ps
     - 34
     - 35
   * - tuning
     - tt
     - 8 transients, 3.5 ns at 0.1 ps, 4 at a time
     - 62
     - 232
   * - stress
     - fast_cold
     - 9 transients, 4.5 ns (6 ns) at 0.4 ps, 3 at a time
     - 49
     - 119
   * - pn
     - tt
     - 4 slow-source .noise decks, 180 transients of 1.5 ns at 0.2 ps, 12
       locking runs of 1.7 ns and 12 .noise decks of 16 frozen points
     - 356
     - 1216
   * - model
     - tt
     - 1 small-signal deck, 8 transients of 3.5 ns and 8 locking runs, 2 at a time
     - 214
     - 404

The model and pn benches also print the CPU time of their own ngspice runs
(cpu_s, split into cpu_small_s, cpu_tran_s and cpu_lock_s; pn gives
cpu_slow_s, cpu_fm_s, cpu_lock_s and cpu_noise_s). In the last sign-off run
of signoff/junex.toml the model bench gave 348, 340, 325 and 342 CPU-s at
tt, slow_cold, slow_hot and fast_cold, of which 205 to 214 s are its eight
transients, 105 to 125 s its eight locking runs and 9 to 12 s its
small-signal deck. pn gave 1341 CPU-s in its own runs: 1108 s in the 180
short transients of the slow sources, 195 s in its twelve locking runs,
23 s in the slow sources' .noise decks and 13 s in the frozen points. On
the first drawn core the model bench took 1008 to 1321 CPU-s a corner with
its stairs and holds, and 627 to 679 s with the locking drive (section 7).

A sign-off run of signoff/junex.toml holds ymargin and osc at four corners
and eight mismatch samples, tuning and model at four corners, stress at
fast_cold and pn at tt, and its two circuit faults (each a layout build and
its row, pn at tt again for tail_degeneration_narrow). The last one took
1046 s of wall time and 93.4 CPU-minutes (user 92 min 6 s, system
1 min 19 s), on the 8-core machine with nothing else running; pn and its
fault's pn are 43 of those minutes (1341 and 1257 CPU-s in their own runs).
`.ci/run` on a clean clone of the final design with an empty HOME (make
test: the layout, pytest's 294 tests, both sign-off runs) took 1017 s of
wall time and 88.6 CPU-minutes (user 87 min 16 s, system 1 min 19 s, as
the script's `times` printed them), on the 8-core machine with nothing
else running; the run before it, of the same benches, took 1136 s and
101.9 CPU-minutes. On two cores the same work would take 45 to 51
minutes.

2. The simulated netlist
------------------------

One osc transient at tt was timed on each netlist of the core, with the
default solver unless named. The schematic and the first three extracted rows
are of the first drawn core (45-finger bank switches); the last row is of a
later one, before the ladder floor plan, whose extraction held 102 MOS
fingers (the ladder's holds 100).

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
   * - the same, KLU solver, later core
     - 35 rppd, 13 MOS, about 1000 capacitors
     - 53

A shortened run (0.6 ns) of the merged netlist took 37 s with the default
solver and 5.8 s with KLU. The number of time points was 35026 in every run.
KLU stays off any .noise run, which it breaks, and off ymargin and core,
whose operating point it lost in some mismatch samples (design failure
note on the operating point under mismatch): ymargin took 282 CPU-s for
its nominal run and eight samples at slow_hot with the default solver,
31 s a run, where the table in section 1 gives 28 s under KLU.

3. Step of the transients
-------------------------

The halfstep bench runs the osc deck (band 1 at vtune 0.6 V) at tt under
gear integration at 0.1, 0.05 and 0.025 ps and under trapezoidal
integration at 0.1 and 0.05 ps (`signoff sim signoff/junex.toml halfstep
--corner tt --samples 0`, extracted, the design as built). The table below
gives the frequency of the last 1 ns of each run, the window that the
measures take.

.. list-table::
   :header-rows: 1

   * - Step
     - Gear (GHz)
     - Trapezoidal (GHz)
   * - 0.1 ps
     - 55.667
     - 55.686
   * - 0.05 ps
     - 55.686
     - 55.690
   * - 0.025 ps
     - 55.689
     - not run

Under gear the frequency rises by 0.034 % and then 0.005 % for each
halving of the step, and under trapezoidal integration by 0.007 %; at
0.1 ps gear reads 0.040 % under its value at 0.025 ps. On an earlier
design, before the ladder floor plan (schematic), the same bench read
61.607, 61.738 and 61.883 GHz under gear and 61.668 and 61.792 GHz under
trapezoidal integration, 0.2 % a halving, and the design before this one
read a bias that fell by 2.3 times a halving. The bias now falls by 6.3
times from the first halving to the second, where an ideal LC tank with a
tanh conductance falls by four; three steps do not tell its order, its
cause is still not found, and it stays on the pending list. Every
frequency-bearing deck keeps gear at 0.1 ps, and the measures take the
last 1 ns of the record.

4. Crossings
------------

`make crossings` runs ymargin and osc on the extracted core at the crossings
that the specification's ranges allow, and at iref 10 % low and high at the
four corners, once, outside CI, with stress at fast_cold and iref 10 % high
and ymargin at fast_cold with the tail 15 % over nominal (iref 111.5 uA).
The table below gives the least ratio (ymargin), the least damping of any
further resonance (ymargin; none where no further resonance lies in the
sweep), and band 1 at vtune 0.6 V (osc), on the design as built. Every
case counts one growing mode.

.. list-table::
   :header-rows: 1

   * - Case
     - Least ratio
     - Second mode (mS)
     - Band 1 (GHz)
     - Swing (mVpp)
     - Start-up (ns)
   * - ss transistors, bcs passives, 1.425 V, 85 C
     - 2.66
     - none
     - 54.27
     - 689
     - 0.53
   * - ff transistors, wcs passives, 1.575 V, -20 C
     - 2.56
     - 19.8
     - 56.05
     - 466
     - 0.36
   * - ff, 1.425 V, 85 C
     - 3.37
     - 113.0
     - 56.99
     - 704
     - 0.40
   * - tt, vdd 1.575 V, vddd 1.08 V
     - 3.23
     - 109.6
     - 55.55
     - 726
     - 0.39
   * - tt, vdd 1.425 V, vddd 1.32 V
     - 3.34
     - 102.9
     - 55.73
     - 657
     - 0.37
   * - tt, iref 90 / 110 uA
     - 3.03 / 3.53
     - 97.4 / 114.7
     - 55.73 / 55.60
     - 659 / 726
     - 0.42 / 0.35
   * - slow_cold, iref 90 / 110 uA
     - 2.76 / 3.06
     - 101.2 / 111.1
     - 54.20 / 54.18
     - 567 / 611
     - 0.42 / 0.36
   * - slow_hot, iref 90 / 110 uA
     - 2.22 / 2.46
     - none / none
     - 52.23 / 52.10
     - 574 / 623
     - 0.70 / 0.57
   * - fast_cold, iref 90 / 110 uA
     - 2.64 / 3.32
     - 24.4 / 14.8
     - 58.37 / 58.32
     - 497 / 635
     - 0.35 / 0.28
   * - fast_cold, iref 111.5 uA (tail 15 % high)
     - 3.37
     - 14.0
     -
     -
     -

Every case holds the ratio over 2 with no further growing mode; the least
is 2.22 at slow_hot with iref 10 % low. Stress at fast_cold with iref 10 %
high gives a peak Vce of 1.085 V and a peak oxide voltage of 1.252 V,
against 1.5 and 1.32 V. The tail follows iref (the tail record, section 8):
in band 0 at fast_cold it moves 1.16 times iref's change, where the first
drawn core's fixed corner steal moved it about seven times.

5. Mismatch at slow_hot
-----------------------

`make mismatch` runs ymargin and osc with eight fixed-seed mismatch samples
at slow_hot, where the ratio is least, on the extracted core. The ratio
holds 2.17 to 2.50 over the samples (nominal 2.35, band 3 at vtune 0), with
no further resonance in the sweep. Every osc sample gives its figures:
start-up 0.59 to 0.70 ns, 51.51 to 52.70 GHz, 572 to 621 mVpp, 20.1 to
21.3 mW. Under mismatch the enable's edge leaves 0.7 to 27 uV across the
tank before the kick, which leaves 0.21 to 0.22 mV.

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
7.2 fF between its drain and source nets (ladder floor plan), and the units' steps and loss
are read band against band from the drawn bank (the capacitance table,
section 3).

7. Locking drive against the stairs
-----------------------------------

This record was made on the first drawn core's floor plan, before the
ladder, the counted wiring and the gate bias at 0.5 vdd; the datasheet
gives the model bench's present figures (its sections 5 and 7). The model
bench was run alone at every corner on the extracted core, with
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

8. Start-up without the kick, and the tail
------------------------------------------

`make nokick` runs the tuning decks of the slowest and fastest start-up
cases (band 3 at vtune 0, band 0 at vtune 1.2 V) with the kick at the
enable and with kicki = 0, at the four corners on the extracted core, and
gives the time from the enable's 50 % point until the tank's envelope
first reaches 10 mV. Every case starts without the kick too, from what the
enable's edge leaves (0.67 to 0.85 uV, osc), and the kick leads by 0.080
and 0.063 ns at tt, 0.118 and 0.103 ns at slow_cold, 0.119 and 0.082 ns at
slow_hot and 0.076 and 0.056 ns at fast_cold (band 3 and band 0): the
growth is launched by the kick. The datasheet (section 6) gives the times.

`make tail` runs the tail bench at the four corners on the extracted core
in band 0, where the band bits leave the tail's degeneration at xrt alone
(the tail's current read as its emitter's voltage over a replica of xrt):
its settled current at iref 90, 100 and 110 uA, its change for vdd 5 %
either way, the trickle in power-down, the follower sinks' bias in
power-down, and the enable's timing and peak. The table is in the
datasheet (section 6); the tail moves 0.75 to 1.16 times iref's relative
change, trickles 5.4 to 6.6 %, and peaks at 1.009 to 1.101 times its
running operating point's current after the enable; vbn falls to 44 to
68 mV in power-down. The mirror node (the iref pin) stands 0.75, 0.82,
0.71 and 0.78 V in power-down and 0.92, 0.98, 0.95 and 0.89 V running at
tt, slow_cold, slow_hot and fast_cold (iref_pd_v and iref_run_v), so the
enable lifts it by 0.11 to 0.24 V.

