* BEICOR core: PTAT generator with its tap selector, Vbe and curvature cell, loop amplifiers
* Junction areas follow as=ad=w*0.29u, ps=pd=2*(w+0.29u) for one finger.
* Every npn13G2 has selft=0. A unit dissipates under 0.1 uW, well under a millikelvin of
* self-heating, and the kit's thermal node stalled ngspice's transients near zero current.

.include loop_amp.spice
.include resistors.spice
.include decoder.spice

.subckt core vdd vss trim4 trim3 trim2 trim1 trim0 pg pv pn pcas q4 top mid released

* Q1, 20 units
xq1_1 a a vss vss npn13G2 selft=0
xq1_2 a a vss vss npn13G2 selft=0
xq1_3 a a vss vss npn13G2 selft=0
xq1_4 a a vss vss npn13G2 selft=0
xq1_5 a a vss vss npn13G2 selft=0
xq1_6 a a vss vss npn13G2 selft=0
xq1_7 a a vss vss npn13G2 selft=0
xq1_8 a a vss vss npn13G2 selft=0
xq1_9 a a vss vss npn13G2 selft=0
xq1_10 a a vss vss npn13G2 selft=0
xq1_11 a a vss vss npn13G2 selft=0
xq1_12 a a vss vss npn13G2 selft=0
xq1_13 a a vss vss npn13G2 selft=0
xq1_14 a a vss vss npn13G2 selft=0
xq1_15 a a vss vss npn13G2 selft=0
xq1_16 a a vss vss npn13G2 selft=0
xq1_17 a a vss vss npn13G2 selft=0
xq1_18 a a vss vss npn13G2 selft=0
xq1_19 a a vss vss npn13G2 selft=0
xq1_20 a a vss vss npn13G2 selft=0

* Q2, 160 units
xq2_1 bot bot vss vss npn13G2 selft=0
xq2_2 bot bot vss vss npn13G2 selft=0
xq2_3 bot bot vss vss npn13G2 selft=0
xq2_4 bot bot vss vss npn13G2 selft=0
xq2_5 bot bot vss vss npn13G2 selft=0
xq2_6 bot bot vss vss npn13G2 selft=0
xq2_7 bot bot vss vss npn13G2 selft=0
xq2_8 bot bot vss vss npn13G2 selft=0
xq2_9 bot bot vss vss npn13G2 selft=0
xq2_10 bot bot vss vss npn13G2 selft=0
xq2_11 bot bot vss vss npn13G2 selft=0
xq2_12 bot bot vss vss npn13G2 selft=0
xq2_13 bot bot vss vss npn13G2 selft=0
xq2_14 bot bot vss vss npn13G2 selft=0
xq2_15 bot bot vss vss npn13G2 selft=0
xq2_16 bot bot vss vss npn13G2 selft=0
xq2_17 bot bot vss vss npn13G2 selft=0
xq2_18 bot bot vss vss npn13G2 selft=0
xq2_19 bot bot vss vss npn13G2 selft=0
xq2_20 bot bot vss vss npn13G2 selft=0
xq2_21 bot bot vss vss npn13G2 selft=0
xq2_22 bot bot vss vss npn13G2 selft=0
xq2_23 bot bot vss vss npn13G2 selft=0
xq2_24 bot bot vss vss npn13G2 selft=0
xq2_25 bot bot vss vss npn13G2 selft=0
xq2_26 bot bot vss vss npn13G2 selft=0
xq2_27 bot bot vss vss npn13G2 selft=0
xq2_28 bot bot vss vss npn13G2 selft=0
xq2_29 bot bot vss vss npn13G2 selft=0
xq2_30 bot bot vss vss npn13G2 selft=0
xq2_31 bot bot vss vss npn13G2 selft=0
xq2_32 bot bot vss vss npn13G2 selft=0
xq2_33 bot bot vss vss npn13G2 selft=0
xq2_34 bot bot vss vss npn13G2 selft=0
xq2_35 bot bot vss vss npn13G2 selft=0
xq2_36 bot bot vss vss npn13G2 selft=0
xq2_37 bot bot vss vss npn13G2 selft=0
xq2_38 bot bot vss vss npn13G2 selft=0
xq2_39 bot bot vss vss npn13G2 selft=0
xq2_40 bot bot vss vss npn13G2 selft=0
xq2_41 bot bot vss vss npn13G2 selft=0
xq2_42 bot bot vss vss npn13G2 selft=0
xq2_43 bot bot vss vss npn13G2 selft=0
xq2_44 bot bot vss vss npn13G2 selft=0
xq2_45 bot bot vss vss npn13G2 selft=0
xq2_46 bot bot vss vss npn13G2 selft=0
xq2_47 bot bot vss vss npn13G2 selft=0
xq2_48 bot bot vss vss npn13G2 selft=0
xq2_49 bot bot vss vss npn13G2 selft=0
xq2_50 bot bot vss vss npn13G2 selft=0
xq2_51 bot bot vss vss npn13G2 selft=0
xq2_52 bot bot vss vss npn13G2 selft=0
xq2_53 bot bot vss vss npn13G2 selft=0
xq2_54 bot bot vss vss npn13G2 selft=0
xq2_55 bot bot vss vss npn13G2 selft=0
xq2_56 bot bot vss vss npn13G2 selft=0
xq2_57 bot bot vss vss npn13G2 selft=0
xq2_58 bot bot vss vss npn13G2 selft=0
xq2_59 bot bot vss vss npn13G2 selft=0
xq2_60 bot bot vss vss npn13G2 selft=0
xq2_61 bot bot vss vss npn13G2 selft=0
xq2_62 bot bot vss vss npn13G2 selft=0
xq2_63 bot bot vss vss npn13G2 selft=0
xq2_64 bot bot vss vss npn13G2 selft=0
xq2_65 bot bot vss vss npn13G2 selft=0
xq2_66 bot bot vss vss npn13G2 selft=0
xq2_67 bot bot vss vss npn13G2 selft=0
xq2_68 bot bot vss vss npn13G2 selft=0
xq2_69 bot bot vss vss npn13G2 selft=0
xq2_70 bot bot vss vss npn13G2 selft=0
xq2_71 bot bot vss vss npn13G2 selft=0
xq2_72 bot bot vss vss npn13G2 selft=0
xq2_73 bot bot vss vss npn13G2 selft=0
xq2_74 bot bot vss vss npn13G2 selft=0
xq2_75 bot bot vss vss npn13G2 selft=0
xq2_76 bot bot vss vss npn13G2 selft=0
xq2_77 bot bot vss vss npn13G2 selft=0
xq2_78 bot bot vss vss npn13G2 selft=0
xq2_79 bot bot vss vss npn13G2 selft=0
xq2_80 bot bot vss vss npn13G2 selft=0
xq2_81 bot bot vss vss npn13G2 selft=0
xq2_82 bot bot vss vss npn13G2 selft=0
xq2_83 bot bot vss vss npn13G2 selft=0
xq2_84 bot bot vss vss npn13G2 selft=0
xq2_85 bot bot vss vss npn13G2 selft=0
xq2_86 bot bot vss vss npn13G2 selft=0
xq2_87 bot bot vss vss npn13G2 selft=0
xq2_88 bot bot vss vss npn13G2 selft=0
xq2_89 bot bot vss vss npn13G2 selft=0
xq2_90 bot bot vss vss npn13G2 selft=0
xq2_91 bot bot vss vss npn13G2 selft=0
xq2_92 bot bot vss vss npn13G2 selft=0
xq2_93 bot bot vss vss npn13G2 selft=0
xq2_94 bot bot vss vss npn13G2 selft=0
xq2_95 bot bot vss vss npn13G2 selft=0
xq2_96 bot bot vss vss npn13G2 selft=0
xq2_97 bot bot vss vss npn13G2 selft=0
xq2_98 bot bot vss vss npn13G2 selft=0
xq2_99 bot bot vss vss npn13G2 selft=0
xq2_100 bot bot vss vss npn13G2 selft=0
xq2_101 bot bot vss vss npn13G2 selft=0
xq2_102 bot bot vss vss npn13G2 selft=0
xq2_103 bot bot vss vss npn13G2 selft=0
xq2_104 bot bot vss vss npn13G2 selft=0
xq2_105 bot bot vss vss npn13G2 selft=0
xq2_106 bot bot vss vss npn13G2 selft=0
xq2_107 bot bot vss vss npn13G2 selft=0
xq2_108 bot bot vss vss npn13G2 selft=0
xq2_109 bot bot vss vss npn13G2 selft=0
xq2_110 bot bot vss vss npn13G2 selft=0
xq2_111 bot bot vss vss npn13G2 selft=0
xq2_112 bot bot vss vss npn13G2 selft=0
xq2_113 bot bot vss vss npn13G2 selft=0
xq2_114 bot bot vss vss npn13G2 selft=0
xq2_115 bot bot vss vss npn13G2 selft=0
xq2_116 bot bot vss vss npn13G2 selft=0
xq2_117 bot bot vss vss npn13G2 selft=0
xq2_118 bot bot vss vss npn13G2 selft=0
xq2_119 bot bot vss vss npn13G2 selft=0
xq2_120 bot bot vss vss npn13G2 selft=0
xq2_121 bot bot vss vss npn13G2 selft=0
xq2_122 bot bot vss vss npn13G2 selft=0
xq2_123 bot bot vss vss npn13G2 selft=0
xq2_124 bot bot vss vss npn13G2 selft=0
xq2_125 bot bot vss vss npn13G2 selft=0
xq2_126 bot bot vss vss npn13G2 selft=0
xq2_127 bot bot vss vss npn13G2 selft=0
xq2_128 bot bot vss vss npn13G2 selft=0
xq2_129 bot bot vss vss npn13G2 selft=0
xq2_130 bot bot vss vss npn13G2 selft=0
xq2_131 bot bot vss vss npn13G2 selft=0
xq2_132 bot bot vss vss npn13G2 selft=0
xq2_133 bot bot vss vss npn13G2 selft=0
xq2_134 bot bot vss vss npn13G2 selft=0
xq2_135 bot bot vss vss npn13G2 selft=0
xq2_136 bot bot vss vss npn13G2 selft=0
xq2_137 bot bot vss vss npn13G2 selft=0
xq2_138 bot bot vss vss npn13G2 selft=0
xq2_139 bot bot vss vss npn13G2 selft=0
xq2_140 bot bot vss vss npn13G2 selft=0
xq2_141 bot bot vss vss npn13G2 selft=0
xq2_142 bot bot vss vss npn13G2 selft=0
xq2_143 bot bot vss vss npn13G2 selft=0
xq2_144 bot bot vss vss npn13G2 selft=0
xq2_145 bot bot vss vss npn13G2 selft=0
xq2_146 bot bot vss vss npn13G2 selft=0
xq2_147 bot bot vss vss npn13G2 selft=0
xq2_148 bot bot vss vss npn13G2 selft=0
xq2_149 bot bot vss vss npn13G2 selft=0
xq2_150 bot bot vss vss npn13G2 selft=0
xq2_151 bot bot vss vss npn13G2 selft=0
xq2_152 bot bot vss vss npn13G2 selft=0
xq2_153 bot bot vss vss npn13G2 selft=0
xq2_154 bot bot vss vss npn13G2 selft=0
xq2_155 bot bot vss vss npn13G2 selft=0
xq2_156 bot bot vss vss npn13G2 selft=0
xq2_157 bot bot vss vss npn13G2 selft=0
xq2_158 bot bot vss vss npn13G2 selft=0
xq2_159 bot bot vss vss npn13G2 selft=0
xq2_160 bot bot vss vss npn13G2 selft=0

* R1 string
xr1 b t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 bot vss r1_string

* PTAT sources
xpa_src a_mid pg vdd vdd sg13_lv_pmos w=8u l=40u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ PMOS unit
xpa_cas a pcas a_mid vdd sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ unit cascode
xpb_src b_mid pg vdd vdd sg13_lv_pmos w=8u l=40u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ PMOS unit
xpb_cas b pcas b_mid vdd sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ unit cascode

* tap decoder
xdec vdd vss trim4 trim3 trim2 trim1 trim0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 decoder

* tap selector, one switch on
* At ss, -20 C, 1.14 V a 0.65 V tap leaves 0.49 V of gate drive: 1 um x 0.5 um gives about
* 32 kohm there, while the shorter 0.13 um device sits near its higher threshold at 1.3 Mohm.
xsw0 b sel0 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ 32 kohm at ss, -20 C, 1.14 V
xsw1 t1 sel1 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw2 t2 sel2 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw3 t3 sel3 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw4 t4 sel4 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw5 t5 sel5 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw6 t6 sel6 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw7 t7 sel7 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw8 t8 sel8 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw9 t9 sel9 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw10 t10 sel10 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw11 t11 sel11 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw12 t12 sel12 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw13 t13 sel13 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw14 t14 sel14 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw15 t15 sel15 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw16 t16 sel16 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw17 t17 sel17 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw18 t18 sel18 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw19 t19 sel19 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw20 t20 sel20 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw21 t21 sel21 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw22 t22 sel22 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw23 t23 sel23 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw24 t24 sel24 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw25 t25 sel25 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw26 t26 sel26 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw27 t27 sel27 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw28 t28 sel28 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw29 t29 sel29 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw30 t30 sel30 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsw31 t31 sel31 tap vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* matched switch to A1's other input
xsw_a a vdd a_sense vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ equal to xsw<k>, so its gate current into a matches the tap's

* dummy collectors on node a
* Q2's 160 collectors leak to the substrate at 100 C and Q1's 20 only an eighth of that. These
* 140 units carry no current but give node a the same collector area, so the leak cancels in dVbe.
* Collector and base sit on a as in Q1, the emitters on one open net: with all three terminals
* on a, ngspice's Newton did not converge on even one such device, and the open emitter moves
* each unit's leak by under 1 % (0.585 against 0.580 pA at tt, 8.579 against 8.573 pA at ff, 100 C).
xdum_1 a a dum_e vss npn13G2 selft=0
xdum_2 a a dum_e vss npn13G2 selft=0
xdum_3 a a dum_e vss npn13G2 selft=0
xdum_4 a a dum_e vss npn13G2 selft=0
xdum_5 a a dum_e vss npn13G2 selft=0
xdum_6 a a dum_e vss npn13G2 selft=0
xdum_7 a a dum_e vss npn13G2 selft=0
xdum_8 a a dum_e vss npn13G2 selft=0
xdum_9 a a dum_e vss npn13G2 selft=0
xdum_10 a a dum_e vss npn13G2 selft=0
xdum_11 a a dum_e vss npn13G2 selft=0
xdum_12 a a dum_e vss npn13G2 selft=0
xdum_13 a a dum_e vss npn13G2 selft=0
xdum_14 a a dum_e vss npn13G2 selft=0
xdum_15 a a dum_e vss npn13G2 selft=0
xdum_16 a a dum_e vss npn13G2 selft=0
xdum_17 a a dum_e vss npn13G2 selft=0
xdum_18 a a dum_e vss npn13G2 selft=0
xdum_19 a a dum_e vss npn13G2 selft=0
xdum_20 a a dum_e vss npn13G2 selft=0
xdum_21 a a dum_e vss npn13G2 selft=0
xdum_22 a a dum_e vss npn13G2 selft=0
xdum_23 a a dum_e vss npn13G2 selft=0
xdum_24 a a dum_e vss npn13G2 selft=0
xdum_25 a a dum_e vss npn13G2 selft=0
xdum_26 a a dum_e vss npn13G2 selft=0
xdum_27 a a dum_e vss npn13G2 selft=0
xdum_28 a a dum_e vss npn13G2 selft=0
xdum_29 a a dum_e vss npn13G2 selft=0
xdum_30 a a dum_e vss npn13G2 selft=0
xdum_31 a a dum_e vss npn13G2 selft=0
xdum_32 a a dum_e vss npn13G2 selft=0
xdum_33 a a dum_e vss npn13G2 selft=0
xdum_34 a a dum_e vss npn13G2 selft=0
xdum_35 a a dum_e vss npn13G2 selft=0
xdum_36 a a dum_e vss npn13G2 selft=0
xdum_37 a a dum_e vss npn13G2 selft=0
xdum_38 a a dum_e vss npn13G2 selft=0
xdum_39 a a dum_e vss npn13G2 selft=0
xdum_40 a a dum_e vss npn13G2 selft=0
xdum_41 a a dum_e vss npn13G2 selft=0
xdum_42 a a dum_e vss npn13G2 selft=0
xdum_43 a a dum_e vss npn13G2 selft=0
xdum_44 a a dum_e vss npn13G2 selft=0
xdum_45 a a dum_e vss npn13G2 selft=0
xdum_46 a a dum_e vss npn13G2 selft=0
xdum_47 a a dum_e vss npn13G2 selft=0
xdum_48 a a dum_e vss npn13G2 selft=0
xdum_49 a a dum_e vss npn13G2 selft=0
xdum_50 a a dum_e vss npn13G2 selft=0
xdum_51 a a dum_e vss npn13G2 selft=0
xdum_52 a a dum_e vss npn13G2 selft=0
xdum_53 a a dum_e vss npn13G2 selft=0
xdum_54 a a dum_e vss npn13G2 selft=0
xdum_55 a a dum_e vss npn13G2 selft=0
xdum_56 a a dum_e vss npn13G2 selft=0
xdum_57 a a dum_e vss npn13G2 selft=0
xdum_58 a a dum_e vss npn13G2 selft=0
xdum_59 a a dum_e vss npn13G2 selft=0
xdum_60 a a dum_e vss npn13G2 selft=0
xdum_61 a a dum_e vss npn13G2 selft=0
xdum_62 a a dum_e vss npn13G2 selft=0
xdum_63 a a dum_e vss npn13G2 selft=0
xdum_64 a a dum_e vss npn13G2 selft=0
xdum_65 a a dum_e vss npn13G2 selft=0
xdum_66 a a dum_e vss npn13G2 selft=0
xdum_67 a a dum_e vss npn13G2 selft=0
xdum_68 a a dum_e vss npn13G2 selft=0
xdum_69 a a dum_e vss npn13G2 selft=0
xdum_70 a a dum_e vss npn13G2 selft=0
xdum_71 a a dum_e vss npn13G2 selft=0
xdum_72 a a dum_e vss npn13G2 selft=0
xdum_73 a a dum_e vss npn13G2 selft=0
xdum_74 a a dum_e vss npn13G2 selft=0
xdum_75 a a dum_e vss npn13G2 selft=0
xdum_76 a a dum_e vss npn13G2 selft=0
xdum_77 a a dum_e vss npn13G2 selft=0
xdum_78 a a dum_e vss npn13G2 selft=0
xdum_79 a a dum_e vss npn13G2 selft=0
xdum_80 a a dum_e vss npn13G2 selft=0
xdum_81 a a dum_e vss npn13G2 selft=0
xdum_82 a a dum_e vss npn13G2 selft=0
xdum_83 a a dum_e vss npn13G2 selft=0
xdum_84 a a dum_e vss npn13G2 selft=0
xdum_85 a a dum_e vss npn13G2 selft=0
xdum_86 a a dum_e vss npn13G2 selft=0
xdum_87 a a dum_e vss npn13G2 selft=0
xdum_88 a a dum_e vss npn13G2 selft=0
xdum_89 a a dum_e vss npn13G2 selft=0
xdum_90 a a dum_e vss npn13G2 selft=0
xdum_91 a a dum_e vss npn13G2 selft=0
xdum_92 a a dum_e vss npn13G2 selft=0
xdum_93 a a dum_e vss npn13G2 selft=0
xdum_94 a a dum_e vss npn13G2 selft=0
xdum_95 a a dum_e vss npn13G2 selft=0
xdum_96 a a dum_e vss npn13G2 selft=0
xdum_97 a a dum_e vss npn13G2 selft=0
xdum_98 a a dum_e vss npn13G2 selft=0
xdum_99 a a dum_e vss npn13G2 selft=0
xdum_100 a a dum_e vss npn13G2 selft=0
xdum_101 a a dum_e vss npn13G2 selft=0
xdum_102 a a dum_e vss npn13G2 selft=0
xdum_103 a a dum_e vss npn13G2 selft=0
xdum_104 a a dum_e vss npn13G2 selft=0
xdum_105 a a dum_e vss npn13G2 selft=0
xdum_106 a a dum_e vss npn13G2 selft=0
xdum_107 a a dum_e vss npn13G2 selft=0
xdum_108 a a dum_e vss npn13G2 selft=0
xdum_109 a a dum_e vss npn13G2 selft=0
xdum_110 a a dum_e vss npn13G2 selft=0
xdum_111 a a dum_e vss npn13G2 selft=0
xdum_112 a a dum_e vss npn13G2 selft=0
xdum_113 a a dum_e vss npn13G2 selft=0
xdum_114 a a dum_e vss npn13G2 selft=0
xdum_115 a a dum_e vss npn13G2 selft=0
xdum_116 a a dum_e vss npn13G2 selft=0
xdum_117 a a dum_e vss npn13G2 selft=0
xdum_118 a a dum_e vss npn13G2 selft=0
xdum_119 a a dum_e vss npn13G2 selft=0
xdum_120 a a dum_e vss npn13G2 selft=0
xdum_121 a a dum_e vss npn13G2 selft=0
xdum_122 a a dum_e vss npn13G2 selft=0
xdum_123 a a dum_e vss npn13G2 selft=0
xdum_124 a a dum_e vss npn13G2 selft=0
xdum_125 a a dum_e vss npn13G2 selft=0
xdum_126 a a dum_e vss npn13G2 selft=0
xdum_127 a a dum_e vss npn13G2 selft=0
xdum_128 a a dum_e vss npn13G2 selft=0
xdum_129 a a dum_e vss npn13G2 selft=0
xdum_130 a a dum_e vss npn13G2 selft=0
xdum_131 a a dum_e vss npn13G2 selft=0
xdum_132 a a dum_e vss npn13G2 selft=0
xdum_133 a a dum_e vss npn13G2 selft=0
xdum_134 a a dum_e vss npn13G2 selft=0
xdum_135 a a dum_e vss npn13G2 selft=0
xdum_136 a a dum_e vss npn13G2 selft=0
xdum_137 a a dum_e vss npn13G2 selft=0
xdum_138 a a dum_e vss npn13G2 selft=0
xdum_139 a a dum_e vss npn13G2 selft=0
xdum_140 a a dum_e vss npn13G2 selft=0

* PTAT loop amplifier
xa1 vdd vss tap a_sense pg pcas nbias ncas loop_amp_ptat

* amplifier bias
xpbias_src nbias_mid pg vdd vdd sg13_lv_pmos w=4u l=40u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ half unit, 0.1 uA
xpbias_cas ncas pcas nbias_mid vdd sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xncas ncas ncas nbias vss sg13_lv_nmos w=2u l=20u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnbias nbias nbias vss vss sg13_lv_nmos w=2u l=20u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ tail unit

* Q3, 8 units
xq3_1 c3 c3 vss vss npn13G2 selft=0
xq3_2 c3 c3 vss vss npn13G2 selft=0
xq3_3 c3 c3 vss vss npn13G2 selft=0
xq3_4 c3 c3 vss vss npn13G2 selft=0
xq3_5 c3 c3 vss vss npn13G2 selft=0
xq3_6 c3 c3 vss vss npn13G2 selft=0
xq3_7 c3 c3 vss vss npn13G2 selft=0
xq3_8 c3 c3 vss vss npn13G2 selft=0
xpc_src c3_mid pg vdd vdd sg13_lv_pmos w=8u l=40u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ PMOS unit
xpc_cas c3 pcas c3_mid vdd sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ unit cascode

* Vbe loop amplifier
* A2 and A3 take their bias from pv, so that A2's mirror line follows the pv units over
* temperature and its leak match holds.
xpbias_v_src nbias_v_mid pv vdd vdd sg13_lv_pmos w=4u l=40u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ half a pv unit
xpbias_v_cas ncas_v pcas nbias_v_mid vdd sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xncas_v ncas_v ncas_v nbias_v vss sg13_lv_nmos w=2u l=20u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnbias_v nbias_v nbias_v vss vss sg13_lv_nmos w=2u l=20u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ tail unit
xa2 vdd vss e c3 pv pcas nbias_v ncas_v released loop_amp_vbe

* Vbe sources
xpe1_src e1_mid pv vdd vdd sg13_lv_pmos w=8u l=40u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ PMOS unit
xpe1_cas e pcas e1_mid vdd sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ unit cascode
xpe2_src e2_mid pv vdd vdd sg13_lv_pmos w=8u l=40u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ PMOS unit
xpe2_cas e pcas e2_mid vdd sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u $ unit cascode

* R2, R_NL, R_ref and Q4
xres e e_nl q4 top mid vss r_array

* curvature cell, I_NL out of the sum
* The ratio fit on the pair's real dVbe asks for a negative R2/R_NL, so R_NL hangs from its own
* node e_nl, held at Vbe3 by A3, and the summer sinks a copy of its current from R_ref.
xa3 vdd vss e_nl c3 pn pcas nbias_v ncas_v loop_amp_nl
xpn1 e_nl pn vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ I_NL unit, 1 to 4 nA
xpn2 e_nl pn vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ I_NL unit
xpn3 e_nl pn vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ I_NL unit
xpn4 e_nl pn vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ I_NL unit
xpn5 e_nl pn vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ I_NL unit
xpn6 e_nl pn vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ I_NL unit
xpn7 e_nl pn vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ I_NL unit
xpn8 e_nl pn vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ eight units, the summer copies one
xq4 q4 vss q4_array

* compensation
xcomp_pg1 pg vdd cap_cmim w=70u l=70u
xcomp_pg2 pg vdd cap_cmim w=70u l=70u
xcomp_pg3 pg vdd cap_cmim w=70u l=70u
xcomp_pg4 pg vdd cap_cmim w=70u l=70u
xcomp_pv1 pv vdd cap_cmim w=60u l=60u $ with A2's four, eight of 5.4 pF: node e carries R2 alone, about 1.2 Mohm
xcomp_pv2 pv vdd cap_cmim w=60u l=60u
xcomp_pv3 pv vdd cap_cmim w=60u l=60u
xcomp_pv4 pv vdd cap_cmim w=60u l=60u
xcomp_pn pn vdd cap_cmim w=40u l=40u $ A3 crosses below node e_nl's pole

.ends core
