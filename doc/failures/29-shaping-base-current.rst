Corner shaping from the reference's base current
================================================

**Failed.** A resistor of about 800 kohm (rhigh) in the reference npn's base
path lifts the tail where beta is low, and with an nmos across the
reference resistor it met every DC target: 6.3 mA at tt, 8.5 at slow_cold,
9.0 at slow_hot and 3.0 at fast_cold, within 1.46 times iref's change (DC
operating point of the pair and tail, schematic). It was not kept.

**Cause.** The base current is 50 to 200 nA, so the boost needs the large
resistor, and the base node then has a time constant of about 12 ns with
15 fF on it (estimated). Any power-down that lowers the reference current
changes the boost, and the tail would creep for about as long after each
enable; holding the reference on in power-down needs a pmos switch in the
tail's base.

**Fix.** The corner shaping comes from xmr, whose bias settles within the
enable (design failure note 'Shaping gate bias too slow for the enable'). The reference's base is tied to its collector.
