* BEICOR core start-up from the zero-current state, from supply ramps and with node e at 0 V

.include spice/beicor.spice
.options method=gear reltol=1e-4 rshunt=1e14

* zero-current state: supply up at once, pg, pv and pcas held at the rail until the run starts
vsup_zero sup_zero 0 dc {vdd}
rsup_zero sup_zero vdd_zero 1
vt4_zero t4_zero 0 dc {vdd}
vt3_zero t3_zero 0 dc 0
vt2_zero t2_zero 0 dc 0
vt1_zero t1_zero 0 dc 0
vt0_zero t0_zero 0 dc 0
rrange_zero range_zero vdd_zero 10k
xzero vdd_zero 0 vref_zero range_zero t4_zero t3_zero t2_zero t1_zero t0_zero beicor
rload_zero vref_zero 0 1meg
cload_zero vref_zero 0 10p
.ic v(xzero.pg)={vdd} v(xzero.pv)={vdd} v(xzero.pcas)={vdd}

* Vbe loop alone from e at 0 V, pv at the rail and the PTAT loop running
vsup_e sup_e 0 dc {vdd}
rsup_e sup_e vdd_e 1
rrange_e range_e vdd_e 10k
rt4_e t4_e vdd_e 10k
rt3_e t3_e 0 10k
rt2_e t2_e 0 10k
rt1_e t1_e 0 10k
rt0_e t0_e 0 10k
xe vdd_e 0 vref_e range_e t4_e t3_e t2_e t1_e t0_e beicor
rload_e vref_e 0 1meg
cload_e vref_e 0 10p
.ic v(xe.xcore.e)=0 v(xe.pv)={vdd}

* supply ramps of 1 us, 10 us, 1 ms and 10 ms
vsup_1u sup_1u 0 pwl(0 0 1u {vdd})
rsup_1u sup_1u vdd_1u 1
rrange_1u range_1u vdd_1u 10k
rt4_1u t4_1u vdd_1u 10k
rt3_1u t3_1u 0 10k
rt2_1u t2_1u 0 10k
rt1_1u t1_1u 0 10k
rt0_1u t0_1u 0 10k
x1u vdd_1u 0 vref_1u range_1u t4_1u t3_1u t2_1u t1_1u t0_1u beicor
rload_1u vref_1u 0 1meg
cload_1u vref_1u 0 10p

vsup_10u sup_10u 0 pwl(0 0 10u {vdd})
rsup_10u sup_10u vdd_10u 1
rrange_10u range_10u vdd_10u 10k
rt4_10u t4_10u vdd_10u 10k
rt3_10u t3_10u 0 10k
rt2_10u t2_10u 0 10k
rt1_10u t1_10u 0 10k
rt0_10u t0_10u 0 10k
x10u vdd_10u 0 vref_10u range_10u t4_10u t3_10u t2_10u t1_10u t0_10u beicor
rload_10u vref_10u 0 1meg
cload_10u vref_10u 0 10p

vsup_1m sup_1m 0 pwl(0 0 1m {vdd})
rsup_1m sup_1m vdd_1m 1
rrange_1m range_1m vdd_1m 10k
rt4_1m t4_1m vdd_1m 10k
rt3_1m t3_1m 0 10k
rt2_1m t2_1m 0 10k
rt1_1m t1_1m 0 10k
rt0_1m t0_1m 0 10k
x1m vdd_1m 0 vref_1m range_1m t4_1m t3_1m t2_1m t1_1m t0_1m beicor
rload_1m vref_1m 0 1meg
cload_1m vref_1m 0 10p

vsup_10m sup_10m 0 pwl(0 0 10m {vdd})
rsup_10m sup_10m vdd_10m 1
rrange_10m range_10m vdd_10m 10k
rt4_10m t4_10m vdd_10m 10k
rt3_10m t3_10m 0 10k
rt2_10m t2_10m 0 10k
rt1_10m t1_10m 0 10k
rt0_10m t0_10m 0 10k
x10m vdd_10m 0 vref_10m range_10m t4_10m t3_10m t2_10m t1_10m t0_10m beicor
rload_10m vref_10m 0 1meg
cload_10m vref_10m 0 10p

* Lone start-up for the trip points and the current it puts on pg and pv. A DC sweep lifts its
* lines from the working pg and pv until both detectors let go.
vsup_trip vdd_trip 0 dc {vdd}
vtrip_pg trip_pg_base 0 dc {vdd}
vtrip_pv trip_pv_base 0 dc {vdd}
vtrip_ramp trip_ramp 0 dc 0
btrip_pg trip_pg_drive 0 v = v(trip_pg_base) + v(trip_ramp)
btrip_pv trip_pv_drive 0 v = v(trip_pv_base) + v(trip_ramp)
vleak_pg trip_pg_drive trip_pg dc 0
vleak_pv trip_pv_drive trip_pv dc 0
xtrip vdd_trip 0 trip_pg trip_pv startup

* core units (source and cascode) on the lone start-up's lines and on the working lines
etrip_unit_g unit_g 0 trip_pg 0 1
xunit_g_src unit_g_s unit_g vdd_trip vdd_trip sg13_lv_pmos w=8u l=40u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xunit_g_cas unit_g_d unit_g_cas unit_g_s vdd_trip sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u
vunit_g_cas unit_g_cas 0 dc 0
vunit_g_d unit_g_d 0 dc 0
etrip_unit_v unit_v 0 trip_pv 0 1
xunit_v_src unit_v_s unit_v vdd_trip vdd_trip sg13_lv_pmos w=8u l=40u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xunit_v_cas unit_v_d unit_v_cas unit_v_s vdd_trip sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u
vunit_v_cas unit_v_cas 0 dc 0
vunit_v_d unit_v_d 0 dc 0
vcode0_g code0_g 0 dc {vdd}
xcode0_src code0_s code0_g vdd_trip vdd_trip sg13_lv_pmos w=8u l=40u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xcode0_cas code0_d code0_cas code0_s vdd_trip sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u
vcode0_cas code0_cas 0 dc 0
vcode0_d code0_d 0 dc 0
vcode31_g code31_g 0 dc {vdd}
xcode31_src code31_s code31_g vdd_trip vdd_trip sg13_lv_pmos w=8u l=40u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xcode31_cas code31_d code31_cas code31_s vdd_trip sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u
vcode31_cas code31_cas 0 dc 0
vcode31_d code31_d 0 dc 0
vwork_v_g work_v_g 0 dc {vdd}
xwork_v_src work_v_s work_v_g vdd_trip vdd_trip sg13_lv_pmos w=8u l=40u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xwork_v_cas work_v_d work_v_cas work_v_s vdd_trip sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u
vwork_v_cas work_v_cas 0 dc 0
vwork_v_d work_v_d 0 dc 0

.control
set wr_singlescale

* Final state: xzero powered, at code 16, then at codes 0 and 31 for the trip ratio. The other
* copies are unpowered here, and .ic only acts on the transient.
op
let released = v(xzero.xstartup.released) gt 0.9 * v(vdd_zero)
let core_ua = -i(vsup_zero) * 1e6
let vref_v = v(vref_zero)
let string_v = v(xzero.xcore.b) - v(xzero.xcore.bot)
let e_v = v(xzero.xcore.e)
let vdd_v = v(vdd_trip)
echo "op_core_ua = $&core_ua"
echo "op_vref_v = $&vref_v"
echo "op_released = $&released"
echo "op_string_v = $&string_v"
echo "op_e_v = $&e_v"
echo "op_vdd_v = $&vdd_v"
let pg_v = v(xzero.pg)
let pv_v = v(xzero.pv)
let pcas_v = v(xzero.pcas)
let a_v = v(xzero.xcore.a)
alter vtrip_pg dc = $&pg_v
alter vtrip_pv dc = $&pv_v
alter vunit_g_cas dc = $&pcas_v
alter vunit_g_d dc = $&a_v
alter vunit_v_cas dc = $&pcas_v
alter vunit_v_d dc = $&e_v
alter vwork_v_g dc = $&pv_v
alter vwork_v_cas dc = $&pcas_v
alter vwork_v_d dc = $&e_v

alter vt4_zero dc = 0
op
let released = v(xzero.xstartup.released) gt 0.9 * v(vdd_zero)
let core_ua = -i(vsup_zero) * 1e6
let vref_v = v(vref_zero)
echo "op_core_ua = $&core_ua"
echo "op_vref_v = $&vref_v"
echo "op_released = $&released"
let pg_v = v(xzero.pg)
let pcas_v = v(xzero.pcas)
let a_v = v(xzero.xcore.a)
alter vcode0_g dc = $&pg_v
alter vcode0_cas dc = $&pcas_v
alter vcode0_d dc = $&a_v

let high_v = v(vdd_trip)
alter vt4_zero dc = $&high_v
alter vt3_zero dc = $&high_v
alter vt2_zero dc = $&high_v
alter vt1_zero dc = $&high_v
alter vt0_zero dc = $&high_v
op
let released = v(xzero.xstartup.released) gt 0.9 * v(vdd_zero)
let core_ua = -i(vsup_zero) * 1e6
let vref_v = v(vref_zero)
echo "op_core_ua = $&core_ua"
echo "op_vref_v = $&vref_v"
echo "op_released = $&released"
let pg_v = v(xzero.pg)
let pcas_v = v(xzero.pcas)
let a_v = v(xzero.xcore.a)
alter vcode31_g dc = $&pg_v
alter vcode31_cas dc = $&pcas_v
alter vcode31_d dc = $&a_v

alter vt3_zero dc = 0
alter vt2_zero dc = 0
alter vt1_zero dc = 0
alter vt0_zero dc = 0

dc vtrip_ramp 0 0.15 1.5m
wrdata trip.txt v(xtrip.g_ok) v(xtrip.v_ok) i(vleak_pg) i(vleak_pv) i(vunit_g_d) i(vunit_v_d)
+ i(vcode0_d) i(vcode31_d) i(vwork_v_d)

* every case in one run; the ramped copies start unpowered
save v(xzero.xcore.b) v(xzero.xcore.bot) v(xzero.xcore.e) v(xe.xcore.b) v(xe.xcore.bot) v(xe.xcore.e)
+ v(x1u.xcore.b) v(x1u.xcore.bot) v(x1u.xcore.e) v(x10u.xcore.b) v(x10u.xcore.bot) v(x10u.xcore.e)
+ v(x1m.xcore.b) v(x1m.xcore.bot) v(x1m.xcore.e) v(x10m.xcore.b) v(x10m.xcore.bot) v(x10m.xcore.e)
tran 0.2u 10.1m 0 2u
let s_zero = v(xzero.xcore.b) - v(xzero.xcore.bot)
let s_e = v(xe.xcore.b) - v(xe.xcore.bot)
let s_1u = v(x1u.xcore.b) - v(x1u.xcore.bot)
let s_10u = v(x10u.xcore.b) - v(x10u.xcore.bot)
let s_1m = v(x1m.xcore.b) - v(x1m.xcore.bot)
let s_10m = v(x10m.xcore.b) - v(x10m.xcore.bot)
wrdata startup.txt s_zero s_e s_1u s_10u s_1m s_10m
+ v(xzero.xcore.e) v(xe.xcore.e) v(x1u.xcore.e) v(x10u.xcore.e) v(x1m.xcore.e) v(x10m.xcore.e)
.endc
.end
