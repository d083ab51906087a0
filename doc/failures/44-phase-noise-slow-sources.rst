Phase noise blind to the slow sources that move the frequency
=============================================================

**Failed.** The pn bench gave -90.1 dBc/Hz at 1 MHz (band 3, vtune 0) from
the noise current that the tank plane sees at f0, at the tuning ends alone.
With the frequency modulation of the slow sources added (K^2 S / (2 fm^2),
S from .noise at the operating point and K from short extracted transients
at every band and vtune from 0 to 1.2 V), it gave -75.9 dBc/Hz at band 0,
vtune 0.5 V (pn, tt, extracted), against the specification's -86.

**Cause.** Two sources inside the IP moved the frequency. The varactors'
gate bias (vg from 22 k over 22 k, 20 k to each gate) put 18.7 nV/rtHz on
the gates' mean, which moves the frequency as vtune does, up to -8.1 GHz/V
on the steep part of the tuning curve: -79.5 dBc/Hz alone. The tail's
noise, 6.3 pA/rtHz referred to iref, moved band 0 by up to -32.8 MHz per
uA of iref: the top bands lose least in the bank, so their swing drove
the pair into soft saturation, whose charge follows the tail current
(-77.3 dBc/Hz alone). Neither shows as noise at f0, and the tuning ends
are where the curve is flattest.

**Fix.** The pn bench adds the FM of the gates' mean, the tail, the pair's
bases and the followers' sink bias to the Leeson part. The gate bias is
150 ohm (2 x 300 ohm, 2.5 mA) through 1 k to each gate, 3.3 nV/rtHz. The
tail's degeneration follows the band bits, so bands 0, 1 and 2 run the
tail at 0.65, 0.76 and 0.85 of band 3's and swing no harder than band 3,
which brings the iref sensitivity to 7.7 MHz/uA or less in every band. The
follower sinks' replica is four times larger (7.7 nV/rtHz on vbn), and the
coil is 27.8 pH so that band 1 at vtune 0.6 V stays under 55.7 GHz at tt.
The estimate is -86.2 dBc/Hz, worst at band 3, vtune 0.5 V (pn, tt,
extracted), where the tail's term (-89.3) and the Leeson part (-90.3)
remain; the tail's noise itself is within about 3 dB of the floor its
60 mV of degeneration sets.
