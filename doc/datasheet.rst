Junex: 52 to 56 GHz LO VCO on IHP SG13G2, datasheet
=====================================================

Every figure below comes from the last runs of ``signoff run
signoff/junex.toml`` and ``signoff run signoff/junex_core.toml``, or from a
record named beside it, and names its bench and corner. Unless a line says
otherwise the netlist is the extracted core (Magic's extraction,
capacitance only, with its MOS fingers and rppd segments merged) with the
followers as schematic, the R and L of the core's tank wiring counted from
the drawn lines (section 9) and the routes' estimates; figures marked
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
                +---- junex_coil ----+          27.1 pH + R a side, Q 15 at 54 GHz
                |                    |
         ap,tp -+--------------------+- an,tn   the tank plane (coil nodes)
   +---------------------- junex_core (drawn) -----------------------+
   | junex_pair  npn13G2 Nx 4, 215 fF cross coupling, 9 ohm rsil to  |
   |             each base, rsil damping in each collector           |
   | junex_tail  iref mirror shaped by a thick-oxide nmos, 6.0 mA at |
   |             tt, pre-biased in power-down                        |
   | junex_bank  three equal units, 42 fF a side, 90 um switches     |
   | junex_var   nmos varactors, 14 fingers, gate at 0.5 vdd         |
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
eight fixed-seed samples at tt; the records add eight at slow_hot (section
6). The highest frequency at slow_hot is the one row not met; it is open
(section 10).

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
     - 2.36 (slow_hot)
     - 3.35
     - 3.35 (tt)
     - at least 2
     - met
     - extracted
   * - The same under mismatch, eight samples at tt (ymargin)
     - 3.00
     -
     - 3.62
     - at least 2
     - met
     - extracted
   * - The core alone, worst band and end (core, analog configuration)
     - 2.33 (slow_hot)
     - 3.35
     - 3.35 (tt)
     - at least 2
     - met
     - extracted
   * - Start-up to 90 % after enable, worst case (tuning), ns
     - 0.43 (fast_cold)
     - 0.49
     - 0.70 (slow_hot)
     - at most 2
     - met
     - extracted
   * - Lowest frequency reached (tuning), GHz
     - 45.85 (slow_hot)
     - 48.96
     - 51.38 (fast_cold)
     - at most 52
     - met
     - extracted
   * - Highest frequency reached (tuning), GHz
     - 54.38 (slow_hot)
     - 58.10
     - 61.17 (fast_cold)
     - at least 56
     - not met (pending)
     - extracted
   * - Adjacent bands overlap, worst pair (tuning), MHz
     - 887 (slow_hot)
     - 1462
     - 1961 (fast_cold)
     - at least 1
     - met
     - extracted
   * - Swing into the mixer load, worst band and end (tuning), mVpp
     - 502 (fast_cold)
     - 709
     - 709 (tt)
     - at least 400
     - met
     - extracted
   * - Peak npn13G2 Vce (stress, fast_cold), V
     -
     -
     - 1.10
     - at most 1.5
     - met
     - extracted
   * - Peak sg13_lv oxide voltage (stress, fast_cold), V
     -
     -
     - 1.26
     - at most 1.32
     - met
     - extracted
   * - Phase noise at 1 MHz, worst band (pn, tt), dBc/Hz
     -
     - -90.1
     -
     - at most -86
     - met (estimate)
     - model, from the extracted core
   * - Power, oscillating (osc, tt), mW
     -
     - 19.5
     -
     - at most 40
     - met
     - extracted
   * - Model against the transients, worst case (model), %
     - 0.16 (fast_cold)
     - 0.31
     - 0.47 (slow_cold)
     - at most 1
     - met
     - model and extracted
   * - Band 1 at vtune 0.6 V (osc, tt), GHz
     -
     - 55.66
     -
     - 52 to 56
     - met
     - extracted
   * - Settled swing, band 1 at vtune 0.6 V (osc), mVpp
     - 673 (slow_hot)
     - 793
     - 793 (tt)
     - at least 400
     - met
     - extracted
   * - Start-up under mismatch, eight samples at tt (osc), ns
     - 0.47
     -
     - 0.51
     - at most 2
     - met
     - extracted
   * - Phase noise stretch (pn, tt), dBc/Hz
     -
     - -90.1
     -
     - at most -92
     - missed (stretch)
     - model
   * - Coverage stretch, 50 to 58 GHz (tuning), GHz
     - 51.38 low end
     -
     - 54.38 high end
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
the curves are the model's alone: no transient runs there. The grey band is
52 to 56 GHz: at slow_hot band 0 stops at 54.38 GHz.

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
     - 54.264
     - 54.321
     - -0.10
     - 0.578
     - 0.577
     - 13.0
   * - 0, 1.2 V
     - 58.044
     - 58.097
     - -0.09
     - 0.616
     - 0.616
     - 16.0
   * - 1, 0 V
     - 52.435
     - 52.491
     - -0.10
     - 0.516
     - 0.515
     - 11.0
   * - 1, 1.2 V
     - 56.000
     - 56.062
     - -0.11
     - 0.571
     - 0.571
     - 12.8
   * - 2, 0 V
     - 50.620
     - 50.694
     - -0.14
     - 0.448
     - 0.449
     - 9.6
   * - 2, 1.2 V
     - 54.052
     - 54.109
     - -0.10
     - 0.515
     - 0.513
     - 10.8
   * - 3, 0 V
     - 48.803
     - 48.956
     - -0.31
     - 0.384
     - 0.392
     - 8.5
   * - 3, 1.2 V
     - 52.096
     - 52.156
     - -0.11
     - 0.452
     - 0.451
     - 9.4

The worst error at each corner is 0.31 % at tt, 0.47 % at slow_cold,
0.34 % at slow_hot and 0.16 % at fast_cold, each in band 3 at vtune 0.
The model and the transients run under the same integration (gear,
0.1 ps), so this agreement holds no part of the step bias that section 10
lists.

Kvco, from the model's curves, is given in the table below as the mean over
0 to 1.2 V and the largest slope over a 0.1 V step, with the largest slope
over the mean in the worst band and the supply pushing, df/dvdd at band 1
and vtune 0.6 V (the small-signal resonance at vdd 25 mV either side,
scaled by the model's large-signal ratio; model bench).

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 mean / max (GHz/V)
     - Band 1 mean / max (GHz/V)
     - Band 2 mean / max (GHz/V)
     - Band 3 mean / max (GHz/V)
     - Largest over mean
     - Pushing (GHz/V)
   * - tt
     - 3.15 / 17.4
     - 2.97 / 16.5
     - 2.86 / 15.9
     - 2.74 / 15.2
     - 5.56
     - -0.02
   * - slow_cold
     - 3.00 / 17.5
     - 2.86 / 16.8
     - 2.74 / 16.1
     - 2.56 / 15.0
     - 5.87
     - 0.21
   * - slow_hot
     - 2.68 / 13.7
     - 2.49 / 12.7
     - 2.34 / 11.9
     - 2.17 / 11.1
     - 5.12
     - 0.01
   * - fast_cold
     - 3.69 / 23.2
     - 3.44 / 21.6
     - 3.27 / 20.5
     - 3.12 / 19.6
     - 6.28
     - -0.27

The varactors' gates sit at 0.5 vdd (0.75 V at tt), and their channels
leave inversion between about 0.3 and 0.5 V of vtune, where the curves are
steep; above 0.6 V they are nearly flat (0.06 to 0.13 GHz/V at the least).
Mid tuning, at 0.6 V, lies above the steep part, so the pushing there is
small; on the steep part vg's share of vdd moves the curve, and no bench
measures the pushing there (signoff/pending, vg_source). Every curve rises
with vtune over the whole range.

6. Start-up
-----------

In power-down the reference current goes to the clamp xqd (with xmc),
which holds the mirror node just under its running level: the tail
trickles 3.8 to 4.8 % of its settled current, so the pair has gain soon
after the enable and the tail does not overshoot. A differential kick of
15 uA for 7 ps into the coil nodes at the enable (3.7 to 3.8 ps before its
50 % point) leaves 0.21 to 0.23 mV across the tank, of the order of its
kT/C; the enable's edge alone leaves 0.65 to 0.88 uV there (osc, every
corner). Start-up to 90 % of the final swing takes 0.43 to 0.70 ns after
the enable over the corners and tuning ends (tuning), 0.47 to 0.51 ns in
eight mismatch samples at tt and 0.55 to 0.58 ns in eight at slow_hot
(osc; under mismatch the enable's edge leaves 1.5 to 36 uV before the
kick at slow_hot). The table below gives the tail (tail bench, each corner, extracted;
``make tail``): its settled current, its relative change over iref's for
iref 10 % either way, its change for vdd 5 % either way, the trickle in
power-down, the time from the enable to 50 % and 90 % of the settled
current, and its peak after the enable (through two 40 ps poles) over the
settled current, which is the running operating point's (DC, iref 100 uA,
no oscillation).

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail (mA)
     - Over iref's change
     - vdd -5 % / +5 % (%)
     - Trickle (%)
     - 50 % / 90 % (ps)
     - Peak over settled
   * - tt
     - 5.98
     - 1.06
     - -0.47 / 0.47
     - 3.80
     - 137 / 277
     - 1.063
   * - slow_cold
     - 6.44
     - 0.89
     - -0.39 / 0.38
     - 4.82
     - 141 / 281
     - 1.066
   * - slow_hot
     - 8.35
     - 0.83
     - -0.71 / 0.30
     - 4.41
     - 190 / 466
     - 0.997
   * - fast_cold
     - 3.09
     - 1.33
     - -0.60 / 0.60
     - 3.85
     - 92 / 139
     - 1.155

The fast_cold peak (3.57 mA) is judged by ymargin too: at iref 111.5 uA the
tail stands 15 % over nominal, within 0.2 % of the peak, and the ratio is
3.52 with one growing mode and the second mode damped by 12.8 mS (``make
crossings``).

The record without the kick (``make nokick``) runs the slowest and fastest
start-up cases, band 3 at vtune 0 and band 0 at 1.2 V, with and without
it, and gives the time from the enable until the tank's envelope first
reaches 10 mV. Every case starts without the kick too, from the enable's
edge, and the kick leads it in every case, as the table below gives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 3, 0 V: kick / none (ns)
     - Band 0, 1.2 V: kick / none (ns)
   * - tt
     - 0.273 / 0.398
     - 0.207 / 0.309
   * - slow_cold
     - 0.284 / 0.449
     - 0.204 / 0.318
   * - slow_hot
     - 0.476 / 0.717
     - 0.342 / 0.528
   * - fast_cold
     - 0.211 / 0.315
     - 0.159 / 0.246

The figure below gives the start-up at tt (osc bench, tt, band 1 at vtune
0.6 V, extracted; made by ``make run``).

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
     - 48.80 GHz
   * - L at 100 kHz, 1 MHz, 10 MHz
     - -65.6, -90.1, -111.0 dBc/Hz
   * - Noise factor F
     - 7.43
   * - Loaded Q
     - 8.47
   * - The tank half's own Q
     - 6.69
   * - Ps
     - -1.85 dBm (A = 0.384 V differential peak)
   * - Flicker corner fc
     - 253 kHz
   * - FoM at 1 MHz, with the 19.1 mW that vdd gives at the operating point
     - 171.0 dB

The table below gives every band at both tuning ends (vtune 0 / 1.2 V):
L at 1 MHz, F, the loaded Q, and the tank half's own Q, (f / 2 G_tank)
dB_tank/df from Ytank alone at the oscillation (pn bench, tt).

.. list-table::
   :header-rows: 1

   * - Band
     - L at 1 MHz (dBc/Hz)
     - F
     - Loaded Q
     - Tank's own Q
   * - 0
     - -94.8 / -94.6
     - 6.22 / 7.40
     - 13.0 / 16.0
     - 9.1 / 10.4
   * - 1
     - -93.8 / -94.3
     - 5.90 / 6.04
     - 11.0 / 12.8
     - 8.0 / 8.7
   * - 2
     - -92.1 / -93.5
     - 6.49 / 5.63
     - 9.6 / 10.8
     - 7.2 / 7.6
   * - 3
     - -90.1 / -91.9
     - 7.43 / 6.12
     - 8.5 / 9.4
     - 6.7 / 6.9

The loaded Q is the higher in every band, and in band 0 at 1.2 V (16.0)
it stands above the coil's own 16.1 at 58 GHz only by a little. Its slope
also holds the susceptance of the pair, its feed and the followers: the
pair's capacitance seen through the 14.41 pH feed rises with frequency as
1/(1 - w^2 L C), and that stored energy outweighs the share of the loss
that the followers and the mixer add; the tank half alone holds the
bank's and the varactors' loss beside the coil's, so its own Q is lower.
The figure below gives the estimate of the worst case against offset (pn
bench, tt).

.. image:: phase_noise.png

8. Stress, power-down and band switching
----------------------------------------

The stress bench runs, at fast_cold, every band at both tuning ends and a
deck that changes band and toggles the enable while oscillating; the peak
npn13G2 Vce over all of them is 1.10 V (a follower, xqf1, in the band
change) and the peak sg13_lv oxide voltage 1.26 V (unit a's bank switch,
its gate at 0.95 of the bit, band 1 at vtune 1.2 V), against 1.5 V and
1.32 V. With iref 10 % high they are 1.107 V and 1.261 V (``make
crossings``). In power-down the tail trickles (section 6), the follower
sinks are off, vbb stays at 0.95 vdd, and the iref pin stays at 0.93 V or
below (stress, fast_cold). No bench measures the supply current in
power-down or the settling time after a band change; both are listed in
section 10.

9. Layout
---------

The core (pair, tail, bank and varactors) is drawn by layout/junex_core.tcl
in Magic and measures 89.4 um by 123.8 um (11063 um^2, signoff's figure of
the drawn cell). At the edge that faces the coil the bank and varactors
form a ladder: the tp and tn rails (TopMetal1 under TopMetal2) run down
from the edge, and between them the rungs, from the top the varactors and
units a, b and c, each rung's two caps standing over its own switch or
varactor (cap_cmim lies between Metal5 and TopMetal1), so a rung reaches
its caps through via stacks. The pair sits under the ladder, its
collectors reaching ap/an through a feed up the middle on TopMetal2; the
rungs' bias resistors stand in rows beside the ladder, the bit dividers
and the vg divider beside the pair, and the tail mirror with its bias at
the bottom. The core's pins, labelled in the top cell, are ap, an (the
pair's collectors), tp, tn (the bank and varactors), vtune, b0, b1, en,
iref, vbn (the follower sinks' bias), vdd, vddd and vss; the tail emitter
et is labelled too, as an inner net that the benches probe. It passes the
kit's KLayout DRC and LVS with Magic and netgen (``signoff run
signoff/junex_core.toml``). The coil, the followers and the routes are not
drawn.

.. image:: layout.png

The extraction is capacitance only, so the R and L of the tank wiring are
counted from the drawing. Every piece of metal or cut that carries the
tank current is drawn through one helper, which paints it and writes it to
a table (layer, ends, width, the branch it serves and the branch's share
of the tank current in band 3 at vtune 0, where the ratio is least); ``make
layout`` turns the table into build/layout/wires_drawn.sp with
junex/wiring.py: each bar's partial self inductance less its mutual with
the return on the other side, weighted by the square of its branch's
share, and each layer's sheet resistance and each cut's resistance from
the kit's stack. The count as drawn is given in the table below (``make
layout``).

.. list-table::
   :header-rows: 1

   * - Element, branch
     - L a side (pH)
     - R a side (ohm)
   * - drawn_active: the pair's collector feed (38 bars)
     - 14.41
     - 2.074
   * - drawn_tank: unit a
     - 1.01
     - 0.081
   * - drawn_tank: unit b
     - 1.13
     - 0.081
   * - drawn_tank: unit c
     - 1.03
     - 0.081
   * - drawn_tank: varactor
     - 1.40
     - 0.293
   * - drawn_tank: rails
     - 5.72
     - 0.030
   * - drawn_tank, total (277 bars)
     - 10.29
     - 0.564

10. What is open
----------------

The following are open; signoff/pending lists each with its reason.

- The highest frequency at slow_hot: 54.38 GHz against 56 GHz (tuning,
  band 0 at vtune 1.2 V). The same band and tuning end sits 1.11 to 1.14
  times higher at fast_cold than at slow_hot, mostly from the active
  half's capacitance (the capacitance table); coverage would need a span
  of 1.21 where each corner's range gives 1.19 to 1.20 at a ratio of 2.36
  at slow_hot. Four recorded attempts (doc/attempts) trade the one
  against the other.
- The varactor gate nets hold 14.1 fF (gp) and 12.2 fF (gn) of extracted
  wiring against the plan's 8 fF.
- The varactors' gate bias follows vdd (0.5 vdd), so the steep part of the
  tuning curve moves with vdd.
- The step bias of the transients: the settled frequency rises by 0.041 %
  and then 0.018 % for each halving of the step from 0.1 ps under gear,
  and by 0.020 % under trapezoidal integration (halfstep, tt, extracted);
  it does not fall with the square of the step, and its cause is not
  found.
- Not measured by any bench: the supply current in power-down and the
  settling time after a band change.
