* ---------------------------------------------------------------------------
* tests/cases/ac_rlc.cir  RLC tank, AC and operating point raw files
* ---------------------------------------------------------------------------

vport p 0 dc 0.5 ac 1
r1 p out 10
l1 out 0 100p
c1 out 0 100f
rp out 0 200

.control
set num_threads=1
set numdgt=12
op
ac lin 31 40g 70g
write ac_binary.raw ac1.all op1.all
set filetype=ascii
write ac_ascii.raw ac1.all op1.all
setplot ac1
print frequency[13] v(out)[13] i(vport)[13]
setplot op1
print v(p) i(vport)
.endc

.end
