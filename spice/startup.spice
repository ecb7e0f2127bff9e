* BEICOR start-up
* Junction areas: as = ad = W * 0.29u, ps = pd = 2 (W + 0.29u), single finger.
* Two equal halves, one for each gate line. Each half watches a core node that only a running
* loop lifts: Q1's node a for pg, the Vbe node e for pv. While the node sits low, a weak pull-up
* holds the half's detect node high, an inverter takes the hold node low and a PMOS pull-down
* draws the line towards vss. Once the watched node passes the NMOS threshold, detect falls,
* hold rises to vdd and the pull-down turns off with its gate about 0.5 V above its source: a
* reverse drive that leaves only junction leakage on the line at ff, 100 C.
* Waiting for a and e, rather than for a current copy on the line, keeps the lines pulled until
* the large input gates of A1 and A2 have charged, so neither loop is left to slew them.
* A PMOS pull-down cannot take its line below about its threshold.

.subckt startup vdd vss pg pv a e

* pg half, released by node a
xup_g det_g vss vdd vdd sg13_lv_pmos w=0.15u l=300u as=0.044p ad=0.044p ps=0.88u pd=0.88u  $ weak pull-up, about 18 nA; one long device, since the inner nodes of a stack stalled the transient
xdet_g det_g a vss vss sg13_lv_nmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ sinks the pull-up once a passes about its threshold
xinv_gp hold_g det_g vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ inverter, no static current
xinv_gn hold_g det_g vss vss sg13_lv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ inverter
xpull_g vss hold_g pg vdd sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ about 20 uA at 0.8 V on pg, none below 0.45 V

* pv half, released by node e
xup_v det_v vss vdd vdd sg13_lv_pmos w=0.15u l=300u as=0.044p ad=0.044p ps=0.88u pd=0.88u  $ weak pull-up, about 18 nA; one long device, since the inner nodes of a stack stalled the transient
xdet_v det_v e vss vss sg13_lv_nmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ sinks the pull-up once e passes about its threshold
xinv_vp hold_v det_v vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ inverter
xinv_vn hold_v det_v vss vss sg13_lv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ inverter
xpull_v vss hold_v pv vdd sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ pull-down on pv

.ends startup
