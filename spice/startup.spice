* BEICOR start-up
* Junction areas: as = ad = W * 0.29u, ps = pd = 2 (W + 0.29u), single finger.
* Each gate line has a small PMOS copy that must outrun a trip current taken from
* (vdd - Vbe) / R_s. While it does not, the line is pulled towards vss.

.subckt startup vdd vss pg pv

* reference current
xrs1 vdd rs1 vss rhigh w=0.5u l=100u b=16  $ four 5 Mohm serpentines, 32 nA at tt
xrs2 rs1 rs2 vss rhigh w=0.5u l=100u b=16
xrs3 rs2 rs3 vss rhigh w=0.5u l=100u b=16
xrs4 rs3 ref vss rhigh w=0.5u l=100u b=16
xqref1 ref ref vss vss npn13G2 selft=0
xqref2 ref ref vss vss npn13G2 selft=0
xqref3 ref ref vss vss npn13G2 selft=0
xqref4 ref ref vss vss npn13G2 selft=0

* pg detector
xqsink_g1 det_g ref vss vss npn13G2 selft=0  $ trip current, half the reference
xqsink_g2 det_g ref vss vss npn13G2 selft=0
xcopy_g det_g pg vdd vdd sg13_lv_pmos w=0.5u l=17u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ 10 um2, gate current on pg 30 pA at ff, 100 C
xcdet_g det_g vss cap_cmim w=7u l=7u  $ keeps det_g low while the supply ramps
xinv_g1p det_gb det_g vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv_g1n det_gb det_g vss vss sg13_lv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv_g2p g_ok det_gb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv_g2n g_ok det_gb vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* pv detector
xqsink_v1 det_v ref vss vss npn13G2 selft=0
xqsink_v2 det_v ref vss vss npn13G2 selft=0
xcopy_v det_v pv vdd vdd sg13_lv_pmos w=0.5u l=17u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcdet_v det_v vss cap_cmim w=7u l=7u
xinv_v1p det_vb det_v vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv_v1n det_vb det_v vss vss sg13_lv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv_v2p v_ok det_vb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv_v2n v_ok det_vb vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* released: both lines above their trip
xnand_pg released_b g_ok vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnand_pv released_b v_ok vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnand_ng released_b g_ok nand_mid vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnand_nv nand_mid v_ok vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrel_p released released_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrel_n released released_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* Pull-downs. Once a line is up, the gate sits at vdd and the source on the line 0.4 to 0.7 V
* lower, so only the junction and gate leakage of a 0.5 um device stays on the line.
xpull_g vss g_ok pg vdd sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xpull_v vss v_ok pv vdd sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u

.ends startup
