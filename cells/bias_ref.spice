* bias_ref: nA current reference and bias tree
* Written by scripts/schematics.py from src/dasher_quartz/blocks/bias_ref_devices.py

.subckt bias_ref vdd vss g1a g1b g2a g2b loopa loopb reg buf regulated
xmn1_1 nbias nbias mn1_1 vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn1_2 mn1_1 nbias vss vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn2_1a pcasc nbias mn2_1 vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn2_1b pcasc nbias mn2_1 vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn2_1c pcasc nbias mn2_1 vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn2_1d pcasc nbias mn2_1 vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn2_2a mn2_1 nbias rsource vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn2_2b mn2_1 nbias rsource vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn2_2c mn2_1 nbias rsource vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn2_2d mn2_1 nbias rsource vss sg13_lv_nmos w=0.3u l=20u ng=1
xmp1_1 ptop pbias mp1_1 vdd sg13_lv_pmos w=1u l=20u ng=1
xmp1_2 mp1_1 pbias mp1_2 vdd sg13_lv_pmos w=1u l=20u ng=1
xmp1_3 mp1_2 pbias vdd vdd sg13_lv_pmos w=1u l=20u ng=1
xmp2_1 pbias pbias mp2_1 vdd sg13_lv_pmos w=1u l=20u ng=1
xmp2_2 mp2_1 pbias mp2_2 vdd sg13_lv_pmos w=1u l=20u ng=1
xmp2_3 mp2_2 pbias vdd vdd sg13_lv_pmos w=1u l=20u ng=1
xmp1c nbias pcasc ptop vdd sg13_lv_pmos w=2u l=2u ng=1
xmp2c pcasc pcasc pbias vdd sg13_lv_pmos w=2u l=2u ng=1
xmsp detect vdd detect vss sg13_lv_nmos w=0.3u l=1u ng=1
xmss detect nbias vss vss sg13_lv_nmos w=0.3u l=20u ng=1
xmsi pcasc detect nbias vss sg13_lv_nmos w=0.3u l=1u ng=1
xmpr_1 rtop pbias mpr_1 vdd sg13_lv_pmos w=1u l=20u ng=1
xmpr_2 mpr_1 pbias mpr_2 vdd sg13_lv_pmos w=1u l=20u ng=1
xmpr_3 mpr_2 pbias vdd vdd sg13_lv_pmos w=1u l=20u ng=1
xmprc regcasc pcasc rtop vdd sg13_lv_pmos w=2u l=2u ng=1
xmnrc regcasc regcasc regulated vss sg13_lv_nmos w=0.15u l=20u ng=1
xmnr_1 regulated regulated mnr_1 vss sg13_lv_nmos w=1u l=20u ng=1
xmnr_2 mnr_1 regulated mnr_2 vss sg13_lv_nmos w=1u l=20u ng=1
xmnr_3 mnr_2 regulated mnr_3 vss sg13_lv_nmos w=1u l=20u ng=1
xmnr_4 mnr_3 regulated vss vss sg13_lv_nmos w=1u l=20u ng=1
xmg1a_1 g1atop regulated mg1a_1 vss sg13_lv_nmos w=1u l=20u ng=1
xmg1a_2 mg1a_1 regulated mg1a_2 vss sg13_lv_nmos w=1u l=20u ng=1
xmg1a_3 mg1a_2 regulated mg1a_3 vss sg13_lv_nmos w=1u l=20u ng=1
xmg1a_4 mg1a_3 regulated mg1a_4 vss sg13_lv_nmos w=1u l=20u ng=1
xmg1a_5 mg1a_4 regulated vss vss sg13_lv_nmos w=1u l=20u ng=1
xmg1ac g1a regcasc g1atop vss sg13_lv_nmos w=0.15u l=20u ng=1
xmg1b_1 g1btop regulated mg1b_1 vss sg13_lv_nmos w=1u l=20u ng=1
xmg1b_2 mg1b_1 regulated mg1b_2 vss sg13_lv_nmos w=1u l=20u ng=1
xmg1b_3 mg1b_2 regulated mg1b_3 vss sg13_lv_nmos w=1u l=20u ng=1
xmg1b_4 mg1b_3 regulated mg1b_4 vss sg13_lv_nmos w=1u l=20u ng=1
xmg1b_5 mg1b_4 regulated vss vss sg13_lv_nmos w=1u l=20u ng=1
xmg1bc g1b regcasc g1btop vss sg13_lv_nmos w=0.15u l=20u ng=1
xmnq_1 nqtop regulated mnq_1 vss sg13_lv_nmos w=1u l=20u ng=1
xmnq_2 mnq_1 regulated mnq_2 vss sg13_lv_nmos w=1u l=20u ng=1
xmnq_3 mnq_2 regulated mnq_3 vss sg13_lv_nmos w=1u l=20u ng=1
xmnq_4 mnq_3 regulated mnq_4 vss sg13_lv_nmos w=1u l=20u ng=1
xmnq_5 mnq_4 regulated vss vss sg13_lv_nmos w=1u l=20u ng=1
xmnqc g2casc regcasc nqtop vss sg13_lv_nmos w=0.15u l=20u ng=1
xmpq_1 g2gate g2gate mpq_1 vdd sg13_lv_pmos w=1u l=20u ng=1
xmpq_2 mpq_1 g2gate mpq_2 vdd sg13_lv_pmos w=1u l=20u ng=1
xmpq_3 mpq_2 g2gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1
xmpqc g2casc g2casc g2gate vdd sg13_lv_pmos w=2u l=2u ng=1
xmg2a_1 g2atop g2gate mg2a_1 vdd sg13_lv_pmos w=1u l=20u ng=1
xmg2a_2 mg2a_1 g2gate mg2a_2 vdd sg13_lv_pmos w=1u l=20u ng=1
xmg2a_3 mg2a_2 g2gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1
xmg2ac g2a g2casc g2atop vdd sg13_lv_pmos w=2u l=2u ng=1
xmg2b_1 g2btop g2gate mg2b_1 vdd sg13_lv_pmos w=1u l=20u ng=1
xmg2b_2 mg2b_1 g2gate mg2b_2 vdd sg13_lv_pmos w=1u l=20u ng=1
xmg2b_3 mg2b_2 g2gate vdd vdd sg13_lv_pmos w=1u l=20u ng=1
xmg2bc g2b g2casc g2btop vdd sg13_lv_pmos w=2u l=2u ng=1
xmloopa_1 loopa nbias mloopa_1 vss sg13_lv_nmos w=0.3u l=20u ng=1
xmloopa_2 mloopa_1 nbias mloopa_2 vss sg13_lv_nmos w=0.3u l=20u ng=1
xmloopa_3 mloopa_2 nbias mloopa_3 vss sg13_lv_nmos w=0.3u l=20u ng=1
xmloopa_4 mloopa_3 nbias vss vss sg13_lv_nmos w=0.3u l=20u ng=1
xmloopb_1 loopb nbias mloopb_1 vss sg13_lv_nmos w=0.3u l=20u ng=1
xmloopb_2 mloopb_1 nbias mloopb_2 vss sg13_lv_nmos w=0.3u l=20u ng=1
xmloopb_3 mloopb_2 nbias mloopb_3 vss sg13_lv_nmos w=0.3u l=20u ng=1
xmloopb_4 mloopb_3 nbias vss vss sg13_lv_nmos w=0.3u l=20u ng=1
xmreg_1 reg nbias mreg_1 vss sg13_lv_nmos w=0.3u l=20u ng=1
xmreg_2 mreg_1 nbias mreg_2 vss sg13_lv_nmos w=0.3u l=20u ng=1
xmreg_3 mreg_2 nbias mreg_3 vss sg13_lv_nmos w=0.3u l=20u ng=1
xmreg_4 mreg_3 nbias vss vss sg13_lv_nmos w=0.3u l=20u ng=1
xmbuf_1 buf nbias mbuf_1 vss sg13_lv_nmos w=0.3u l=20u ng=1
xmbuf_2 mbuf_1 nbias vss vss sg13_lv_nmos w=0.3u l=20u ng=1
xr1_1 rsource r1_1 vss rppd w=0.5u l=20.48u b=0
xr1_2 r1_1 r1_2 vss rppd w=0.5u l=20.48u b=0
xr1_3 r1_2 r1_3 vss rppd w=0.5u l=20.48u b=0
xr1_4 r1_3 r1_4 vss rppd w=0.5u l=20.48u b=0
xr1_5 r1_4 r1_5 vss rppd w=0.5u l=20.48u b=0
xr1_6 r1_5 r1_6 vss rppd w=0.5u l=20.48u b=0
xr1_7 r1_6 r1_7 vss rppd w=0.5u l=20.48u b=0
xr1_8 r1_7 r1_8 vss rppd w=0.5u l=20.48u b=0
xr1_9 r1_8 r1_9 vss rppd w=0.5u l=20.48u b=0
xr1_10 r1_9 r1_10 vss rppd w=0.5u l=20.48u b=0
xr1_11 r1_10 r1_11 vss rppd w=0.5u l=20.48u b=0
xr1_12 r1_11 r1_12 vss rppd w=0.5u l=20.48u b=0
xr1_13 r1_12 r1_13 vss rppd w=0.5u l=20.48u b=0
xr1_14 r1_13 r1_14 vss rppd w=0.5u l=20.48u b=0
xr1_15 r1_14 r1_15 vss rppd w=0.5u l=20.48u b=0
xr1_16 r1_15 r1_16 vss rppd w=0.5u l=20.48u b=0
xr1_17 r1_16 r1_17 vss rppd w=0.5u l=20.48u b=0
xr1_18 r1_17 r1_18 vss rppd w=0.5u l=20.48u b=0
xr1_19 r1_18 r1_19 vss rppd w=0.5u l=20.48u b=0
xr1_20 r1_19 r1_20 vss rppd w=0.5u l=20.48u b=0
xr1_21 r1_20 r1_21 vss rppd w=0.5u l=20.48u b=0
xr1_22 r1_21 r1_22 vss rppd w=0.5u l=20.48u b=0
xr1_23 r1_22 r1_23 vss rppd w=0.5u l=20.48u b=0
xr1_24 r1_23 r1_24 vss rppd w=0.5u l=20.48u b=0
xr1_25 r1_24 r1_25 vss rppd w=0.5u l=20.48u b=0
xr1_26 r1_25 r1_26 vss rppd w=0.5u l=20.48u b=0
xr1_27 r1_26 r1_27 vss rppd w=0.5u l=20.48u b=0
xr1_28 r1_27 r1_28 vss rppd w=0.5u l=20.48u b=0
xr1_29 r1_28 r1_29 vss rppd w=0.5u l=20.48u b=0
xr1_30 r1_29 r1_30 vss rppd w=0.5u l=20.48u b=0
xr1_31 r1_30 r1_31 vss rppd w=0.5u l=20.48u b=0
xr1_32 r1_31 r1_32 vss rppd w=0.5u l=20.48u b=0
xr1_33 r1_32 r1_33 vss rppd w=0.5u l=20.48u b=0
xr1_34 r1_33 r1_34 vss rppd w=0.5u l=20.48u b=0
xr1_35 r1_34 r1_35 vss rppd w=0.5u l=20.48u b=0
xr1_36 r1_35 r1_36 vss rppd w=0.5u l=20.48u b=0
xr1_37 r1_36 r1_37 vss rppd w=0.5u l=20.48u b=0
xr1_38 r1_37 r1_38 vss rppd w=0.5u l=20.48u b=0
xr1_39 r1_38 r1_39 vss rppd w=0.5u l=20.48u b=0
xr1_40 r1_39 r1_40 vss rppd w=0.5u l=20.48u b=0
xr1_41 r1_40 r1_41 vss rppd w=0.5u l=20.48u b=0
xr1_42 r1_41 r1_42 vss rppd w=0.5u l=20.48u b=0
xr1_43 r1_42 r1_43 vss rppd w=0.5u l=20.48u b=0
xr1_44 r1_43 r1_44 vss rppd w=0.5u l=20.48u b=0
xr1_45 r1_44 r1_45 vss rppd w=0.5u l=20.48u b=0
xr1_46 r1_45 r1_46 vss rppd w=0.5u l=20.48u b=0
xr1_47 r1_46 r1_47 vss rppd w=0.5u l=20.48u b=0
xr1_48 r1_47 r1_48 vss rppd w=0.5u l=20.48u b=0
xr1_49 r1_48 r1_49 vss rppd w=0.5u l=20.48u b=0
xr1_50 r1_49 r1_50 vss rppd w=0.5u l=20.48u b=0
xr1_51 r1_50 r1_51 vss rppd w=0.5u l=20.48u b=0
xr1_52 r1_51 r1_52 vss rppd w=0.5u l=20.48u b=0
xr1_53 r1_52 r1_53 vss rppd w=0.5u l=20.48u b=0
xr1_54 r1_53 r1_54 vss rppd w=0.5u l=20.48u b=0
xr1_55 r1_54 r1_55 vss rppd w=0.5u l=20.48u b=0
xr1_56 r1_55 r1_56 vss rppd w=0.5u l=20.48u b=0
xr1_57 r1_56 r1_57 vss rppd w=0.5u l=20.48u b=0
xr1_58 r1_57 r1_58 vss rppd w=0.5u l=20.48u b=0
xr1_59 r1_58 r1_59 vss rppd w=0.5u l=20.48u b=0
xr1_60 r1_59 r1_60 vss rppd w=0.5u l=20.48u b=0
xr1_61 r1_60 r1_61 vss rppd w=0.5u l=20.48u b=0
xr1_62 r1_61 r1_62 vss rppd w=0.5u l=20.48u b=0
xr1_63 r1_62 r1_63 vss rppd w=0.5u l=20.48u b=0
xr1_64 r1_63 r1_64 vss rppd w=0.5u l=20.48u b=0
xr1_65 r1_64 r1_65 vss rppd w=0.5u l=20.48u b=0
xr1_66 r1_65 r1_66 vss rppd w=0.5u l=20.48u b=0
xr1_67 r1_66 r1_67 vss rppd w=0.5u l=20.48u b=0
xr1_68 r1_67 r1_68 vss rppd w=0.5u l=20.48u b=0
xr1_69 r1_68 r1_69 vss rppd w=0.5u l=20.48u b=0
xr1_70 r1_69 r1_70 vss rppd w=0.5u l=20.48u b=0
xr1_71 r1_70 r1_71 vss rppd w=0.5u l=20.48u b=0
xr1_72 r1_71 r1_72 vss rppd w=0.5u l=20.48u b=0
xr1_73 r1_72 r1_73 vss rppd w=0.5u l=20.48u b=0
xr1_74 r1_73 r1_74 vss rppd w=0.5u l=20.48u b=0
xr1_75 r1_74 r1_75 vss rppd w=0.5u l=20.48u b=0
xr1_76 r1_75 r1_76 vss rppd w=0.5u l=20.48u b=0
xr1_77 r1_76 r1_77 vss rppd w=0.5u l=20.48u b=0
xr1_78 r1_77 r1_78 vss rppd w=0.5u l=20.48u b=0
xr1_79 r1_78 r1_79 vss rppd w=0.5u l=20.48u b=0
xr1_80 r1_79 r1_80 vss rppd w=0.5u l=20.48u b=0
xr1_81 r1_80 r1_81 vss rppd w=0.5u l=20.48u b=0
xr1_82 r1_81 r1_82 vss rppd w=0.5u l=20.48u b=0
xr1_83 r1_82 r1_83 vss rppd w=0.5u l=20.48u b=0
xr1_84 r1_83 r1_84 vss rppd w=0.5u l=20.48u b=0
xr1_85 r1_84 r1_85 vss rppd w=0.5u l=20.48u b=0
xr1_86 r1_85 r1_86 vss rppd w=0.5u l=20.48u b=0
xr1_87 r1_86 r1_87 vss rppd w=0.5u l=20.48u b=0
xr1_88 r1_87 r1_88 vss rppd w=0.5u l=20.48u b=0
xr1_89 r1_88 r1_89 vss rppd w=0.5u l=20.48u b=0
xr1_90 r1_89 r1_90 vss rppd w=0.5u l=20.48u b=0
xr1_91 r1_90 r1_91 vss rppd w=0.5u l=20.48u b=0
xr1_92 r1_91 r1_92 vss rppd w=0.5u l=20.48u b=0
xr1_93 r1_92 r1_93 vss rppd w=0.5u l=20.48u b=0
xr1_94 r1_93 r1_94 vss rppd w=0.5u l=20.48u b=0
xr1_95 r1_94 r1_95 vss rppd w=0.5u l=20.48u b=0
xr1_96 r1_95 r1_96 vss rppd w=0.5u l=20.48u b=0
xr1_97 r1_96 r1_97 vss rppd w=0.5u l=20.48u b=0
xr1_98 r1_97 r1_98 vss rppd w=0.5u l=20.48u b=0
xr1_99 r1_98 r1_99 vss rppd w=0.5u l=20.48u b=0
xr1_100 r1_99 r1_100 vss rppd w=0.5u l=20.48u b=0
xr1_101 r1_100 r1_101 vss rppd w=0.5u l=20.48u b=0
xr1_102 r1_101 r1_102 vss rppd w=0.5u l=20.48u b=0
xr1_103 r1_102 r1_103 vss rppd w=0.5u l=20.48u b=0
xr1_104 r1_103 r1_104 vss rppd w=0.5u l=20.48u b=0
xr1_105 r1_104 r1_105 vss rppd w=0.5u l=20.48u b=0
xr1_106 r1_105 r1_106 vss rppd w=0.5u l=20.48u b=0
xr1_107 r1_106 r1_107 vss rppd w=0.5u l=20.48u b=0
xr1_108 r1_107 r1_108 vss rppd w=0.5u l=20.48u b=0
xr1_109 r1_108 r1_109 vss rppd w=0.5u l=20.48u b=0
xr1_110 r1_109 r1_110 vss rppd w=0.5u l=20.48u b=0
xr1_111 r1_110 r1_111 vss rppd w=0.5u l=20.48u b=0
xr1_112 r1_111 r1_112 vss rppd w=0.5u l=20.48u b=0
xr1_113 r1_112 r1_113 vss rppd w=0.5u l=20.48u b=0
xr1_114 r1_113 r1_114 vss rppd w=0.5u l=20.48u b=0
xr1_115 r1_114 r1_115 vss rppd w=0.5u l=20.48u b=0
xr1_116 r1_115 r1_116 vss rppd w=0.5u l=20.48u b=0
xr1_117 r1_116 r1_117 vss rppd w=0.5u l=20.48u b=0
xr1_118 r1_117 r1_118 vss rppd w=0.5u l=20.48u b=0
xr1_119 r1_118 r1_119 vss rppd w=0.5u l=20.48u b=0
xr1_120 r1_119 r1_120 vss rppd w=0.5u l=20.48u b=0
xr1_121 r1_120 r1_121 vss rppd w=0.5u l=20.48u b=0
xr1_122 r1_121 r1_122 vss rppd w=0.5u l=20.48u b=0
xr1_123 r1_122 r1_123 vss rppd w=0.5u l=20.48u b=0
xr1_124 r1_123 r1_124 vss rppd w=0.5u l=20.48u b=0
xr1_125 r1_124 r1_125 vss rppd w=0.5u l=20.48u b=0
xr1_126 r1_125 r1_126 vss rppd w=0.5u l=20.48u b=0
xr1_127 r1_126 r1_127 vss rppd w=0.5u l=20.48u b=0
xr1_128 r1_127 r1_128 vss rppd w=0.5u l=20.48u b=0
xr1_129 r1_128 r1_129 vss rppd w=0.5u l=20.48u b=0
xr1_130 r1_129 r1_130 vss rppd w=0.5u l=20.48u b=0
xr1_131 r1_130 r1_131 vss rppd w=0.5u l=20.48u b=0
xr1_132 r1_131 r1_132 vss rppd w=0.5u l=20.48u b=0
xr1_133 r1_132 r1_133 vss rppd w=0.5u l=20.48u b=0
xr1_134 r1_133 r1_134 vss rppd w=0.5u l=20.48u b=0
xr1_135 r1_134 r1_135 vss rppd w=0.5u l=20.48u b=0
xr1_136 r1_135 r1_136 vss rppd w=0.5u l=20.48u b=0
xr1_137 r1_136 r1_137 vss rppd w=0.5u l=20.48u b=0
xr1_138 r1_137 r1_138 vss rppd w=0.5u l=20.48u b=0
xr1_139 r1_138 r1_139 vss rppd w=0.5u l=20.48u b=0
xr1_140 r1_139 r1_140 vss rppd w=0.5u l=20.48u b=0
xr1_141 r1_140 r1_141 vss rppd w=0.5u l=20.48u b=0
xr1_142 r1_141 r1_142 vss rppd w=0.5u l=20.48u b=0
xr1_143 r1_142 r1_143 vss rppd w=0.5u l=20.48u b=0
xr1_144 r1_143 r1_144 vss rppd w=0.5u l=20.48u b=0
xr1_145 r1_144 r1_145 vss rppd w=0.5u l=20.48u b=0
xr1_146 r1_145 r1_146 vss rppd w=0.5u l=20.48u b=0
xr1_147 r1_146 r1_147 vss rppd w=0.5u l=20.48u b=0
xr1_148 r1_147 r1_148 vss rppd w=0.5u l=20.48u b=0
xr1_149 r1_148 r1_149 vss rppd w=0.5u l=20.48u b=0
xr1_150 r1_149 r1_150 vss rppd w=0.5u l=20.48u b=0
xr1_151 r1_150 r1_151 vss rppd w=0.5u l=20.48u b=0
xr1_152 r1_151 r1_152 vss rppd w=0.5u l=20.48u b=0
xr1_153 r1_152 r1_153 vss rppd w=0.5u l=20.48u b=0
xr1_154 r1_153 r1_154 vss rppd w=0.5u l=20.48u b=0
xr1_155 r1_154 r1_155 vss rppd w=0.5u l=20.48u b=0
xr1_156 r1_155 r1_156 vss rppd w=0.5u l=20.48u b=0
xr1_157 r1_156 r1_157 vss rppd w=0.5u l=20.48u b=0
xr1_158 r1_157 r1_158 vss rppd w=0.5u l=20.48u b=0
xr1_159 r1_158 r1_159 vss rppd w=0.5u l=20.48u b=0
xr1_160 r1_159 r1_160 vss rppd w=0.5u l=20.48u b=0
xr1_161 r1_160 r1_161 vss rppd w=0.5u l=20.48u b=0
xr1_162 r1_161 r1_162 vss rppd w=0.5u l=20.48u b=0
xr1_163 r1_162 r1_163 vss rppd w=0.5u l=20.48u b=0
xr1_164 r1_163 r1_164 vss rppd w=0.5u l=20.48u b=0
xr1_165 r1_164 r1_165 vss rppd w=0.5u l=20.48u b=0
xr1_166 r1_165 r1_166 vss rppd w=0.5u l=20.48u b=0
xr1_167 r1_166 r1_167 vss rppd w=0.5u l=20.48u b=0
xr1_168 r1_167 r1_168 vss rppd w=0.5u l=20.48u b=0
xr1_169 r1_168 r1_169 vss rppd w=0.5u l=20.48u b=0
xr1_170 r1_169 r1_170 vss rppd w=0.5u l=20.48u b=0
xr1_171 r1_170 r1_171 vss rppd w=0.5u l=20.48u b=0
xr1_172 r1_171 r1_172 vss rppd w=0.5u l=20.48u b=0
xr1_173 r1_172 r1_173 vss rppd w=0.5u l=20.48u b=0
xr1_174 r1_173 r1_174 vss rppd w=0.5u l=20.48u b=0
xr1_175 r1_174 r1_175 vss rppd w=0.5u l=20.48u b=0
xr1_176 r1_175 r1_176 vss rppd w=0.5u l=20.48u b=0
xr1_177 r1_176 r1_177 vss rppd w=0.5u l=20.48u b=0
xr1_178 r1_177 r1_178 vss rppd w=0.5u l=20.48u b=0
xr1_179 r1_178 r1_179 vss rppd w=0.5u l=20.48u b=0
xr1_180 r1_179 r1_180 vss rppd w=0.5u l=20.48u b=0
xr1_181 r1_180 r1_181 vss rppd w=0.5u l=20.48u b=0
xr1_182 r1_181 r1_182 vss rppd w=0.5u l=20.48u b=0
xr1_183 r1_182 r1_183 vss rppd w=0.5u l=20.48u b=0
xr1_184 r1_183 r1_184 vss rppd w=0.5u l=20.48u b=0
xr1_185 r1_184 r1_185 vss rppd w=0.5u l=20.48u b=0
xr1_186 r1_185 r1_186 vss rppd w=0.5u l=20.48u b=0
xr1_187 r1_186 r1_187 vss rppd w=0.5u l=20.48u b=0
xr1_188 r1_187 r1_188 vss rppd w=0.5u l=20.48u b=0
xr1_189 r1_188 r1_189 vss rppd w=0.5u l=20.48u b=0
xr1_190 r1_189 r1_190 vss rppd w=0.5u l=20.48u b=0
xr1_191 r1_190 r1_191 vss rppd w=0.5u l=20.48u b=0
xr1_192 r1_191 r1_192 vss rppd w=0.5u l=20.48u b=0
xr1_193 r1_192 r1_193 vss rppd w=0.5u l=20.48u b=0
xr1_194 r1_193 r1_194 vss rppd w=0.5u l=20.48u b=0
xr1_195 r1_194 r1_195 vss rppd w=0.5u l=20.48u b=0
xr1_196 r1_195 r1_196 vss rppd w=0.5u l=20.48u b=0
xr1_197 r1_196 r1_197 vss rppd w=0.5u l=20.48u b=0
xr1_198 r1_197 r1_198 vss rppd w=0.5u l=20.48u b=0
xr1_199 r1_198 r1_199 vss rppd w=0.5u l=20.48u b=0
xr1_200 r1_199 r1_200 vss rppd w=0.5u l=20.48u b=0
xr1_201 r1_200 r1_201 vss rppd w=0.5u l=20.48u b=0
xr1_202 r1_201 r1_202 vss rppd w=0.5u l=20.48u b=0
xr1_203 r1_202 r1_203 vss rppd w=0.5u l=20.48u b=0
xr1_204 r1_203 r1_204 vss rppd w=0.5u l=20.48u b=0
xr1_205 r1_204 r1_205 vss rppd w=0.5u l=20.48u b=0
xr1_206 r1_205 r1_206 vss rppd w=0.5u l=20.48u b=0
xr1_207 r1_206 r1_207 vss rppd w=0.5u l=20.48u b=0
xr1_208 r1_207 r1_208 vss rppd w=0.5u l=20.48u b=0
xr1_209 r1_208 r1_209 vss rppd w=0.5u l=20.48u b=0
xr1_210 r1_209 r1_210 vss rppd w=0.5u l=20.48u b=0
xr1_211 r1_210 r1_211 vss rppd w=0.5u l=20.48u b=0
xr1_212 r1_211 r1_212 vss rppd w=0.5u l=20.48u b=0
xr1_213 r1_212 r1_213 vss rppd w=0.5u l=20.48u b=0
xr1_214 r1_213 r1_214 vss rppd w=0.5u l=20.48u b=0
xr1_215 r1_214 r1_215 vss rppd w=0.5u l=20.48u b=0
xr1_216 r1_215 r1_216 vss rppd w=0.5u l=20.48u b=0
xr1_217 r1_216 r1_217 vss rppd w=0.5u l=20.48u b=0
xr1_218 r1_217 r1_218 vss rppd w=0.5u l=20.48u b=0
xr1_219 r1_218 r1_219 vss rppd w=0.5u l=20.48u b=0
xr1_220 r1_219 r1_220 vss rppd w=0.5u l=20.48u b=0
xr1_221 r1_220 r1_221 vss rppd w=0.5u l=20.48u b=0
xr1_222 r1_221 r1_222 vss rppd w=0.5u l=20.48u b=0
xr1_223 r1_222 r1_223 vss rppd w=0.5u l=20.48u b=0
xr1_224 r1_223 r1_224 vss rppd w=0.5u l=20.48u b=0
xr1_225 r1_224 r1_225 vss rppd w=0.5u l=20.48u b=0
xr1_226 r1_225 r1_226 vss rppd w=0.5u l=20.48u b=0
xr1_227 r1_226 r1_227 vss rppd w=0.5u l=20.48u b=0
xr1_228 r1_227 r1_228 vss rppd w=0.5u l=20.48u b=0
xr1_229 r1_228 r1_229 vss rppd w=0.5u l=20.48u b=0
xr1_230 r1_229 r1_230 vss rppd w=0.5u l=20.48u b=0
xr1_231 r1_230 r1_231 vss rppd w=0.5u l=20.48u b=0
xr1_232 r1_231 r1_232 vss rppd w=0.5u l=20.48u b=0
xr1_233 r1_232 r1_233 vss rppd w=0.5u l=20.48u b=0
xr1_234 r1_233 r1_234 vss rppd w=0.5u l=20.48u b=0
xr1_235 r1_234 r1_235 vss rppd w=0.5u l=20.48u b=0
xr1_236 r1_235 r1_236 vss rppd w=0.5u l=20.48u b=0
xr1_237 r1_236 r1_237 vss rppd w=0.5u l=20.48u b=0
xr1_238 r1_237 r1_238 vss rppd w=0.5u l=20.48u b=0
xr1_239 r1_238 r1_239 vss rppd w=0.5u l=20.48u b=0
xr1_240 r1_239 r1_240 vss rppd w=0.5u l=20.48u b=0
xr1_241 r1_240 r1_241 vss rppd w=0.5u l=20.48u b=0
xr1_242 r1_241 r1_242 vss rppd w=0.5u l=20.48u b=0
xr1_243 r1_242 r1_243 vss rppd w=0.5u l=20.48u b=0
xr1_244 r1_243 r1_244 vss rppd w=0.5u l=20.48u b=0
xr1_245 r1_244 r1_245 vss rppd w=0.5u l=20.48u b=0
xr1_246 r1_245 r1_246 vss rppd w=0.5u l=20.48u b=0
xr1_247 r1_246 r1_247 vss rppd w=0.5u l=20.48u b=0
xr1_248 r1_247 r1_248 vss rppd w=0.5u l=20.48u b=0
xr1_249 r1_248 r1_249 vss rppd w=0.5u l=20.48u b=0
xr1_250 r1_249 r1_250 vss rppd w=0.5u l=20.48u b=0
xr1_251 r1_250 r1_251 vss rppd w=0.5u l=20.48u b=0
xr1_252 r1_251 r1_252 vss rppd w=0.5u l=20.48u b=0
xr1_253 r1_252 r1_253 vss rppd w=0.5u l=20.48u b=0
xr1_254 r1_253 r1_254 vss rppd w=0.5u l=20.48u b=0
xr1_255 r1_254 r1_255 vss rppd w=0.5u l=20.48u b=0
xr1_256 r1_255 r1_256 vss rppd w=0.5u l=20.48u b=0
xr1_257 r1_256 r1_257 vss rppd w=0.5u l=20.48u b=0
xr1_258 r1_257 r1_258 vss rppd w=0.5u l=20.48u b=0
xr1_259 r1_258 r1_259 vss rppd w=0.5u l=20.48u b=0
xr1_260 r1_259 r1_260 vss rppd w=0.5u l=20.48u b=0
xr1_261 r1_260 r1_261 vss rppd w=0.5u l=20.48u b=0
xr1_262 r1_261 r1_262 vss rppd w=0.5u l=20.48u b=0
xr1_263 r1_262 r1_263 vss rppd w=0.5u l=20.48u b=0
xr1_264 r1_263 r1_264 vss rppd w=0.5u l=20.48u b=0
xr1_265 r1_264 r1_265 vss rppd w=0.5u l=20.48u b=0
xr1_266 r1_265 r1_266 vss rppd w=0.5u l=20.48u b=0
xr1_267 r1_266 r1_267 vss rppd w=0.5u l=20.48u b=0
xr1_268 r1_267 r1_268 vss rppd w=0.5u l=20.48u b=0
xr1_269 r1_268 r1_269 vss rppd w=0.5u l=20.48u b=0
xr1_270 r1_269 r1_270 vss rppd w=0.5u l=20.48u b=0
xr1_271 r1_270 r1_271 vss rppd w=0.5u l=20.48u b=0
xr1_272 r1_271 r1_272 vss rppd w=0.5u l=20.48u b=0
xr1_273 r1_272 r1_273 vss rppd w=0.5u l=20.48u b=0
xr1_274 r1_273 r1_274 vss rppd w=0.5u l=20.48u b=0
xr1_275 r1_274 r1_275 vss rppd w=0.5u l=20.48u b=0
xr1_276 r1_275 r1_276 vss rppd w=0.5u l=20.48u b=0
xr1_277 r1_276 r1_277 vss rppd w=0.5u l=20.48u b=0
xr1_278 r1_277 r1_278 vss rppd w=0.5u l=20.48u b=0
xr1_279 r1_278 r1_279 vss rppd w=0.5u l=20.48u b=0
xr1_280 r1_279 r1_280 vss rppd w=0.5u l=20.48u b=0
xr1_281 r1_280 r1_281 vss rppd w=0.5u l=20.48u b=0
xr1_282 r1_281 r1_282 vss rppd w=0.5u l=20.48u b=0
xr1_283 r1_282 r1_283 vss rppd w=0.5u l=20.48u b=0
xr1_284 r1_283 r1_284 vss rppd w=0.5u l=20.48u b=0
xr1_285 r1_284 r1_285 vss rppd w=0.5u l=20.48u b=0
xr1_286 r1_285 r1_286 vss rppd w=0.5u l=20.48u b=0
xr1_287 r1_286 r1_287 vss rppd w=0.5u l=20.48u b=0
xr1_288 r1_287 r1_288 vss rppd w=0.5u l=20.48u b=0
xr1_289 r1_288 r1_289 vss rppd w=0.5u l=20.48u b=0
xr1_290 r1_289 r1_290 vss rppd w=0.5u l=20.48u b=0
xr1_291 r1_290 r1_291 vss rppd w=0.5u l=20.48u b=0
xr1_292 r1_291 r1_292 vss rppd w=0.5u l=20.48u b=0
xr1_293 r1_292 r1_293 vss rppd w=0.5u l=20.48u b=0
xr1_294 r1_293 r1_294 vss rppd w=0.5u l=20.48u b=0
xr1_295 r1_294 r1_295 vss rppd w=0.5u l=20.48u b=0
xr1_296 r1_295 r1_296 vss rppd w=0.5u l=20.48u b=0
xr1_297 r1_296 r1_297 vss rppd w=0.5u l=20.48u b=0
xr1_298 r1_297 r1_298 vss rppd w=0.5u l=20.48u b=0
xr1_299 r1_298 r1_299 vss rppd w=0.5u l=20.48u b=0
xr1_300 r1_299 r1_300 vss rppd w=0.5u l=20.48u b=0
xr1_301 r1_300 r1_301 vss rppd w=0.5u l=20.48u b=0
xr1_302 r1_301 r1_302 vss rppd w=0.5u l=20.48u b=0
xr1_303 r1_302 r1_303 vss rppd w=0.5u l=20.48u b=0
xr1_304 r1_303 r1_304 vss rppd w=0.5u l=20.48u b=0
xr1_305 r1_304 r1_305 vss rppd w=0.5u l=20.48u b=0
xr1_306 r1_305 r1_306 vss rppd w=0.5u l=20.48u b=0
xr1_307 r1_306 r1_307 vss rppd w=0.5u l=20.48u b=0
xr1_308 r1_307 r1_308 vss rppd w=0.5u l=20.48u b=0
xr1_309 r1_308 r1_309 vss rppd w=0.5u l=20.48u b=0
xr1_310 r1_309 r1_310 vss rppd w=0.5u l=20.48u b=0
xr1_311 r1_310 r1_311 vss rppd w=0.5u l=20.48u b=0
xr1_312 r1_311 r1_312 vss rppd w=0.5u l=20.48u b=0
xr1_313 r1_312 r1_313 vss rppd w=0.5u l=20.48u b=0
xr1_314 r1_313 r1_314 vss rppd w=0.5u l=20.48u b=0
xr1_315 r1_314 r1_315 vss rppd w=0.5u l=20.48u b=0
xr1_316 r1_315 r1_316 vss rppd w=0.5u l=20.48u b=0
xr1_317 r1_316 r1_317 vss rppd w=0.5u l=20.48u b=0
xr1_318 r1_317 r1_318 vss rppd w=0.5u l=20.48u b=0
xr1_319 r1_318 r1_319 vss rppd w=0.5u l=20.48u b=0
xr1_320 r1_319 r1_320 vss rppd w=0.5u l=20.48u b=0
xr1_321 r1_320 r1_321 vss rppd w=0.5u l=20.48u b=0
xr1_322 r1_321 r1_322 vss rppd w=0.5u l=20.48u b=0
xr1_323 r1_322 r1_323 vss rppd w=0.5u l=20.48u b=0
xr1_324 r1_323 r1_324 vss rppd w=0.5u l=20.48u b=0
xr1_325 r1_324 r1_325 vss rppd w=0.5u l=20.48u b=0
xr1_326 r1_325 r1_326 vss rppd w=0.5u l=20.48u b=0
xr1_327 r1_326 r1_327 vss rppd w=0.5u l=20.48u b=0
xr1_328 r1_327 r1_328 vss rppd w=0.5u l=20.48u b=0
xr1_329 r1_328 r1_329 vss rppd w=0.5u l=20.48u b=0
xr1_330 r1_329 r1_330 vss rppd w=0.5u l=20.48u b=0
xr1_331 r1_330 r1_331 vss rppd w=0.5u l=20.48u b=0
xr1_332 r1_331 r1_332 vss rppd w=0.5u l=20.48u b=0
xr1_333 r1_332 r1_333 vss rppd w=0.5u l=20.48u b=0
xr1_334 r1_333 r1_334 vss rppd w=0.5u l=20.48u b=0
xr1_335 r1_334 r1_335 vss rppd w=0.5u l=20.48u b=0
xr1_336 r1_335 r1_336 vss rppd w=0.5u l=20.48u b=0
xr1_337 r1_336 r1_337 vss rppd w=0.5u l=20.48u b=0
xr1_338 r1_337 r1_338 vss rppd w=0.5u l=20.48u b=0
xr1_339 r1_338 r1_339 vss rppd w=0.5u l=20.48u b=0
xr1_340 r1_339 r1_340 vss rppd w=0.5u l=20.48u b=0
xr1_341 r1_340 r1_341 vss rppd w=0.5u l=20.48u b=0
xr1_342 r1_341 r1_342 vss rppd w=0.5u l=20.48u b=0
xr1_343 r1_342 r1_343 vss rppd w=0.5u l=20.48u b=0
xr1_344 r1_343 r1_344 vss rppd w=0.5u l=20.48u b=0
xr1_345 r1_344 r1_345 vss rppd w=0.5u l=20.48u b=0
xr1_346 r1_345 r1_346 vss rppd w=0.5u l=20.48u b=0
xr1_347 r1_346 r1_347 vss rppd w=0.5u l=20.48u b=0
xr1_348 r1_347 r1_348 vss rppd w=0.5u l=20.48u b=0
xr1_349 r1_348 r1_349 vss rppd w=0.5u l=20.48u b=0
xr1_350 r1_349 r1_350 vss rppd w=0.5u l=20.48u b=0
xr1_351 r1_350 r1_351 vss rppd w=0.5u l=20.48u b=0
xr1_352 r1_351 r1_352 vss rppd w=0.5u l=20.48u b=0
xr1_353 r1_352 r1_353 vss rppd w=0.5u l=20.48u b=0
xr1_354 r1_353 r1_354 vss rppd w=0.5u l=20.48u b=0
xr1_355 r1_354 r1_355 vss rppd w=0.5u l=20.48u b=0
xr1_356 r1_355 r1_356 vss rppd w=0.5u l=20.48u b=0
xr1_357 r1_356 r1_357 vss rppd w=0.5u l=20.48u b=0
xr1_358 r1_357 r1_358 vss rppd w=0.5u l=20.48u b=0
xr1_359 r1_358 r1_359 vss rppd w=0.5u l=20.48u b=0
xr1_360 r1_359 r1_360 vss rppd w=0.5u l=20.48u b=0
xr1_361 r1_360 r1_361 vss rppd w=0.5u l=20.48u b=0
xr1_362 r1_361 r1_362 vss rppd w=0.5u l=20.48u b=0
xr1_363 r1_362 r1_363 vss rppd w=0.5u l=20.48u b=0
xr1_364 r1_363 r1_364 vss rppd w=0.5u l=20.48u b=0
xr1_365 r1_364 r1_365 vss rppd w=0.5u l=20.48u b=0
xr1_366 r1_365 r1_366 vss rppd w=0.5u l=20.48u b=0
xr1_367 r1_366 r1_367 vss rppd w=0.5u l=20.48u b=0
xr1_368 r1_367 r1_368 vss rppd w=0.5u l=20.48u b=0
xr1_369 r1_368 r1_369 vss rppd w=0.5u l=20.48u b=0
xr1_370 r1_369 r1_370 vss rppd w=0.5u l=20.48u b=0
xr1_371 r1_370 r1_371 vss rppd w=0.5u l=20.48u b=0
xr1_372 r1_371 r1_372 vss rppd w=0.5u l=20.48u b=0
xr1_373 r1_372 r1_373 vss rppd w=0.5u l=20.48u b=0
xr1_374 r1_373 r1_374 vss rppd w=0.5u l=20.48u b=0
xr1_375 r1_374 r1_375 vss rppd w=0.5u l=20.48u b=0
xr1_376 r1_375 r1_376 vss rppd w=0.5u l=20.48u b=0
xr1_377 r1_376 r1_377 vss rppd w=0.5u l=20.48u b=0
xr1_378 r1_377 r1_378 vss rppd w=0.5u l=20.48u b=0
xr1_379 r1_378 r1_379 vss rppd w=0.5u l=20.48u b=0
xr1_380 r1_379 r1_380 vss rppd w=0.5u l=20.48u b=0
xr1_381 r1_380 r1_381 vss rppd w=0.5u l=20.48u b=0
xr1_382 r1_381 r1_382 vss rppd w=0.5u l=20.48u b=0
xr1_383 r1_382 r1_383 vss rppd w=0.5u l=20.48u b=0
xr1_384 r1_383 r1_384 vss rppd w=0.5u l=20.48u b=0
xr1_385 r1_384 r1_385 vss rppd w=0.5u l=20.48u b=0
xr1_386 r1_385 r1_386 vss rppd w=0.5u l=20.48u b=0
xr1_387 r1_386 r1_387 vss rppd w=0.5u l=20.48u b=0
xr1_388 r1_387 r1_388 vss rppd w=0.5u l=20.48u b=0
xr1_389 r1_388 r1_389 vss rppd w=0.5u l=20.48u b=0
xr1_390 r1_389 r1_390 vss rppd w=0.5u l=20.48u b=0
xr1_391 r1_390 r1_391 vss rppd w=0.5u l=20.48u b=0
xr1_392 r1_391 r1_392 vss rppd w=0.5u l=20.48u b=0
xr1_393 r1_392 r1_393 vss rppd w=0.5u l=20.48u b=0
xr1_394 r1_393 r1_394 vss rppd w=0.5u l=20.48u b=0
xr1_395 r1_394 r1_395 vss rppd w=0.5u l=20.48u b=0
xr1_396 r1_395 r1_396 vss rppd w=0.5u l=20.48u b=0
xr1_397 r1_396 r1_397 vss rppd w=0.5u l=20.48u b=0
xr1_398 r1_397 r1_398 vss rppd w=0.5u l=20.48u b=0
xr1_399 r1_398 r1_399 vss rppd w=0.5u l=20.48u b=0
xr1_400 r1_399 r1_400 vss rppd w=0.5u l=20.48u b=0
xr1_401 r1_400 r1_401 vss rppd w=0.5u l=20.48u b=0
xr1_402 r1_401 r1_402 vss rppd w=0.5u l=20.48u b=0
xr1_403 r1_402 r1_403 vss rppd w=0.5u l=20.48u b=0
xr1_404 r1_403 r1_404 vss rppd w=0.5u l=20.48u b=0
xr1_405 r1_404 r1_405 vss rppd w=0.5u l=20.48u b=0
xr1_406 r1_405 r1_406 vss rppd w=0.5u l=20.48u b=0
xr1_407 r1_406 r1_407 vss rppd w=0.5u l=20.48u b=0
xr1_408 r1_407 r1_408 vss rppd w=0.5u l=20.48u b=0
xr1_409 r1_408 r1_409 vss rppd w=0.5u l=20.48u b=0
xr1_410 r1_409 r1_410 vss rppd w=0.5u l=20.48u b=0
xr1_411 r1_410 r1_411 vss rppd w=0.5u l=20.48u b=0
xr1_412 r1_411 r1_412 vss rppd w=0.5u l=20.48u b=0
xr1_413 r1_412 r1_413 vss rppd w=0.5u l=20.48u b=0
xr1_414 r1_413 r1_414 vss rppd w=0.5u l=20.48u b=0
xr1_415 r1_414 r1_415 vss rppd w=0.5u l=20.48u b=0
xr1_416 r1_415 r1_416 vss rppd w=0.5u l=20.48u b=0
xr1_417 r1_416 r1_417 vss rppd w=0.5u l=20.48u b=0
xr1_418 r1_417 r1_418 vss rppd w=0.5u l=20.48u b=0
xr1_419 r1_418 r1_419 vss rppd w=0.5u l=20.48u b=0
xr1_420 r1_419 r1_420 vss rppd w=0.5u l=20.48u b=0
xr1_421 r1_420 r1_421 vss rppd w=0.5u l=20.48u b=0
xr1_422 r1_421 r1_422 vss rppd w=0.5u l=20.48u b=0
xr1_423 r1_422 r1_423 vss rppd w=0.5u l=20.48u b=0
xr1_424 r1_423 r1_424 vss rppd w=0.5u l=20.48u b=0
xr1_425 r1_424 r1_425 vss rppd w=0.5u l=20.48u b=0
xr1_426 r1_425 r1_426 vss rppd w=0.5u l=20.48u b=0
xr1_427 r1_426 r1_427 vss rppd w=0.5u l=20.48u b=0
xr1_428 r1_427 r1_428 vss rppd w=0.5u l=20.48u b=0
xr1_429 r1_428 r1_429 vss rppd w=0.5u l=20.48u b=0
xr1_430 r1_429 r1_430 vss rppd w=0.5u l=20.48u b=0
xr1_431 r1_430 r1_431 vss rppd w=0.5u l=20.48u b=0
xr1_432 r1_431 r1_432 vss rppd w=0.5u l=20.48u b=0
xr1_433 r1_432 r1_433 vss rppd w=0.5u l=20.48u b=0
xr1_434 r1_433 r1_434 vss rppd w=0.5u l=20.48u b=0
xr1_435 r1_434 r1_435 vss rppd w=0.5u l=20.48u b=0
xr1_436 r1_435 r1_436 vss rppd w=0.5u l=20.48u b=0
xr1_437 r1_436 r1_437 vss rppd w=0.5u l=20.48u b=0
xr1_438 r1_437 r1_438 vss rppd w=0.5u l=20.48u b=0
xr1_439 r1_438 r1_439 vss rppd w=0.5u l=20.48u b=0
xr1_440 r1_439 r1_440 vss rppd w=0.5u l=20.48u b=0
xr1_441 r1_440 r1_441 vss rppd w=0.5u l=20.48u b=0
xr1_442 r1_441 r1_442 vss rppd w=0.5u l=20.48u b=0
xr1_443 r1_442 r1_443 vss rppd w=0.5u l=20.48u b=0
xr1_444 r1_443 r1_444 vss rppd w=0.5u l=20.48u b=0
xr1_445 r1_444 r1_445 vss rppd w=0.5u l=20.48u b=0
xr1_446 r1_445 r1_446 vss rppd w=0.5u l=20.48u b=0
xr1_447 r1_446 r1_447 vss rppd w=0.5u l=20.48u b=0
xr1_448 r1_447 r1_448 vss rppd w=0.5u l=20.48u b=0
xr1_449 r1_448 r1_449 vss rppd w=0.5u l=20.48u b=0
xr1_450 r1_449 r1_450 vss rppd w=0.5u l=20.48u b=0
xr1_451 r1_450 r1_451 vss rppd w=0.5u l=20.48u b=0
xr1_452 r1_451 r1_452 vss rppd w=0.5u l=20.48u b=0
xr1_453 r1_452 r1_453 vss rppd w=0.5u l=20.48u b=0
xr1_454 r1_453 r1_454 vss rppd w=0.5u l=20.48u b=0
xr1_455 r1_454 r1_455 vss rppd w=0.5u l=20.48u b=0
xr1_456 r1_455 r1_456 vss rppd w=0.5u l=20.48u b=0
xr1_457 r1_456 r1_457 vss rppd w=0.5u l=20.48u b=0
xr1_458 r1_457 r1_458 vss rppd w=0.5u l=20.48u b=0
xr1_459 r1_458 r1_459 vss rppd w=0.5u l=20.48u b=0
xr1_460 r1_459 r1_460 vss rppd w=0.5u l=20.48u b=0
xr1_461 r1_460 r1_461 vss rppd w=0.5u l=20.48u b=0
xr1_462 r1_461 r1_462 vss rppd w=0.5u l=20.48u b=0
xr1_463 r1_462 r1_463 vss rppd w=0.5u l=20.48u b=0
xr1_464 r1_463 r1_464 vss rppd w=0.5u l=20.48u b=0
xr1_465 r1_464 r1_465 vss rppd w=0.5u l=20.48u b=0
xr1_466 r1_465 r1_466 vss rppd w=0.5u l=20.48u b=0
xr1_467 r1_466 r1_467 vss rppd w=0.5u l=20.48u b=0
xr1_468 r1_467 r1_468 vss rppd w=0.5u l=20.48u b=0
xr1_469 r1_468 r1_469 vss rppd w=0.5u l=20.48u b=0
xr1_470 r1_469 r1_470 vss rppd w=0.5u l=20.48u b=0
xr1_471 r1_470 r1_471 vss rppd w=0.5u l=20.48u b=0
xr1_472 r1_471 r1_472 vss rppd w=0.5u l=20.48u b=0
xr1_473 r1_472 r1_473 vss rppd w=0.5u l=20.48u b=0
xr1_474 r1_473 r1_474 vss rppd w=0.5u l=20.48u b=0
xr1_475 r1_474 r1_475 vss rppd w=0.5u l=20.48u b=0
xr1_476 r1_475 r1_476 vss rppd w=0.5u l=20.48u b=0
xr1_477 r1_476 r1_477 vss rppd w=0.5u l=20.48u b=0
xr1_478 r1_477 r1_478 vss rppd w=0.5u l=20.48u b=0
xr1_479 r1_478 r1_479 vss rppd w=0.5u l=20.48u b=0
xr1_480 r1_479 r1_480 vss rppd w=0.5u l=20.48u b=0
xr1_481 r1_480 r1_481 vss rppd w=0.5u l=20.48u b=0
xr1_482 r1_481 r1_482 vss rppd w=0.5u l=20.48u b=0
xr1_483 r1_482 r1_483 vss rppd w=0.5u l=20.48u b=0
xr1_484 r1_483 r1_484 vss rppd w=0.5u l=20.48u b=0
xr1_485 r1_484 r1_485 vss rppd w=0.5u l=20.48u b=0
xr1_486 r1_485 r1_486 vss rppd w=0.5u l=20.48u b=0
xr1_487 r1_486 r1_487 vss rppd w=0.5u l=20.48u b=0
xr1_488 r1_487 r1_488 vss rppd w=0.5u l=20.48u b=0
xr1_489 r1_488 r1_489 vss rppd w=0.5u l=20.48u b=0
xr1_490 r1_489 r1_490 vss rppd w=0.5u l=20.48u b=0
xr1_491 r1_490 r1_491 vss rppd w=0.5u l=20.48u b=0
xr1_492 r1_491 r1_492 vss rppd w=0.5u l=20.48u b=0
xr1_493 r1_492 r1_493 vss rppd w=0.5u l=20.48u b=0
xr1_494 r1_493 r1_494 vss rppd w=0.5u l=20.48u b=0
xr1_495 r1_494 r1_495 vss rppd w=0.5u l=20.48u b=0
xr1_496 r1_495 r1_496 vss rppd w=0.5u l=20.48u b=0
xr1_497 r1_496 r1_497 vss rppd w=0.5u l=20.48u b=0
xr1_498 r1_497 r1_498 vss rppd w=0.5u l=20.48u b=0
xr1_499 r1_498 r1_499 vss rppd w=0.5u l=20.48u b=0
xr1_500 r1_499 r1_500 vss rppd w=0.5u l=20.48u b=0
xr1_501 r1_500 r1_501 vss rppd w=0.5u l=20.48u b=0
xr1_502 r1_501 r1_502 vss rppd w=0.5u l=20.48u b=0
xr1_503 r1_502 r1_503 vss rppd w=0.5u l=20.48u b=0
xr1_504 r1_503 r1_504 vss rppd w=0.5u l=20.48u b=0
xr1_505 r1_504 r1_505 vss rppd w=0.5u l=20.48u b=0
xr1_506 r1_505 r1_506 vss rppd w=0.5u l=20.48u b=0
xr1_507 r1_506 r1_507 vss rppd w=0.5u l=20.48u b=0
xr1_508 r1_507 r1_508 vss rppd w=0.5u l=20.48u b=0
xr1_509 r1_508 r1_509 vss rppd w=0.5u l=20.48u b=0
xr1_510 r1_509 r1_510 vss rppd w=0.5u l=20.48u b=0
xr1_511 r1_510 r1_511 vss rppd w=0.5u l=20.48u b=0
xr1_512 r1_511 r1_512 vss rppd w=0.5u l=20.48u b=0
xr1_513 r1_512 r1_513 vss rppd w=0.5u l=20.48u b=0
xr1_514 r1_513 r1_514 vss rppd w=0.5u l=20.48u b=0
xr1_515 r1_514 r1_515 vss rppd w=0.5u l=20.48u b=0
xr1_516 r1_515 r1_516 vss rppd w=0.5u l=20.48u b=0
xr1_517 r1_516 r1_517 vss rppd w=0.5u l=20.48u b=0
xr1_518 r1_517 r1_518 vss rppd w=0.5u l=20.48u b=0
xr1_519 r1_518 r1_519 vss rppd w=0.5u l=20.48u b=0
xr1_520 r1_519 r1_520 vss rppd w=0.5u l=20.48u b=0
xr1_521 r1_520 r1_521 vss rppd w=0.5u l=20.48u b=0
xr1_522 r1_521 r1_522 vss rppd w=0.5u l=20.48u b=0
xr1_523 r1_522 r1_523 vss rppd w=0.5u l=20.48u b=0
xr1_524 r1_523 r1_524 vss rppd w=0.5u l=20.48u b=0
xr1_525 r1_524 r1_525 vss rppd w=0.5u l=20.48u b=0
xr1_526 r1_525 r1_526 vss rppd w=0.5u l=20.48u b=0
xr1_527 r1_526 r1_527 vss rppd w=0.5u l=20.48u b=0
xr1_528 r1_527 r1_528 vss rppd w=0.5u l=20.48u b=0
xr1_529 r1_528 r1_529 vss rppd w=0.5u l=20.48u b=0
xr1_530 r1_529 r1_530 vss rppd w=0.5u l=20.48u b=0
xr1_531 r1_530 r1_531 vss rppd w=0.5u l=20.48u b=0
xr1_532 r1_531 r1_532 vss rppd w=0.5u l=20.48u b=0
xr1_533 r1_532 r1_533 vss rppd w=0.5u l=20.48u b=0
xr1_534 r1_533 r1_534 vss rppd w=0.5u l=20.48u b=0
xr1_535 r1_534 r1_535 vss rppd w=0.5u l=20.48u b=0
xr1_536 r1_535 r1_536 vss rppd w=0.5u l=20.48u b=0
xr1_537 r1_536 r1_537 vss rppd w=0.5u l=20.48u b=0
xr1_538 r1_537 r1_538 vss rppd w=0.5u l=20.48u b=0
xr1_539 r1_538 r1_539 vss rppd w=0.5u l=20.48u b=0
xr1_540 r1_539 r1_540 vss rppd w=0.5u l=20.48u b=0
xr1_541 r1_540 r1_541 vss rppd w=0.5u l=20.48u b=0
xr1_542 r1_541 r1_542 vss rppd w=0.5u l=20.48u b=0
xr1_543 r1_542 r1_543 vss rppd w=0.5u l=20.48u b=0
xr1_544 r1_543 r1_544 vss rppd w=0.5u l=20.48u b=0
xr1_545 r1_544 r1_545 vss rppd w=0.5u l=20.48u b=0
xr1_546 r1_545 r1_546 vss rppd w=0.5u l=20.48u b=0
xr1_547 r1_546 r1_547 vss rppd w=0.5u l=20.48u b=0
xr1_548 r1_547 r1_548 vss rppd w=0.5u l=20.48u b=0
xr1_549 r1_548 r1_549 vss rppd w=0.5u l=20.48u b=0
xr1_550 r1_549 r1_550 vss rppd w=0.5u l=20.48u b=0
xr1_551 r1_550 r1_551 vss rppd w=0.5u l=20.48u b=0
xr1_552 r1_551 r1_552 vss rppd w=0.5u l=20.48u b=0
xr1_553 r1_552 r1_553 vss rppd w=0.5u l=20.48u b=0
xr1_554 r1_553 r1_554 vss rppd w=0.5u l=20.48u b=0
xr1_555 r1_554 r1_555 vss rppd w=0.5u l=20.48u b=0
xr1_556 r1_555 r1_556 vss rppd w=0.5u l=20.48u b=0
xr1_557 r1_556 r1_557 vss rppd w=0.5u l=20.48u b=0
xr1_558 r1_557 r1_558 vss rppd w=0.5u l=20.48u b=0
xr1_559 r1_558 r1_559 vss rppd w=0.5u l=20.48u b=0
xr1_560 r1_559 r1_560 vss rppd w=0.5u l=20.48u b=0
xr1_561 r1_560 r1_561 vss rppd w=0.5u l=20.48u b=0
xr1_562 r1_561 r1_562 vss rppd w=0.5u l=20.48u b=0
xr1_563 r1_562 r1_563 vss rppd w=0.5u l=20.48u b=0
xr1_564 r1_563 r1_564 vss rppd w=0.5u l=20.48u b=0
xr1_565 r1_564 r1_565 vss rppd w=0.5u l=20.48u b=0
xr1_566 r1_565 r1_566 vss rppd w=0.5u l=20.48u b=0
xr1_567 r1_566 r1_567 vss rppd w=0.5u l=20.48u b=0
xr1_568 r1_567 r1_568 vss rppd w=0.5u l=20.48u b=0
xr1_569 r1_568 r1_569 vss rppd w=0.5u l=20.48u b=0
xr1_570 r1_569 r1_570 vss rppd w=0.5u l=20.48u b=0
xr1_571 r1_570 r1_571 vss rppd w=0.5u l=20.48u b=0
xr1_572 r1_571 r1_572 vss rppd w=0.5u l=20.48u b=0
xr1_573 r1_572 r1_573 vss rppd w=0.5u l=20.48u b=0
xr1_574 r1_573 r1_574 vss rppd w=0.5u l=20.48u b=0
xr1_575 r1_574 r1_575 vss rppd w=0.5u l=20.48u b=0
xr1_576 r1_575 r1_576 vss rppd w=0.5u l=20.48u b=0
xr1_577 r1_576 r1_577 vss rppd w=0.5u l=20.48u b=0
xr1_578 r1_577 r1_578 vss rppd w=0.5u l=20.48u b=0
xr1_579 r1_578 r1_579 vss rppd w=0.5u l=20.48u b=0
xr1_580 r1_579 r1_580 vss rppd w=0.5u l=20.48u b=0
xr1_581 r1_580 r1_581 vss rppd w=0.5u l=20.48u b=0
xr1_582 r1_581 r1_582 vss rppd w=0.5u l=20.48u b=0
xr1_583 r1_582 r1_583 vss rppd w=0.5u l=20.48u b=0
xr1_584 r1_583 r1_584 vss rppd w=0.5u l=20.48u b=0
xr1_585 r1_584 r1_585 vss rppd w=0.5u l=20.48u b=0
xr1_586 r1_585 r1_586 vss rppd w=0.5u l=20.48u b=0
xr1_587 r1_586 r1_587 vss rppd w=0.5u l=20.48u b=0
xr1_588 r1_587 r1_588 vss rppd w=0.5u l=20.48u b=0
xr1_589 r1_588 r1_589 vss rppd w=0.5u l=20.48u b=0
xr1_590 r1_589 r1_590 vss rppd w=0.5u l=20.48u b=0
xr1_591 r1_590 r1_591 vss rppd w=0.5u l=20.48u b=0
xr1_592 r1_591 r1_592 vss rppd w=0.5u l=20.48u b=0
xr1_593 r1_592 r1_593 vss rppd w=0.5u l=20.48u b=0
xr1_594 r1_593 r1_594 vss rppd w=0.5u l=20.48u b=0
xr1_595 r1_594 r1_595 vss rppd w=0.5u l=20.48u b=0
xr1_596 r1_595 r1_596 vss rppd w=0.5u l=20.48u b=0
xr1_597 r1_596 r1_597 vss rppd w=0.5u l=20.48u b=0
xr1_598 r1_597 r1_598 vss rppd w=0.5u l=20.48u b=0
xr1_599 r1_598 r1_599 vss rppd w=0.5u l=20.48u b=0
xr1_600 r1_599 r1_600 vss rppd w=0.5u l=20.48u b=0
xr1_601 r1_600 r1_601 vss rppd w=0.5u l=20.48u b=0
xr1_602 r1_601 r1_602 vss rppd w=0.5u l=20.48u b=0
xr1_603 r1_602 r1_603 vss rppd w=0.5u l=20.48u b=0
xr1_604 r1_603 r1_604 vss rppd w=0.5u l=20.48u b=0
xr1_605 r1_604 r1_605 vss rppd w=0.5u l=20.48u b=0
xr1_606 r1_605 r1_606 vss rppd w=0.5u l=20.48u b=0
xr1_607 r1_606 r1_607 vss rppd w=0.5u l=20.48u b=0
xr1_608 r1_607 r1_608 vss rppd w=0.5u l=20.48u b=0
xr1_609 r1_608 r1_609 vss rppd w=0.5u l=20.48u b=0
xr1_610 r1_609 r1_610 vss rppd w=0.5u l=20.48u b=0
xr1_611 r1_610 r1_611 vss rppd w=0.5u l=20.48u b=0
xr1_612 r1_611 r1_612 vss rppd w=0.5u l=20.48u b=0
xr1_613 r1_612 r1_613 vss rppd w=0.5u l=20.48u b=0
xr1_614 r1_613 r1_614 vss rppd w=0.5u l=20.48u b=0
xr1_615 r1_614 r1_615 vss rppd w=0.5u l=20.48u b=0
xr1_616 r1_615 r1_616 vss rppd w=0.5u l=20.48u b=0
xr1_617 r1_616 r1_617 vss rppd w=0.5u l=20.48u b=0
xr1_618 r1_617 r1_618 vss rppd w=0.5u l=20.48u b=0
xr1_619 r1_618 r1_619 vss rppd w=0.5u l=20.48u b=0
xr1_620 r1_619 r1_620 vss rppd w=0.5u l=20.48u b=0
xr1_621 r1_620 r1_621 vss rppd w=0.5u l=20.48u b=0
xr1_622 r1_621 r1_622 vss rppd w=0.5u l=20.48u b=0
xr1_623 r1_622 r1_623 vss rppd w=0.5u l=20.48u b=0
xr1_624 r1_623 r1_624 vss rppd w=0.5u l=20.48u b=0
xr1_625 r1_624 r1_625 vss rppd w=0.5u l=20.48u b=0
xr1_626 r1_625 r1_626 vss rppd w=0.5u l=20.48u b=0
xr1_627 r1_626 r1_627 vss rppd w=0.5u l=20.48u b=0
xr1_628 r1_627 r1_628 vss rppd w=0.5u l=20.48u b=0
xr1_629 r1_628 r1_629 vss rppd w=0.5u l=20.48u b=0
xr1_630 r1_629 r1_630 vss rppd w=0.5u l=20.48u b=0
xr1_631 r1_630 r1_631 vss rppd w=0.5u l=20.48u b=0
xr1_632 r1_631 r1_632 vss rppd w=0.5u l=20.48u b=0
xr1_633 r1_632 r1_633 vss rppd w=0.5u l=20.48u b=0
xr1_634 r1_633 r1_634 vss rppd w=0.5u l=20.48u b=0
xr1_635 r1_634 r1_635 vss rppd w=0.5u l=20.48u b=0
xr1_636 r1_635 r1_636 vss rppd w=0.5u l=20.48u b=0
xr1_637 r1_636 r1_637 vss rppd w=0.5u l=20.48u b=0
xr1_638 r1_637 r1_638 vss rppd w=0.5u l=20.48u b=0
xr1_639 r1_638 r1_639 vss rppd w=0.5u l=20.48u b=0
xr1_640 r1_639 r1_640 vss rppd w=0.5u l=20.48u b=0
xr1_641 r1_640 r1_641 vss rppd w=0.5u l=20.48u b=0
xr1_642 r1_641 r1_642 vss rppd w=0.5u l=20.48u b=0
xr1_643 r1_642 r1_643 vss rppd w=0.5u l=20.48u b=0
xr1_644 r1_643 r1_644 vss rppd w=0.5u l=20.48u b=0
xr1_645 r1_644 r1_645 vss rppd w=0.5u l=20.48u b=0
xr1_646 r1_645 r1_646 vss rppd w=0.5u l=20.48u b=0
xr1_647 r1_646 r1_647 vss rppd w=0.5u l=20.48u b=0
xr1_648 r1_647 r1_648 vss rppd w=0.5u l=20.48u b=0
xr1_649 r1_648 r1_649 vss rppd w=0.5u l=20.48u b=0
xr1_650 r1_649 r1_650 vss rppd w=0.5u l=20.48u b=0
xr1_651 r1_650 r1_651 vss rppd w=0.5u l=20.48u b=0
xr1_652 r1_651 r1_652 vss rppd w=0.5u l=20.48u b=0
xr1_653 r1_652 r1_653 vss rppd w=0.5u l=20.48u b=0
xr1_654 r1_653 r1_654 vss rppd w=0.5u l=20.48u b=0
xr1_655 r1_654 r1_655 vss rppd w=0.5u l=20.48u b=0
xr1_656 r1_655 r1_656 vss rppd w=0.5u l=20.48u b=0
xr1_657 r1_656 r1_657 vss rppd w=0.5u l=20.48u b=0
xr1_658 r1_657 r1_658 vss rppd w=0.5u l=20.48u b=0
xr1_659 r1_658 r1_659 vss rppd w=0.5u l=20.48u b=0
xr1_660 r1_659 r1_660 vss rppd w=0.5u l=20.48u b=0
xr1_661 r1_660 r1_661 vss rppd w=0.5u l=20.48u b=0
xr1_662 r1_661 r1_662 vss rppd w=0.5u l=20.48u b=0
xr1_663 r1_662 r1_663 vss rppd w=0.5u l=20.48u b=0
xr1_664 r1_663 r1_664 vss rppd w=0.5u l=20.48u b=0
xr1_665 r1_664 r1_665 vss rppd w=0.5u l=20.48u b=0
xr1_666 r1_665 r1_666 vss rppd w=0.5u l=20.48u b=0
xr1_667 r1_666 r1_667 vss rppd w=0.5u l=20.48u b=0
xr1_668 r1_667 r1_668 vss rppd w=0.5u l=20.48u b=0
xr1_669 r1_668 r1_669 vss rppd w=0.5u l=20.48u b=0
xr1_670 r1_669 r1_670 vss rppd w=0.5u l=20.48u b=0
xr1_671 r1_670 r1_671 vss rppd w=0.5u l=20.48u b=0
xr1_672 r1_671 r1_672 vss rppd w=0.5u l=20.48u b=0
xr1_673 r1_672 r1_673 vss rppd w=0.5u l=20.48u b=0
xr1_674 r1_673 r1_674 vss rppd w=0.5u l=20.48u b=0
xr1_675 r1_674 r1_675 vss rppd w=0.5u l=20.48u b=0
xr1_676 r1_675 r1_676 vss rppd w=0.5u l=20.48u b=0
xr1_677 r1_676 r1_677 vss rppd w=0.5u l=20.48u b=0
xr1_678 r1_677 r1_678 vss rppd w=0.5u l=20.48u b=0
xr1_679 r1_678 r1_679 vss rppd w=0.5u l=20.48u b=0
xr1_680 r1_679 r1_680 vss rppd w=0.5u l=20.48u b=0
xr1_681 r1_680 r1_681 vss rppd w=0.5u l=20.48u b=0
xr1_682 r1_681 r1_682 vss rppd w=0.5u l=20.48u b=0
xr1_683 r1_682 r1_683 vss rppd w=0.5u l=20.48u b=0
xr1_684 r1_683 r1_684 vss rppd w=0.5u l=20.48u b=0
xr1_685 r1_684 r1_685 vss rppd w=0.5u l=20.48u b=0
xr1_686 r1_685 r1_686 vss rppd w=0.5u l=20.48u b=0
xr1_687 r1_686 r1_687 vss rppd w=0.5u l=20.48u b=0
xr1_688 r1_687 r1_688 vss rppd w=0.5u l=20.48u b=0
xr1_689 r1_688 r1_689 vss rppd w=0.5u l=20.48u b=0
xr1_690 r1_689 r1_690 vss rppd w=0.5u l=20.48u b=0
xr1_691 r1_690 r1_691 vss rppd w=0.5u l=20.48u b=0
xr1_692 r1_691 r1_692 vss rppd w=0.5u l=20.48u b=0
xr1_693 r1_692 r1_693 vss rppd w=0.5u l=20.48u b=0
xr1_694 r1_693 r1_694 vss rppd w=0.5u l=20.48u b=0
xr1_695 r1_694 r1_695 vss rppd w=0.5u l=20.48u b=0
xr1_696 r1_695 r1_696 vss rppd w=0.5u l=20.48u b=0
xr1_697 r1_696 r1_697 vss rppd w=0.5u l=20.48u b=0
xr1_698 r1_697 r1_698 vss rppd w=0.5u l=20.48u b=0
xr1_699 r1_698 r1_699 vss rppd w=0.5u l=20.48u b=0
xr1_700 r1_699 r1_700 vss rppd w=0.5u l=20.48u b=0
xr1_701 r1_700 r1_701 vss rppd w=0.5u l=20.48u b=0
xr1_702 r1_701 r1_702 vss rppd w=0.5u l=20.48u b=0
xr1_703 r1_702 r1_703 vss rppd w=0.5u l=20.48u b=0
xr1_704 r1_703 r1_704 vss rppd w=0.5u l=20.48u b=0
xr1_705 r1_704 r1_705 vss rppd w=0.5u l=20.48u b=0
xr1_706 r1_705 r1_706 vss rppd w=0.5u l=20.48u b=0
xr1_707 r1_706 r1_707 vss rppd w=0.5u l=20.48u b=0
xr1_708 r1_707 vss vss rppd w=0.5u l=20.48u b=0
.ends bias_ref
