A run's iref ignored by the command benches
===========================================

**Failed.** The command benches (tuning, stress, nokick, model, pn) ran at
iref 100 uA whatever `signoff sim --at iref=...` asked for: tuning at
fast_cold with iref 115 uA gave the same frequencies as at 100 uA. The
plain decks (ymargin, osc, core) were not affected.

**Cause.** signoff writes the run's parameters into the header, and the
command benches put the header above the bench body; the body
(junex_tb.sp) sets `.param iref=100u`, and ngspice keeps the last .param
of a name.

**Fix.** junex/deck.py states the header's .param lines again below the
body, as signoff does for a plain deck; tests/test_deck.py checks the order.
