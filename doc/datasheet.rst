Junex: 52 to 56 GHz LO VCO on IHP SG13G2, datasheet
=====================================================

Every figure below comes from the last runs of ``signoff run
signoff/junex.toml`` and ``signoff run signoff/junex_core.toml`` and names
its bench and corner. Unless a line says otherwise the netlist is the
extracted core (Magic's extraction, capacitance only, with its MOS fingers
and rppd segments merged) with the followers as schematic and the estimated
R and L of the core's drawn tank wiring and of the routes; figures marked
*model* come from the describing-function model, and the phase noise is an
estimate (section 7). The plots are made from the same run by ``make
datasheet`` (bench/plot_datasheet.py).

1. Description
--------------

Junex is a fundamental LC voltage-controlled oscillator for the LO of a
millimetre-wave transceiver, at transistor level on IHP SG13G2. A
capacitively cross-coupled npn13G2 pair with an npn-mirror tail drives a
tank of a coil (a lumped Q-15 model outside the core), a 2-bit switched
cap_cmim bank (four bands) and a pair of sg13_lv_nmos inversion varactors
for fine tuning from 0 to 1.2 V. Emitter followers with nmos sinks drive the
mixer's LO input, 40 fF a side across 500 ohm differential.

::

                        vdd (coil centre tap)
                          |
                +---- junex_coil ----+          36 pH + R a side, Q 15 at 54 GHz
                |                    |
         ap,tp -+--------------------+- an,tn   the tank plane (coil nodes)
   +---------------------- junex_core (drawn) -----------------------+
   | junex_pair  npn13G2 Nx 4, 215 fF cross coupling, 20 ohm rsil    |
   | junex_tail  iref mirror, 4.8 mA at tt, corner steal             |
   | junex_bank  three equal units, 37.5 fF a side                   |
   | junex_var   nmos varactors, gate at 0.4 vdd                     |
   +-----------------------------------------------------------------+
       ap, an --> junex_buf: npn followers, nmos sinks --> outp, outn

2. Pins
-------

The pins of ``junex`` (ip/junex.sp) are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Range
     - Function
   * - vdd
     - 1.425 to 1.575 V
     - oscillator and follower supply, coil centre tap
   * - vddd
     - 1.08 to 1.32 V
     - supply of the band bits, the enable and the switch bias
   * - vss
     - 0
     - ground and substrate
   * - en
     - vddd logic
     - high runs; low powers down (tail and sinks off, vbb held)
   * - b1, b0
     - vddd logic
     - band k = 2 b1 + b0 switches in k bank units; band 0 is the top band
   * - vtune
     - 0 to 1.2 V
     - fine tuning; the frequency rises with vtune
   * - iref
     - 100 uA into the pin
     - reference of the tail mirror; it flows in both modes
   * - outp, outn
     - at least 400 mVpp differential
     - LO to the mixer

3. Operating conditions
-----------------------

The corners at which every row is held are given in the table below; the
phase noise and the power are held at tt, the stress rows at fast_cold, as
the specification sets them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process (MOS, HBT, R, C)
     - vdd
     - vddd
     - Temperature
   * - tt
     - typical
     - 1.5 V
     - 1.2 V
     - 27 C
   * - slow_cold
     - ss, wcs
     - 1.425 V
     - 1.08 V
     - -20 C
   * - slow_hot
     - ss, wcs
     - 1.425 V
     - 1.08 V
     - 85 C
   * - fast_cold
     - ff, bcs
     - 1.575 V
     - 1.32 V
     - -20 C

4. Electrical characteristics
-----------------------------

The table below gives every row of the specification over the four corners
(least, at tt, greatest), its limit and its status. Mismatch rows are over
eight fixed-seed samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 14 10 19

   * - Row (bench)
     - Min
     - tt
     - Max
     - Limit
     - Status
     - Netlist
   * - Negative conductance over tank loss, worst band and end (ymargin)
     - 2.49 (slow_hot)
     - 4.20
     - 4.79 (fast_cold)
     - at least 2
     - met
     - extracted
   * - The same under mismatch (ymargin)
     - 4.06
     -
     - 4.48
     - at least 2
     - met
     - extracted
   * - Start-up to 90 % after enable, worst case (tuning), ns
     - 1.14 (fast_cold)
     - 1.18
     - 1.38 (slow_cold)
     - at most 2
     - met
     - extracted
   * - Lowest frequency reached (tuning), GHz
     - 46.24 (slow_hot)
     - 48.66
     - 51.02 (fast_cold)
     - at most 52
     - met
     - extracted
   * - Highest frequency reached (tuning), GHz
     - 52.75 (slow_hot)
     - 54.72
     - 57.48 (fast_cold)
     - at least 56
     - missed at slow_hot and slow_cold
     - extracted
   * - Adjacent bands overlap, worst pair (tuning), MHz
     - 119 (slow_hot)
     - 521
     - 751 (fast_cold)
     - at least 1
     - met
     - extracted
   * - Swing into the mixer load (tuning), mVpp
     - 585 (slow_hot)
     - 845
     - 861 (fast_cold)
     - at least 400
     - met
     - extracted
   * - Peak npn13G2 Vce (stress, fast_cold), V
     -
     -
     - 1.27
     - at most 1.5
     - met
     - extracted
   * - Peak sg13_lv oxide voltage (stress, fast_cold), V
     -
     -
     - 1.21
     - at most 1.32
     - met
     - extracted
   * - Phase noise at 1 MHz, worst band (pn, tt), dBc/Hz
     -
     - -93.6
     -
     - at most -86
     - met (estimate)
     - model, from the extracted core
   * - Power, oscillating (osc, tt), mW
     -
     - 17.7
     -
     - at most 40
     - met
     - extracted
   * - Model against the transients, worst case (model), %
     - 0.03 (slow_hot)
     - 0.09
     - 0.12 (fast_cold)
     - at most 1
     - met
     - model and extracted
   * - Band 1 at vtune 0.6 V (osc, tt), GHz
     -
     - 53.15
     -
     - 52 to 56
     - met
     - extracted
   * - Settled swing, band 1 at vtune 0.6 V (osc), mVpp
     - 710 (slow_hot)
     - 910
     - 1039 (fast_cold)
     - at least 400
     - met
     - extracted
   * - Start-up under mismatch (osc), ns
     - 1.16
     -
     - 1.21
     - at most 2
     - met
     - extracted
   * - Phase noise stretch (pn, tt), dBc/Hz
     -
     - -93.6
     -
     - at most -92
     - met (stretch, estimate)
     - model
   * - Coverage stretch, 50 to 58 GHz (tuning), GHz
     - 51.02 low end
     -
     - 52.75 high end
     - 50 and 58
     - missed (stretch)
     - extracted

5. Tuning
---------

The figure below gives f(vtune) of every band at each corner: the lines are
the model (the small-signal resonance at each tuning voltage, scaled by the
describing functions' large-signal ratio at the two ends, taken linear in
the small-signal resonance between them), the points the extracted
transients at the tuning ends (model bench, every corner). Between the ends
the curves are the model's alone: no transient runs there.

.. image:: tuning.png

The table below gives the model's frequency at the tuning ends against the
transient's, the model's amplitude against the transient's (differential
peak at the coil nodes) and the loaded Q, at tt (model bench).

.. list-table::
   :header-rows: 1

   * - Band, vtune
     - Model (GHz)
     - Transient (GHz)
     - Error (%)
     - Model A (V)
     - Transient A (V)
     - Q
   * - 0, 0 V
     - 52.632
     - 52.630
     - 0.01
     - 0.799
     - 0.790
     - 18.2
   * - 0, 1.2 V
     - 54.710
     - 54.720
     - -0.02
     - 0.809
     - 0.800
     - 21.2
   * - 1, 0 V
     - 51.235
     - 51.263
     - -0.05
     - 0.705
     - 0.703
     - 13.0
   * - 1, 1.2 V
     - 53.180
     - 53.212
     - -0.06
     - 0.721
     - 0.718
     - 14.2
   * - 2, 0 V
     - 49.987
     - 50.033
     - -0.09
     - 0.627
     - 0.624
     - 10.4
   * - 2, 1.2 V
     - 51.901
     - 51.941
     - -0.08
     - 0.650
     - 0.648
     - 11.1
   * - 3, 0 V
     - 48.626
     - 48.659
     - -0.07
     - 0.543
     - 0.537
     - 8.7
   * - 3, 1.2 V
     - 50.509
     - 50.553
     - -0.09
     - 0.571
     - 0.567
     - 9.0

The worst error at each corner is 0.09 % at tt (band 2), 0.08 % at slow_cold
(band 0), 0.03 % at slow_hot (band 2) and 0.12 % at fast_cold (band 0). The
model and the transients run under the same integration (gear, 0.1 ps), so
this agreement holds no part of the step bias that section 9 lists.

Kvco, from the model's curves, is given in the table below as the mean over
0 to 1.2 V and the largest slope over a 0.1 V step (model bench). The curves
are steep between about 0.2 and 0.4 V of vtune and nearly flat above: the
varactors' gates sit at 0.4 vdd (0.6 V at tt), and their channels leave
inversion in that range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 mean / max (GHz/V)
     - Band 1 mean / max (GHz/V)
     - Band 2 mean / max (GHz/V)
     - Band 3 mean / max (GHz/V)
   * - tt
     - 1.73 / 9.6
     - 1.62 / 9.0
     - 1.59 / 8.8
     - 1.57 / 8.7
   * - slow_cold
     - 1.44 / 9.3
     - 1.41 / 9.1
     - 1.47 / 9.5
     - 1.49 / 9.5
   * - slow_hot
     - 1.60 / 9.3
     - 1.54 / 8.9
     - 1.50 / 8.8
     - 1.41 / 8.2
   * - fast_cold
     - 1.93 / 12.6
     - 1.88 / 12.2
     - 1.87 / 12.2
     - 1.78 / 11.6

The least slope over any 0.1 V step is 0.04 GHz/V (slow_cold): every
curve rises with vtune over the whole range.

6. Start-up
-----------

The oscillator starts from the enable and a defined kick of 3 uA for 7 ps
into the coil nodes at 1.45 ns (a bench charge standing in for the tank's
noise). Start-up to 90 % of the final swing takes 1.14 to 1.38 ns after the
enable over the corners and tuning ends (tuning), and 1.16 to 1.21 ns in
eight mismatch samples at tt (osc). The figure below gives the start-up at
tt (osc bench, tt, band 1 at vtune 0.6 V; made by ``make run``).

.. image:: startup.png

7. Phase noise (estimate)
-------------------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the phase noise is a Leeson estimate. The loaded Q is the
slope of Im(Ycore + Ytank + Yfollower) at f0 over twice the total loss G,
Ps = G A^2 / 2 from the model's amplitude, and F is the noise current that
the tank plane sees, from .noise (default solver) at 16 frozen points of the
cycle (every net of the core and the followers held at its value in the
model's settled drive), weighted by the impulse sensitivity cos^2 of the
phase and divided by 4 k T G; the tail's noise is in it wherever the pair
steers it. L(df) = 10 log[(2 F k T / Ps)(f0 / (2 Q df))^2 (1 + fc / df)],
with fc the corner of the weighted noise's 1/f rise below 10 MHz.

The table below gives the figures of the worst case, band 3 at vtune 0 V
(pn bench, tt, model from the extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - f0
     - 48.63 GHz
   * - L at 100 kHz, 1 MHz, 10 MHz
     - -68.4, -93.6, -114.8 dBc/Hz
   * - Noise factor F
     - 4.60
   * - Loaded Q
     - 8.7
   * - Ps
     - -0.32 dBm (A = 0.543 V differential peak)
   * - Flicker corner fc
     - 350 kHz
   * - FoM at 1 MHz, with the 17.3 mW that vdd gives at the operating point
     - 174.9 dB

Across the eight cases L at 1 MHz lies from -97.0 dBc/Hz (band 0, vtune 0 V;
F 7.7, Q 18.2) to -93.6 dBc/Hz; F runs from 4.3 in band 3 to 8.7 in band 0,
where the tank's own loss is least. The figure below gives the estimate of
the worst case against offset (pn bench, tt).

.. image:: phase_noise.png

8. Stress, power-down and band switching
----------------------------------------

The stress bench runs, at fast_cold, every band at both tuning ends and a
deck that changes band and toggles the enable while oscillating; the peak
npn13G2 Vce over all of them is 1.27 V (the pair, band 0 at vtune 1.2 V) and
the peak sg13_lv oxide voltage 1.21 V (a bank switch, band 2 at vtune 1.2
V), against 1.5 V and 1.32 V. In power-down the tail and the follower sinks
are off, vbb stays at 0.95 vdd and iref is dumped through an nmos diode, so
the iref pin stays at 0.97 V or below (stress, fast_cold). No bench measures
the supply current in power-down or the settling time after a band change;
both are listed as not measured in section 10.

9. Layout
---------

The core (pair, tail, bank and varactors) is drawn by layout/junex_core.tcl
in Magic and measures 56.1 um by 125.1 um (7017 um^2, signoff's figure of
the drawn cell): the bank and varactors on top, the pair and tail below on
the same tank axis, ap/an brought up over the bank on TopMetal2 to the edge
that faces the coil, with tp/tn beside them. Its pins, labelled in the top
cell, are ap, an (the pair's collectors), tp, tn (the bank and varactors),
vtune, b0, b1, en, iref, vbn (the follower sinks' bias), vdd, vddd and vss;
the tail emitter et is labelled too, as an inner net that the benches
probe. It passes the kit's
KLayout DRC and LVS with Magic and netgen (``signoff run
signoff/junex_core.toml``). The coil, the followers and the routes are not
drawn.

.. image:: layout.png

10. What is open
----------------

The following are not met or not built; signoff/pending lists each with its
reason.

- Highest frequency: 52.75 GHz at slow_hot and 52.97 GHz at slow_cold
  against 56 GHz, after four recorded attempts; the extracted capacitance
  narrows the bands, and the floorplan with the pair at the coil's edge is
  the next step.
- The step bias of the transients: the settled frequency moves by about
  0.2 % for each halving of the step under both gear and trapezoidal
  integration (halfstep, tt, schematic), and its cause is not found.
- Two settling cases run outside CI: fast_cold with iref 10 % low, and one
  slow_hot mismatch sample of osc.
- Not measured by any bench: the supply current in power-down and the
  settling time after a band change.
