* xo_core: driver pairs, clamps and pin loops of the oscillator core
* Written by scripts/schematics.py from src/dasher_quartz/blocks/xo_core_devices.py

.subckt xo_core vdd vddx vss xa xb g1a g1b g2a g2b loopa loopb regulated
xdriver_pa_1 xa g1a vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pa_2 xa g1a vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pa_3 xa g1a vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pa_4 xa g1a vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pa_5 xa g1a vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pa_6 xa g1a vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pa_7 xa g1a vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pa_8 xa g1a vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pa_9 xa g1a vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pa_10 xa g1a vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pa_11 xa g1a vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pa_12 xa g1a vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xclamp_pa g1a g1a vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_na_1_1 xa g2a driver_na_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_1_2 xa g2a driver_na_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_1_3 xa g2a driver_na_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_1_4 xa g2a driver_na_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_1_5 xa g2a driver_na_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_1_6 xa g2a driver_na_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_1_7 xa g2a driver_na_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_1_8 xa g2a driver_na_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_1_9 xa g2a driver_na_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_1_10 xa g2a driver_na_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_2_1 driver_na_1 g2a driver_na_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_2_2 driver_na_1 g2a driver_na_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_2_3 driver_na_1 g2a driver_na_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_2_4 driver_na_1 g2a driver_na_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_2_5 driver_na_1 g2a driver_na_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_2_6 driver_na_1 g2a driver_na_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_2_7 driver_na_1 g2a driver_na_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_2_8 driver_na_1 g2a driver_na_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_2_9 driver_na_1 g2a driver_na_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_2_10 driver_na_1 g2a driver_na_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_3_1 driver_na_2 g2a vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_3_2 driver_na_2 g2a vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_3_3 driver_na_2 g2a vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_3_4 driver_na_2 g2a vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_3_5 driver_na_2 g2a vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_3_6 driver_na_2 g2a vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_3_7 driver_na_2 g2a vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_3_8 driver_na_2 g2a vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_3_9 driver_na_2 g2a vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_na_3_10 driver_na_2 g2a vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xclamp_na_1 g2a g2a clamp_na_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xclamp_na_2 clamp_na_1 g2a clamp_na_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xclamp_na_3 clamp_na_2 g2a vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xsense_fa load_fa filter_a loopa vss sg13_lv_nmos w=1u l=5u ng=1
xsense_ra load_ra reference loopa vss sg13_lv_nmos w=1u l=5u ng=1
xload_fa load_fa load_fa vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xload_ra load_ra load_ra vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xpush_pa_1 xa load_ra push_pa_1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xpush_pa_2 push_pa_1 load_ra push_pa_2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xpush_pa_3 push_pa_2 load_ra push_pa_3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xpush_pa_4 push_pa_3 load_ra vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xfeed_pa_1 pull_a load_fa feed_pa_1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xfeed_pa_2 feed_pa_1 load_fa feed_pa_2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xfeed_pa_3 feed_pa_2 load_fa feed_pa_3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xfeed_pa_4 feed_pa_3 load_fa vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xdiode_pa_1 pull_a pull_a diode_pa_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdiode_pa_2 diode_pa_1 pull_a diode_pa_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdiode_pa_3 diode_pa_2 pull_a diode_pa_3 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdiode_pa_4 diode_pa_3 pull_a vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_pa_1 xa pull_a pull_pa_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_pa_2 pull_pa_1 pull_a pull_pa_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_pa_3 pull_pa_2 pull_a pull_pa_3 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_pa_4 pull_pa_3 pull_a vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xfilter_ta filter_tail_a load_ra vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xfilter_pa filter_diode_a xa filter_tail_a filter_tail_a sg13_lv_pmos w=1u l=5u ng=1
xfilter_oa filter_a filter_a filter_tail_a filter_tail_a sg13_lv_pmos w=1u l=5u ng=1
xfilter_da_1 filter_diode_a filter_diode_a filter_da_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xfilter_da_2 filter_da_1 filter_diode_a filter_da_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xfilter_da_3 filter_da_2 filter_diode_a filter_da_3 vss sg13_lv_nmos w=0.15u l=20u ng=1
xfilter_da_4 filter_da_3 filter_diode_a vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xfilter_ma_1 filter_a filter_diode_a filter_ma_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xfilter_ma_2 filter_ma_1 filter_diode_a filter_ma_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xfilter_ma_3 filter_ma_2 filter_diode_a filter_ma_3 vss sg13_lv_nmos w=0.15u l=20u ng=1
xfilter_ma_4 filter_ma_3 filter_diode_a vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xpush_ia_1 integrator_a load_fa push_ia_1 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ia_2 push_ia_1 load_fa push_ia_2 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ia_3 push_ia_2 load_fa push_ia_3 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ia_4 push_ia_3 load_fa push_ia_4 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ia_5 push_ia_4 load_fa push_ia_5 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ia_6 push_ia_5 load_fa push_ia_6 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ia_7 push_ia_6 load_fa push_ia_7 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ia_8 push_ia_7 load_fa push_ia_8 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ia_9 push_ia_8 load_fa push_ia_9 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ia_10 push_ia_9 load_fa push_ia_10 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ia_11 push_ia_10 load_fa push_ia_11 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ia_12 push_ia_11 load_fa push_ia_12 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ia_13 push_ia_12 load_fa push_ia_13 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ia_14 push_ia_13 load_fa push_ia_14 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ia_15 push_ia_14 load_fa push_ia_15 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ia_16 push_ia_15 load_fa vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1
xfeed_ia_1 return_a load_ra feed_ia_1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xfeed_ia_2 feed_ia_1 load_ra vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xdiode_ia_1 return_a return_a diode_ia_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdiode_ia_2 diode_ia_1 return_a vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_1 integrator_a return_a pull_ia_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_2 pull_ia_1 return_a pull_ia_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_3 pull_ia_2 return_a pull_ia_3 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_4 pull_ia_3 return_a pull_ia_4 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_5 pull_ia_4 return_a pull_ia_5 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_6 pull_ia_5 return_a pull_ia_6 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_7 pull_ia_6 return_a pull_ia_7 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_8 pull_ia_7 return_a pull_ia_8 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_9 pull_ia_8 return_a pull_ia_9 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_10 pull_ia_9 return_a pull_ia_10 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_11 pull_ia_10 return_a pull_ia_11 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_12 pull_ia_11 return_a pull_ia_12 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_13 pull_ia_12 return_a pull_ia_13 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_14 pull_ia_13 return_a pull_ia_14 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_15 pull_ia_14 return_a pull_ia_15 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_16 pull_ia_15 return_a pull_ia_16 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_17 pull_ia_16 return_a pull_ia_17 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_18 pull_ia_17 return_a pull_ia_18 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_19 pull_ia_18 return_a pull_ia_19 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_20 pull_ia_19 return_a pull_ia_20 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_21 pull_ia_20 return_a pull_ia_21 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_22 pull_ia_21 return_a pull_ia_22 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_23 pull_ia_22 return_a pull_ia_23 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_24 pull_ia_23 return_a pull_ia_24 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_25 pull_ia_24 return_a pull_ia_25 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_26 pull_ia_25 return_a pull_ia_26 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_27 pull_ia_26 return_a pull_ia_27 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_28 pull_ia_27 return_a pull_ia_28 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_29 pull_ia_28 return_a pull_ia_29 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_30 pull_ia_29 return_a pull_ia_30 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_31 pull_ia_30 return_a pull_ia_31 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_32 pull_ia_31 return_a pull_ia_32 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_33 pull_ia_32 return_a pull_ia_33 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_34 pull_ia_33 return_a pull_ia_34 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_35 pull_ia_34 return_a pull_ia_35 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_36 pull_ia_35 return_a pull_ia_36 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_37 pull_ia_36 return_a pull_ia_37 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_38 pull_ia_37 return_a pull_ia_38 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_39 pull_ia_38 return_a pull_ia_39 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_40 pull_ia_39 return_a pull_ia_40 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_41 pull_ia_40 return_a pull_ia_41 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_42 pull_ia_41 return_a pull_ia_42 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_43 pull_ia_42 return_a pull_ia_43 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_44 pull_ia_43 return_a pull_ia_44 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_45 pull_ia_44 return_a pull_ia_45 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_46 pull_ia_45 return_a pull_ia_46 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_47 pull_ia_46 return_a pull_ia_47 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_48 pull_ia_47 return_a pull_ia_48 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_49 pull_ia_48 return_a pull_ia_49 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_50 pull_ia_49 return_a pull_ia_50 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_51 pull_ia_50 return_a pull_ia_51 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_52 pull_ia_51 return_a pull_ia_52 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_53 pull_ia_52 return_a pull_ia_53 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_54 pull_ia_53 return_a pull_ia_54 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_55 pull_ia_54 return_a pull_ia_55 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_56 pull_ia_55 return_a pull_ia_56 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_57 pull_ia_56 return_a pull_ia_57 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_58 pull_ia_57 return_a pull_ia_58 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_59 pull_ia_58 return_a pull_ia_59 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_60 pull_ia_59 return_a pull_ia_60 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_61 pull_ia_60 return_a pull_ia_61 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_62 pull_ia_61 return_a pull_ia_62 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_63 pull_ia_62 return_a pull_ia_63 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_64 pull_ia_63 return_a pull_ia_64 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_65 pull_ia_64 return_a pull_ia_65 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_66 pull_ia_65 return_a pull_ia_66 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_67 pull_ia_66 return_a pull_ia_67 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_68 pull_ia_67 return_a pull_ia_68 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_69 pull_ia_68 return_a pull_ia_69 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_70 pull_ia_69 return_a pull_ia_70 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_71 pull_ia_70 return_a pull_ia_71 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_72 pull_ia_71 return_a pull_ia_72 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_73 pull_ia_72 return_a pull_ia_73 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_74 pull_ia_73 return_a pull_ia_74 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_75 pull_ia_74 return_a pull_ia_75 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_76 pull_ia_75 return_a pull_ia_76 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_77 pull_ia_76 return_a pull_ia_77 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_78 pull_ia_77 return_a pull_ia_78 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_79 pull_ia_78 return_a pull_ia_79 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ia_80 pull_ia_79 return_a vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xtrim_ta_1 trim_tail_a regulated trim_ta_1 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_ta_2 trim_ta_1 regulated trim_ta_2 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_ta_3 trim_ta_2 regulated trim_ta_3 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_ta_4 trim_ta_3 regulated trim_ta_4 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_ta_5 trim_ta_4 regulated trim_ta_5 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_ta_6 trim_ta_5 regulated trim_ta_6 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_ta_7 trim_ta_6 regulated trim_ta_7 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_ta_8 trim_ta_7 regulated trim_ta_8 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_ta_9 trim_ta_8 regulated trim_ta_9 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_ta_10 trim_ta_9 regulated trim_ta_10 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_ta_11 trim_ta_10 regulated trim_ta_11 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_ta_12 trim_ta_11 regulated vss vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_aa trim_drain_a integrator_a trim_aa_source vss sg13_lv_nmos w=1u l=5u ng=1
xtrim_ba vdd reference_high trim_ba_source vss sg13_lv_nmos w=1u l=5u ng=1
xdegenerate_aa trim_aa_source trim_aa_source trim_tail_a vss sg13_lv_nmos w=1u l=5u ng=1
xdegenerate_ba trim_ba_source trim_ba_source trim_tail_a vss sg13_lv_nmos w=1u l=5u ng=1
xtrim_da trim_drain_a trim_drain_a vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xtrim_ca g2a trim_drain_a vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xdriver_pb_1 xb g1b vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pb_2 xb g1b vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pb_3 xb g1b vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pb_4 xb g1b vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pb_5 xb g1b vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pb_6 xb g1b vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pb_7 xb g1b vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pb_8 xb g1b vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pb_9 xb g1b vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pb_10 xb g1b vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pb_11 xb g1b vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_pb_12 xb g1b vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xclamp_pb g1b g1b vddx vddx sg13_lv_pmos w=1u l=10u ng=1
xdriver_nb_1_1 xb g2b driver_nb_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_1_2 xb g2b driver_nb_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_1_3 xb g2b driver_nb_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_1_4 xb g2b driver_nb_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_1_5 xb g2b driver_nb_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_1_6 xb g2b driver_nb_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_1_7 xb g2b driver_nb_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_1_8 xb g2b driver_nb_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_1_9 xb g2b driver_nb_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_1_10 xb g2b driver_nb_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_2_1 driver_nb_1 g2b driver_nb_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_2_2 driver_nb_1 g2b driver_nb_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_2_3 driver_nb_1 g2b driver_nb_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_2_4 driver_nb_1 g2b driver_nb_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_2_5 driver_nb_1 g2b driver_nb_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_2_6 driver_nb_1 g2b driver_nb_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_2_7 driver_nb_1 g2b driver_nb_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_2_8 driver_nb_1 g2b driver_nb_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_2_9 driver_nb_1 g2b driver_nb_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_2_10 driver_nb_1 g2b driver_nb_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_3_1 driver_nb_2 g2b vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_3_2 driver_nb_2 g2b vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_3_3 driver_nb_2 g2b vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_3_4 driver_nb_2 g2b vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_3_5 driver_nb_2 g2b vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_3_6 driver_nb_2 g2b vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_3_7 driver_nb_2 g2b vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_3_8 driver_nb_2 g2b vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_3_9 driver_nb_2 g2b vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xdriver_nb_3_10 driver_nb_2 g2b vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xclamp_nb_1 g2b g2b clamp_nb_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xclamp_nb_2 clamp_nb_1 g2b clamp_nb_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xclamp_nb_3 clamp_nb_2 g2b vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xsense_fb load_fb filter_b loopb vss sg13_lv_nmos w=1u l=5u ng=1
xsense_rb load_rb reference loopb vss sg13_lv_nmos w=1u l=5u ng=1
xload_fb load_fb load_fb vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xload_rb load_rb load_rb vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xpush_pb_1 xb load_rb push_pb_1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xpush_pb_2 push_pb_1 load_rb push_pb_2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xpush_pb_3 push_pb_2 load_rb push_pb_3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xpush_pb_4 push_pb_3 load_rb vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xfeed_pb_1 pull_b load_fb feed_pb_1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xfeed_pb_2 feed_pb_1 load_fb feed_pb_2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xfeed_pb_3 feed_pb_2 load_fb feed_pb_3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xfeed_pb_4 feed_pb_3 load_fb vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xdiode_pb_1 pull_b pull_b diode_pb_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdiode_pb_2 diode_pb_1 pull_b diode_pb_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdiode_pb_3 diode_pb_2 pull_b diode_pb_3 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdiode_pb_4 diode_pb_3 pull_b vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_pb_1 xb pull_b pull_pb_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_pb_2 pull_pb_1 pull_b pull_pb_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_pb_3 pull_pb_2 pull_b pull_pb_3 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_pb_4 pull_pb_3 pull_b vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xfilter_tb filter_tail_b load_rb vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xfilter_pb filter_diode_b xb filter_tail_b filter_tail_b sg13_lv_pmos w=1u l=5u ng=1
xfilter_ob filter_b filter_b filter_tail_b filter_tail_b sg13_lv_pmos w=1u l=5u ng=1
xfilter_db_1 filter_diode_b filter_diode_b filter_db_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xfilter_db_2 filter_db_1 filter_diode_b filter_db_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xfilter_db_3 filter_db_2 filter_diode_b filter_db_3 vss sg13_lv_nmos w=0.15u l=20u ng=1
xfilter_db_4 filter_db_3 filter_diode_b vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xfilter_mb_1 filter_b filter_diode_b filter_mb_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xfilter_mb_2 filter_mb_1 filter_diode_b filter_mb_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xfilter_mb_3 filter_mb_2 filter_diode_b filter_mb_3 vss sg13_lv_nmos w=0.15u l=20u ng=1
xfilter_mb_4 filter_mb_3 filter_diode_b vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xpush_ib_1 integrator_b load_fb push_ib_1 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ib_2 push_ib_1 load_fb push_ib_2 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ib_3 push_ib_2 load_fb push_ib_3 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ib_4 push_ib_3 load_fb push_ib_4 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ib_5 push_ib_4 load_fb push_ib_5 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ib_6 push_ib_5 load_fb push_ib_6 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ib_7 push_ib_6 load_fb push_ib_7 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ib_8 push_ib_7 load_fb push_ib_8 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ib_9 push_ib_8 load_fb push_ib_9 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ib_10 push_ib_9 load_fb push_ib_10 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ib_11 push_ib_10 load_fb push_ib_11 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ib_12 push_ib_11 load_fb push_ib_12 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ib_13 push_ib_12 load_fb push_ib_13 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ib_14 push_ib_13 load_fb push_ib_14 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ib_15 push_ib_14 load_fb push_ib_15 vdd sg13_lv_pmos w=0.15u l=20u ng=1
xpush_ib_16 push_ib_15 load_fb vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1
xfeed_ib_1 return_b load_rb feed_ib_1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
xfeed_ib_2 feed_ib_1 load_rb vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xdiode_ib_1 return_b return_b diode_ib_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xdiode_ib_2 diode_ib_1 return_b vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_1 integrator_b return_b pull_ib_1 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_2 pull_ib_1 return_b pull_ib_2 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_3 pull_ib_2 return_b pull_ib_3 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_4 pull_ib_3 return_b pull_ib_4 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_5 pull_ib_4 return_b pull_ib_5 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_6 pull_ib_5 return_b pull_ib_6 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_7 pull_ib_6 return_b pull_ib_7 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_8 pull_ib_7 return_b pull_ib_8 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_9 pull_ib_8 return_b pull_ib_9 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_10 pull_ib_9 return_b pull_ib_10 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_11 pull_ib_10 return_b pull_ib_11 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_12 pull_ib_11 return_b pull_ib_12 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_13 pull_ib_12 return_b pull_ib_13 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_14 pull_ib_13 return_b pull_ib_14 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_15 pull_ib_14 return_b pull_ib_15 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_16 pull_ib_15 return_b pull_ib_16 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_17 pull_ib_16 return_b pull_ib_17 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_18 pull_ib_17 return_b pull_ib_18 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_19 pull_ib_18 return_b pull_ib_19 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_20 pull_ib_19 return_b pull_ib_20 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_21 pull_ib_20 return_b pull_ib_21 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_22 pull_ib_21 return_b pull_ib_22 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_23 pull_ib_22 return_b pull_ib_23 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_24 pull_ib_23 return_b pull_ib_24 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_25 pull_ib_24 return_b pull_ib_25 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_26 pull_ib_25 return_b pull_ib_26 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_27 pull_ib_26 return_b pull_ib_27 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_28 pull_ib_27 return_b pull_ib_28 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_29 pull_ib_28 return_b pull_ib_29 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_30 pull_ib_29 return_b pull_ib_30 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_31 pull_ib_30 return_b pull_ib_31 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_32 pull_ib_31 return_b pull_ib_32 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_33 pull_ib_32 return_b pull_ib_33 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_34 pull_ib_33 return_b pull_ib_34 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_35 pull_ib_34 return_b pull_ib_35 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_36 pull_ib_35 return_b pull_ib_36 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_37 pull_ib_36 return_b pull_ib_37 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_38 pull_ib_37 return_b pull_ib_38 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_39 pull_ib_38 return_b pull_ib_39 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_40 pull_ib_39 return_b pull_ib_40 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_41 pull_ib_40 return_b pull_ib_41 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_42 pull_ib_41 return_b pull_ib_42 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_43 pull_ib_42 return_b pull_ib_43 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_44 pull_ib_43 return_b pull_ib_44 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_45 pull_ib_44 return_b pull_ib_45 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_46 pull_ib_45 return_b pull_ib_46 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_47 pull_ib_46 return_b pull_ib_47 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_48 pull_ib_47 return_b pull_ib_48 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_49 pull_ib_48 return_b pull_ib_49 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_50 pull_ib_49 return_b pull_ib_50 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_51 pull_ib_50 return_b pull_ib_51 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_52 pull_ib_51 return_b pull_ib_52 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_53 pull_ib_52 return_b pull_ib_53 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_54 pull_ib_53 return_b pull_ib_54 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_55 pull_ib_54 return_b pull_ib_55 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_56 pull_ib_55 return_b pull_ib_56 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_57 pull_ib_56 return_b pull_ib_57 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_58 pull_ib_57 return_b pull_ib_58 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_59 pull_ib_58 return_b pull_ib_59 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_60 pull_ib_59 return_b pull_ib_60 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_61 pull_ib_60 return_b pull_ib_61 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_62 pull_ib_61 return_b pull_ib_62 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_63 pull_ib_62 return_b pull_ib_63 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_64 pull_ib_63 return_b pull_ib_64 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_65 pull_ib_64 return_b pull_ib_65 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_66 pull_ib_65 return_b pull_ib_66 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_67 pull_ib_66 return_b pull_ib_67 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_68 pull_ib_67 return_b pull_ib_68 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_69 pull_ib_68 return_b pull_ib_69 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_70 pull_ib_69 return_b pull_ib_70 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_71 pull_ib_70 return_b pull_ib_71 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_72 pull_ib_71 return_b pull_ib_72 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_73 pull_ib_72 return_b pull_ib_73 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_74 pull_ib_73 return_b pull_ib_74 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_75 pull_ib_74 return_b pull_ib_75 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_76 pull_ib_75 return_b pull_ib_76 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_77 pull_ib_76 return_b pull_ib_77 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_78 pull_ib_77 return_b pull_ib_78 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_79 pull_ib_78 return_b pull_ib_79 vss sg13_lv_nmos w=0.15u l=20u ng=1
xpull_ib_80 pull_ib_79 return_b vss vss sg13_lv_nmos w=0.15u l=20u ng=1
xtrim_tb_1 trim_tail_b regulated trim_tb_1 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_tb_2 trim_tb_1 regulated trim_tb_2 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_tb_3 trim_tb_2 regulated trim_tb_3 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_tb_4 trim_tb_3 regulated trim_tb_4 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_tb_5 trim_tb_4 regulated trim_tb_5 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_tb_6 trim_tb_5 regulated trim_tb_6 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_tb_7 trim_tb_6 regulated trim_tb_7 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_tb_8 trim_tb_7 regulated trim_tb_8 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_tb_9 trim_tb_8 regulated trim_tb_9 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_tb_10 trim_tb_9 regulated trim_tb_10 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_tb_11 trim_tb_10 regulated trim_tb_11 vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_tb_12 trim_tb_11 regulated vss vss sg13_lv_nmos w=1u l=20u ng=1
xtrim_ab trim_drain_b integrator_b trim_ab_source vss sg13_lv_nmos w=1u l=5u ng=1
xtrim_bb vdd reference_high trim_bb_source vss sg13_lv_nmos w=1u l=5u ng=1
xdegenerate_ab trim_ab_source trim_ab_source trim_tail_b vss sg13_lv_nmos w=1u l=5u ng=1
xdegenerate_bb trim_bb_source trim_bb_source trim_tail_b vss sg13_lv_nmos w=1u l=5u ng=1
xtrim_db trim_drain_b trim_drain_b vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xtrim_cb g2b trim_drain_b vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xstack_1 stack_5 stack_5 vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1
xstack_2 reference_high reference_high stack_5 stack_5 sg13_lv_pmos w=0.3u l=20u ng=1
xstack_3 reference reference reference_high reference_high sg13_lv_pmos w=0.3u l=20u ng=1
xstack_4 stack_2 stack_2 reference reference sg13_lv_pmos w=0.3u l=20u ng=1
xstack_5 stack_1 stack_1 stack_2 stack_2 sg13_lv_pmos w=0.3u l=20u ng=1
xstack_6 vss vss stack_1 stack_1 sg13_lv_pmos w=0.3u l=20u ng=1
xintegrator_top_a integrator_a vdd cap_cmim w=36.4u l=36.4u
xintegrator_bottom_a integrator_a vss cap_cmim w=25.8u l=25.8u
xfilter_top_a filter_a vdd cap_cmim w=18.2u l=18.2u
xfilter_bottom_a filter_a vss cap_cmim w=18.2u l=18.2u
xintegrator_top_b integrator_b vdd cap_cmim w=36.4u l=36.4u
xintegrator_bottom_b integrator_b vss cap_cmim w=25.8u l=25.8u
xfilter_top_b filter_b vdd cap_cmim w=18.2u l=18.2u
xfilter_bottom_b filter_b vss cap_cmim w=18.2u l=18.2u
xcoupling xa xb g2a g1a g2b g1b vss xo_ccap
.ends xo_core
