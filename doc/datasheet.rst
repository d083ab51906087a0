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
                +---- junex_coil ----+          32 pH + R a side, Q 15 at 54 GHz
                |                    |
         ap,tp -+--------------------+- an,tn   the tank plane (coil nodes)
   +---------------------- junex_core (drawn) -----------------------+
   | junex_pair  npn13G2 Nx 4, 215 fF cross coupling, 17.5 ohm rsil  |
   | junex_tail  iref mirror, 8.0 mA at tt, corner steal held off    |
   |             until the enable                                    |
   | junex_bank  three equal units, 37.5 fF a side, 90 um switches   |
   | junex_var   nmos varactors, 14 fingers, gate at 0.4 vdd         |
   +-----------------------------------------------------------------+
       ap, an --> junex_buf: 20 ohm, npn followers, nmos sinks --> outp, outn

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
     - 2.06 (slow_hot)
     - 3.42
     - 3.42 (tt)
     - at least 2
     - met
     - extracted
   * - The same under mismatch (ymargin)
     - 3.33
     -
     - 3.57
     - at least 2
     - met
     - extracted
   * - Start-up to 90 % after enable, worst case (tuning), ns
     - 0.90 (fast_cold)
     - 1.16
     - 1.46 (slow_hot)
     - at most 2
     - met
     - extracted
   * - Lowest frequency reached (tuning), GHz
     - 46.64 (slow_hot)
     - 49.17
     - 51.68 (fast_cold)
     - at most 52
     - met
     - extracted
   * - Highest frequency reached (tuning), GHz
     - 56.34 (slow_hot)
     - 58.37
     - 62.11 (fast_cold)
     - at least 56
     - met
     - extracted
   * - Adjacent bands overlap, worst pair (tuning), MHz
     - 317 (slow_cold)
     - 1058
     - 1876 (fast_cold)
     - at least 1
     - met
     - extracted
   * - Swing into the mixer load (tuning), mVpp
     - 700 (slow_hot)
     - 944
     - 944 (tt)
     - at least 400
     - met
     - extracted
   * - Peak npn13G2 Vce (stress, fast_cold), V
     -
     -
     - 1.38
     - at most 1.5
     - met
     - extracted
   * - Peak sg13_lv oxide voltage (stress, fast_cold), V
     -
     -
     - 1.27
     - at most 1.32
     - met
     - extracted
   * - Phase noise at 1 MHz, worst band (pn, tt), dBc/Hz
     -
     - -95.4
     -
     - at most -86
     - met (estimate)
     - model, from the extracted core
   * - Power, oscillating (osc, tt), mW
     -
     - 22.5
     -
     - at most 40
     - met
     - extracted
   * - Model against the transients, worst case (model), %
     - 0.08 (slow_hot)
     - 0.13
     - 0.26 (slow_cold)
     - at most 1
     - met
     - model and extracted
   * - Band 1 at vtune 0.6 V (osc, tt), GHz
     -
     - 55.31
     -
     - 52 to 56
     - met
     - extracted
   * - Settled swing, band 1 at vtune 0.6 V (osc), mVpp
     - 753 (slow_hot)
     - 959
     - 1013 (fast_cold)
     - at least 400
     - met
     - extracted
   * - Start-up under mismatch (osc), ns
     - 1.14
     -
     - 1.18
     - at most 2
     - met
     - extracted
   * - Phase noise stretch (pn, tt), dBc/Hz
     -
     - -95.4
     -
     - at most -92
     - met (stretch, estimate)
     - model
   * - Coverage stretch, 50 to 58 GHz (tuning), GHz
     - 51.68 low end
     -
     - 56.34 high end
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
     - 54.413
     - 54.486
     - -0.13
     - 0.894
     - 0.903
     - 12.6
   * - 0, 1.2 V
     - 58.424
     - 58.372
     - 0.09
     - 0.933
     - 0.944
     - 14.3
   * - 1, 0 V
     - 52.133
     - 52.196
     - -0.12
     - 0.821
     - 0.825
     - 10.6
   * - 1, 1.2 V
     - 55.524
     - 55.544
     - -0.04
     - 0.854
     - 0.863
     - 11.3
   * - 2, 0 V
     - 50.793
     - 50.850
     - -0.11
     - 0.780
     - 0.783
     - 9.9
   * - 2, 1.2 V
     - 54.066
     - 54.103
     - -0.07
     - 0.823
     - 0.830
     - 10.6
   * - 3, 0 V
     - 49.161
     - 49.172
     - -0.02
     - 0.720
     - 0.720
     - 9.1
   * - 3, 1.2 V
     - 52.059
     - 52.086
     - -0.05
     - 0.768
     - 0.771
     - 9.5

The worst error at each corner is 0.13 % at tt (band 0), 0.26 % at
slow_cold (band 0), 0.08 % at slow_hot (band 3) and 0.25 % at fast_cold
(band 3). The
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
     - 3.34 / 18.4
     - 2.83 / 15.6
     - 2.73 / 15.0
     - 2.41 / 13.3
   * - slow_cold
     - 2.69 / 17.1
     - 2.32 / 14.8
     - 2.23 / 14.2
     - 2.04 / 13.0
   * - slow_hot
     - 3.05 / 17.9
     - 2.63 / 15.4
     - 2.56 / 15.0
     - 2.21 / 13.0
   * - fast_cold
     - 3.82 / 25.3
     - 3.58 / 23.6
     - 3.54 / 23.4
     - 3.11 / 20.5

The least slope over any 0.1 V step is 0.06 GHz/V (slow_cold): every
curve rises with vtune over the whole range. The larger varactors (14
fingers behind 140 fF) steepen the curves against the first drawn core
(mean 2.0 to 3.8 GHz/V, largest 13 to 25 GHz/V).

6. Start-up
-----------

The tail's corner steal is held off while the oscillator is disabled, so at
the enable the whole of iref charges the mirror node and the tail reaches
90 % 0.37 to 0.54 ns after it at every corner (tuning). The oscillation
then grows from the enable itself, before the defined kick of 3 uA for 7 ps
into the coil nodes at 1.8 ns (a bench charge standing in for the tank's
noise), which comes after the tail at every corner. Start-up to 90 % of the
final swing takes 0.90 to 1.46 ns after the enable over the corners and
tuning ends (tuning), and 1.14 to 1.18 ns in eight mismatch samples at tt
(osc). The figure below gives the start-up at tt (osc bench, tt, band 1 at
vtune 0.6 V, extracted; made by ``make run``).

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
     - 49.16 GHz
   * - L at 100 kHz, 1 MHz, 10 MHz
     - -68.4, -95.4, -117.7 dBc/Hz
   * - Noise factor F
     - 4.59
   * - Loaded Q
     - 9.1
   * - Ps
     - 2.46 dBm (A = 0.720 V differential peak)
   * - Flicker corner fc
     - 817 kHz
   * - FoM at 1 MHz, with the 22.1 mW that vdd gives at the operating point
     - 175.8 dB

Across the eight cases L at 1 MHz lies from -96.1 dBc/Hz (band 0, vtune 0 V;
F 5.8, Q 12.6) to -95.4 dBc/Hz; F runs from 4.3 in band 3 to 6.4 in band 0,
where the tank's own loss is least. With the 6 pH feed the loaded Q in band
0 (12.6 to 14.3) now stays under the coil's own 15. The figure below gives the estimate of
the worst case against offset (pn bench, tt).

.. image:: phase_noise.png

8. Stress, power-down and band switching
----------------------------------------

The stress bench runs, at fast_cold, every band at both tuning ends and a
deck that changes band and toggles the enable while oscillating; the peak
npn13G2 Vce over all of them is 1.38 V (the pair, band 0 at vtune 1.2 V) and
the peak sg13_lv oxide voltage 1.27 V (unit a's bank switch, its gate at
0.95 of the bit, band 1 at vtune 1.2 V), against 1.5 V and 1.32 V. In
power-down the tail and the follower sinks are off, vbb stays at 0.95 vdd,
the corner steal is off and iref is dumped through an nmos diode, so the
iref pin stays at 1.05 V or below (stress, fast_cold). No bench measures the
supply current in power-down or the settling time after a band change;
both are listed as not measured in section 10.

9. Layout
---------

The core (pair, tail, bank and varactors) is drawn by layout/junex_core.tcl
in Magic and measures 77.5 um by 145.4 um (11264 um^2, signoff's figure of
the drawn cell). The pair sits at the edge that faces the coil, its
collectors reaching ap/an through 15 um of TopMetal1 that crosses nothing
(the 6 pH feed of drawn_active); a column of the bank's and varactors'
caps stands each side of it, with the tp/tn buses outside; the switches
and varactors sit in rows under the pair, each joined to its caps by a
Metal3 to Metal5 line down the gap between pair and column; under them
the bank's bias resistors, and at the bottom the tail mirror with its bias,
whose tail and vbb reach the pair on TopMetal2. In the tail cell the tail,
the reference and the thick-oxide xmr stand in one row, the diodes xqg and
xqd in a row above it beside xcg, and the clamp and enable resistors in a
block next to the MOS column, so that the clamp node dmp stays short. The
core's pins, labelled in the top cell, are ap, an (the pair's collectors),
tp, tn (the bank and varactors), vtune, b0, b1, en, iref, vbn (the follower
sinks' bias), vdd, vddd and vss; the tail emitter et is labelled too, as an
inner net that the benches probe. It passes the kit's KLayout DRC and LVS
with Magic and netgen (``signoff run signoff/junex_core.toml``). The coil,
the followers and the routes are not drawn.

.. image:: layout.png

10. What is open
----------------

With the estimated tank wiring every row of the specification was met. The
following are open; signoff/pending lists each with its reason.

- The step bias of the transients: the settled frequency moves by about
  0.2 % for each halving of the step under both gear and trapezoidal
  integration (halfstep, tt, schematic), and its cause is not found.
- The crossings run outside CI (run records, section 4): with iref 10 % low
  the ratio falls to 1.88 at slow_hot and 1.70 at fast_cold, and with iref
  10 % high the second mode near 145 GHz grows at fast_cold. The corner
  steal takes a current that does not follow iref, so the tail at fast_cold
  moves by about three times iref's change.
- The margins of the new floor plan are thin: the ratio 2.06 at slow_hot
  against a plan of 2.2, and the second mode 0.67 mS damped at fast_cold.
- The tank wiring counted from the drawn lines: 29.05 pH and 1.454 ohm a
  side where the runs took 10 pH and 0.4 ohm, and 7.32 pH and 0.983 ohm for
  the collector feed. With the count the worst ratio at slow_hot is 1.30
  (ymargin) and 1.24 (core) and the small-signal resonance falls to 40.4 to
  48.0 GHz; the design is not yet changed for it.
- Not measured by any bench: the supply current in power-down and the
  settling time after a band change.
