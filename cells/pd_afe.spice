* pd_afe: the analog front end of pitch-dew, all five leaf blocks (a level above the leaf cells; the
* benches .include it, signoff lists only the leaves). Architecture, section 2:
*   pd_bgr (pd_bgr_core + pd_bgr_ea) -> VREF, VBP, VBPC
*   pd_ichg (trim D4..D0)            -> ICH, DUMP
*   pd_sw (S0..S4)                   -> A, X, Y
*   pd_cmp (INP = X, INM = VREF)     -> CMP
* Ports: VDDA VSSA VDDD VSSD D4 D3 D2 D1 D0 S0 S1 S2 S3 S4 X Y VREF CMP
.subckt pd_afe VDDA VSSA VDDD VSSD D4 D3 D2 D1 D0 S0 S1 S2 S3 S4 X Y VREF CMP
Xbgr  VDDA VSSA VREF VBP VBPC pd_bgr
Xichg VDDA VSSA VBP VBPC D4 D3 D2 D1 D0 ICH DUMP pd_ichg
Xsw   VDDD VSSD ICH DUMP A X Y S0 S1 S2 S3 S4 pd_sw
Xcmp  VDDA VSSA X VREF CMP VBP pd_cmp
* Estimated wire loads between blocks (not drawn yet; 0.1 fF/um of metal 1-2 over field):
*   VBP and VBPC run about 300 um from the core to the charge source and the comparator,
*   ICH and A about 100 um, X and Y about 150 um each to the pads (equal, so they cancel in the count).
Cw_vbp  VBP  VSSA 30f
Cw_vbpc VBPC VSSA 30f
Cw_ich  ICH  VSSA 10f
Cw_a    A    VSSA 10f
Cw_x    X    VSSA 15f
Cw_y    Y    VSSA 15f
Cw_vref VREF VSSA 30f
.ends pd_afe
