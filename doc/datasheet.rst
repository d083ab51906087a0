Junex: 52 to 56 GHz LO VCO on IHP SG13G2, datasheet
=====================================================

Every figure below comes from the last runs of ``signoff run
signoff/junex.toml`` and ``signoff run signoff/junex_core.toml``, or from a
record named beside it, and names its bench and corner. Unless a line says
otherwise the netlist is the extracted core (Magic's extraction,
capacitance only, with its MOS fingers and rppd segments merged; the kit's
MOS model gives a merged device less gate fringe than its fingers one by
one, so the layout extracted finger by finger simulates lower in
frequency, most in band 0) with the followers as schematic, the R and L of the core's tank wiring counted from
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
                +---- junex_coil ----+          27.8 pH + R a side, Q 15 at 54 GHz
                |                    |
         ap,tp -+--------------------+- an,tn   the tank plane (coil nodes)
   +---------------------- junex_core (drawn) -----------------------+
   | junex_pair  npn13G2 Nx 4, 215 fF cross coupling, 9 ohm rsil to  |
   |             each base, rsil damping in each collector           |
   | junex_tail  iref mirror shaped by a thick-oxide nmos, its        |
   |             degeneration set by the band bits (3.9 to 6.0 mA    |
   |             at tt), pre-biased in power-down                    |
   | junex_bank  three equal units, 42 fF a side, 90 um switches     |
   | junex_var   nmos varactors, 14 fingers, gates at 0.5 vdd from   |
   |             150 ohm through 1 k                                 |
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
     - vddd logic, a resistive load: drive it from sg13g2_buf_4 or
       stronger; from sg13g2_buf_1 the oscillator does not start at
       slow_cold
     - high runs; low powers down (tail and sinks off, vbb held)
   * - b1, b0
     - vddd logic
     - band k = 2 b1 + b0 switches in k bank units and sets the tail; band 0
       is the top band; a resistive load of about 15 k each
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
     - 2.35 (slow_hot)
     - 3.30
     - 3.30 (tt)
     - at least 2
     - met
     - extracted
   * - The same under mismatch, eight samples at tt (ymargin)
     - 2.99
     -
     - 3.53
     - at least 2
     - met
     - extracted
   * - The core alone, worst band and end (core, analog configuration)
     - 2.33 (slow_hot)
     - 3.30
     - 3.30 (tt)
     - at least 2
     - met
     - extracted
   * - Start-up to 90 % after enable, worst case (tuning), ns
     - 0.36 (fast_cold)
     - 0.44
     - 0.69 (slow_hot)
     - at most 2
     - met
     - extracted
   * - Lowest frequency reached (tuning), GHz
     - 45.46 (slow_hot)
     - 48.55
     - 50.97 (fast_cold)
     - at most 52
     - met
     - extracted
   * - Highest frequency reached (tuning), GHz
     - 54.71 (slow_hot)
     - 58.25
     - 60.88 (fast_cold)
     - at least 56
     - not met (pending)
     - extracted
   * - Adjacent bands overlap, worst pair (tuning), MHz
     - 845 (slow_hot)
     - 1538
     - 2134 (fast_cold)
     - at least 1
     - met
     - extracted
   * - Swing into the mixer load, worst band and end (tuning), mVpp
     - 480 (fast_cold)
     - 661
     - 661 (tt)
     - at least 400
     - met
     - extracted
   * - Peak npn13G2 Vce (stress, fast_cold), V
     -
     -
     - 1.08
     - at most 1.5
     - met
     - extracted
   * - Peak sg13_lv oxide voltage (stress, fast_cold), V
     -
     -
     - 1.25
     - at most 1.32
     - met
     - extracted
   * - Phase noise at 1 MHz, worst band and vtune (pn, tt), dBc/Hz
     -
     - -86.2
     -
     - at most -86
     - met (estimate)
     - model and extracted transients
   * - Power, oscillating (osc, tt), mW
     -
     - 21.6
     -
     - at most 40
     - met
     - extracted
   * - Model against the transients, worst case (model), %
     - 0.23 (fast_cold)
     - 0.36
     - 0.53 (slow_cold)
     - at most 1
     - met
     - model and extracted
   * - Band 1 at vtune 0.6 V (osc, tt), GHz
     -
     - 55.67
     -
     - 52 to 56
     - met
     - extracted
   * - Settled swing, band 1 at vtune 0.6 V (osc), mVpp
     - 569 (fast_cold)
     - 697
     - 697 (tt)
     - at least 400
     - met
     - extracted
   * - Start-up under mismatch, eight samples at tt (osc), ns
     - 0.37
     -
     - 0.42
     - at most 2
     - met
     - extracted
   * - Phase noise stretch (pn, tt), dBc/Hz
     -
     - -86.2
     -
     - at most -92
     - missed (stretch)
     - model and extracted transients
   * - Coverage stretch, 50 to 58 GHz (tuning), GHz
     - 50.97 low end
     -
     - 54.71 high end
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
the curves are the model's alone and are steeper than the oscillator's
own: no transient runs there. The grey band is
52 to 56 GHz: at slow_hot band 0 stops at 54.71 GHz.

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
     - 54.062
     - 54.071
     - -0.02
     - 0.386
     - 0.383
     - 12.7
   * - 0, 1.2 V
     - 58.223
     - 58.247
     - -0.04
     - 0.425
     - 0.423
     - 14.9
   * - 1, 0 V
     - 52.087
     - 52.112
     - -0.05
     - 0.392
     - 0.390
     - 10.6
   * - 1, 1.2 V
     - 55.930
     - 55.950
     - -0.04
     - 0.439
     - 0.435
     - 11.9
   * - 2, 0 V
     - 50.203
     - 50.279
     - -0.15
     - 0.376
     - 0.379
     - 9.2
   * - 2, 1.2 V
     - 53.801
     - 53.830
     - -0.05
     - 0.427
     - 0.425
     - 10.0
   * - 3, 0 V
     - 48.374
     - 48.551
     - -0.36
     - 0.379
     - 0.389
     - 8.1
   * - 3, 1.2 V
     - 51.745
     - 51.817
     - -0.14
     - 0.434
     - 0.434
     - 8.7

The worst error at each corner is 0.36 % at tt, 0.53 % at slow_cold,
0.35 % at slow_hot and 0.23 % at fast_cold, each in band 3 at vtune 0.
The model and the transients run under the same integration (gear,
0.1 ps), so this agreement holds no part of the step bias that section 10
lists.

Kvco, from the model's curves, is given in the table below as the mean over
0 to 1.2 V and the largest slope over a 0.1 V step, with the largest slope
over the mean in the worst band and the supply pushing. The largest slopes
and the column "largest over mean" are the small-signal model's; the
oscillator's own are lower and are not given. The pushing is df/dvdd at
band 1 and vtune 0.6 V (the small-signal resonance at vdd 25 mV either
side, scaled by the model's large-signal ratio; model bench).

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
     - 3.47 / 19.3
     - 3.20 / 17.9
     - 3.00 / 16.7
     - 2.81 / 15.6
     - 5.58
     - 0.03
   * - slow_cold
     - 3.28 / 19.3
     - 3.03 / 17.8
     - 2.82 / 16.6
     - 2.61 / 15.3
     - 5.88
     - 0.23
   * - slow_hot
     - 2.90 / 14.8
     - 2.64 / 13.5
     - 2.41 / 12.3
     - 2.18 / 11.2
     - 5.11
     - 0.11
   * - fast_cold
     - 3.92 / 24.6
     - 3.62 / 22.7
     - 3.39 / 21.3
     - 3.23 / 20.3
     - 6.28
     - -0.27

The varactors' gates sit at 0.5 vdd (0.75 V at tt), and their channels
leave inversion between about 0.3 and 0.5 V of vtune, where the curves are
steep; above 0.6 V they are nearly flat (0.06 to 0.14 GHz/V at the least).
Mid tuning, at 0.6 V, lies above the steep part, so the pushing there is
small; on the steep part vg's share of vdd moves the curve, and no bench
measures the pushing there (signoff/pending, vg_source). Every curve rises
with vtune over the whole range.

6. Start-up
-----------

The band bits set the tail's degeneration: 21 ohm alone in band 0, with
switched branches beside it in the other bands, so that bands 0, 1 and 2
run the tail at about 0.65, 0.76 and 0.85 of band 3's. The top bands lose
least in the bank and would otherwise swing hardest, and there the pair's
soft saturation turns the tail's noise into frequency modulation (section
7). The table below gives the tail in each band at the running operating
point (model bench, DC, iref 100 uA, every corner, extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 (mA)
     - Band 1 (mA)
     - Band 2 (mA)
     - Band 3 (mA)
   * - tt
     - 3.89
     - 4.58
     - 5.14
     - 6.01
   * - slow_cold
     - 4.13
     - 4.89
     - 5.49
     - 6.44
   * - slow_hot
     - 5.78
     - 6.66
     - 7.31
     - 8.27
   * - fast_cold
     - 2.08
     - 2.42
     - 2.69
     - 3.12

In power-down the reference current goes to the clamp xqd (with xmc),
which holds the mirror node just under its running level: the tail
trickles 5.4 to 6.6 % of its settled current in band 0, so the pair has
gain soon after the enable and the tail peaks at no more than 1.10 times
its settled current (the table below), and the follower sinks' bias falls
to 44 to 68 mV (tail bench). A differential kick of
15 uA for 7 ps into the coil nodes at the enable (3.7 to 3.8 ps before its
50 % point) leaves 0.22 to 0.24 mV across the tank, of the order of its
kT/C; the enable's edge alone leaves 0.67 to 0.85 uV there (osc, every
corner). Start-up to 90 % of the final swing takes 0.36 to 0.69 ns after
the enable over the corners and tuning ends (tuning) and 0.37 to 0.42 ns
in eight mismatch samples at tt (osc); the record of eight samples at
slow_hot is in the run records. The table below gives the tail in band 0,
where the tail bench runs (tail bench, each corner, extracted; ``make
tail``): its settled current, its relative change over iref's for iref
10 % either way, its change for vdd 5 % either way, the trickle in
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
     - 3.90
     - 0.95
     - -0.33 / 0.33
     - 5.40
     - 131 / 254
     - 1.054
   * - slow_cold
     - 4.14
     - 0.81
     - -0.27 / 0.27
     - 6.63
     - 137 / 259
     - 1.060
   * - slow_hot
     - 5.80
     - 0.75
     - -0.32 / 0.23
     - 5.72
     - 185 / 475
     - 1.009
   * - fast_cold
     - 2.07
     - 1.16
     - -0.40 / 0.40
     - 5.47
     - 93 / 134
     - 1.101

The fast_cold peak (1.10 times settled in band 0) is judged by ymargin
too: at iref 111.5 uA the tail stands 13 % (band 0) to 15 % (band 3) over
nominal from its slopes, and the ratio is 3.37 with one growing mode and
the second mode damped by 14.0 mS (``make crossings``).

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
     - 0.275 / 0.355
     - 0.250 / 0.313
   * - slow_cold
     - 0.291 / 0.409
     - 0.250 / 0.354
   * - slow_hot
     - 0.481 / 0.600
     - 0.439 / 0.521
   * - fast_cold
     - 0.214 / 0.290
     - 0.193 / 0.248

The figure below gives the start-up at tt (osc bench, tt, band 1 at vtune
0.6 V, extracted; made by ``make run``).

.. image:: startup.png

7. Phase noise (estimate)
-------------------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the phase noise is an estimate in two parts that add as
powers. The first is Leeson's: the loaded Q is the slope of Im(Ycore +
Ytank + Yfollower) at f0 over twice the total loss G, Ps = G A^2 / 2 from
the model's amplitude, and F is the noise current that the tank plane
sees, from .noise (default solver) at 16 frozen points of the cycle (every
net of the core and the followers held at its value in the model's settled
drive), weighted by the impulse sensitivity cos^2 of the phase and divided
by 4 k T G; the tail's noise near 2 f0 is in it wherever the pair steers
it. L(df) = 10 log[(2 F k T / Ps)(f0 / (2 Q df))^2 (1 + fc / df)], with fc
the corner of the weighted noise's 1/f rise below 10 MHz.

The second is the frequency modulation of the slow sources inside the IP,
whose noise at the offset moves the frequency and never shows as noise at
f0: the mean of the varactors' gates (which act as vtune does), the tail
(its noise referred to the iref pin), the mean of the pair's bases, and
the followers' sink bias vbn. Each source's noise S at the offset comes
from .noise at the operating point, and its sensitivity K from short
transients of the whole oscillator that differ only in that source (a DC
step of about 10 mV, or iref 5 uA higher; 1.5 ns records at a 0.2 ps step,
the frequency over their last 0.6 ns). Each gives L = K^2 S / (2 df^2).
The gates and the tail are run at every band and vtune from 0 to 1.2 V in
0.1 V steps; the Leeson part, the bases and the sink bias at both tuning
ends and where the FM of the gates and the tail is largest in each band.
The worst of those cases is the figure.

The table below gives the figures of the worst case, band 3 at vtune 0.5 V
(pn bench, tt, model and transients of the extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - f0
     - 50.89 GHz
   * - L at 100 kHz, 1 MHz, 10 MHz
     - -60.7, -86.2, -107.4 dBc/Hz
   * - Leeson part at 1 MHz
     - -90.3 dBc/Hz
   * - Tail at 1 MHz: 6.30 pA/rtHz on -7.66 MHz/uA
     - -89.3 dBc/Hz
   * - Gates at 1 MHz: 3.32 nV/rtHz on -6.85 GHz/V
     - -95.9 dBc/Hz
   * - Sink bias at 1 MHz: 7.70 nV/rtHz on 1.25 GHz/V
     - -103.4 dBc/Hz
   * - Pair's bases at 1 MHz: 6.35 nV/rtHz on -0.92 GHz/V
     - -107.7 dBc/Hz
   * - Noise factor F
     - 7.27
   * - Loaded Q
     - 8.75
   * - The tank half's own Q
     - 6.62
   * - Ps
     - -1.55 dBm (A = 0.417 V differential peak)
   * - Flicker corner fc
     - 275 kHz
   * - FoM at 1 MHz, with the 20.1 mW that vdd gives at the operating point
     - 167.3 dB

The table below gives every band at both tuning ends and at the vtune of
its largest FM (vtune 0 / 0.5 V / 1.2 V): L at 1 MHz, its Leeson part, F,
the loaded Q, and the tank half's own Q, (f / 2 G_tank) dB_tank/df from
Ytank alone at the oscillation (pn bench, tt).

.. list-table::
   :header-rows: 1

   * - Band
     - L at 1 MHz (dBc/Hz)
     - Leeson part (dBc/Hz)
     - F
     - Loaded Q
     - Tank's own Q
   * - 0
     - -91.4 / -86.5 / -90.7
     - -92.0 / -91.8 / -92.0
     - 5.78 / 6.70 / 6.37
     - 12.7 / 14.7 / 14.9
     - 8.7 / 9.5 / 9.3
   * - 1
     - -91.3 / -86.8 / -91.1
     - -91.7 / -91.9 / -92.3
     - 5.75 / 6.05 / 5.57
     - 10.6 / 11.8 / 11.9
     - 7.7 / 8.1 / 7.9
   * - 2
     - -90.3 / -86.9 / -90.9
     - -90.6 / -91.1 / -91.7
     - 6.43 / 6.34 / 5.63
     - 9.2 / 10.1 / 10.1
     - 6.9 / 7.2 / 7.0
   * - 3
     - -89.4 / -86.2 / -89.8
     - -89.6 / -90.3 / -91.0
     - 7.59 / 7.27 / 6.39
     - 8.1 / 8.7 / 8.7
     - 6.4 / 6.6 / 6.4

The loaded Q is the higher in every band. Its slope also holds the
susceptance of the pair, its feed and the followers: the pair's
capacitance seen through the 14.41 pH feed rises with frequency as
1/(1 - w^2 L C), and that stored energy outweighs the share of the loss
that the followers and the mixer add; the tank half alone holds the
bank's and the varactors' loss beside the coil's, so its own Q is lower.

The sensitivities over the tuning range are drawn in the figure below. On
the steep part of the tuning curve the gates move the frequency by up to
-11.1 GHz/V (band 0, vtune 0.4 V), about as vtune does; their bias is
150 ohm (2 x 300 ohm from vdd) through 1 k to each gate, so their mean
carries 3.32 nV/rtHz at 1 MHz. The tail moves the frequency most where the
varactors leave inversion, by up to -7.98 MHz per uA of iref (band 3,
vtune 0.6 V), and by 1.4 to 2.8 MHz/uA from 0.8 V up. In the top bands the
scheduled tail keeps the swing near band 3's; run at band 3's current,
band 0 swung 0.62 V differential at tt and its pair's soft saturation
moved it by up to -32.8 MHz/uA (design failure note on the slow sources).
The left part of the figure gives the worst case against offset, with its
parts; the FM terms are drawn straight on log axes between the offsets
printed (pn bench, tt).

.. image:: phase_noise.png

8. Stress, power-down and band switching
----------------------------------------

The stress bench runs, at fast_cold, every band at both tuning ends and a
deck that changes band and toggles the enable while oscillating; the peak
npn13G2 Vce over all of them is 1.08 V (a follower, xqf1, in the band
change) and the peak sg13_lv oxide voltage 1.25 V (the bank switch of a
unit on b1, its gate at 0.95 of the bit, band 2 at vtune 1.2 V), against
1.5 V and 1.32 V. With iref 10 % high they are 1.085 V and 1.252 V (``make
crossings``). In power-down the tail trickles (section 6), the follower
sinks are off (vbn at 44 to 68 mV, tail bench), vbb stays at 0.95 vdd, and
the iref pin stays at 0.93 V or below (stress, fast_cold). No bench measures the supply current in
power-down or the settling time after a band change; both are listed in
section 10.

9. Layout
---------

The core (pair, tail, bank and varactors) is drawn by layout/junex_core.tcl
in Magic and measures 89.4 um by 124.9 um (11166 um^2, signoff's figure of
the drawn cell). At the edge that faces the coil the bank and varactors
form a ladder: the tp and tn rails (TopMetal1 under TopMetal2) run down
from the edge, and between them the rungs, from the top the varactors and
units a, b and c, each rung's two caps standing over its own switch or
varactor (cap_cmim lies between Metal5 and TopMetal1), so a rung reaches
its caps through via stacks. The pair sits under the ladder, its
collectors reaching ap/an through a feed up the middle on TopMetal2; the
rungs' bias resistors stand in rows beside the ladder, the bit dividers
and the vg divider beside the pair, and the tail mirror with its bias at
the bottom, its switched degeneration branches to its left and their bit
dividers above the iref line. The core's pins, labelled in the top cell, are ap, an (the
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

- The highest frequency at slow_hot: 54.71 GHz against 56 GHz (tuning,
  band 0 at vtune 1.2 V). The same band and tuning end sits 1.10 to 1.14
  times higher at fast_cold than at slow_hot, mostly from the active
  half's capacitance (the capacitance table); coverage would need a span
  of 1.21 where each corner's range gives 1.19 to 1.21 at a ratio of 2.35
  at slow_hot. Four recorded attempts (doc/attempts) trade the one
  against the other.
- The varactor gate nets hold 12.4 fF (gp) and 10.9 fF (gn) of extracted
  wiring against the plan's 8 fF.
- The varactors' gate bias follows vdd (0.5 vdd), so the steep part of the
  tuning curve moves with vdd.
- The step bias of the transients: the settled frequency rises by 0.034 %
  and then 0.005 % for each halving of the step from 0.1 ps under gear,
  and by 0.007 % under trapezoidal integration (halfstep, tt, extracted);
  its cause is not found.
- Not measured by any bench: the supply current in power-down and the
  settling time after a band change.
