* pd_bgr_core: bandgap core
.subckt pd_bgr_core VDDA VSSA VA VB VBP VBPC VREF EN_EA

* branch A
* Eight equal units in parallel are one instance with m = 8 and mult = 8: the kit divides the mismatch by
* sqrt(W L mult), so the group draws as eight separate units do, at an eighth of the simulation cost.
XMMA     sa     VBP    VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=8 L=20 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=8 mult=8  $ mirror unit 125 nA; L=20 for the branch match
XMKA     VA     VBPC   sa     VDDA   sky130_fd_pr__pfet_01v8 W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=8 mult=8  $ low-voltage cascode

* branch B
XMMB     sb     VBP    VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=8 L=20 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=8 mult=8
XMKB     VB     VBPC   sb     VDDA   sky130_fd_pr__pfet_01v8 W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=8 mult=8

* output branch
XMMR     sr     VBP    VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=8 L=20 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=8 mult=8  $ V_REF = 1.0 uA x R_out
XMKR     VREF   VBPC   sr     VDDA   sky130_fd_pr__pfet_01v8 W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=8 mult=8

* pnp array, Q1 in the centre of Q2's eight
XQ1    VSSA VSSA VA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8  VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1, 10 units
* Every resistor is a count of one res_high_po unit, so V_REF rests on counts and the poly's TC cancels.
XR1_001 VB r1_1 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR1_002 r1_1 r1_2 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR1_003 r1_2 r1_3 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR1_004 r1_3 r1_4 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR1_005 r1_4 r1_5 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR1_006 r1_5 r1_6 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR1_007 r1_6 r1_7 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR1_008 r1_7 r1_8 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR1_009 r1_8 r1_9 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR1_010 r1_9 E2 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76

* R2a, 106 units
XR2A_001 VA r2a_1 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_002 r2a_1 r2a_2 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_003 r2a_2 r2a_3 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_004 r2a_3 r2a_4 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_005 r2a_4 r2a_5 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_006 r2a_5 r2a_6 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_007 r2a_6 r2a_7 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_008 r2a_7 r2a_8 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_009 r2a_8 r2a_9 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_010 r2a_9 r2a_10 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_011 r2a_10 r2a_11 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_012 r2a_11 r2a_12 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_013 r2a_12 r2a_13 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_014 r2a_13 r2a_14 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_015 r2a_14 r2a_15 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_016 r2a_15 r2a_16 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_017 r2a_16 r2a_17 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_018 r2a_17 r2a_18 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_019 r2a_18 r2a_19 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_020 r2a_19 r2a_20 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_021 r2a_20 r2a_21 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_022 r2a_21 r2a_22 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_023 r2a_22 r2a_23 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_024 r2a_23 r2a_24 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_025 r2a_24 r2a_25 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_026 r2a_25 r2a_26 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_027 r2a_26 r2a_27 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_028 r2a_27 r2a_28 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_029 r2a_28 r2a_29 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_030 r2a_29 r2a_30 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_031 r2a_30 r2a_31 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_032 r2a_31 r2a_32 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_033 r2a_32 r2a_33 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_034 r2a_33 r2a_34 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_035 r2a_34 r2a_35 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_036 r2a_35 r2a_36 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_037 r2a_36 r2a_37 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_038 r2a_37 r2a_38 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_039 r2a_38 r2a_39 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_040 r2a_39 r2a_40 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_041 r2a_40 r2a_41 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_042 r2a_41 r2a_42 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_043 r2a_42 r2a_43 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_044 r2a_43 r2a_44 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_045 r2a_44 r2a_45 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_046 r2a_45 r2a_46 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_047 r2a_46 r2a_47 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_048 r2a_47 r2a_48 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_049 r2a_48 r2a_49 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_050 r2a_49 r2a_50 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_051 r2a_50 r2a_51 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_052 r2a_51 r2a_52 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_053 r2a_52 r2a_53 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_054 r2a_53 r2a_54 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_055 r2a_54 r2a_55 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_056 r2a_55 r2a_56 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_057 r2a_56 r2a_57 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_058 r2a_57 r2a_58 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_059 r2a_58 r2a_59 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_060 r2a_59 r2a_60 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_061 r2a_60 r2a_61 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_062 r2a_61 r2a_62 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_063 r2a_62 r2a_63 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_064 r2a_63 r2a_64 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_065 r2a_64 r2a_65 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_066 r2a_65 r2a_66 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_067 r2a_66 r2a_67 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_068 r2a_67 r2a_68 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_069 r2a_68 r2a_69 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_070 r2a_69 r2a_70 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_071 r2a_70 r2a_71 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_072 r2a_71 r2a_72 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_073 r2a_72 r2a_73 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_074 r2a_73 r2a_74 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_075 r2a_74 r2a_75 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_076 r2a_75 r2a_76 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_077 r2a_76 r2a_77 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_078 r2a_77 r2a_78 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_079 r2a_78 r2a_79 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_080 r2a_79 r2a_80 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_081 r2a_80 r2a_81 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_082 r2a_81 r2a_82 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_083 r2a_82 r2a_83 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_084 r2a_83 r2a_84 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_085 r2a_84 r2a_85 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_086 r2a_85 r2a_86 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_087 r2a_86 r2a_87 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_088 r2a_87 r2a_88 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_089 r2a_88 r2a_89 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_090 r2a_89 r2a_90 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_091 r2a_90 r2a_91 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_092 r2a_91 r2a_92 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_093 r2a_92 r2a_93 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_094 r2a_93 r2a_94 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_095 r2a_94 r2a_95 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_096 r2a_95 r2a_96 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_097 r2a_96 r2a_97 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_098 r2a_97 r2a_98 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_099 r2a_98 r2a_99 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_100 r2a_99 r2a_100 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_101 r2a_100 r2a_101 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_102 r2a_101 r2a_102 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_103 r2a_102 r2a_103 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_104 r2a_103 r2a_104 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_105 r2a_104 r2a_105 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2A_106 r2a_105 VSSA VSSA sky130_fd_pr__res_high_po_0p69 L=23.76

* R2b, 106 units
XR2B_001 VB r2b_1 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_002 r2b_1 r2b_2 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_003 r2b_2 r2b_3 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_004 r2b_3 r2b_4 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_005 r2b_4 r2b_5 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_006 r2b_5 r2b_6 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_007 r2b_6 r2b_7 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_008 r2b_7 r2b_8 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_009 r2b_8 r2b_9 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_010 r2b_9 r2b_10 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_011 r2b_10 r2b_11 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_012 r2b_11 r2b_12 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_013 r2b_12 r2b_13 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_014 r2b_13 r2b_14 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_015 r2b_14 r2b_15 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_016 r2b_15 r2b_16 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_017 r2b_16 r2b_17 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_018 r2b_17 r2b_18 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_019 r2b_18 r2b_19 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_020 r2b_19 r2b_20 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_021 r2b_20 r2b_21 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_022 r2b_21 r2b_22 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_023 r2b_22 r2b_23 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_024 r2b_23 r2b_24 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_025 r2b_24 r2b_25 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_026 r2b_25 r2b_26 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_027 r2b_26 r2b_27 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_028 r2b_27 r2b_28 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_029 r2b_28 r2b_29 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_030 r2b_29 r2b_30 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_031 r2b_30 r2b_31 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_032 r2b_31 r2b_32 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_033 r2b_32 r2b_33 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_034 r2b_33 r2b_34 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_035 r2b_34 r2b_35 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_036 r2b_35 r2b_36 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_037 r2b_36 r2b_37 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_038 r2b_37 r2b_38 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_039 r2b_38 r2b_39 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_040 r2b_39 r2b_40 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_041 r2b_40 r2b_41 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_042 r2b_41 r2b_42 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_043 r2b_42 r2b_43 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_044 r2b_43 r2b_44 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_045 r2b_44 r2b_45 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_046 r2b_45 r2b_46 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_047 r2b_46 r2b_47 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_048 r2b_47 r2b_48 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_049 r2b_48 r2b_49 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_050 r2b_49 r2b_50 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_051 r2b_50 r2b_51 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_052 r2b_51 r2b_52 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_053 r2b_52 r2b_53 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_054 r2b_53 r2b_54 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_055 r2b_54 r2b_55 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_056 r2b_55 r2b_56 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_057 r2b_56 r2b_57 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_058 r2b_57 r2b_58 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_059 r2b_58 r2b_59 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_060 r2b_59 r2b_60 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_061 r2b_60 r2b_61 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_062 r2b_61 r2b_62 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_063 r2b_62 r2b_63 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_064 r2b_63 r2b_64 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_065 r2b_64 r2b_65 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_066 r2b_65 r2b_66 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_067 r2b_66 r2b_67 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_068 r2b_67 r2b_68 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_069 r2b_68 r2b_69 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_070 r2b_69 r2b_70 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_071 r2b_70 r2b_71 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_072 r2b_71 r2b_72 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_073 r2b_72 r2b_73 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_074 r2b_73 r2b_74 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_075 r2b_74 r2b_75 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_076 r2b_75 r2b_76 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_077 r2b_76 r2b_77 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_078 r2b_77 r2b_78 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_079 r2b_78 r2b_79 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_080 r2b_79 r2b_80 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_081 r2b_80 r2b_81 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_082 r2b_81 r2b_82 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_083 r2b_82 r2b_83 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_084 r2b_83 r2b_84 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_085 r2b_84 r2b_85 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_086 r2b_85 r2b_86 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_087 r2b_86 r2b_87 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_088 r2b_87 r2b_88 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_089 r2b_88 r2b_89 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_090 r2b_89 r2b_90 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_091 r2b_90 r2b_91 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_092 r2b_91 r2b_92 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_093 r2b_92 r2b_93 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_094 r2b_93 r2b_94 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_095 r2b_94 r2b_95 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_096 r2b_95 r2b_96 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_097 r2b_96 r2b_97 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_098 r2b_97 r2b_98 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_099 r2b_98 r2b_99 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_100 r2b_99 r2b_100 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_101 r2b_100 r2b_101 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_102 r2b_101 r2b_102 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_103 r2b_102 r2b_103 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_104 r2b_103 r2b_104 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_105 r2b_104 r2b_105 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR2B_106 r2b_105 VSSA VSSA sky130_fd_pr__res_high_po_0p69 L=23.76

* R_out, 77 units
XROUT_001 VREF ro_1 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_002 ro_1 ro_2 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_003 ro_2 ro_3 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_004 ro_3 ro_4 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_005 ro_4 ro_5 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_006 ro_5 ro_6 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_007 ro_6 ro_7 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_008 ro_7 ro_8 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_009 ro_8 ro_9 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_010 ro_9 ro_10 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_011 ro_10 ro_11 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_012 ro_11 ro_12 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_013 ro_12 ro_13 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_014 ro_13 ro_14 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_015 ro_14 ro_15 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_016 ro_15 ro_16 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_017 ro_16 ro_17 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_018 ro_17 ro_18 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_019 ro_18 ro_19 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_020 ro_19 ro_20 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_021 ro_20 ro_21 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_022 ro_21 ro_22 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_023 ro_22 ro_23 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_024 ro_23 ro_24 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_025 ro_24 ro_25 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_026 ro_25 ro_26 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_027 ro_26 ro_27 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_028 ro_27 ro_28 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_029 ro_28 ro_29 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_030 ro_29 ro_30 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_031 ro_30 ro_31 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_032 ro_31 ro_32 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_033 ro_32 ro_33 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_034 ro_33 ro_34 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_035 ro_34 ro_35 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_036 ro_35 ro_36 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_037 ro_36 ro_37 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_038 ro_37 ro_38 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_039 ro_38 ro_39 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_040 ro_39 ro_40 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_041 ro_40 ro_41 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_042 ro_41 ro_42 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_043 ro_42 ro_43 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_044 ro_43 ro_44 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_045 ro_44 ro_45 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_046 ro_45 ro_46 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_047 ro_46 ro_47 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_048 ro_47 ro_48 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_049 ro_48 ro_49 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_050 ro_49 ro_50 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_051 ro_50 ro_51 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_052 ro_51 ro_52 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_053 ro_52 ro_53 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_054 ro_53 ro_54 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_055 ro_54 ro_55 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_056 ro_55 ro_56 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_057 ro_56 ro_57 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_058 ro_57 ro_58 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_059 ro_58 ro_59 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_060 ro_59 ro_60 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_061 ro_60 ro_61 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_062 ro_61 ro_62 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_063 ro_62 ro_63 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_064 ro_63 ro_64 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_065 ro_64 ro_65 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_066 ro_65 ro_66 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_067 ro_66 ro_67 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_068 ro_67 ro_68 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_069 ro_68 ro_69 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_070 ro_69 ro_70 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_071 ro_70 ro_71 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_072 ro_71 ro_72 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_073 ro_72 ro_73 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_074 ro_73 ro_74 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_075 ro_74 ro_75 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_076 ro_75 ro_76 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XROUT_077 ro_76 VSSA VSSA sky130_fd_pr__res_high_po_0p69 L=23.76

* V_REF decoupling
XCREF   VREF   VSSA   sky130_fd_pr__cap_mim_m3_1 W=70.7 L=70.7  $ 10 pF; R_out C = 9 us keeps start-up short

* cascode bias VBPC
XMPC    nbc    VBP    VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=8 L=20 AD=2.32 AS=2.32 PD=16.58 PS=16.58  $ no cascode: it must conduct before VBPC exists
XMN1    nbc    nbc    VSSA   VSSA   sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58  $ 1:1 turnaround
XMN2    VBPC   nbc    VSSA   VSSA   sky130_fd_pr__nfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMB     bbx    VBPC   VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=0.42 L=16 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  $ in triode: its V_SD sets the units' V_SD
XMD     VBPC   VBPC   bbx    VDDA   sky130_fd_pr__pfet_01v8 W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58  $ diode copy of the cascode

* start-up: PTAT comparator across R1
* It releases once V_B - V_E2 exceeds V_T ln 2 (two devices against one), so the Q2 leg must carry about
* half its current at any temperature before the amplifier is let go.
XMST    st_t   VBP    VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=8 L=20 AD=2.32 AS=2.32 PD=16.58 PS=16.58  $ tail, no cascode for headroom
XMSA1   EN_CMP VB     st_t   st_t   sky130_fd_pr__pfet_01v8_lvt W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58  $ weak inversion, own n-well
XMSA2   EN_CMP VB     st_t   st_t   sky130_fd_pr__pfet_01v8_lvt W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XMSB    st_d   E2     st_t   st_t   sky130_fd_pr__pfet_01v8_lvt W=16 L=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XMSN1   st_d   st_d   VSSA   VSSA   sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMSN2   EN_CMP st_d   VSSA   VSSA   sky130_fd_pr__nfet_01v8 W=1 L=8 AD=0.29 AS=0.29 PD=2.58 PS=2.58  $ EN_CMP low once released

* start-up: zero-current detector
XMLK1   lk1    VREF   VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58  $ leaker: strong at V_REF = 0, a few nA at 0.9 V
XMLK2   lk2    VREF   lk1    VDDA   sky130_fd_pr__pfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMLK3   lk3    VREF   lk2    VDDA   sky130_fd_pr__pfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMLK4   Z      VREF   lk3    VDDA   sky130_fd_pr__pfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMZ     Z      VA     VSSA   VSSA   sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XCZ     VDDA   Z      sky130_fd_pr__cap_mim_m3_1 W=8.0 L=8.0  $ lifts Z on a fast supply ramp

* start-up: EN_EA = EN_CMP or Z
XMNA    STB    EN_CMP VSSA   VSSA   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58  $ low Vt: EN_CMP high is only about 0.5 V
XMNB    STB    Z      VSSA   VSSA   sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMPA    nor1   Z      VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58  $ weak pull-up
XMPB    STB    EN_CMP nor1   VDDA   sky130_fd_pr__pfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMIP    EN_EA  STB    VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMIN    EN_EA  STB    VSSA   VSSA   sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

.ends pd_bgr_core
