# Junex: 52 to 56 GHz LO VCO on IHP SG13G2

Junex is a fundamental LC voltage-controlled oscillator for the LO of a
millimetre-wave transceiver, built at transistor level on IHP SG13G2
(npn13G2, sg13_lv_nmos, cap_cmim, rppd, rsil). A capacitively cross-coupled
npn13G2 pair drives a tank whose capacitance is a 2-bit switched cap_cmim bank
(four bands) and a pair of sg13_lv_nmos inversion varactors for fine tuning
from 0 to 1.2 V. Emitter followers with nmos sinks drive the mixer's LO input
(40 fF a side across 500 ohm differential). Start-up is designed band by band
from the negative-conductance margin: small-signal AC of the core gives Ycore,
AC of the tank gives Ytank, scikit-rf combines them, and in every band at both
tuning ends -Re Ycore must be at least twice the tank loss where Im Ytotal
crosses zero rising. A transient launched by a small differential kick at
the enable, sized like the tank's thermal noise, confirms it.

The core (pair, tail, bank and varactors) is drawn in Magic by one script and
is simulated from its extraction in every run; the followers, the coil model
and the routes stay schematic. The extraction is capacitance only, so the R
and L of the core's tank wiring are counted from the lines the script draws,
each time it draws them (junex/wiring.py), and every run includes that
count. A Python model (junex/model.py) finds the oscillation where the
describing functions of the core, the tank and the followers sum to zero at
the coil nodes, and agrees with the extracted transients within 0.53 %. The
pn bench adds to the model's Leeson estimate the frequency modulation of the
slow sources inside the IP (the varactors' gate bias, the tail, the pair's
bases and the followers' sink bias), each from its .noise at the operating
point and its sensitivity on short extracted transients.

On the extracted core every row of the specification is met at every
corner but one: the highest frequency at slow_hot is 54.71 GHz against
56 GHz, so `signoff run signoff/junex.toml` ends SIGNOFF OPEN, not PASS
(section 4). The datasheet is doc/datasheet.rst.

## 1. Block diagram

```
                        vdd (coil centre tap)
                          |
                +---- junex_coil ----+         27.8 pH + R a side, Q 15 at 54 GHz
                |                    |
     wire_active|                    |wire_active, wire_tank: R, L and C of the routes
       ap,tp ---+                    +--- an,tn    drawn_active, drawn_tank: R and L of
   +----+---+--------- junex_core ----------+---+----+   the core's drawn tank wiring,
   | junex_pair   npn13G2 Nx 4, cc 215 fF,    |          counted from the drawing
   |              9 ohm rsil to each base,    |
   |              rsil damping each collector |   junex_bank  three equal units, 42 fF a side,
   | junex_tail   iref mirror shaped by a     |               90 um switches at 0.95 of the bit
   |              thick-oxide nmos; the band  |   junex_var   nmos varactors, 14 fingers behind
   |              bits set its degeneration,  |               140 fF, gates at 0.5 vdd from
   |              3.9 to 6.0 mA at tt         |               150 ohm through 1 k
   +------------------------------------------+
       ap, an --wire_buf--> junex_buf: 20 ohm, npn followers, nmos sinks --> outp, outn
```

The pins of `junex` (ip/junex.sp) are listed in the table below.

| Pin | Range | Function |
|---|---|---|
| vdd | 1.425 to 1.575 V | oscillator and buffer supply, coil centre tap |
| vddd | 1.08 to 1.32 V | supply of the band bits, enable and switch bias |
| vss | 0 | ground and substrate |
| en | vddd logic, a resistive load: drive it from sg13g2_buf_4 or stronger; from sg13g2_buf_1 the oscillator does not start at slow_cold | high runs; low powers down (tail and sinks off, vbb held) |
| b1, b0 | vddd logic | band k = 2 b1 + b0 switches in k bank units and sets the tail; band 0 is the top band; a resistive load of about 15 k each |
| vtune | 0 to 1.2 V | fine tuning; frequency rises with vtune |
| iref | 100 uA into the pin | reference for the tail mirror; flows in both modes |
| outp, outn | at least 400 mVpp differential | LO to the mixer |

The core (ip/junex_core.sp, drawn by layout/junex_core.tcl) brings out ap/an
(pair) and tp/tn (bank and varactor) apart on the edge that faces the coil;
they meet only at the coil, so that Ycore and Ytank are measured on separate
instances. The drawn core is 89.4 um by 124.9 um (11166 um^2). At the edge
that faces the coil the bank and varactors form a ladder: the tp and tn
rails (TopMetal1 under TopMetal2) run down from the edge and each rung's two
caps stand over its own switch or varactor, so a rung joins its caps
through via stacks. The pair sits under the ladder, its collectors reaching
ap/an through a feed up the middle on TopMetal2; the rungs' bias resistors
stand in rows beside the ladder, and the tail mirror with its bias at the
bottom, its switched degeneration branches to the left. As drawn, the
count gives 10.29 pH and 0.564 ohm a side for the tank wiring and 14.41 pH
and 2.07 ohm for the collector feed.

![the drawn core, 89.4 um x 124.9 um](doc/layout.png)

## 2. Results

The table below gives each row of the specification as the last runs of
`signoff run signoff/junex.toml` and `signoff run signoff/junex_core.toml`
measured it. Every figure is from the extracted core (signoff's Magic
extraction, capacitance only, with the MOS fingers and rppd segments merged;
the kit's MOS model gives a merged device less gate fringe than its fingers
one by one, so the layout extracted finger by finger simulates lower in
frequency, most in band 0) with the followers as schematic, the R and L of the core's tank wiring
counted from the drawing (build/layout/wires_drawn.sp) and the routes'
estimates (ip/wires_route.sp). The phase noise is an estimate (ngspice has
no periodic noise analysis): the model's Leeson part with the FM of the
slow sources from .noise and extracted transients. The model's agreement
compares the model with the extracted transients. signoff words these rows 'on the
schematic' because the followers are not drawn. The corner is where the
figure is worst.

| Row | Limit | Figure | Bench | Corner | Status |
|---|---|---|---|---|---|
| Negative conductance, -Re Ycore over tank loss, worst band and end | at least 2 | 2.35 | ymargin | slow_hot (band 3, vtune 0) | met |
| Negative conductance under mismatch, 8 samples | at least 2 | 2.99 | ymargin | tt, sample 1 | met |
| Negative conductance of the core alone (analog configuration) | at least 2 | 2.33 | core | slow_hot | met |
| Start-up, 90 % of final amplitude after enable | at most 2 ns | 0.69 ns | tuning | slow_hot | met |
| Coverage, lowest frequency | at most 52 GHz | 50.97 GHz | tuning | fast_cold | met |
| Coverage, highest frequency | at least 56 GHz | 54.71 GHz | tuning | slow_hot (band 0, vtune 1.2 V) | not met (pending) |
| Adjacent bands overlap, worst pair | at least 1 MHz | 845 MHz | tuning | slow_hot | met |
| Swing into the mixer load | at least 400 mVpp | 480 mVpp | tuning | fast_cold | met |
| Peak npn13G2 Vce | at most 1.5 V | 1.08 V | stress | fast_cold | met |
| Peak sg13_lv oxide voltage | at most 1.32 V | 1.25 V | stress | fast_cold | met |
| Power, oscillating | at most 40 mW | 21.6 mW | osc | tt | met |
| Band 1 at vtune 0.6 V | 52 to 56 GHz | 55.67 GHz | osc | tt | met |
| Settled swing, band 1 at vtune 0.6 V | at least 400 mVpp | 569 mVpp | osc | fast_cold | met |
| Start-up under mismatch, 8 samples | at most 2 ns | 0.42 ns | osc | tt, sample 1 | met |
| Phase noise at 1 MHz, estimate: Leeson part and the FM of the slow sources | at most -86 dBc/Hz | -86.2 dBc/Hz | pn | tt (band 3, vtune 0.5 V) | met |
| Model against transient frequency, worst case | at most 1 % | 0.53 % | model | slow_cold (band 3, vtune 0) | met |
| Coverage stretch, 50 to 58 GHz | 50 and 58 GHz | 50.97 and 54.71 GHz | tuning | fast_cold, slow_hot | missed (stretch) |
| Phase noise stretch | at most -92 dBc/Hz | -86.2 dBc/Hz | pn | tt | missed (stretch) |

The phase noise is met with 0.2 dB to spare. At its worst case the Leeson
part gives -90.3 dBc/Hz and the tail's noise -89.3 (6.3 pA/rtHz referred to
iref, on -7.7 MHz per uA of iref where the varactors leave inversion); the
gate bias gives -95.9, the followers' sink bias -103.4 and the pair's bases
-107.7 (pn, tt).

signoff/junex_core.toml ends SIGNOFF PASS: DRC with the kit's KLayout deck,
LVS with Magic and netgen, the extraction, the core row at every corner, and
its layout fault (var_coupling_size, the varactors' coupling caps drawn at
the tail's 9 um cap size) caught by LVS. signoff/junex.toml ends SIGNOFF
OPEN: every row is met at every corner except the highest frequency at
slow_hot, which is on the pending list, and both circuit faults are caught:
pair_self_coupled (each coupling capacitor to its own base) fails
gneg_ratio, and tail_degeneration_narrow (the tail's degeneration resistors
at a quarter of their width, which starves the tail) fails phase_noise.
ymargin and core also count the growing modes from 10 to 300 GHz and judge
every further resonance: the pair's series mode with its feed sits at 98.6
to 125.4 GHz and is damped at every corner, least at fast_cold (19.6 mS).

The bench decks are in bench/, with their post scripts and the command
benches tuning, stress, model, pn and nokick; the measurement code and the
model are the Python package junex/ (junex/model.py the describing-function
model, junex/drive.py its decks, junex/noise.py the Leeson estimate,
junex/fm.py the FM terms of the slow sources, junex/wiring.py the count of
the drawn wiring). `make datasheet` draws
doc/tuning.png and doc/phase_noise.png from the last run of
signoff/junex.toml. The start-up of the osc bench at typical is plotted
below (made by `make run`, which writes doc/startup.png with
bench/plot_startup.py).

![start-up at typical](doc/startup.png)

## 3. Tools and set-up

The project needs, on the machine:

- `signoff`, the project's sign-off command. Only its verdict SIGNOFF PASS is
  signed off; SIGNOFF OPEN means that everything that failed is on the
  pending list (signoff/pending).
- ngspice 45 with the IHP SG13G2 kit under PDK_ROOT (its OSDI models).
- Magic with the kit's magicrc, and KLayout's Python module in $PYTHON_EXE
  (the kit's npn13G2 PCell), for the layout.
- Python 3.11 with venv; the packages of requirements.txt are installed
  into .venv by the Makefile.
- make and patch (Debian packages; .ci/run installs them if missing).

On a fresh machine these two commands do all set-up and work:

    make run     # the layout, then the whole oscillator at typical and doc/startup.png
    make test    # the layout, pytest, then signoff run on junex_core and junex, then the pending list

`.ci/run` runs `make test` and prints its wall and CPU time. `make layout`
draws the core (build/layout/junex_core.gds) with a table of the lines that
carry the tank current (build/layout/junex_core.lines), from which
junex/wiring.py counts the R and L of the core's tank wiring into
build/layout/wires_drawn.sp; it then extracts the core with signoff and
merges the parallel MOS fingers and series rppd segments into
build/layout/junex_core.spice, the netlist that both configurations
simulate. While designing, one bench at one corner runs with `signoff sim
signoff/junex.toml BENCH --corner tt --samples 0` (from make's PATH, or
with .venv/bin first in PATH: the post scripts import scikit-rf). Records
made outside CI: `make crossings` (the ranges' crossings and iref 10 % off
at the four corners), `make mismatch` (slow_hot), `make nokick` (start-up
with and without the kick), `make tail` (the tail against iref and vdd,
its trickle and its enable), `make captable`, `make switch`, `make
halfstep`.

spicelib, which the plan names for raw files, reads ngspice's files, but it
drops a truncated last plot and reads a number cut short without an error, so
junex/raw.py is a short reader of the project's own and spicelib is not used.

## 4. Open items

signoff/pending holds every row that is not met or not built, and every part
not built yet, each with its reason; CI prints it. Open are:

- cover_high: the highest frequency at slow_hot is 54.71 GHz against
  56 GHz (band 0, vtune 1.2 V; slow_cold reaches 56.70 GHz). The same band
  and tuning end sits 1.10 to 1.14 times higher at fast_cold than at
  slow_hot, mostly from the active half's capacitance, which follows the
  tail current that the corner shaping raises at slow_hot; coverage would
  need one corner's range to span 1.21 (1.22 with the plan's margins) where
  the bank and varactors give 1.19 to 1.21 at a ratio of 2.35 at slow_hot.
  Four recorded attempts (doc/attempts) trade the one against the other.
- varactor_gate_wiring: the varactor gate nets hold 12.4 and 10.9 fF of
  extracted wiring against the plan's 8 fF.
- vg_source: the varactors' gate bias is 0.5 vdd, so the steep part of the
  tuning curve follows vdd.
- step_bias: the transients' settled frequency moves with the step, and
  its cause is not found.

## 5. Documents

- doc/datasheet.rst: the datasheet, from the last sign-off runs, with its
  plots.
- doc/design_review.rst: the reviews of the plan, of the first cut, of the
  drawn core and of coverage on it, and what covers each finding.
- doc/capacitance.rst: capacitance a side of each half of the tank by
  corner, schematic and extracted, and the tank half by band.
- doc/records.rst: CPU time of each bench and of CI, the step runs, the
  crossings, the mismatch runs at slow_hot, the no-kick and tail records.
- doc/attempts/: the recorded attempts on margin and coverage.
- doc/failures/: one note for each design failure met, with cause and fix.
