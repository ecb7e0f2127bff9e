* BEICOR start-up: holds pg and pv low until a copy of each line's current passes a trip current
* Junction areas: as = ad = W * 0.29u, ps = pd = 2 (W + 0.29u), single finger.

* The trip current is (vdd - Vbe) / R_s on rhigh, so it follows the core current over the res
* corners, and it rises with temperature roughly as the PTAT current does. While a line's copy
* carries less than the trip, its hold node sits at vss and a PMOS pull-down draws the line
* down. Once the copy wins, hold goes to vdd and the pull-down's gate sits 0.4 to 0.7 V above
* its source on the line, so only junction and gate leakage stays on pg and pv.
* The pull-downs let go over a fraction of a microsecond: released in a few nanoseconds, the
* loops' step stopped ngspice's transients with "timestep too small" in Q1.

.subckt startup vdd vss pg pv released

* trip reference
xrs1 vdd rs1 vss rhigh w=0.5u l=100u b=16  $ four 5 Mohm serpentines, about 32 nA at tt
xrs2 rs1 rs2 vss rhigh w=0.5u l=100u b=16
xrs3 rs2 rs3 vss rhigh w=0.5u l=100u b=16
xrs4 rs3 ref vss rhigh w=0.5u l=100u b=16
xqref1 ref ref vss vss npn13G2 selft=0
xqref2 ref ref vss vss npn13G2 selft=0
xqref3 ref ref vss vss npn13G2 selft=0
xqref4 ref ref vss vss npn13G2 selft=0

* pg detector
xsink_g1 det_g ref vss vss npn13G2 selft=0  $ trip current, half the reference
xsink_g2 det_g ref vss vss npn13G2 selft=0
xcopy_g det_g pg vdd vdd sg13_lv_pmos w=0.3u l=10u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ about 0.15 of a core unit; 3 um2, since its gate current stays on pg
xcdet_g det_g vss cap_cmim w=7u l=7u  $ keeps det_g low while the supply ramps
xinv_g1p det_gb det_g vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv_g1n det_gb det_g vss vss sg13_lv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv_g2p hold_g det_gb vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ with xchold_g, lets go of pg gradually
xchold_g hold_g vss cap_cmim w=7u l=7u
xinv_g2n hold_g det_gb vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* pv detector
xsink_v1 det_v ref vss vss npn13G2 selft=0
xsink_v2 det_v ref vss vss npn13G2 selft=0
xcopy_v det_v pv vdd vdd sg13_lv_pmos w=0.3u l=10u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xcdet_v det_v vss cap_cmim w=7u l=7u
xinv_v1p det_vb det_v vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv_v1n det_vb det_v vss vss sg13_lv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv_v2p hold_v det_vb vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xchold_v hold_v vss cap_cmim w=7u l=7u
xinv_v2n hold_v det_vb vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* released, both lines above their trip; a port, since it also holds A2's mirror line at pv in the core
xnand_pg released_b hold_g vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnand_pv released_b hold_v vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnand_ng released_b hold_g nand_mid vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xnand_nv nand_mid hold_v vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrel_p released released_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrel_n released released_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* pull-downs
xpull_g vss hold_g pg vdd sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ small, since its source junction stays on pg
xpull_v vss hold_v pv vdd sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u

.ends startup
