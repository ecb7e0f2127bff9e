* BEICOR output buffer
* Junction areas for single-finger MOS: as=ad=w*0.29u, ps=pd=2*(w+0.29u).

* One long NMOS of 5 um x 200 um, drawn as twenty 5 um x 10 um segments in series. The load
* mirror is built from these so that its threshold is that of the 10 um long output device, and
* the output stage stays at the mirror's voltage from -20 to 100 C. At 10 um x 200 um, with twice
* the gate on the mirror node, the output trailed a moving tap by about 1 mV for tens of
* microseconds after a supply ramp (ss, 100 C).
.subckt nmos_stack d g s vss
xseg1 d g n1 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg2 n1 g n2 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg3 n2 g n3 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg4 n3 g n4 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg5 n4 g n5 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg6 n5 g n6 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg7 n6 g n7 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg8 n7 g n8 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg9 n8 g n9 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg10 n9 g n10 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg11 n10 g n11 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg12 n11 g n12 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg13 n12 g n13 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg14 n13 g n14 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg15 n14 g n15 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg16 n15 g n16 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg17 n16 g n17 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg18 n17 g n18 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg19 n18 g n19 vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
xseg20 n19 g s vss sg13_lv_nmos w=5u l=10u as=1.45p ad=1.45p ps=10.58u pd=10.58u
.ends nmos_stack

.subckt buffer vdd vss pg pv inp out

* tail, one small pg copy and one small pv copy
xtail_p tail pg vdd vdd sg13_lv_pmos w=1u l=10u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xtail_v tail pv vdd vdd sg13_lv_pmos w=1u l=10u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* input pair, n-well on the common source
xin1 stage1 inp tail tail sg13_lv_pmos w=10u l=40u as=2.9p ad=2.9p ps=20.58u pd=20.58u $ 800 um2 a side over two units
xin2 stage1 inp tail tail sg13_lv_pmos w=10u l=40u as=2.9p ad=2.9p ps=20.58u pd=20.58u $ W/L 1/4 lifts the tail 0.3 V above a 0.25 V input at ff, 100 C
xfb1 mirror out tail tail sg13_lv_pmos w=10u l=40u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xfb2 mirror out tail tail sg13_lv_pmos w=10u l=40u as=2.9p ad=2.9p ps=20.58u pd=20.58u

* load mirror
xload_d mirror mirror vss vss nmos_stack
xload_o stage1 mirror vss vss nmos_stack

* leak match for the load gates
* The load gates leak at ff, 100 C, all of it from the diode side. The leak devices
* return the same current into the mirror node: their gates sit on lift, one load Vgs above
* the mirror, so they leak like the load. lift is a bias node, so their capacitance stays off
* the signal path, but while lift rises their channel couples its charge into the mirror.
xlift_p lift pg vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlift_v lift pv vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlift_upper lift lift lift_mid vss nmos_stack
xlift_lower lift_mid lift_mid vss vss nmos_stack
xleak1 mirror lift mirror vss sg13_lv_nmos w=10u l=10u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xleak2 mirror lift mirror vss sg13_lv_nmos w=10u l=10u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xleak3 mirror lift mirror vss sg13_lv_nmos w=10u l=10u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xleak4 mirror lift mirror vss sg13_lv_nmos w=10u l=10u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xleak5 mirror lift mirror vss sg13_lv_nmos w=10u l=10u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xleak6 mirror lift mirror vss sg13_lv_nmos w=10u l=10u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xleak7 mirror lift mirror vss sg13_lv_nmos w=10u l=6.8u as=2.9p ad=2.9p ps=20.58u pd=20.58u
xleak8 mirror lift mirror vss sg13_lv_nmos w=10u l=4u as=2.9p ad=2.9p ps=20.58u pd=20.58u $ 708 um2 in all, the two ranges balanced at ff, 100 C

* output stage, biased from a copy of the output current
* Five pg and five pv copies carry about 2.5 times the summer's output current, so the NMOS
* keeps at least 1.2 uA at ss, -20 C under the 0.5 uA load. Small copies keep their gate
* leak off pg and pv.
xdrv out stage1 vss vss sg13_lv_nmos w=3.95u l=10u as=1.1455p ad=1.1455p ps=8.48u pd=8.48u $ the load's current density at 2 uA
xsrc_p1 out pg vdd vdd sg13_lv_pmos w=2u l=10u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsrc_p2 out pg vdd vdd sg13_lv_pmos w=2u l=10u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsrc_p3 out pg vdd vdd sg13_lv_pmos w=2u l=10u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsrc_p4 out pg vdd vdd sg13_lv_pmos w=2u l=10u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsrc_p5 out pg vdd vdd sg13_lv_pmos w=2u l=10u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsrc_v1 out pv vdd vdd sg13_lv_pmos w=2u l=10u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsrc_v2 out pv vdd vdd sg13_lv_pmos w=2u l=10u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsrc_v3 out pv vdd vdd sg13_lv_pmos w=2u l=10u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsrc_v4 out pv vdd vdd sg13_lv_pmos w=2u l=10u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsrc_v5 out pv vdd vdd sg13_lv_pmos w=2u l=10u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* compensation
xrz stage1 zero vss rhigh w=1u l=350u $ about 0.5 Mohm, over ten times 1/gm of the output NMOS at 1.2 uA
xcc zero out cap_cmim w=64u l=64u $ Cc 6.1 pF, crossover near 35 kHz at tt
.ends buffer
