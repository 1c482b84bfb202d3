* pd_bgr: the bandgap reference of pitch-dew, core and error amplifier (a level above the leaf cells; the
* benches .include it, signoff lists only the leaves). Architecture, sections 3 and 5.
* Ports: VDDA VSSA VREF VBP VBPC
*   VREF  0.900 V from R_out (0.9 MOhm, 10 pF on chip): capacitive loads only
*   VBP   gate of the PMOS mirror unit (W=8 L=16, 125 nA at nominal); VBPC its cascode gate (W=8 L=2)
* The amplifier compares V_B (INP) with V_A (INM) and drives VBP; its tail and its EN come from the core.
.subckt pd_bgr VDDA VSSA VREF VBP VBPC
Xcore VDDA VSSA VA VB VBP VBPC VREF EN_EA pd_bgr_core
Xea   VDDA VSSA VB VA VBP VBP EN_EA pd_bgr_ea
.ends pd_bgr
