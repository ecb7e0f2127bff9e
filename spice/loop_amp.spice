* BEICOR core loop amplifiers: NMOS input, folded PMOS cascode, PMOS mirror at the top
* Junction areas follow as=ad=w*0.29u, ps=pd=2*(w+0.29u) for one finger.

* PTAT loop (A1)
.subckt loop_amp_ptat vdd vss inp inn out pcas nbias ncas

* input pair
xin_p fold_d inp tail vss sg13_lv_nmos w=60u l=30u as=17.4p ad=17.4p ps=120.58u pd=120.58u $ 1800 um2 for 0.13 mV sigma
xin_n fold_o inn tail vss sg13_lv_nmos w=60u l=30u as=17.4p ad=17.4p ps=120.58u pd=120.58u

* tail, four bias units
xtail1 tail nbias vss vss sg13_lv_nmos w=2u l=20u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail2 tail nbias vss vss sg13_lv_nmos w=2u l=20u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail3 tail nbias vss vss sg13_lv_nmos w=2u l=20u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtail4 tail nbias vss vss sg13_lv_nmos w=2u l=20u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* The folding sources are the mirror, closed through the d-side cascode onto its sink. At the
* core units' current density the mirror line sits within a few mV of the line driven.
* mirror sources, 2.5 units a side
xsrc_d1 fold_d mirror vdd vdd sg13_lv_pmos w=4u l=40u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc_d2 fold_d mirror vdd vdd sg13_lv_pmos w=4u l=40u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc_d3 fold_d mirror vdd vdd sg13_lv_pmos w=4u l=40u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc_d4 fold_d mirror vdd vdd sg13_lv_pmos w=4u l=40u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc_d5 fold_d mirror vdd vdd sg13_lv_pmos w=4u l=40u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc_o1 fold_o mirror vdd vdd sg13_lv_pmos w=4u l=40u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc_o2 fold_o mirror vdd vdd sg13_lv_pmos w=4u l=40u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc_o3 fold_o mirror vdd vdd sg13_lv_pmos w=4u l=40u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc_o4 fold_o mirror vdd vdd sg13_lv_pmos w=4u l=40u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc_o5 fold_o mirror vdd vdd sg13_lv_pmos w=4u l=40u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* folded cascodes
xcas_d mirror pcas fold_d vdd sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcas_o out pcas fold_o vdd sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* cascoded sinks at 1.5 unit currents
* The output can pull pg down by no more than its sink current, and that limits how fast
* the PTAT loop recovers after start-up and on a slow supply ramp.
xsinkc_d mirror ncas sink_d vss sg13_lv_nmos w=6u l=20u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsinkc_o out ncas sink_o vss sg13_lv_nmos w=6u l=20u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsink_d sink_d nbias vss vss sg13_lv_nmos w=6u l=20u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xsink_o sink_o nbias vss vss sg13_lv_nmos w=6u l=20u as=1.74p ad=1.74p ps=12.58u pd=12.58u

* The PMOS gates on the driven line leak nA into it when hot, and the output would need mV of
* input offset to sink that. The mirror sources and these devices put the same leak on the
* mirror line, so the sinks cancel it. Resize them with the offsets bench whenever a block
* adds or removes PMOS gate area on the line.
* leak match for pg, 144 um2
xleak1 vdd mirror vdd vdd sg13_lv_pmos w=8u l=18u as=2.32p ad=2.32p ps=16.58u pd=16.58u

* compensation on the gate line, 22 pF
xcomp1 out vdd cap_cmim w=70u l=70u
xcomp2 out vdd cap_cmim w=70u l=70u
xcomp3 out vdd cap_cmim w=70u l=70u
.ends loop_amp_ptat

* Vbe loop (A2)
.subckt loop_amp_vbe vdd vss inp inn out pcas nbias ncas

* input pair
xin_p fold_d inp tail vss sg13_lv_nmos w=40u l=25u as=11.6p ad=11.6p ps=80.58u pd=80.58u $ 1000 um2 for 0.17 mV sigma
xin_n fold_o inn tail vss sg13_lv_nmos w=40u l=25u as=11.6p ad=11.6p ps=80.58u pd=80.58u

* tail
xtail tail nbias vss vss sg13_lv_nmos w=0.65u l=20u as=0.1885p ad=0.1885p ps=1.88u pd=1.88u $ about 40 nA, sets the Vbe loop crossover below node e's pole

* mirror sources, one pv unit a side, at the pv units' current density
xsrc_d1 fold_d mirror vdd vdd sg13_lv_pmos w=4u l=40u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc_d2 fold_d mirror vdd vdd sg13_lv_pmos w=4u l=40u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc_o1 fold_o mirror vdd vdd sg13_lv_pmos w=4u l=40u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsrc_o2 fold_o mirror vdd vdd sg13_lv_pmos w=4u l=40u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* folded cascodes
xcas_d mirror pcas fold_d vdd sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcas_o out pcas fold_o vdd sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* cascoded sinks
* The sinks carry most of the mirror current so that the mirror line's pole stays well above
* the loop's crossover with the leak devices on it. They make up for the small tail, so that
* the mirror sources keep the pv units' current density and the leak match holds.
xsinkc_d mirror ncas sink_d vss sg13_lv_nmos w=3.3u l=20u as=0.957p ad=0.957p ps=7.18u pd=7.18u
xsinkc_o out ncas sink_o vss sg13_lv_nmos w=3.3u l=20u as=0.957p ad=0.957p ps=7.18u pd=7.18u
xsink_d sink_d nbias vss vss sg13_lv_nmos w=3.3u l=20u as=0.957p ad=0.957p ps=7.18u pd=7.18u
xsink_o sink_o nbias vss vss sg13_lv_nmos w=3.3u l=20u as=0.957p ad=0.957p ps=7.18u pd=7.18u

* leak match for pv, 612 um2
xleak1 vdd mirror vdd vdd sg13_lv_pmos w=8u l=38.25u as=2.32p ad=2.32p ps=16.58u pd=16.58u
xleak2 vdd mirror vdd vdd sg13_lv_pmos w=8u l=38.25u as=2.32p ad=2.32p ps=16.58u pd=16.58u

* compensation on the gate line, 22 pF
xcomp1 out vdd cap_cmim w=60u l=60u
xcomp2 out vdd cap_cmim w=60u l=60u
xcomp3 out vdd cap_cmim w=60u l=60u
xcomp4 out vdd cap_cmim w=60u l=60u
.ends loop_amp_vbe

* curvature loop (A3)
* A2's first stage without the leak match, since pn carries only the gates of a few small units.
* Small mirror sources keep their own gate leak off the offset.
.subckt loop_amp_nl vdd vss inp inn out pcas nbias ncas

* input pair
xin_p fold_d inp tail vss sg13_lv_nmos w=40u l=25u as=11.6p ad=11.6p ps=80.58u pd=80.58u $ 1000 um2 for 0.17 mV sigma
xin_n fold_o inn tail vss sg13_lv_nmos w=40u l=25u as=11.6p ad=11.6p ps=80.58u pd=80.58u

* tail
xtail tail nbias vss vss sg13_lv_nmos w=1.3u l=20u as=0.377p ad=0.377p ps=3.18u pd=3.18u $ about 80 nA

* mirror sources, short, since nothing on pn needs their gate leak matched
xsrc_d1 fold_d mirror vdd vdd sg13_lv_pmos w=1u l=10u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsrc_d2 fold_d mirror vdd vdd sg13_lv_pmos w=1u l=10u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsrc_o1 fold_o mirror vdd vdd sg13_lv_pmos w=1u l=10u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsrc_o2 fold_o mirror vdd vdd sg13_lv_pmos w=1u l=10u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* folded cascodes
xcas_d mirror pcas fold_d vdd sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xcas_o out pcas fold_o vdd sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* cascoded sinks
xsinkc_d mirror ncas sink_d vss sg13_lv_nmos w=3u l=20u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xsinkc_o out ncas sink_o vss sg13_lv_nmos w=3u l=20u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xsink_d sink_d nbias vss vss sg13_lv_nmos w=3u l=20u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xsink_o sink_o nbias vss vss sg13_lv_nmos w=3u l=20u as=0.87p ad=0.87p ps=6.58u pd=6.58u
.ends loop_amp_nl
