* BEICOR core: PTAT generator with trim, Vbe and curvature cell, loop amplifiers
* Junction areas follow as=ad=w*0.29u, ps=pd=2*(w+0.29u) for one finger.
* Every npn13G2 has selft=0. A unit dissipates under 0.1 uW, well under a millikelvin of
* self-heating, and the kit's thermal node stalled ngspice's transients near zero current.

.include loop_amp.spice
.include resistors.spice

.subckt core vdd vss trim4 trim3 trim2 trim1 trim0 pg pv pn pcas q4 top mid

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

* trim inverters
xinv0_n trim0_b trim0 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv0_p trim0_b trim0 vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xinv1_n trim1_b trim1 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv1_p trim1_b trim1 vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xinv2_n trim2_b trim2 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv2_p trim2_b trim2 vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xinv3_n trim3_b trim3 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv3_p trim3_b trim3 vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xinv4_n trim4_b trim4 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xinv4_p trim4_b trim4 vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* tap tree
xsel0_0_n b trim0_b s1_0 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_0_p b trim0 s1_0 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_1_n t1 trim0 s1_0 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_1_p t1 trim0_b s1_0 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_2_n t2 trim0_b s1_1 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_2_p t2 trim0 s1_1 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_3_n t3 trim0 s1_1 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_3_p t3 trim0_b s1_1 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_4_n t4 trim0_b s1_2 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_4_p t4 trim0 s1_2 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_5_n t5 trim0 s1_2 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_5_p t5 trim0_b s1_2 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_6_n t6 trim0_b s1_3 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_6_p t6 trim0 s1_3 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_7_n t7 trim0 s1_3 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_7_p t7 trim0_b s1_3 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_8_n t8 trim0_b s1_4 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_8_p t8 trim0 s1_4 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_9_n t9 trim0 s1_4 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_9_p t9 trim0_b s1_4 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_10_n t10 trim0_b s1_5 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_10_p t10 trim0 s1_5 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_11_n t11 trim0 s1_5 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_11_p t11 trim0_b s1_5 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_12_n t12 trim0_b s1_6 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_12_p t12 trim0 s1_6 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_13_n t13 trim0 s1_6 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_13_p t13 trim0_b s1_6 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_14_n t14 trim0_b s1_7 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_14_p t14 trim0 s1_7 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_15_n t15 trim0 s1_7 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_15_p t15 trim0_b s1_7 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_16_n t16 trim0_b s1_8 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_16_p t16 trim0 s1_8 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_17_n t17 trim0 s1_8 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_17_p t17 trim0_b s1_8 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_18_n t18 trim0_b s1_9 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_18_p t18 trim0 s1_9 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_19_n t19 trim0 s1_9 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_19_p t19 trim0_b s1_9 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_20_n t20 trim0_b s1_10 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_20_p t20 trim0 s1_10 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_21_n t21 trim0 s1_10 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_21_p t21 trim0_b s1_10 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_22_n t22 trim0_b s1_11 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_22_p t22 trim0 s1_11 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_23_n t23 trim0 s1_11 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_23_p t23 trim0_b s1_11 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_24_n t24 trim0_b s1_12 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_24_p t24 trim0 s1_12 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_25_n t25 trim0 s1_12 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_25_p t25 trim0_b s1_12 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_26_n t26 trim0_b s1_13 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_26_p t26 trim0 s1_13 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_27_n t27 trim0 s1_13 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_27_p t27 trim0_b s1_13 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_28_n t28 trim0_b s1_14 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_28_p t28 trim0 s1_14 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_29_n t29 trim0 s1_14 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_29_p t29 trim0_b s1_14 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_30_n t30 trim0_b s1_15 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_30_p t30 trim0 s1_15 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel0_31_n t31 trim0 s1_15 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel0_31_p t31 trim0_b s1_15 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel1_0_n s1_0 trim1_b s2_0 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel1_0_p s1_0 trim1 s2_0 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel1_1_n s1_1 trim1 s2_0 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel1_1_p s1_1 trim1_b s2_0 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel1_2_n s1_2 trim1_b s2_1 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel1_2_p s1_2 trim1 s2_1 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel1_3_n s1_3 trim1 s2_1 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel1_3_p s1_3 trim1_b s2_1 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel1_4_n s1_4 trim1_b s2_2 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel1_4_p s1_4 trim1 s2_2 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel1_5_n s1_5 trim1 s2_2 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel1_5_p s1_5 trim1_b s2_2 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel1_6_n s1_6 trim1_b s2_3 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel1_6_p s1_6 trim1 s2_3 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel1_7_n s1_7 trim1 s2_3 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel1_7_p s1_7 trim1_b s2_3 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel1_8_n s1_8 trim1_b s2_4 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel1_8_p s1_8 trim1 s2_4 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel1_9_n s1_9 trim1 s2_4 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel1_9_p s1_9 trim1_b s2_4 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel1_10_n s1_10 trim1_b s2_5 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel1_10_p s1_10 trim1 s2_5 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel1_11_n s1_11 trim1 s2_5 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel1_11_p s1_11 trim1_b s2_5 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel1_12_n s1_12 trim1_b s2_6 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel1_12_p s1_12 trim1 s2_6 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel1_13_n s1_13 trim1 s2_6 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel1_13_p s1_13 trim1_b s2_6 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel1_14_n s1_14 trim1_b s2_7 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel1_14_p s1_14 trim1 s2_7 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel1_15_n s1_15 trim1 s2_7 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel1_15_p s1_15 trim1_b s2_7 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel2_0_n s2_0 trim2_b s3_0 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel2_0_p s2_0 trim2 s3_0 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel2_1_n s2_1 trim2 s3_0 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel2_1_p s2_1 trim2_b s3_0 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel2_2_n s2_2 trim2_b s3_1 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel2_2_p s2_2 trim2 s3_1 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel2_3_n s2_3 trim2 s3_1 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel2_3_p s2_3 trim2_b s3_1 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel2_4_n s2_4 trim2_b s3_2 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel2_4_p s2_4 trim2 s3_2 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel2_5_n s2_5 trim2 s3_2 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel2_5_p s2_5 trim2_b s3_2 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel2_6_n s2_6 trim2_b s3_3 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel2_6_p s2_6 trim2 s3_3 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel2_7_n s2_7 trim2 s3_3 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel2_7_p s2_7 trim2_b s3_3 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel3_0_n s3_0 trim3_b s4_0 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel3_0_p s3_0 trim3 s4_0 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel3_1_n s3_1 trim3 s4_0 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel3_1_p s3_1 trim3_b s4_0 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel3_2_n s3_2 trim3_b s4_1 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel3_2_p s3_2 trim3 s4_1 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel3_3_n s3_3 trim3 s4_1 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel3_3_p s3_3 trim3_b s4_1 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel4_0_n s4_0 trim4_b tap vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel4_0_p s4_0 trim4 tap vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsel4_1_n s4_1 trim4 tap vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsel4_1_p s4_1 trim4_b tap vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* matched chain
xchain0_n a vdd c_1 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xchain0_p a vss c_1 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xchain1_n c_1 vdd c_2 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xchain1_p c_1 vss c_2 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xchain2_n c_2 vdd c_3 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xchain2_p c_2 vss c_3 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xchain3_n c_3 vdd c_4 vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xchain3_p c_3 vss c_4 vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xchain4_n c_4 vdd a_sense vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xchain4_p c_4 vss a_sense vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* PTAT loop amplifier
xa1 vdd vss tap a_sense pg pg pcas nbias loop_amp_ptat

* amplifier bias
xpbias_src nbias_mid pg vdd vdd sg13_lv_pmos w=4u l=40u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ half unit, 0.1 uA
xpbias_cas nbias pcas nbias_mid vdd sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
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
* A2 and A3 run their tails from a line at half the current of A1's, because node e carries R2
* alone (about 1.2 Mohm) and its pole sits near 20 kHz: half the gm keeps the crossover below it.
xpbias_v_src nbias_v_mid pg vdd vdd sg13_lv_pmos w=2u l=40u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ quarter unit, 0.06 uA
xpbias_v_cas nbias_v pcas nbias_v_mid vdd sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnbias_v nbias_v nbias_v vss vss sg13_lv_nmos w=2u l=20u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ tail unit
xa2 vdd vss e c3 pv pg pcas nbias_v loop_amp_vbe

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
xa3 vdd vss e_nl c3 pn pg pcas nbias_v loop_amp_vbe
xpn1 e_nl pn vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ I_NL unit, 1 to 4 nA
xpn2 e_nl pn vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ I_NL unit
xpn3 e_nl pn vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ I_NL unit
xpn4 e_nl pn vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ I_NL unit
xpn5 e_nl pn vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ I_NL unit
xpn6 e_nl pn vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ I_NL unit
xpn7 e_nl pn vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ I_NL unit
xpn8 e_nl pn vdd vdd sg13_lv_pmos w=1u l=20u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ eight units, the summer copies one
xq4 q4 vss q4_array

* wire loads
xwire_pg pg vss cparasitic c=50f
xwire_pv pv vss cparasitic c=50f
xwire_b b vss cparasitic c=20f
xwire_e e vss cparasitic c=30f
xwire_e_nl e_nl vss cparasitic c=30f
xwire_tap tap vss cparasitic c=20f
xwire_a_sense a_sense vss cparasitic c=20f




* compensation
xcomp_pg1 pg vdd cap_cmim w=70u l=70u
xcomp_pg2 pg vdd cap_cmim w=70u l=70u
xcomp_pg3 pg vdd cap_cmim w=70u l=70u
xcomp_pg4 pg vdd cap_cmim w=70u l=70u
xcomp_pv1 pv vdd cap_cmim w=60u l=60u $ six of 5.4 pF: node e carries R2 alone, about 1.2 Mohm
xcomp_pv2 pv vdd cap_cmim w=60u l=60u
xcomp_pv3 pv vdd cap_cmim w=60u l=60u
xcomp_pv4 pv vdd cap_cmim w=60u l=60u
xcomp_pv5 pv vdd cap_cmim w=60u l=60u
xcomp_pv6 pv vdd cap_cmim w=60u l=60u
xcomp_pn pn vdd cap_cmim w=40u l=40u $ A3 crosses below node e_nl's pole

.ends core
