* tail: tail current against iref and vdd, power-down trickle, enable timing
* ---------------------------------------------------------------------------
* The tail current is read as the tail emitter voltage over a replica of the
* degeneration resistor, a labelled net and a plain rppd on both the schematic
* and the extracted core. An operating point that did not converge, or a
* measure that kept its starting value, echoes an error line, which voids the
* run.
* ---------------------------------------------------------------------------

.include junex_tb.sp
.include pins.sp

* replica of the tail degeneration at 1 mA: xrt alone, since the deck runs
* in band 0 (bit0 = bit1 = 0, pins.sp)
irep  0     rrep  1m
xrrep rrep  0     0     rppd  w=22.92u  l=1.6u

* tail emitter through 10 ps for the enable times, and through two 40 ps
* poles for its peak, since the kick at the enable (pins.sp) starts the
* oscillation within the record and its second harmonic rides on the tail
bet   etb   0     v = v(xdut.xcore.et)
ret   etb   etf   1k
cet   etf   0     10f
res1  etb   es1   1k
ces1  es1   0     40f
res2  es1   ets   10k
ces2  ets   0     4f

.control
set num_threads=1
let vdd0 = @vdd[dc]
let vddd0 = @vddd[dc]
set vdd0 = "$&vdd0"
set vddd0 = "$&vddd0"

* ===========================================================================
* operating points
* ===========================================================================

* running at iref 90, 100 and 110 uA; each reset undoes alter
foreach ir 90 100 110
  alterparam iref = {$ir}u
  reset
  alter ven dc = $vddd0
  op
  let rt = v(rrep)/1e-3
  let tail = v(xdut.xcore.et)/rt
  if v(outp) < 0.3 | tail < 1e-3
    echo "Error: operating point at iref $ir uA: outp $&v(outp) V, tail $&tail A"
  end
  set tail_{$ir} = "$&tail"
  set rt = "$&rt"
  set iref_{$ir} = "$&v(iref)"
end
alterparam iref = 100u

* running, vdd 5 % low and high
foreach side 95 105
  let vsup = $side/100*$vdd0
  reset
  alter ven dc = $vddd0
  alter vdd dc = $&vsup
  op
  let tail = v(xdut.xcore.et)/$rt
  if v(outp) < 0.3 | tail < 1e-3
    echo "Error: operating point at vdd $&vsup V: outp $&v(outp) V, tail $&tail A"
  end
  set tail_v{$side} = "$&tail"
end

* power-down
reset
op
let trickle = v(xdut.xcore.et)/$rt
if v(outp) < 0.3 | v(xdut.xcore.vbb) < 0.5*$vdd0
  echo "Error: power-down operating point: outp $&v(outp) V, vbb $&v(xdut.xcore.vbb) V"
end
set trickle = "$&trickle"
set vbn_pd = "$&v(xdut.vbn)"
set vbb_pd = "$&v(xdut.xcore.vbb)"
set iref_pd = "$&v(iref)"

* ===========================================================================
* enable, from the power-down operating point; the peak is taken against
* the running operating point's tail at iref 100 uA, with no oscillation
* ===========================================================================
reset
save v(en) v(outp) v(etf) v(ets) v(rrep)
tran 0.1p 1.75n 0 0.1p
let it = v(etf)/$rt
let its = v(ets)/$rt
let v_start = -1
let t_en = -1
let t_50 = -1
let t_90 = -1
let i_peak = -1
meas tran v_start find v(outp) at=0
if v_start < 0.3
  echo "Error: the transient starts with outp at $&v_start V, not from the operating point"
end
let half_en = 0.5*$vddd0
let half = 0.5*$tail_100
let most = 0.9*$tail_100
meas tran t_en when v(en)=$&half_en rise=1
meas tran t_50 when it=$&half rise=1 td=0.3n
meas tran t_90 when it=$&most rise=1 td=0.3n
meas tran i_peak max its from=0.3n to=1.75n
if t_en < 0 | t_50 < 0 | t_90 < 0 | i_peak < 0
  echo "Error: an enable measure failed: t_en $&t_en, t_50 $&t_50, t_90 $&t_90, i_peak $&i_peak"
end

* ===========================================================================
* figures
* ===========================================================================
let tail_90 = $tail_90
let tail_100 = $tail_100
let tail_110 = $tail_110
let sensitivity_low = (1 - tail_90/tail_100)/0.1
let sensitivity_high = (tail_110/tail_100 - 1)/0.1
let sensitivity = sensitivity_low
if sensitivity_high > sensitivity_low
  let sensitivity = sensitivity_high
end
let tail_90_ma = tail_90*1e3
let tail_100_ma = tail_100*1e3
let tail_110_ma = tail_110*1e3
let vdd_low_pct = ($tail_v95/tail_100 - 1)*100
let vdd_high_pct = ($tail_v105/tail_100 - 1)*100
let trickle_ua = $trickle*1e6
let trickle_pct = $trickle/tail_100*100
let vbn_pd_mv = $vbn_pd*1e3
let enable_50_ps = (t_50 - t_en)*1e12
let enable_90_ps = (t_90 - t_en)*1e12
let enable_peak = i_peak/tail_100
echo "rt_ohm = $rt"
echo "tail_90_ma = $&tail_90_ma"
echo "tail_100_ma = $&tail_100_ma"
echo "tail_110_ma = $&tail_110_ma"
echo "tail_sensitivity_low = $&sensitivity_low"
echo "tail_sensitivity_high = $&sensitivity_high"
echo "tail_sensitivity = $&sensitivity"
echo "tail_vdd_low_pct = $&vdd_low_pct"
echo "tail_vdd_high_pct = $&vdd_high_pct"
echo "trickle_ua = $&trickle_ua"
echo "trickle_pct = $&trickle_pct"
echo "vbn_pd_mv = $&vbn_pd_mv"
echo "vbb_pd_v = $vbb_pd"
echo "iref_pd_v = $iref_pd"
echo "iref_run_v = $iref_100"
echo "enable_50_ps = $&enable_50_ps"
echo "enable_90_ps = $&enable_90_ps"
echo "enable_peak = $&enable_peak"
.endc
.end
