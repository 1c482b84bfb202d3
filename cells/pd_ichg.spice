* pd_ichg: trimmed charge source
.subckt pd_ichg VDDA VSSA VBP VBPC D4 D3 D2 D1 D0 ICH DUMP

* core unit copies
* Equal units whose drains meet are one instance with m = N and mult = N. The kit divides the mismatch by
* sqrt(W L mult), so the group draws as N separate units do, at a fraction of the simulation cost. Units
* that must draw apart (the copies against the core, the NMOS input bank against its output bank) stay
* separate instances.
XMP0  np0  VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=20 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=3 mult=3  $ three core mirror units, 375 nA
XMP0C NTT  VBPC np0  VDDA sky130_fd_pr__pfet_01v8 W=8 L=2  AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=3 mult=3  $ the core's cascode

* NMOS turnaround, 1:1
XMNC1 NTT  NTT  NT   VSSA sky130_fd_pr__nfet_01v8 W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58  $ cascodes hold both drains at V(NT), the output bank ran 3.8% high without them
XMNC2 VBP2 NTT  NO   VSSA sky130_fd_pr__nfet_01v8 W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMNin NT NT VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=12 mult=12  $ weak inversion, 31 nA a device
XMNout NO NT VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=12 mult=12
XMNB  VBPC2 NT  VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=8 AD=2.32 AS=2.32 PD=16.58 PS=16.58  $ 31 nA for the cascode bias

* array cascode bias
* Three in series act as one diode: the array units sit at V_SD = 0.29 to 0.37 V over the corners.
XMBC1 VBPC2 VBPC2 nbc1 VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58  $ W=0.5 because the W=0.42 L=20 bin has a negative Pclm at ss
XMBC2 nbc1  VBPC2 nbc2 VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XMBC3 nbc2  VBPC2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* diode bank, 191 array units
* The units' gates are tied to the cascodes' drains (wide swing), so bank and output units see one V_SD.
* Three core units into 191 (not one into 64) give 0.53% more current, which centres the count at tt in
* the trim range.
XMUd nud VBP2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=16 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=191 mult=191  $ 1.963 nA a unit, sigma(I) 1.8%
XMCd VBP2 VBPC2 nud VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 AD=0.58 AS=0.58 PD=4.58 PS=4.58 m=191 mult=191  $ L=4 left 8.8 GOhm at ff_hot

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
.ends pd_ichg
