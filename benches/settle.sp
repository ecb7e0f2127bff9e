* BEICOR settling after a 10 us and a 1 ms supply ramp, both ranges, against a checked operating point

.include spice/beicor.spice
.options method=gear reltol=1e-4 rshunt=1e14

* one copy a case: ramp and range
vsup_fh sup_fh 0 pwl(0 0 10u {vdd})
rsup_fh sup_fh vdd_fh 1
rrange_fh range_fh vdd_fh 10k
rt4_fh t4_fh vdd_fh 10k
rt3_fh t3_fh 0 10k
rt2_fh t2_fh 0 10k
rt1_fh t1_fh 0 10k
rt0_fh t0_fh 0 10k
xfh vdd_fh 0 vref_fh range_fh t4_fh t3_fh t2_fh t1_fh t0_fh beicor
rload_fh vref_fh 0 1meg
cload_fh vref_fh 0 10p

vsup_fl sup_fl 0 pwl(0 0 10u {vdd})
rsup_fl sup_fl vdd_fl 1
rrange_fl range_fl 0 10k
rt4_fl t4_fl vdd_fl 10k
rt3_fl t3_fl 0 10k
rt2_fl t2_fl 0 10k
rt1_fl t1_fl 0 10k
rt0_fl t0_fl 0 10k
xfl vdd_fl 0 vref_fl range_fl t4_fl t3_fl t2_fl t1_fl t0_fl beicor
rload_fl vref_fl 0 1meg
cload_fl vref_fl 0 10p

vsup_sh sup_sh 0 pwl(0 0 1m {vdd})
rsup_sh sup_sh vdd_sh 1
rrange_sh range_sh vdd_sh 10k
rt4_sh t4_sh vdd_sh 10k
rt3_sh t3_sh 0 10k
rt2_sh t2_sh 0 10k
rt1_sh t1_sh 0 10k
rt0_sh t0_sh 0 10k
xsh vdd_sh 0 vref_sh range_sh t4_sh t3_sh t2_sh t1_sh t0_sh beicor
rload_sh vref_sh 0 1meg
cload_sh vref_sh 0 10p

vsup_sl sup_sl 0 pwl(0 0 1m {vdd})
rsup_sl sup_sl vdd_sl 1
rrange_sl range_sl 0 10k
rt4_sl t4_sl vdd_sl 10k
rt3_sl t3_sl 0 10k
rt2_sl t2_sl 0 10k
rt1_sl t1_sl 0 10k
rt0_sl t0_sl 0 10k
xsl vdd_sl 0 vref_sl range_sl t4_sl t3_sl t2_sl t1_sl t0_sl beicor
rload_sl vref_sl 0 1meg
cload_sl vref_sl 0 10p

* powered copies at the same corner: their operating point is each case's final state
vsup_rh sup_rh 0 dc {vdd}
rsup_rh sup_rh vdd_rh 1
rrange_rh range_rh vdd_rh 10k
rt4_rh t4_rh vdd_rh 10k
rt3_rh t3_rh 0 10k
rt2_rh t2_rh 0 10k
rt1_rh t1_rh 0 10k
rt0_rh t0_rh 0 10k
xrh vdd_rh 0 vref_rh range_rh t4_rh t3_rh t2_rh t1_rh t0_rh beicor
rload_rh vref_rh 0 1meg
cload_rh vref_rh 0 10p

vsup_rl sup_rl 0 dc {vdd}
rsup_rl sup_rl vdd_rl 1
rrange_rl range_rl 0 10k
rt4_rl t4_rl vdd_rl 10k
rt3_rl t3_rl 0 10k
rt2_rl t2_rl 0 10k
rt1_rl t1_rl 0 10k
rt0_rl t0_rl 0 10k
xrl vdd_rl 0 vref_rl range_rl t4_rl t3_rl t2_rl t1_rl t0_rl beicor
rload_rl vref_rl 0 1meg
cload_rl vref_rl 0 10p

.control
* The ramped copies are unpowered here. Newton and gmin stepping first, then the transient of a
* 10 us supply ramp (doc/failures/op-convergence.rst).
optran 1 1 0 50n 300u 10u
op
let released_rh = v(xrh.xstartup.released) gt 0.9 * v(vdd_rh)
let released_rl = v(xrl.xstartup.released) gt 0.9 * v(vdd_rl)
echo "op_released = $&released_rh"
echo "op_released = $&released_rl"
let final_rh = v(vref_rh)
let final_rl = v(vref_rl)
let core_rh = -i(vsup_rh) * 1e6
let core_rl = -i(vsup_rl) * 1e6
* the PTAT string carries about 60 mV in the working state; the low-current state leaves it near zero
let string_rh = v(xrh.xcore.b) - v(xrh.xcore.bot)
let string_rl = v(xrl.xcore.b) - v(xrl.xcore.bot)
echo "op_string_v = $&string_rh"
echo "op_string_v = $&string_rl"
echo "op_vref_v = $&final_rh"
echo "op_vref_v = $&final_rl"
echo "op_core_ua = $&core_rh"
echo "op_core_ua = $&core_rl"
save v(vref_fh) v(vref_fl) v(vref_sh) v(vref_sl)
* the transient's own operating point is the same ramp: the PWL supplies stay at zero in it, so
* the ramped copies start unpowered
tran 1u 1.2m 0 1u
meas tran at_fh find v(vref_fh) at=0.00011
meas tran end_fh find v(vref_fh) at=1.2m
let final = op1.final_rh
let core = op1.core_rh
let ptat = op1.string_rh
let released = op1.released_rh
let early = abs(at_fh / final - 1) * 100
let late = abs(end_fh / final - 1) * 100
let worst = early
if late > early
let worst = late
end
* 100 us after the ramp, and at the end so that a run that drifts off fails too
if released & core > 1 & ptat > 0.03 & final > 0.45 & final < 0.55
echo "# fh: 10u ramp, $&early % after 100 us, $&late % at the end"
echo "error_pct = $&worst"
else
echo "settle: case fh operating point is not the working state"
end
meas tran at_fl find v(vref_fl) at=0.00011
meas tran end_fl find v(vref_fl) at=1.2m
let final = op1.final_rl
let core = op1.core_rl
let ptat = op1.string_rl
let released = op1.released_rl
let early = abs(at_fl / final - 1) * 100
let late = abs(end_fl / final - 1) * 100
let worst = early
if late > early
let worst = late
end
* 100 us after the ramp, and at the end so that a run that drifts off fails too
if released & core > 1 & ptat > 0.03 & final > 0.225 & final < 0.275
echo "# fl: 10u ramp, $&early % after 100 us, $&late % at the end"
echo "error_pct = $&worst"
else
echo "settle: case fl operating point is not the working state"
end
meas tran at_sh find v(vref_sh) at=0.0011
meas tran end_sh find v(vref_sh) at=1.2m
let final = op1.final_rh
let core = op1.core_rh
let ptat = op1.string_rh
let released = op1.released_rh
let early = abs(at_sh / final - 1) * 100
let late = abs(end_sh / final - 1) * 100
let worst = early
if late > early
let worst = late
end
* 100 us after the ramp, and at the end so that a run that drifts off fails too
if released & core > 1 & ptat > 0.03 & final > 0.45 & final < 0.55
echo "# sh: 1m ramp, $&early % after 100 us, $&late % at the end"
echo "error_pct = $&worst"
else
echo "settle: case sh operating point is not the working state"
end
meas tran at_sl find v(vref_sl) at=0.0011
meas tran end_sl find v(vref_sl) at=1.2m
let final = op1.final_rl
let core = op1.core_rl
let ptat = op1.string_rl
let released = op1.released_rl
let early = abs(at_sl / final - 1) * 100
let late = abs(end_sl / final - 1) * 100
let worst = early
if late > early
let worst = late
end
* 100 us after the ramp, and at the end so that a run that drifts off fails too
if released & core > 1 & ptat > 0.03 & final > 0.225 & final < 0.275
echo "# sl: 1m ramp, $&early % after 100 us, $&late % at the end"
echo "error_pct = $&worst"
else
echo "settle: case sl operating point is not the working state"
end
.endc
.end
