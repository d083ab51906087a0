* junex_tb.sp: the oscillator in its bench, for the transient decks
* ---------------------------------------------------------------------------
* Supplies are ideal; every pin is fed through a source resistance. iref is
* drawn from vdd, so the vdd supply's power holds the reference's too. The
* mixer LO input is 40 fF a side across 500 ohm differential.
* ---------------------------------------------------------------------------

.include ../ip/junex.sp
.include ../ip/junex_core.sp
.include ../ip/junex_coil.sp
.include ../ip/wires_route.sp
.include ../build/layout/wires_drawn.sp

* supplies
vdd   vdd   0  {vdd}
vddd  vddd  0  {vddd}

* reference, 1 Mohm output resistance
.param iref=100u
iref  vdd   iref  {iref}
riref vdd   iref  1meg

* oscillator
xdut  outp outn vtune b0 b1 en iref vdd vddd 0 junex

* mixer LO input
cmp   outp  0  40f
cmn   outn  0  40f
rm    outp  outn 500
