* pd_ichg: trimmed charge source
.subckt pd_ichg VDDA VSSA VBP VBPC VA D4 D3 D2 D1 D0 TC2 TC1 TC0 ICH DUMP

* core unit copies
* Equal units whose drains meet are one instance with m = N and mult = N. The kit divides the mismatch by
* sqrt(W L mult), so the group draws as N separate units do, at a fraction of the simulation cost. Units
* that must draw apart (the copies against the core, the NMOS input bank against its output bank) stay
* separate instances.
XMP0  np0  VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=20 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=4 mult=4  $ four core mirror units, 500 nA
XMP0C NT   VBPC np0  VDDA sky130_fd_pr__pfet_01v8 W=8 L=2  AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=4 mult=4  $ the core's cascode; L=8 starved XMP0 at ss_cold

* NMOS turnaround, 1:1
* Wide swing: the input units' gate is their cascode's drain, so the units' drains sit at VCB less a
* cascode's V_GS, 0.16 to 0.19 V under V(NT). That leaves the output cascode 0.27 V where VBP2 falls to
* 0.59 V (ss_cold at 0.95 of its supply); stacked on a diode it had 0.11 V there.
XMNC1 NT   VCB  nsi  VSSA sky130_fd_pr__nfet_01v8 W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMNC2 VBP2 VCN  NO   VSSA sky130_fd_pr__nfet_01v8 W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMNin nsi NT VSSA VSSA sky130_fd_pr__nfet_01v8 W=16 L=16 AD=4.64 AS=4.64 PD=32.58 PS=32.58 m=16 mult=16  $ weak inversion, 31 nA a device; the W=8 L=8 units' W/L at four times their area for less 1/f noise
XMNout NO NT VSSA VSSA sky130_fd_pr__nfet_01v8 W=16 L=16 AD=4.64 AS=4.64 PD=32.58 PS=32.58 m=16 mult=16
XMNB  VBPC2 NT  VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58  $ 31 nA for the cascode bias

* turnaround bias and output regulation
* VBP2 follows VDDA, and a plain output cascode (gain about 250 at any L, since the kit's long NMOS
* reach gds/Id = 0.09/V) let NO move 0.22 mV per 5% of supply, 0.003 to 0.005% of the charge current.
* XMA holds NO at its own V_GS instead. XMBN2 is its twin at the same current and XMBN1 runs at the
* cascodes' current density, so nsi sits at the same voltage and the two unit banks see one V_DS.
XMBP  nbp   VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58  $ 50 nA, cascoded so that it ignores VDDA
XMBPC VCB   VBPC  nbp   VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMBN1 VCB   VCB   nbn   VSSA sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  $ the cascodes' current density
XMBN2 nbn   nbn   VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt W=32 L=1 AD=9.28 AS=9.28 PD=64.58 PS=64.58  $ lvt and wide: 0.21 to 0.33 V, at least 0.16 V under V(NT)
XMAP  nap   VBP   VDDA  VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58  $ as XMBP
XMAPC VCN   VBPC  nap   VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMA   VCN   NO    VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt W=32 L=1 AD=9.28 AS=9.28 PD=64.58 PS=64.58  $ XMBN2's twin

* array cascode bias
* Three in series act as one diode: the array units sit at V_SD = 0.29 to 0.37 V over the corners.
XMBC1 VBPC2 VBPC2 nbc1 VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58  $ W=0.5 because the W=0.42 L=20 bin has a negative Pclm at ss
XMBC2 nbc1  VBPC2 nbc2 VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMBC3 nbc2  VBPC2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* diode bank, 215 array units
* The units' gates are tied to the cascodes' drains (wide swing), so bank and output units see one V_SD.
* The bank carries four core units less the CTAT copy; 215 units centre the count at tt in the trim range.
XMUd nud VBP2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=215 mult=215  $ 1.963 nA a unit, sigma(I) 1.8%
XMCd VBP2 VBPC2 nud VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=215 mult=215  $ L=4 left 8.8 GOhm at ff_hot

* output, 37 base units
XMUb nub VBP2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=37 mult=37
XMCb ICH VBPC2 nub VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=37 mult=37

* trim groups D0 to D4, 1, 2, 4, 8, 16 units
* A disabled group has its cascode gates at VDDA, so its unit sits at V_SD = 0 and neither conducts nor
* leaks into ICH. Code 01101 gives 50 units.
XMUt0 nut0 VBP2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=1 mult=1
XMCt0 ICH CG0 nut0 VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=1 mult=1
XMUt1 nut1 VBP2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=2 mult=2
XMCt1 ICH CG1 nut1 VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=2 mult=2
XMUt2 nut2 VBP2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=4 mult=4
XMCt2 ICH CG2 nut2 VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=4 mult=4
XMUt3 nut3 VBP2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=8 mult=8
XMCt3 ICH CG3 nut3 VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=8 mult=8
XMUt4 nut4 VBP2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=16 mult=16
XMCt4 ICH CG4 nut4 VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=16 mult=16

* trim decoding
* CG follows VBPC2 while D is high and sits at VDDA while D is low. The pass gate is a pair because VBPC2
* lies between 0.34 and 0.76 V.
XID0N DB0 D0 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XID0P DB0 D0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XTG0N CG0 D0  VBPC2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XTG0P CG0 DB0 VBPC2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XPU0  CG0 D0  VDDA  VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42  $ holds a disabled group off
XID1N DB1 D1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XID1P DB1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XTG1N CG1 D1  VBPC2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XTG1P CG1 DB1 VBPC2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XPU1  CG1 D1  VDDA  VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XID2N DB2 D2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XID2P DB2 D2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XTG2N CG2 D2  VBPC2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XTG2P CG2 DB2 VBPC2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XPU2  CG2 D2  VDDA  VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XID3N DB3 D3 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XID3P DB3 D3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XTG3N CG3 D3  VBPC2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XTG3P CG3 DB3 VBPC2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XPU3  CG3 D3  VDDA  VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XID4N DB4 D4 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XID4P DB4 D4 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XTG4N CG4 D4  VBPC2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XTG4P CG4 DB4 VBPC2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XPU4  CG4 D4  VDDA  VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42

* CTAT copy: V_A across R3
* The amplifier holds F at V_A, so the follower carries V_A / R3, about 265 nA at tt. R3 and R_out are one
* material, so the share rests on V_A / V_REF and unit counts. The tail and the second stage come from NT,
* so the copy runs only once the core does.
* Two stages: both of the pair's drains sit one load V_SG under VDDA and move with it together, and XMO6
* repeats od1 at o1. In one stage the output GF, fixed to ground, set the load's and the pair's V_DS, and
* F - V_A moved 2.2 mV over 1.62 to 1.98 V; with the pair cascoded the load still moved it 0.3 mV over
* 0.95 to 1.05 of the supply at ss_cold.
XMOT  otail NT    VSSA  VSSA sky130_fd_pr__nfet_01v8 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58  $ 31 nA, as the turnaround's units
XMO1  od1   F     otail VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58  $ lvt: V_A is only 0.58 V at 70 C
XMO2  o1    VA    otail VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMO3  od1   od1   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58  $ lvt: od1 stays 0.67 V over otail at ss_cold
XMO4  o1    od1   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMO6  GF    o1    VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=4 mult=4  $ four load units at four load currents
XMO7  GF    NT    VSSA  VSSA sky130_fd_pr__nfet_01v8 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=2 mult=2  $ twice the tail
XCGF  GF    o1    sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4  $ 1 pF Miller: 150 to 205 kHz, overshoot under 3%
XMF   VPC   GF    F     VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ follower, lvt for the second stage's swing at ss_cold

* R3, 212 units
XR3_001 F r3_1 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_002 r3_1 r3_2 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_003 r3_2 r3_3 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_004 r3_3 r3_4 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_005 r3_4 r3_5 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_006 r3_5 r3_6 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_007 r3_6 r3_7 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_008 r3_7 r3_8 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_009 r3_8 r3_9 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_010 r3_9 r3_10 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_011 r3_10 r3_11 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_012 r3_11 r3_12 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_013 r3_12 r3_13 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_014 r3_13 r3_14 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_015 r3_14 r3_15 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_016 r3_15 r3_16 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_017 r3_16 r3_17 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_018 r3_17 r3_18 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_019 r3_18 r3_19 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_020 r3_19 r3_20 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_021 r3_20 r3_21 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_022 r3_21 r3_22 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_023 r3_22 r3_23 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_024 r3_23 r3_24 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_025 r3_24 r3_25 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_026 r3_25 r3_26 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_027 r3_26 r3_27 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_028 r3_27 r3_28 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_029 r3_28 r3_29 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_030 r3_29 r3_30 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_031 r3_30 r3_31 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_032 r3_31 r3_32 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_033 r3_32 r3_33 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_034 r3_33 r3_34 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_035 r3_34 r3_35 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_036 r3_35 r3_36 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_037 r3_36 r3_37 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_038 r3_37 r3_38 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_039 r3_38 r3_39 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_040 r3_39 r3_40 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_041 r3_40 r3_41 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_042 r3_41 r3_42 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_043 r3_42 r3_43 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_044 r3_43 r3_44 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_045 r3_44 r3_45 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_046 r3_45 r3_46 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_047 r3_46 r3_47 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_048 r3_47 r3_48 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_049 r3_48 r3_49 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_050 r3_49 r3_50 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_051 r3_50 r3_51 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_052 r3_51 r3_52 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_053 r3_52 r3_53 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_054 r3_53 r3_54 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_055 r3_54 r3_55 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_056 r3_55 r3_56 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_057 r3_56 r3_57 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_058 r3_57 r3_58 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_059 r3_58 r3_59 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_060 r3_59 r3_60 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_061 r3_60 r3_61 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_062 r3_61 r3_62 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_063 r3_62 r3_63 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_064 r3_63 r3_64 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_065 r3_64 r3_65 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_066 r3_65 r3_66 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_067 r3_66 r3_67 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_068 r3_67 r3_68 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_069 r3_68 r3_69 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_070 r3_69 r3_70 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_071 r3_70 r3_71 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_072 r3_71 r3_72 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_073 r3_72 r3_73 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_074 r3_73 r3_74 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_075 r3_74 r3_75 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_076 r3_75 r3_76 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_077 r3_76 r3_77 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_078 r3_77 r3_78 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_079 r3_78 r3_79 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_080 r3_79 r3_80 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_081 r3_80 r3_81 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_082 r3_81 r3_82 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_083 r3_82 r3_83 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_084 r3_83 r3_84 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_085 r3_84 r3_85 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_086 r3_85 r3_86 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_087 r3_86 r3_87 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_088 r3_87 r3_88 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_089 r3_88 r3_89 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_090 r3_89 r3_90 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_091 r3_90 r3_91 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_092 r3_91 r3_92 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_093 r3_92 r3_93 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_094 r3_93 r3_94 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_095 r3_94 r3_95 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_096 r3_95 r3_96 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_097 r3_96 r3_97 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_098 r3_97 r3_98 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_099 r3_98 r3_99 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_100 r3_99 r3_100 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_101 r3_100 r3_101 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_102 r3_101 r3_102 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_103 r3_102 r3_103 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_104 r3_103 r3_104 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_105 r3_104 r3_105 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_106 r3_105 r3_106 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_107 r3_106 r3_107 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_108 r3_107 r3_108 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_109 r3_108 r3_109 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_110 r3_109 r3_110 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_111 r3_110 r3_111 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_112 r3_111 r3_112 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_113 r3_112 r3_113 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_114 r3_113 r3_114 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_115 r3_114 r3_115 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_116 r3_115 r3_116 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_117 r3_116 r3_117 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_118 r3_117 r3_118 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_119 r3_118 r3_119 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_120 r3_119 r3_120 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_121 r3_120 r3_121 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_122 r3_121 r3_122 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_123 r3_122 r3_123 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_124 r3_123 r3_124 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_125 r3_124 r3_125 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_126 r3_125 r3_126 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_127 r3_126 r3_127 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_128 r3_127 r3_128 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_129 r3_128 r3_129 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_130 r3_129 r3_130 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_131 r3_130 r3_131 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_132 r3_131 r3_132 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_133 r3_132 r3_133 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_134 r3_133 r3_134 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_135 r3_134 r3_135 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_136 r3_135 r3_136 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_137 r3_136 r3_137 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_138 r3_137 r3_138 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_139 r3_138 r3_139 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_140 r3_139 r3_140 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_141 r3_140 r3_141 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_142 r3_141 r3_142 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_143 r3_142 r3_143 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_144 r3_143 r3_144 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_145 r3_144 r3_145 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_146 r3_145 r3_146 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_147 r3_146 r3_147 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_148 r3_147 r3_148 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_149 r3_148 r3_149 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_150 r3_149 r3_150 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_151 r3_150 r3_151 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_152 r3_151 r3_152 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_153 r3_152 r3_153 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_154 r3_153 r3_154 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_155 r3_154 r3_155 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_156 r3_155 r3_156 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_157 r3_156 r3_157 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_158 r3_157 r3_158 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_159 r3_158 r3_159 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_160 r3_159 r3_160 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_161 r3_160 r3_161 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_162 r3_161 r3_162 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_163 r3_162 r3_163 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_164 r3_163 r3_164 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_165 r3_164 r3_165 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_166 r3_165 r3_166 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_167 r3_166 r3_167 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_168 r3_167 r3_168 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_169 r3_168 r3_169 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_170 r3_169 r3_170 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_171 r3_170 r3_171 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_172 r3_171 r3_172 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_173 r3_172 r3_173 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_174 r3_173 r3_174 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_175 r3_174 r3_175 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_176 r3_175 r3_176 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_177 r3_176 r3_177 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_178 r3_177 r3_178 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_179 r3_178 r3_179 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_180 r3_179 r3_180 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_181 r3_180 r3_181 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_182 r3_181 r3_182 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_183 r3_182 r3_183 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_184 r3_183 r3_184 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_185 r3_184 r3_185 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_186 r3_185 r3_186 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_187 r3_186 r3_187 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_188 r3_187 r3_188 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_189 r3_188 r3_189 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_190 r3_189 r3_190 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_191 r3_190 r3_191 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_192 r3_191 r3_192 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_193 r3_192 r3_193 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_194 r3_193 r3_194 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_195 r3_194 r3_195 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_196 r3_195 r3_196 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_197 r3_196 r3_197 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_198 r3_197 r3_198 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_199 r3_198 r3_199 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_200 r3_199 r3_200 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_201 r3_200 r3_201 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_202 r3_201 r3_202 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_203 r3_202 r3_203 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_204 r3_203 r3_204 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_205 r3_204 r3_205 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_206 r3_205 r3_206 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_207 r3_206 r3_207 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_208 r3_207 r3_208 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_209 r3_208 r3_209 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_210 r3_209 r3_210 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_211 r3_210 r3_211 VSSA sky130_fd_pr__res_high_po_0p69 L=23.76
XR3_212 r3_211 VSSA VSSA sky130_fd_pr__res_high_po_0p69 L=23.76

* CTAT subtraction into VBP2
* Copies of the 112-unit diode (2.4 nA a unit, 0.47% of the four core units) feed VBP2, so the bank
* carries the four core units less 29 to 36 units of the copy. lvt so that the follower keeps its V_DS at
* ss_cold. Each copy unit has a cascode on VBPC2 as the array's units have, so its V_SD no longer rests on
* a switch in series, and a TC group is switched at its cascode's gate as the trim groups are. A disabled
* group leaks under 1e-16 A; a gate-switched lvt unit leaked 4% of a unit at ff with 1.62 V and 70 C.
* At a V_SD of about 0.3 V a unit carries 3% less than with its drain on VBP2, so the base has a 29th
* unit: TC code 100 gives 33 units, the share that flattened the count at tt before the cascodes. On the
* model 101 is now the flatter code at tt.
XMPD  VPC   VPC   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=112 mult=112
XMPB  nsb   VPC   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=29 mult=29  $ base, always on
XMSB  VBP2  VBPC2 nsb   VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=29 mult=29  $ regular Vt: off at V_SG = 0 at ff_hot
XMPT0 nst0  VPC   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=1 mult=1
XMST0 VBP2  CT0   nst0  VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=1 mult=1
XMPT1 nst1  VPC   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=2 mult=2
XMST1 VBP2  CT1   nst1  VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=2 mult=2
XMPT2 nst2  VPC   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=4 mult=4
XMST2 VBP2  CT2   nst2  VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=4 mult=4

* TC decoding
* CT follows VBPC2 while TC is high and sits at VDDA while TC is low, as CG does for the trim groups. An
* open pin is pulled to code 100 by a few nA once the core runs: TC2 up by a PMOS unit on VBP, TC1 and TC0
* down by NMOS units on NT.
XIT0N TB0 TC0 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XIT0P TB0 TC0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XIT1N TB1 TC1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XIT1P TB1 TC1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XIT2N TB2 TC2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XIT2P TB2 TC2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XTC0N CT0 TC0 VBPC2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XTC0P CT0 TB0 VBPC2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XPC0  CT0 TC0 VDDA  VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XTC1N CT1 TC1 VBPC2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XTC1P CT1 TB1 VBPC2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XPC1  CT1 TC1 VDDA  VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XTC2N CT2 TC2 VBPC2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XTC2P CT2 TB2 VBPC2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XPC2  CT2 TC2 VDDA  VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XPL2  TC2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58  $ about 8 nA
XPL1  TC1 NT  VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=8 AD=0.145 AS=0.145 PD=1.58 PS=1.58  $ about 2 nA
XPL0  TC0 NT  VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=8 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* dump
XMDU  DUMP DUMP VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ 0.43 to 0.53 V while S0 steers ICH away from A, so the cascodes stay saturated

* start-up
* VBP2 and VBPC2 carry about 13 and 4 pF of unit gates, fed by 250 and 31 nA only once the core runs, so
* alone they settled long after READY. A replica unit is held against a sink of half a unit's current.
* While the array carries less, KICK pulls VBP2 down and the clamp takes VBPC2 with it. Once released,
* both relax to the bias that the bank and the stack set.
XMRU  nrep  VBP2  VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58  $ replica array unit
XMRC  SENSE VBPC2 nrep VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMRS  SENSE NT    VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=16 AD=0.145 AS=0.145 PD=1.58 PS=1.58  $ 0.7 to 1.2 nA, all that stays on
XMKP  KICK  SENSE VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XMKN  KICK  SENSE VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XMK   VBP2  KICK  VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=2 AD=0.122 AS=0.122 PD=1.42 PS=1.42  $ L=2 keeps its leak at 1.5 pA at ff_hot
XMCL  VBPC2 VBPC2 VBP2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=2 AD=0.122 AS=0.122 PD=1.42 PS=1.42  $ off once VBPC2 sits below VBP2

* estimated wire loads (not drawn yet; about 0.1 fF/um of metal over field)
Cw_ich   ICH   VSSA 20f
Cw_vbp2  VBP2  VSSA 20f
Cw_vbpc2 VBPC2 VSSA 20f
Cw_sense SENSE VSSA 2f
Cw_kick  KICK  VSSA 2f
Cw_va    VA    VSSA 20f
Cw_f     F     VSSA 5f
Cw_vpc   VPC   VSSA 5f
.ends pd_ichg
