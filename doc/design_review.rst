Junex design review
===================

1. Result
---------

The plan was reviewed before design by reading it against the specification,
the locked limits and the kit's model cards; no simulation was run for the
review. A second reading of the plan later found two more cases (R13 and
R14), which were each checked here with the shortest simulation that shows
them. The table below gives, for each finding, its failing case, its severity,
the fix, and the test or run that now covers it. Runs are on the schematic
with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - gm budgeted from Ic/VT. At Nx = 1 and 1 mA at slow_hot, the knee, RE
       and rb Cpi leave Re(y21) near 13 mS, a ratio of 1.5 to 1.9.
     - serious
     - Re(y21) at 54 GHz from the VBIC card: pair Nx = 4 at 1.7 mA a side,
       k about 0.8, tail 3.3 mA.
     - ymargin gneg_ratio at every corner (on the extracted core worst
       2.06, slow_hot, band 3, vtune 0); gneg_ratio_mc at tt (least 3.33).
   * - R2
     - Ycore and Ytank overlapped, so bank and varactor loss was counted on
       the core side or twice; the followers were in neither.
     - serious
     - The core brings out ap/an and tp/tn, joined only at the coil. Each
       half of ymargin has its own instances.
     - ymargin: the post script walks the deck from each port and fails if
       an instance is in two halves; exactly one rising crossing in its
       30 to 90 GHz sweep or the run fails (every case lies in 44 to 58 GHz);
       tests/test_netlist.py, tests/test_ymargin.py.
   * - R3
     - Coverage did not absorb the corner shift of the tank.
     - serious
     - Ls, bank units and varactor set from transient frequencies at every
       corner; measured shift in the capacitance table.
     - tuning at all four corners (cover_low, cover_high, band_overlap);
       the capacitance table.
   * - R4
     - A bank Q of 30 at slow_cold does not fit the capacitance budget.
     - serious
     - Bank Q about 10 to 12 at slow_cold, accepted in the tank loss
       (6.2 since the switches were halved on the drawn core).
     - switch bench at slow_cold (Ron, Cpar, tau); ymargin at slow_cold.
   * - R5
     - Power-down collapsed vbb: collectors at vdd over emitters at 0 V.
     - serious
     - vbb is a 0.95 vdd divider in both modes; no npn sits with its
       collector at vdd and its emitter at vss.
     - stress: power-down before each enable and an enable toggle at
       fast_cold.
   * - R6
     - The kick came before the pair had gain.
     - serious
     - The kick is a bench charge at the coil nodes, about 0.25 mV, now
       1.15 ns after en, after the tail is at 90 % (1.07 ns after en at
       fast_cold on the extracted core, the latest corner).
     - osc and tuning print tail90_ns and kick_ns and fail a kick before the
       tail; stress kicks again after its second enable.
   * - R7
     - Measures passed a dead or decaying oscillator.
     - serious
     - The last 1 ns of the envelope must be flat within 2 % and at least
       200 mV peak; start-up is the last upward 90 % crossing; frequency
       from settled cycles; one raw file a run, no .meas carried over.
     - tests/test_wave.py, tests/test_oscillation.py, tests/test_raw.py.
   * - R8
     - With en low, iref had nowhere to go.
     - moderate
     - iref flows through an nmos clamp diode and the dump switch in
       power-down.
     - stress prints iref_pin_max_v and judges the dump devices' oxide.
   * - R9
     - An npn sink under a follower saturates at the slow_cold trough.
     - moderate
     - nmos sinks, 3.2 mA a side.
     - osc prints sink_vds_min_mv (436 mV at slow_cold on the extracted
       core).
   * - R10
     - A 0.5 ps step reads frequency low by about 0.26 %.
     - moderate
     - Frequency-bearing runs use a 0.1 ps step: with the kit's devices the
       bias is larger than (w h)^2/12 (section 2).
     - halfstep bench at tt, recorded in the run records; the residual bias
       is on the pending list.
   * - R11
     - Route loads would leave the netlist with the core's wire loads.
     - moderate
     - wires_route.sp is kept in every run; only wires_core.sp goes when the
       core is drawn.
     - every transient and ymargin includes wires_route.sp.
   * - R12
     - The model's small-signal varactor C misses the transient.
     - moderate
     - The model drives the tank at the oscillation's amplitude, so the
       varactors' large-signal C is in its describing functions; its tuning
       curves scale the small-signal resonance by the large-signal ratio at
       the two tuning ends.
     - model_agreement at every corner (0.08 to 0.26 %, model bench).
   * - R13
     - Tank routes had no series R or L, so the ratio and the top band
       were optimistic.
     - moderate
     - Each route carries R and L estimated from its length and via stack
       (0.25 to 0.5 ohm, 3.2 to 6 pH a side), in every run.
     - ymargin and tuning; the run in section 2.
   * - R14
     - Ycore counted the followers' negative conductance.
     - moderate
     - The followers are a half of their own: their susceptance stays in
       the resonance, their conductance is loss where positive and zero
       where negative.
     - ymargin; tests/test_ymargin.py; the run in section 2.

2. Checks of the second reading
-------------------------------

Both cases held for the plan as it stood.

R13, series R and L of the routes. ymargin was run with the routes' R and L
set to nearly zero (capacitors kept) and compared with the routes as drawn
in wires_route.sp. The R and L lower the worst ratio from 2.23 to 2.09 at
slow_hot (band 3, vtune 0) and from 3.71 to 3.43 at tt, and move the top
band's small-signal resonance down by 1.7 % at tt (56.42 to 55.45 GHz).
Every run now carries them.

R14, the followers' conductance. From the sign-off run's ymargin at
slow_hot, the followers show -0.85 to -1.08 mS differential. Credited to the
core, as the plan had it, the worst ratio would read 2.26; with their
negative conductance counted as zero it is 2.09, in band 3 at vtune 0.

R10, the step. The halfstep bench runs osc at tt at 0.1 ps and at 0.05 ps.
On an ideal LC tank with a tanh conductance the gear method's bias falls
with the square of the step (0.18 %, 0.055 % and 0.023 % at 0.2, 0.1 and
0.05 ps), but the oscillator's frequency moves by 0.11 to 0.19 % for each
halving from 0.2 ps down, with gear or trapezoidal integration. The frequency-bearing
decks were moved from 0.2 ps to 0.1 ps; the cause of the remaining bias is
not found yet, and it is on the pending list.

3. Review of the first cut and of the drawn-core plan
-----------------------------------------------------

The first cut was read and run at a few cases outside the locked corners, and
the plan for the drawn core and the model was read again with its figures.
The table below gives each finding, its severity, the fix, and the test or
run that covers it. Unless named, runs are on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The ratio margin was too thin for the drawn core: 2.09 at slow_hot,
       and about 1.9 at iref 10 % low, while 0.2 ohm a side of tank wiring
       costs the whole margin.
     - serious
     - The estimated R and L of the drawn tank wiring are in every run
       (wires_drawn.sp, renewed from the drawn lengths). A corner steal in
       the tail mirror, a 12 um coupling and Ls 43 pH gave 2.38 at slow_hot
       on the schematic before drawing. On the new floor plan the worst is
       2.06 at slow_hot, with the coverage met (section 4, E1).
     - ymargin and core at every corner; the crossings with iref 10 % off
       (run records, section 4): 1.88 and 2.19 at slow_hot, the low case
       under 2 and on the pending list.
   * - D2
     - Once the core is drawn, a patch to a block's schematic reaches no
       run, probes by schematic path miss the flat extracted nets, and
       extracted devices are renumbered.
     - serious
     - pair_self_coupled patches the pair's schematic and the layout script
       together and rebuilds the layout; the tail emitter is a net of the
       core (et), labelled in the layout, so every bench probes
       v(xdut.xcore.et); the stress bench finds the iref dump device by its
       gate and drain nets, not its name.
     - faults check of signoff/junex.toml (pair_self_coupled caught on the
       rebuilt extraction); osc, tuning and stress at every corner.
   * - D3
     - The describing-function model needs the varactor at amplitude, and
       the reference transients carried a step bias of about 0.26 %.
     - serious
     - The model drives the coil nodes with a sine of set amplitude and
       frequency and reads each branch's fundamental (junex/model.py), so
       the core, the tank with its varactors and the followers are all at
       amplitude. The drive locks onto Ytotal = 0 by itself for as long as
       each case's transient has oscillated when its window opens, since
       the pair's base bias settles over nanoseconds, and a Newton step
       from a turn in f and one in A gives the point (the design failure
       notes on the model and on its CPU time). It agrees with the
       extracted transients, read over their last 1 ns, within 0.08 to
       0.25 % at the four corners (model bench, run alone). Both run under gear at 0.1 ps, so the agreement holds
       no part of the step bias, which moves the settled frequency 0.20 to
       0.23 % for each halving under both methods and whose cause is not
       found (pending).
     - model_agreement at every corner (model bench); tests/test_model.py
       (a known tank and nonlinearity, a flipped Re Y, a missing and a
       garbled run, the worst band in either order, the Newton step);
       tests/test_drive.py (the locking drive on a known oscillator in
       ngspice, the record length read from a deck);
       tests/test_model_deck.py (the model's deck holds the nets of
       junex.sp); the halfstep record.
   * - D4
     - The Leeson estimate as planned could land near -84 dBc/Hz.
     - serious
     - Q from the slope of Im(Ycore + Ytank + Yfollower) at f0 with G the
       total loss, Ps from the model's amplitude, F from .noise at 16 frozen
       points of the settled drive (every net of the core and the followers
       held, the tail included) weighted by the impulse sensitivity, with
       the default solver; the worst case is named. -95.4 dBc/Hz at 1 MHz,
       band 3 at vtune 0 V, F 4.6, Q 9.1 (pn, tt).
     - phase_noise (pn bench, tt); tests/test_noise.py (a resistor's 4kTR,
       the kit's rppd and the coil's series R make their noise, F's range,
       the weighting); the fault tail_degeneration_narrow.
   * - D5
     - CPU: extracted finger by finger, one osc transient took seven times
       the schematic's time, and stress was the longest path of CI.
     - serious
     - The simulated netlist merges parallel MOS fingers and series rppd
       segments (junex/merge.py, tested), the KLU solver runs every
       transient and AC deck, and tuning and stress run their decks
       several at a time, stress one band a deck with only the nets it
       reads saved. The model bench's transients repeat the tuning bench's
       at every corner and are two thirds of its 627 to 679 CPU seconds a
       corner (run alone, with one locking run a case); the model fault is
       aimed at pn, which runs at tt only.
     - run records, sections 1 and 2; tests/test_merge.py.
   * - D6
     - signoff read an overlap over 1000 MHz as misprinted.
     - moderate
     - The tuning bench lists overlap_min_mhz in as_printed.
     - tuning at every corner (1876 MHz at fast_cold is read as printed).
   * - D7
     - The pre-kick window reached past the kick's start.
     - minor
     - The window ends at the last sample before the kick current rises;
       the start-up note says that the oscillation grows from the enable
       itself, so the kick shortens start-up only a little.
     - tests/test_oscillation.py (the window test fails on the old
       window); the kick-seeded failure note.
   * - D8
     - Moving the reference resistor to rhigh would lose its tracking with
       the degeneration.
     - moderate
     - Both mirror resistors stay rppd; only the new corner steal's divider
       and the bias dividers are free, and they stay rppd too.
     - the crossings (run records, section 4).
   * - D9
     - The core bench sees a higher resonance than the oscillator, and the
       benches still held the core's wire-load file.
     - minor
     - The core row is a check of the drawn block; wires_core.sp is gone
       from every deck, the extraction carries the core's wiring.
     - core at every corner (worst 2.02 at slow_hot).

4. Review of the drawn core, the model and the datasheet
--------------------------------------------------------

The landed drawn core, its model and its datasheet were run from a clean
clone and read against their waveforms, the capacitance table and the
failure notes. The table below gives the findings on the frequency plan,
the bank, the second mode and the layout script, their fixes on the new
floor plan and the runs that cover them; the findings on start-up, settling,
the step bias, Kvco, the loaded Q and the CI time (E3, E5 to E8, E10) are
open and stand with the next step. Runs are on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - cover_high missed at slow_hot and slow_cold (52.75 GHz at slow_hot):
       the 28 pH feed over the bank and the extracted capacitance narrowed
       the bands; the pair simply moved to the coil's edge would lose the
       ratio.
     - critical
     - A new floor plan with a designed 6 pH feed that crosses nothing: the
       pair at the coil's edge, the tank caps in a column each side of it,
       the switches and varactors under it on lines (three recorded
       attempts, design failure notes on the pair above the bank and on the
       bands apart). The feed's ratio was made up by a tail that holds up at
       slow_hot (7.6 mA), switches of twice the width at 0.95 of the bit,
       and Ls 32 pH. On the extracted core the highest frequency is 56.34 GHz at
       slow_hot (56.51 at slow_cold), the lowest 51.68 GHz at fast_cold,
       the bands overlap by 317 MHz or more and the worst ratio is 2.06 at
       slow_hot (2.02 on the core bench); the plan's 2.2 at slow_hot is not
       reached, nor 2 with iref 10 % low (1.88 at slow_hot, 1.70 at
       fast_cold; pending).
     - tuning at every corner (cover_high, cover_low, band_overlap);
       ymargin and core at every corner; the capacitance table.
   * - E2
     - The switches' finger metal coupled 15 fF across each switch, halving
       a unit's Con/Coff; the switch record read the schematic only.
     - serious
     - Drain and source fingers leave at opposite ends on Metal1 (jx::MOS,
       30 % contacts, via1 at the finger ends): 4.8 fF across a switch of
       twice the width. The unit's step and loss are read from the
       extracted core, band against band.
     - captable's table of the tank half by band (capacitance table,
       section 3); ymargin band 3 at slow_hot.
   * - E4
     - ymargin and core swept 30 to 90 GHz, so nothing guarded the second
       mode that the transients had found near 120 GHz.
     - serious
     - Both sweep 10 to 300 GHz. A further rising crossing of Im(Ytotal)
       with a negative Re fails the run, and the growing modes are counted
       from the phase of Ytotal referred to the collectors, which must give
       exactly one: a fast mode bends Im away and leaves no crossing (the
       design failure note on it). On the new floor plan the second mode
       sits at 136 to 190 GHz, damped by the pair's 17.5 ohm rsil and 20 ohm
       in the followers' bases (design failure note on the followers). The further crossings lie at 135 to 184 GHz,
       damped by 0.67 mS (fast_cold) to 34 mS, and every case counts one
       growing mode; on the old floor plan the count found a second in every
       case at fast_cold. With iref 10 % high at fast_cold the mode grows
       (pending).
     - ymargin and core at every corner (growing_modes_max,
       second_mode_re_min_ms); tests/test_ymargin.py (a damped and a growing
       second resonance, a fast mode with no crossing, a crossing outside
       the band, a short and a coarse sweep).
   * - E9
     - The layout script had two sets of drawing helpers, one a half.
     - minor
     - One set (namespace jx) draws the pair, tail, bank and core cells of
       the new floor plan.
     - reading; DRC and LVS of junex_core.toml; the layout fault
       var_coupling_size, moved to the new script and caught.

5. Review of coverage on the extracted core
-------------------------------------------

The landed design was run from a clean clone and its waveforms read at the
four corners; the findings below (F1 to F5, with E3, E5, E6, E8 and E10 of
section 4 and G4 of the review of the next steps) were fixed on the ladder
floor plan, and H1, found in the phase-noise estimate later, after it. Unless named, runs are on the extracted core with the tank
wiring counted from the drawing, from the last ``signoff run
signoff/junex.toml`` and ``signoff run signoff/junex_core.toml``; the
records are in the run records (sections 4, 5 and 8).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The runs took 10 pH a side for the drawn tank wiring, a hand
       estimate below what the finished lines give.
     - critical
     - The layout script records every line that carries the tank current
       (layer, ends, width, the branch it serves and that branch's share)
       in build/layout/junex_core.lines as it draws it; junex/wiring.py
       turns the table into drawn_active and drawn_tank: each bar's partial
       self inductance less the mutual of its return, weighted by the
       square of its branch's share, and each layer's sheet resistance.
       ``make layout`` writes build/layout/wires_drawn.sp and every bench
       includes it. At the drawing as built: tank 10.29 pH and 0.564 ohm a
       side (277 bars), collector feed 14.41 pH and 2.07 ohm (38 bars).
       The first count, on the earlier floor plan, gave 29.05 pH (design
       failure note on the count), which the ladder floor plan answers.
     - tests/test_wiring.py (a bar and two parallel bars against a
       numerical Neumann integral within 2 %, a go-and-return pair against
       its closed form; a missing, empty or garbled table fails); both
       configurations at the count.
   * - F2
     - The corner steal was a fixed current, so the tail at fast_cold moved
       about seven times iref's change; iref 10 % low took the ratio to
       1.70 (fast_cold) and 1.88 (slow_hot), 10 % high let the second mode
       grow at fast_cold.
     - serious
     - The reference emitter is degenerated by the thick-oxide xmr, whose
       gate sits one low-density Vbe (xqg, 8 uA of iref) above its drain:
       the shaping is a ratio of iref with no path from vdd. In band 0
       the tail's relative change over iref's is 0.95 (tt), 0.81
       (slow_cold), 0.75 (slow_hot) and 1.16 (fast_cold), and it moves
       0.2 to 0.4 % for vdd 5 % either way (tail bench). With iref 10 %
       low and high the least ratio is 3.03 and 3.53 at tt, 2.76 and 3.06
       at slow_cold, 2.22 and 2.46 at slow_hot, 2.64 and 3.32 at
       fast_cold, each with one growing mode; stress at fast_cold with
       iref 10 % high gives Vce 1.085 V and oxide 1.252 V.
     - ``make crossings`` (iref 90 and 110 uA at the four corners, ymargin
       and osc, and stress); ``make tail``; the three crossing rows left
       the pending list.
   * - F3
     - Margins were thin: ratio 2.06 at slow_hot, f_high 56.34 GHz, the
       second mode 0.16 mS damped at ff/wcs, varactor gate wiring 21.6 fF.
     - serious
     - The ladder floor plan: each unit's caps over its own switch and
       the varactor under its coupling cap, the rungs between TopMetal
       rails (four recorded attempts, doc/attempts). The collector damping
       (xrf, 0.7 um rsil) holds the pair's series mode with its feed, so
       the base rsil fell to about 9 ohm and rb to 2 k. Ratio at slow_hot
       2.35 (ymargin) and 2.33 (core), f_low at fast_cold 50.97 GHz,
       overlap 845 MHz or more. Not reached: f_high at slow_hot is
       54.71 GHz against 56 (and the margin 56.3), and the varactor gate
       nets hold 12.4 and 10.9 fF against 8; both stay on the pending list
       with their analysis (cover_high, varactor_gate_wiring).
     - ymargin, core and tuning at every corner; the capacitance table;
       doc/attempts.
   * - F4
     - At fast_cold the tail overshot to 2.6 times its settled current
       after the enable, and start-up happened in that state.
     - serious
     - In power-down iref goes to the clamp xqd with xmc, which holds the
       mirror node just under its running level: in band 0 the tail
       trickles 5.4 to 6.6 % of its settled value, and its peak after the
       enable is 1.054, 1.060, 1.009 and 1.101 times its settled current
       at tt, slow_cold, slow_hot and fast_cold (tail bench, 40 ps
       filtered). The fast_cold peak is also judged by ymargin at iref
       111.5 uA, where the tail stands 13 % (band 0) to 15 % (band 3)
       over nominal from the tail's slopes.
     - ``make tail``; ymargin at fast_cold, iref 111.5 uA (``make
       crossings``).
   * - F5
     - The kick launched nothing: it came at 1.8 ns, after the tank had
       grown to full swing from the enable's edge; three slow_hot mismatch
       samples gave no start-up figure.
     - serious
     - The kick comes at the enable (3.7 to 3.8 ps before its 50 % point)
       and leaves 0.22 to 0.24 mV differential, like the tank's kT/C; the
       enable's edge alone leaves 0.67 to 0.85 uV (osc, every corner). The
       follower sinks' bias vbn has a 1.1 k feed into an eight-finger
       replica; with it every osc record, the eight slow_hot samples
       included, passes the measure's test that the envelope has settled
       over its last 1 ns (vbn itself is not probed).
       Start-up takes 0.36 to 0.69 ns (tuning) and 0.37 to 0.42 ns under
       mismatch at tt; at slow_hot all eight mismatch samples give a
       figure (0.59 to 0.70 ns, 51.51 to 52.70 GHz).
     - tuning and osc at every corner; ``make nokick``; ``make mismatch``.
   * - G4
     - A tail 7 % above nominal let the second mode near 141 GHz grow at
       fast_cold.
     - serious
     - The collector damping moved the second mode to 98.6 to 125.4 GHz
       and damps it by 19.6 mS at fast_cold (nominal), 14.0 mS with the
       tail 15 % high (iref 111.5 uA) and 19.8 mS at ff/wcs; the slow_hot
       cases hold no further resonance.
     - ymargin at every corner (second_mode_re_min_ms); ymargin at
       fast_cold with iref 111.5 uA (``make crossings``).
   * - E3
     - Kvco's steepest slope was five times its mean and the pushing
       followed vdd through the varactor gate.
     - serious
     - The model bench prints Kvco's largest slope over its mean (5.58,
       5.88, 5.11 and 6.28 at tt, slow_cold, slow_hot and fast_cold) and
       the pushing at band 1, vtune 0.6 V (0.03, 0.23, 0.11 and
       -0.27 GHz/V). The gate bias at 0.5 vdd puts mid tuning above the
       curve's steep part (0.3 to 0.5 V), so the pushing there is small;
       on the steep part vg still follows vdd. A gate bias that does not
       follow vdd is not built (pending, vg_source), nor are segments
       biased apart.
     - the model bench's table (datasheet, section 5).
   * - E5
     - Start-up was not launched by the kick.
     - serious
     - As F5. Without the kick every case still starts, from the enable's
       edge, 0.06 to 0.12 ns later than with it (band 3 at vtune 0 and
       band 0 at 1.2 V, four corners): the kick launches the growth.
     - ``make nokick`` (run records, section 8).
   * - E6
     - The mirror node and rb settled slowly after the enable; two cases
       gave no figure.
     - moderate
     - The pre-biased mirror (F4) and rb 2 k: the tail reaches 90 % 0.13
       to 0.49 ns after the enable (tuning), and every crossing and
       mismatch case gives its figures (ymargin and core with the default
       solver, design failure note on the operating point under mismatch). The band-change settling and the
       b1 steps of the stress bench stay with the divider step.
     - ``make crossings``; ``make mismatch``.
   * - E8
     - CI took 176 CPU-minutes, half of it in the model bench.
     - moderate
     - The model bench's locking drive (one locking run a case, 325 to
       348 CPU-s a corner) and pn's locking runs (1.7 ns as the model
       bench's at tt). pn's slow-source transients (H1) brought it to
       1341 CPU-s: a sign-off run of signoff/junex.toml took 93.4
       CPU-minutes, and ``.ci/run`` on a clean clone 88.6 to 101.9
       CPU-minutes (1017 to 1136 s wall) in two runs.
     - the run records, section 1; CI prints its wall and CPU time.
   * - E10
     - The loaded Q in band 0 stood above the coil's own, with no word on
       why.
     - minor
     - The pn bench gives the tank half's own Q beside the loaded Q in
       every band: 6.4 to 9.5 against 8.1 to 14.9 (tt). The loaded Q's
       slope also holds the susceptance of the pair, its feed and the
       followers, whose stored energy outweighs their share of the loss.
     - the pn bench's table (datasheet, section 7).
   * - H1
     - Phase noise omitted slow sources' FM: gate bias, tail; -75.9 dBc/Hz.
     - serious
     - Gate bias 150 ohm through 1 k; band-scheduled tail; larger sink
       replica; coil 27.8 pH: -86.2 dBc/Hz.
     - pn (tt); the design failure note on the slow sources.
