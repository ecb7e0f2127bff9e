* BEICOR summing mirror, Q4 feed, cascode bias and range select
* Junction areas: as = ad = W * 0.29u, ps = pd = 2 (W + 0.29u), single finger.

.subckt summer vdd vss pg pv pn pcas q4 top mid range_high sense

* output current into R_ref: two PTAT units and two Vbe units
xtop_p1 top_p1 pg vdd vdd sg13_lv_pmos w=8u l=40u as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ core unit, gm/Id near 10 at 190 nA
xtop_p2 top_p2 pg vdd vdd sg13_lv_pmos w=8u l=40u as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ core unit
xtop_v1 top_v1 pv vdd vdd sg13_lv_pmos w=8u l=40u as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ core unit
xtop_v2 top_v2 pv vdd vdd sg13_lv_pmos w=8u l=40u as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ core unit
xtop_pc1 top pcas top_p1 vdd sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ core cascode
xtop_pc2 top pcas top_p2 vdd sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ core cascode
xtop_vc1 top pcas top_v1 vdd sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ core cascode
xtop_vc2 top pcas top_v2 vdd sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ core cascode

* Q4 feed, half the output current
xq4_p q4_p pg vdd vdd sg13_lv_pmos w=8u l=40u as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ core unit
xq4_v q4_v pv vdd vdd sg13_lv_pmos w=8u l=40u as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ core unit
xq4_pc q4 pcas q4_p vdd sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ core cascode
xq4_vc q4 pcas q4_v vdd sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u  $ core cascode

* I_NL out of R_ref
xnl_p nl_d pn vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ one of the core's eight I_NL units
* The diode must keep its drain well above a few VT: at 1 um x 20 um it sat at 0.12 V (27 C)
* and 0.06 V (100 C), and the sink at 0.5 V gave 18 to 45 % more than its input.
xnl_d nl_d nl_d vss vss sg13_lv_nmos w=0.15u l=100u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ diode, 0.18 to 0.26 V at 1 to 6 nA
xnl_s top nl_d vss vss sg13_lv_nmos w=0.15u l=100u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ sinks the copy from R_ref, within 2 %

* cascode bias
* pcas sits one weak diode below vdd, so every unit keeps about 0.2 V and every cascode 0.2 V over a 0.7 V core node at ss, -20 C
xbias_p nbias pg vdd vdd sg13_lv_pmos w=2u l=40u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ quarter unit, 48 nA
xbias_n nbias nbias vss vss sg13_lv_nmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ weak-inversion diode
xbias_sink pcas nbias vss vss sg13_lv_nmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ copy of the diode
xbias_d pcas pcas vdd vdd sg13_lv_pmos w=0.5u l=20u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ Vsg 0.53 V at tt, 0.23 V above the cascode's

* range select
xinv_p range_low range_high vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ logic
xinv_n range_low range_high vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ logic
xhigh_n sense range_high top vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ no current flows, size sets leakage only
xhigh_p sense range_low top vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ passes the 0.5 V tap at ss, 1.14 V
xlow_n sense range_low mid vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ no current flows
xlow_p sense range_high mid vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ passes the 0.25 V tap

* wire loads
xcw_top top vss cparasitic c=30f  $ route to the core's R_ref
xcw_q4 q4 vss cparasitic c=30f  $ route to the core's Q4
xcw_sense sense vss cparasitic c=20f  $ route to the buffer

.ends summer
