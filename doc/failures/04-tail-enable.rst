Tail current slow to turn on, then on in power-down
===================================================

**Failed.** With iref dumped to vss in power-down, the tail took 0.9 ns from
en to 90 % at slow_cold (osc). A clamp diode under the dump switch, added to
hold the mirror node near its threshold, then left the tail on in
power-down at slow_cold (95 mV across its 19 ohm degeneration, about 5 mA),
because the dump switch's own source sat on the clamp and it could no longer
pass iref.

**Cause.** The mirror node has to charge about 55 fF by 0.9 V from 100 uA,
and the tail's collector node drags it through the tail's Miller capacitance.

**Fix.** The clamp is a diode-connected nmos from the mirror node to the dump
switch, which keeps its full gate drive: the node sits near the nmos
threshold in power-down, the tail is off, and only 0.4 V is left to charge.
The tail reaches 90 % 0.35 ns after en at slow_cold and 0.36 ns at
slow_hot (osc, sign-off run).
