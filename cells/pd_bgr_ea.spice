* pd_bgr_ea: the bandgap's PMOS-input two-stage Miller error amplifier (architecture, section 3;
* specification, section 4; design review, O1, B2 and L1).
* Ports: VDDA VSSA INP INM OUT VBP EN
* OUT rises when INP > INM. In pd_bgr: INP = V_B, INM = V_A, OUT drives the core's VBP node, and the tail
* takes its bias from that same node (VBP port).
*
* Stage 1: tail of 4 mirror units (500 nA). Input pair of pfet_01v8_lvt in its own n-well (body at the
* common source), 900 um2 a side drawn as two W=22.5 L=20 devices in series (an L=40 um device: the
* model bins stop at L=20 um); the lower device works in triode. sigma(V_T) = 10.9 mV um / 30 um = 0.36 mV
* a side. At V_A = 0.72 V (ss_cold) the common source is 1.36 V and the tail keeps 0.26 V across it.
* NMOS mirror load W=2 L=20 (strong-ish inversion: low gm/I keeps its share of the offset down) with W=8 L=2
* low-voltage cascodes biased by one mirror unit into a W=1 L=20 diode (VCN). Loop gain with the core:
* 58.5 to 63 dB over the corners (bgr_loop).
* Stage 2: M5 (W=8 L=2, weak inversion) into 8 diode-connected mirror units: VBP is the gate voltage of a
* 1 uA copy of the unit, so the core current follows M5's current and stays bounded through any transient;
* the diodes' pull-up (8 x 125 nA) outruns the Miller slew I_tail/Cc on 30 pF of VBP gates, so M5 never
* cuts off and the Miller loop never winds up (the R_L load of the first cut did, see the failures notes).
* Miller capacitor Cc = 30 pF (MIM) from OUT to the first-stage output: loop unity gain 12.6 to 13.1 kHz
* with 77 to 79 degrees margin on the VBP net's gates (bgr_loop, double injection at VBP, DC kept).
* EN (from the core's start-up, high until the pnp legs conduct): holds the tail on through a weak PMOS and
* pushes current into the first-stage output through a stronger one (it must beat the held tail), so
* stage 2 pulls VBP down, its slope set by that current over Cc.
* Current: 0.5 (tail) + 0.125 (cascode bias) + 1.0 (stage 2) = 1.6 uA.
* Junction areas: AD = AS = 0.29 um x W, PD = PS = 2 (W + 0.29) um (single finger).
* Equal devices in parallel (all four terminals shared) are one instance with m = N and mult = N: ngspice
* multiplies the instance by m, and the kit's mismatch term divides by sqrt(W L mult), so the group draws
* the mismatch of the average of its N devices, as N separate devices on the same nodes do, at a fraction
* of the simulation cost (the whole-circuit conversion runs every parallel device at every time point).
.subckt pd_bgr_ea VDDA VSSA INP INM OUT VBP EN

* --- tail: 4 copies of the core's mirror unit (500 nA) ----------------------------------------------------
XMT1 TAIL   VBP    VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=8 L=16 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=4 mult=4  $ mirror unit copy, 125 nA

* --- start-up hooks (EN high: hold the tail on, push the first-stage output up) --------------------------
XMI1    ENB    EN     VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMI2    ENB    EN     VSSA   VSSA   sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMH     TAIL   ENB    VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58  $ tail hold while EN is high (weak: L=20)
XMKK    O1     ENB    VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=0.42 L=8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  $ kick into O1 while EN is high: stronger than the tail

* --- input pair: lvt, own n-well (body = TAIL), 900 um2 a side as two series devices ---------------------
XM1A    M1X    INM    TAIL   TAIL   sky130_fd_pr__pfet_01v8_lvt W=22.5 L=20 AD=6.525 AS=6.525 PD=45.58 PS=45.58  $ INM side, lower device (triode)
XM1B    D1     INM    M1X    TAIL   sky130_fd_pr__pfet_01v8_lvt W=22.5 L=20 AD=6.525 AS=6.525 PD=45.58 PS=45.58  $ INM side, upper device
XM2A    M2X    INP    TAIL   TAIL   sky130_fd_pr__pfet_01v8_lvt W=22.5 L=20 AD=6.525 AS=6.525 PD=45.58 PS=45.58  $ INP side, lower device (triode)
XM2B    O1     INP    M2X    TAIL   sky130_fd_pr__pfet_01v8_lvt W=22.5 L=20 AD=6.525 AS=6.525 PD=45.58 PS=45.58  $ INP side, upper device

* --- NMOS mirror load with low-voltage cascodes ------------------------------------------------------------
XM3     N3     D1     VSSA   VSSA   sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58  $ load, 250 nA: W/L = 0.1 keeps gm/I low (offset share)
XM3C    D1     VCN    N3     VSSA   sky130_fd_pr__nfet_01v8 W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58  $ cascode, weak inversion: leaves 0.15 V across XM3
XM4     N4     D1     VSSA   VSSA   sky130_fd_pr__nfet_01v8 W=2 L=20 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM4C    O1     VCN    N4     VSSA   sky130_fd_pr__nfet_01v8 W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMBU    VCN    VBP    VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=8 L=16 AD=2.32 AS=2.32 PD=16.58 PS=16.58  $ mirror unit copy, 125 nA, into the cascode bias diode
XMBN    VCN    VCN    VSSA   VSSA   sky130_fd_pr__nfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58  $ VCN = V_GS of the load at the same current density

* --- stage 2: M5 into 8 diode-connected mirror units (1 uA) -----------------------------------------------
XM5     OUT    O1     VSSA   VSSA   sky130_fd_pr__nfet_01v8 W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58  $ weak inversion at 1 uA: its gm sets the pole at VBP (30 pF of gates)
XMD1 OUT    OUT    VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=8 L=16 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=8 mult=8  $ diode-connected mirror unit, 125 nA

* --- Miller capacitor -------------------------------------------------------------------------------------
XCC     OUT    O1     sky130_fd_pr__cap_mim_m3_1 W=122.5 L=122.5  $ 30 pF: Miller slew 0.5 uA / Cc = 17 mV/us, below the diodes' pull-up

* --- estimated wire loads (not drawn yet) -----------------------------------------------------------------
Cw_o1   O1   VSSA 10f   $ estimated
Cw_tail TAIL VSSA 10f   $ estimated
.ends pd_bgr_ea
