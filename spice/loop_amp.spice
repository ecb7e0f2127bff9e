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
.subckt loop_amp_vbe vdd vss inp inn out pcas nbias ncas hold

* input pair
* 250 um2 a side: 0.35 mV sigma, small next to the sinks' 3.8 mV, and a small gate on node e
* keeps its pole clear of the loop's crossover when fast and cold
xin_p fold_d inp tail vss sg13_lv_nmos w=20u l=12.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u
xin_n fold_o inn tail vss sg13_lv_nmos w=20u l=12.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u

* tail
xtail tail nbias vss vss sg13_lv_nmos w=0.65u l=20u as=0.1885p ad=0.1885p ps=1.88u pd=1.88u $ about 40 nA, sets the Vbe loop crossover below node e's pole

* adaptive bias
* A2's output can move pv by no more than its tail current, 1 mV/us into 43 pF. A replica pair
* on the same inputs splits its own tail into i1 and i2. While one side carries over twice the
* other, the excess, i1 - 2 i2 or i2 - 2 i1, is mirrored twice over into A2's tail, so that up to
* three times the tail current slews pv. At balance both differences are negative, the x nodes
* sit near vss, and the boost devices, as long as the tail, pass a few percent of it.
xr_p r1 inp rtail vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 4 um2 of gate on e; its offset only moves where the boost starts
xr_n r2 inn rtail vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xr_tail rtail nbias vss vss sg13_lv_nmos w=0.65u l=20u as=0.1885p ad=0.1885p ps=1.88u pd=1.88u $ equal to A2's tail
xr_d1 r1 r1 vdd vdd sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ i1
xr_d2 r2 r2 vdd vdd sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ i2
* x1 takes i1 - 2 i2
xr_c1a x1 r1 vdd vdd sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ i1 into x1
xr_c2a n2 r2 vdd vdd sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xr_n2 n2 n2 vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xr_n2c x1 n2 vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 2 i2 out of x1, the dead zone
xr_x1 x1 x1 vss vss sg13_lv_nmos w=0.65u l=20u as=0.1885p ad=0.1885p ps=1.88u pd=1.88u $ takes the excess
xr_b1 tail x1 vss vss sg13_lv_nmos w=1.3u l=20u as=0.377p ad=0.377p ps=3.18u pd=3.18u $ twice the excess into the tail
* x2 takes i2 - 2 i1
xr_c2b x2 r2 vdd vdd sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ i2 into x2
xr_c1b n1 r1 vdd vdd sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xr_n1 n1 n1 vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xr_n1c x2 n1 vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 2 i1 out of x2
xr_x2 x2 x2 vss vss sg13_lv_nmos w=0.65u l=20u as=0.1885p ad=0.1885p ps=1.88u pd=1.88u
xr_b2 tail x2 vss vss sg13_lv_nmos w=1.3u l=20u as=0.377p ad=0.377p ps=3.18u pd=3.18u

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

* wake switch
* Until the start-up has released both lines, the mirror line is held at pv, so that the mirror
* sources conduct from the release on and the sinks cannot pull pv the wrong way. Off, its two
* junctions leak alike onto the mirror line and pv, with millivolts across its channel.
xwake mirror hold out vdd sg13_lv_pmos w=0.5u l=2u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ long, so that the lines part gradually at release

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
* A folded first stage like A2's, without the leak match, since pn carries only the gates of a few
* small units, and without the adaptive bias, since pn has only 2.4 pF to move.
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
