* pd_bgr_ea: bandgap error amplifier
.subckt pd_bgr_ea VDDA VSSA INP INM OUT VBP EN

* tail
XMT1 TAIL   VBP    VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=8 L=20 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=4 mult=4  $ 4 mirror units, 500 nA

* start-up hooks
* While EN is high the tail is held on and O1 is pushed up, so stage 2 pulls VBP down.
XMI1    ENB    EN     VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMI2    ENB    EN     VSSA   VSSA   sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMH     TAIL   ENB    VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58  $ tail hold, weak
XMKK    O1     ENB    VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=0.42 L=8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  $ must beat the held tail

* input pair
* Each side is two W=45 L=20 devices in series, one L=40 device that the model's bins do not reach; the
* lower one works in triode. 1800 um2 a side keeps the pair's share of the V_REF spread near 0.4%.
XM1A    M1X    INM    TAIL   TAIL   sky130_fd_pr__pfet_01v8_lvt W=45 L=20 AD=13.05 AS=13.05 PD=90.58 PS=90.58
XM1B    D1     INM    M1X    TAIL   sky130_fd_pr__pfet_01v8_lvt W=45 L=20 AD=13.05 AS=13.05 PD=90.58 PS=90.58
XM2A    M2X    INP    TAIL   TAIL   sky130_fd_pr__pfet_01v8_lvt W=45 L=20 AD=13.05 AS=13.05 PD=90.58 PS=90.58
XM2B    O1     INP    M2X    TAIL   sky130_fd_pr__pfet_01v8_lvt W=45 L=20 AD=13.05 AS=13.05 PD=90.58 PS=90.58

* cascoded NMOS mirror load
* The load runs in weak inversion like the pair, so its offset counts in full: two W=4 L=20 in series a
* side give it four times the area of one W=2 L=20 at the same V_GS, which the headroom at ff_hot needs.
XM3A    N3A    D1     VSSA   VSSA   sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XM3B    N3     D1     N3A    VSSA   sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XM3C    D1     VCN    N3     VSSA   sky130_fd_pr__nfet_01v8 W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58  $ cascode, weak inversion
XM4A    N4A    D1     VSSA   VSSA   sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XM4B    N4     D1     N4A    VSSA   sky130_fd_pr__nfet_01v8 W=4 L=20 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XM4C    O1     VCN    N4     VSSA   sky130_fd_pr__nfet_01v8 W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMBU    VCN    VBP    VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=8 L=20 AD=2.32 AS=2.32 PD=16.58 PS=16.58  $ mirror unit, 125 nA
XMBN    VCN    VCN    VSSA   VSSA   sky130_fd_pr__nfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58  $ the load's current density

* stage 2
* M5 runs into diode-connected mirror units, so the core current follows it and stays bounded through
* any transient, and the diodes' pull-up outruns the Miller slew (no wind-up).
XM5     OUT    O1     VSSA   VSSA   sky130_fd_pr__nfet_01v8 W=8 L=2 AD=2.32 AS=2.32 PD=16.58 PS=16.58  $ weak inversion at 1 uA
XMD1 OUT    OUT    VDDA   VDDA   sky130_fd_pr__pfet_01v8 W=8 L=20 AD=2.32 AS=2.32 PD=16.58 PS=16.58 m=8 mult=8  $ 8 mirror units, 1 uA

* Miller capacitor
XCC     OUT    O1     sky130_fd_pr__cap_mim_m3_1 W=122.5 L=122.5  $ 30 pF
.ends pd_bgr_ea
