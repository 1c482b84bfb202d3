* pd_ichg: the trimmed charge source of pitch-dew (architecture, section 3; specification, section 4).
* Ports: VDDA VSSA VBP VBPC D4 D3 D2 D1 D0 ICH DUMP
*
* Two copies of the core's PMOS mirror unit (W=8 L=16 at VBP, each with its W=8 L=2 cascode at VBPC,
* 2 x 125 nA) feed a 1:1 NMOS turnaround; that 250 nA drives a diode bank of 127 array units (PMOS W=2
* L=16, each with its own W=2 L=8 cascode), so every array unit carries 250/127 = 1.969 nA. The output is
* 37 base units plus binary groups of 1, 2, 4, 8, 16 units on D0..D4: code 01101 gives 50 units = 98.4 nA
* at nominal core current. Every ratio is a count of devices of one geometry (design review, B1): core
* unit 2:8 copy, NMOS 8:8, array 127:N.
* Why 2:127 and not 1:64 (1.953 nA): the comparator's delay, less half of it in PRE, adds about 19 counts
* at tt (0.7%); with 1:64 the whole circuit counted 2745 at tt (conv). 2:127 raises the current by 0.79%,
* which puts the tt count inside the 2719 to 2729 that centres the trim (architecture, section 5), with
* every ratio still a count.
* A disabled group has its cascode gates pulled to VDDA: the cascode is off (V_SG = 0) and its unit
* sits at V_SD = 0, so it neither conducts nor leaks into ICH; the trim bits are static.
* DUMP is a diode-connected NMOS that takes the whole current near 0.4 V while S0 steers it away from
* A, so the output cascodes stay saturated through the switch-over.
* Junction areas: AD = AS = 0.29 um x W, PD = PS = 2 (W + 0.29) um (single finger, no shared diffusion).
* Equal units in parallel whose drains meet are written as one instance with m = N and mult = N:
* ngspice multiplies the instance by m, and the kit's mismatch term divides by sqrt(W L mult), so the
* group draws the mismatch of the average of N units (what N separate units on one node give) at a
* tenth of the simulation cost (the whole-circuit conversion must run in minutes). Units that must
* draw independently (the core copy against the core, the NMOS input bank against its output bank)
* stay separate instances.
.subckt pd_ichg VDDA VSSA VBP VBPC D4 D3 D2 D1 D0 ICH DUMP

* --- core unit copies: two of the exact core mirror unit pair (2 x 125 nA) --------------------------
XMP0  np0  VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=16 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=2 mult=2
XMP0C NTT  VBPC np0  VDDA sky130_fd_pr__pfet_01v8 W=8 L=2  AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=2 mult=2

* --- NMOS 1:1 turnaround, 8 + 8 equal devices W=8 L=8 (weak inversion, 31 nA a device) ------------
* Cascoded by NC1 (diode) and NC2 so that both banks' drains sit at V(NT): without it the output side
* at VBP2 (about 0.9 V) carried 3.8% more than the input side at 0.49 V (channel-length modulation).
XMNC1 NTT  NTT  NT   VSSA sky130_fd_pr__nfet_01v8 W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMNC2 VBP2 NTT  NO   VSSA sky130_fd_pr__nfet_01v8 W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMNin NT NT VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=8 mult=8
XMNout NO NT VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=8 mult=8
* one more equal device: 31 nA for the array's cascode bias
XMNB  VBPC2 NT  VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58

* --- array cascode bias VBPC2: three W=0.5 L=20 in series as one diode at 31 nA ----------------------
* At 15.6 nA (the 1:64 first cut) V_SG was 1.15 V at tt against 0.91 V for an array cascode (W=2 L=8) at
* 1.95 nA, so the array units sat at V_SD of about 0.24 V (0.21 V at ss, 0 C; weak inversion, saturated
* above about 0.1 V); at 31 nA the stack's V_SG rises by some tens of mV, which adds to that margin (the
* unit's V_SD was not measured again). W=0.5:
* the W=0.42 L=20 bin has a negative Pclm at ss and stops ngspice.
XMBC1 VBPC2 VBPC2 nbc1 VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMBC2 nbc1  VBPC2 nbc2 VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMBC3 nbc2  VBPC2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* --- diode bank: 127 array units with cascodes; unit gates VBP2 tied to the cascode drains ----
* (wide-swing connection: the bank's units see the same V_SD as the output units)
XMUd nud VBP2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=127 mult=127
XMCd VBP2 VBPC2 nud VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=127 mult=127

* --- output: 37 base units, always on ----------------------------------------------------------
XMUb nub VBP2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=37 mult=37
XMCb ICH VBPC2 nub VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=37 mult=37

* --- trim group D0: 1 unit, cascode gates on CG0 ---
XMUt0 nut0 VBP2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=1 mult=1
XMCt0 ICH CG0 nut0 VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=1 mult=1

* --- trim group D1: 2 units, cascode gates on CG1 ---
XMUt1 nut1 VBP2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=2 mult=2
XMCt1 ICH CG1 nut1 VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=2 mult=2

* --- trim group D2: 4 units, cascode gates on CG2 ---
XMUt2 nut2 VBP2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=4 mult=4
XMCt2 ICH CG2 nut2 VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=4 mult=4

* --- trim group D3: 8 units, cascode gates on CG3 ---
XMUt3 nut3 VBP2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=8 mult=8
XMCt3 ICH CG3 nut3 VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=8 mult=8

* --- trim group D4: 16 units, cascode gates on CG4 ---
XMUt4 nut4 VBP2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=16 mult=16
XMCt4 ICH CG4 nut4 VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=16 mult=16

* --- trim bit decoding (static, VDDA levels): CG = VBPC2 when D high, VDDA when D low ---------------
* The pass gate is an NMOS/PMOS pair (VBPC2 sits near 0.7 V); the pull-up holds a disabled group off.
XID0N DB0 D0 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XID0P DB0 D0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XTG0N CG0 D0  VBPC2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XTG0P CG0 DB0 VBPC2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XPU0  CG0 D0  VDDA  VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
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

* --- DUMP: diode-connected NMOS: 0.49 V at 97.7 nA (tt), 0.53 V (ss, 0 C), 0.42 V (ff, 70 C) -----------
XMDU  DUMP DUMP VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* --- estimated wire loads (not drawn yet; about 0.1 fF/um of metal over field) -------------------------
Cw_ich   ICH   VSSA 20f
Cw_vbp2  VBP2  VSSA 20f
Cw_vbpc2 VBPC2 VSSA 20f
.ends pd_ichg
