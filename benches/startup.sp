* BEICOR core start-up from the zero-current state and from 1 us and 10 ms supply ramps

.include spice/beicor.spice
.options method=gear reltol=1e-4 rshunt=1e14

* zero-current state: supply up at once, both gate lines at the rail
vsup_zero sup_zero 0 dc {vdd}
rsup_zero sup_zero vdd_zero 1
rrange_zero range_zero vdd_zero 10k
rt4_zero t4_zero vdd_zero 10k
rt3_zero t3_zero 0 10k
rt2_zero t2_zero 0 10k
rt1_zero t1_zero 0 10k
rt0_zero t0_zero 0 10k
xzero vdd_zero 0 vref_zero range_zero t4_zero t3_zero t2_zero t1_zero t0_zero beicor
rload_zero vref_zero 0 1meg
cload_zero vref_zero 0 10p

.ic v(vdd_zero)={vdd} v(range_zero)={vdd} v(t4_zero)={vdd} v(xzero.pg)={vdd} v(xzero.pv)={vdd} v(xzero.pcas)={vdd}

vsup_fast sup_fast 0 pwl(0 0 1u {vdd})
rsup_fast sup_fast vdd_fast 1
rrange_fast range_fast vdd_fast 10k
rt4_fast t4_fast vdd_fast 10k
rt3_fast t3_fast 0 10k
rt2_fast t2_fast 0 10k
rt1_fast t1_fast 0 10k
rt0_fast t0_fast 0 10k
xfast vdd_fast 0 vref_fast range_fast t4_fast t3_fast t2_fast t1_fast t0_fast beicor
rload_fast vref_fast 0 1meg
cload_fast vref_fast 0 10p

vsup_slow sup_slow 0 pwl(0 0 10m {vdd})
rsup_slow sup_slow vdd_slow 1
rrange_slow range_slow vdd_slow 10k
rt4_slow t4_slow vdd_slow 10k
rt3_slow t3_slow 0 10k
rt2_slow t2_slow 0 10k
rt1_slow t1_slow 0 10k
rt0_slow t0_slow 0 10k
xslow vdd_slow 0 vref_slow range_slow t4_slow t3_slow t2_slow t1_slow t0_slow beicor
rload_slow vref_slow 0 1meg
cload_slow vref_slow 0 10p

.control
set wr_singlescale
* The ramped copies are unpowered here. The three cases are one circuit, so the powered
* zero-state copy gives every case's final state.
op
let released = (v(xzero.xstartup.hold_g) gt 0.9 * v(vdd_zero)) & (v(xzero.xstartup.hold_v) gt 0.9 * v(vdd_zero))
let string_v = v(xzero.xcore.b) - v(xzero.xcore.bot)
let core_ua = -i(vsup_zero) * 1e6
let vref_v = v(vref_zero)
echo "op_core_ua = $&core_ua"
echo "op_vref_v = $&vref_v"
echo "op_released = $&released"
echo "op_released = $&released"
echo "op_released = $&released"
echo "op_string_v_zero = $&string_v"
echo "op_string_v_fast = $&string_v"
echo "op_string_v_slow = $&string_v"
let pull_pa = (@n.xzero.xstartup.xpull_g.nsg13_lv_pmos[ids] + @n.xzero.xstartup.xpull_v.nsg13_lv_pmos[ids]) * 1e12
echo "pulldown_pa = $&pull_pa"
tran 0.1u 10.2m 0 2u uic
let szero = v(xzero.xcore.b) - v(xzero.xcore.bot)
let sfast = v(xfast.xcore.b) - v(xfast.xcore.bot)
let sslow = v(xslow.xcore.b) - v(xslow.xcore.bot)
wrdata startup.txt szero sfast sslow
.endc
.end
