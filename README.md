# Junex: 52 to 56 GHz LO VCO on IHP SG13G2

Junex is a fundamental LC voltage-controlled oscillator for the LO of a
millimetre-wave transceiver, built at transistor level on IHP SG13G2
(npn13G2, sg13_lv_nmos, cap_cmim, rppd). A capacitively cross-coupled npn13G2
pair drives a tank whose capacitance is a 2-bit switched cap_cmim bank (four
bands) and a pair of sg13_lv_nmos inversion varactors for fine tuning from 0
to 1.2 V. Emitter followers with nmos sinks drive the mixer's LO input (40 fF
a side across 500 ohm differential). Start-up is designed band by band from
the negative-conductance margin: small-signal AC of the core gives Ycore, AC
of the tank gives Ytank, scikit-rf combines them, and in every band at both
tuning ends -Re Ycore must be at least twice the tank loss where Im Ytotal
crosses zero rising. A transient from a small differential kick at enable
confirms it.

This is a first cut on transistors: the whole oscillator works at every
corner on the schematic with estimated wire loads. The core is not drawn yet,
and the model and phase-noise estimate are not built yet; section 4 lists
what is open.

## 1. Block diagram

```
                        vdd (coil centre tap)
                          |
                +---- junex_coil ----+         46.3 pH + R a side, Q 15 at 54 GHz
                |                    |
     wire_active|                    |wire_active, wire_tank: R, L and C of the routes
       ap,tp ---+                    +--- an,tn
   +----+---+--------- junex_core ----------+---+----+
   | junex_pair   npn13G2 Nx 4, cc 150 fF     |
   | junex_tail   iref mirror, 3.3 mA tail,   |   junex_bank  units of 45, 36, 36 fF
   |              vbb = 0.95 vdd, vbn, enable |   junex_var   nmos varactors, vg 0.45 vdd
   +------------------------------------------+
       ap, an --wire_buf--> junex_buf: npn followers, nmos sinks --> outp, outn
```

The pins of `junex` (ip/junex.sp) are listed in the table below.

| Pin | Range | Function |
|---|---|---|
| vdd | 1.425 to 1.575 V | oscillator and buffer supply, coil centre tap |
| vddd | 1.08 to 1.32 V | supply of the band bits, enable and switch bias |
| vss | 0 | ground and substrate |
| en | vddd logic | high runs; low powers down (tail and sinks off, vbb held) |
| b1, b0 | vddd logic | band k = 2 b1 + b0 switches in k bank units; band 0 is the top band |
| vtune | 0 to 1.2 V | fine tuning; frequency rises with vtune |
| iref | 100 uA into the pin | reference for the tail mirror; flows in both modes |
| outp, outn | at least 400 mVpp differential | LO to the mixer |

The core (ip/junex_core.sp) brings out ap/an (pair) and tp/tn (bank and
varactor) apart; they meet only at the coil, so that Ycore and Ytank are
measured on separate instances.

## 2. Results

The table below gives each row of the specification as the last run of
`signoff run signoff/junex.toml` measured it. Every figure is from the
schematic (kit devices with junction areas, estimated wire loads in
ip/wires_core.sp and ip/wires_route.sp); none is from a drawn layout or from
the model. The corner is where the figure is worst.

| Row | Limit | Figure | Bench | Corner | Status |
|---|---|---|---|---|---|
| Negative conductance, -Re Ycore over tank loss, worst band and end | at least 2 | 2.09 | ymargin | slow_hot (band 3, vtune 0) | met |
| Negative conductance under mismatch, 8 samples | at least 2 | 3.30 | ymargin | tt, sample 6 | met |
| Start-up, 90 % of final amplitude after enable | at most 2 ns | 1.22 ns | tuning | slow_cold | met |
| Coverage, lowest frequency | at most 52 GHz | 51.06 GHz | tuning | fast_cold | met |
| Coverage, highest frequency | at least 56 GHz | 56.76 GHz | tuning | slow_hot | met |
| Adjacent bands overlap, worst pair | at least 1 MHz | 116 MHz | tuning | slow_hot (bands 2 and 3) | met |
| Swing into the mixer load | at least 400 mVpp | 622 mVpp | tuning | slow_hot | met |
| Peak npn13G2 Vce | at most 1.5 V | 1.36 V | stress | fast_cold | met |
| Peak sg13_lv oxide voltage | at most 1.32 V | 1.26 V | stress | fast_cold | met |
| Power, oscillating | at most 40 mW | 15.5 mW | osc | tt | met |
| Band 1 at vtune 0.6 V | 52 to 56 GHz | 55.40 GHz | osc | tt | met |
| Settled swing, band 1 at vtune 0.6 V | at least 400 mVpp | 717 mVpp | osc | slow_hot | met |
| Start-up under mismatch, 8 samples | at most 2 ns | 1.08 ns | osc | tt, sample 2 | met |
| Phase noise at 1 MHz, model estimate | at most -86 dBc/Hz | not built | pn | tt | open |
| Model against transient frequency | at most 1 % | not built | model | all | open |
| Coverage stretch, 50 to 58 GHz | 50 and 58 GHz | 51.06 and 56.76 GHz | tuning | fast_cold, slow_hot | missed (stretch) |
| Phase noise stretch | at most -92 dBc/Hz | not built | pn | tt | open (stretch) |

The run that made this table was `signoff run signoff/junex.toml`, verdict
SIGNOFF OPEN: every failed row is on the pending list. It took 6 min 49 s on
8 cores (30 CPU minutes); doc/records.rst gives each bench's time.

The bench decks are in bench/, with their post scripts; the measurement code
is the Python package junex/. The start-up of the osc bench at typical is
plotted below (made by `make run`, which writes doc/startup.png with
bench/plot_startup.py).

![start-up at typical](doc/startup.png)

## 3. Tools and set-up

The project needs, on the machine:

- `signoff`, the project's sign-off command. Only its verdict SIGNOFF PASS is
  signed off; SIGNOFF OPEN means that everything that failed is on the
  pending list (signoff/pending).
- ngspice 45 with the IHP SG13G2 kit under PDK_ROOT (its OSDI models).
- Python 3.11 with venv; the packages of requirements.txt are installed
  into .venv by the Makefile.
- make and patch (Debian packages; .ci/run installs them if missing).

On a fresh machine these two commands do all set-up and work:

    make run     # the whole oscillator at typical: figures and doc/startup.png
    make test    # pytest, then signoff run signoff/junex.toml, then the pending list

`.ci/run` runs `make test`. While designing, one bench at one corner runs with
`signoff sim signoff/junex.toml BENCH --corner tt --samples 0`. Records made
outside CI: `make switch` (bank switch at slow_cold), `make captable`
(capacitance table), `make halfstep` (step check).

spicelib, which the plan names for raw files, reads ngspice's files, but it
drops a truncated last plot and reads a number cut short without an error, so
junex/raw.py is a short reader of the project's own and spicelib is not used.

## 4. Open items

signoff/pending holds every row that is not met or not built, and every part
not built yet, each with its reason; CI prints it. In short: the frequency
model and its agreement row, the phase-noise estimate, the drawn core and its
layout fault, the model fault, the crossing runs, and the frequency bias of
the transient step (doc/records.rst).

## 5. Documents

- doc/design_review.rst: the review of the plan and what covers each finding.
- doc/capacitance.rst: capacitance a side of each part, and the corner shift.
- doc/records.rst: CPU time of each bench and of the sign-off run, the
  half-step run and the switch bench.
- doc/failures/: one note for each design failure met, with cause and fix.
