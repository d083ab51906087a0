* ---------------------------------------------------------------------------
* tests/cases/tran_sine.cir  sine into an RC, transient raw files
* ---------------------------------------------------------------------------

vin in 0 sin(0 0.3 54.321g)
r1 in out 100
c1 out 0 20f

.control
set num_threads=1
set numdgt=12
tran 0.2p 2n 0 0.2p
write tran_binary.raw
set filetype=ascii
write tran_ascii.raw
print time[777] v(in)[777] v(out)[777] i(vin)[777]
.endc

.end
