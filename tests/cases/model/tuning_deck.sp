* tuning: band 0, vtune 0 V (control block only)
.control
set num_threads=1
tran 0.1p 2.8n 0 0.1p
write tuning_b0_v0.raw vout vtank
.endc
.end
