* tuning: the oscillator and its pins for the coverage runs
* ---------------------------------------------------------------------------
* 4 bands x 2 tuning ends, one transient a deck as in osc; bench/tuning.py
* writes the control blocks, runs the decks and reads the eight raw files.
* ---------------------------------------------------------------------------

.include junex_tb.sp
.include pins.sp
