* BEICOR output noise at 10 kHz, both ranges, from .noise at a checked operating point

.include spice/beicor.spice
.options method=gear reltol=1e-4 rshunt=1e14

* supplies through 1 ohm
vsup_h sup_h 0 dc {vdd} ac 1
rsup_h sup_h vdd_h 1
vsup_l sup_l 0 dc {vdd} ac 1
rsup_l sup_l vdd_l 1

* pins through 10 kohm, code 16
rrange_h range_h vdd_h 10k
rrange_l range_l 0 10k
rt4_h t4_h vdd_h 10k
rt3_h t3_h 0 10k
rt2_h t2_h 0 10k
rt1_h t1_h 0 10k
rt0_h t0_h 0 10k
rt4_l t4_l vdd_l 10k
rt3_l t3_l 0 10k
rt2_l t2_l 0 10k
rt1_l t1_l 0 10k
rt0_l t0_l 0 10k

xhigh vdd_h 0 vref_h range_h t4_h t3_h t2_h t1_h t0_h beicor
xlow vdd_l 0 vref_l range_l t4_l t3_l t2_l t1_l t0_l beicor

* load
rload_h vref_h 0 1meg
cload_h vref_h 0 10p
rload_l vref_l 0 1meg
cload_l vref_l 0 10p

.control
* The supply ramp's transient gives the operating point, but at a hot corner Newton and gmin
* stepping go first: there the ramp alone stopped with "timestep too small" (doc/failures/op-convergence.rst)
if $temp > 60
  optran 1 0 0 50n 300u 10u
else
  optran 0 0 0 50n 300u 10u
end
noise v(vref_h) vsup_h lin 1 10k 10k
let density = onoise_spectrum * 1e6
set noise_h = "$&density"
noise v(vref_l) vsup_l lin 1 10k 10k
let density = onoise_spectrum * 1e6
set noise_l = "$&density"
op
let released_high = v(xhigh.xstartup.released) gt 0.9 * v(vdd_h)
echo "op_released = $&released_high"
let released_low = v(xlow.xstartup.released) gt 0.9 * v(vdd_l)
echo "op_released = $&released_low"
let core_h = -i(vsup_h) * 1e6
let core_l = -i(vsup_l) * 1e6
* the PTAT string carries about 60 mV in the working state; the low-current state leaves it near zero
let string_h = v(xhigh.xcore.b) - v(xhigh.xcore.bot)
let string_l = v(xlow.xcore.b) - v(xlow.xcore.bot)
echo "op_string_v = $&string_h"
echo "op_string_v = $&string_l"
let vref_h0 = v(vref_h)
let vref_l0 = v(vref_l)
echo "op_core_ua = $&core_h"
echo "op_core_ua = $&core_l"
echo "op_vref_v = $&vref_h0"
echo "op_vref_v = $&vref_l0"

* .noise of ngspice is a small-signal estimate at the operating point
if released_high & core_h > 1 & string_h > 0.03 & vref_h0 > 0.45 & vref_h0 < 0.55
echo "density_uv = $noise_h"
else
echo "noise: the 0.50 V range is not in its working state"
end
if released_low & core_l > 1 & string_l > 0.03 & vref_l0 > 0.225 & vref_l0 < 0.275
echo "density_uv = $noise_l"
else
echo "noise: the 0.25 V range is not in its working state"
end

* density over frequency for the datasheet, after the figures so that it moves none of them.
* A swept noise analysis leaves its integrated plot current, so the spectrum is the plot before.
set wr_singlescale
noise v(vref_h) vsup_h dec 10 10 1meg
setplot previous
let sweep = onoise_spectrum * 1e6
wrdata noise_sweep_high.txt sweep
noise v(vref_l) vsup_l dec 10 10 1meg
setplot previous
let sweep = onoise_spectrum * 1e6
wrdata noise_sweep_low.txt sweep
.endc
.end
