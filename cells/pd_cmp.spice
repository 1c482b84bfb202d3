* pd_cmp: continuous-time comparator
.subckt pd_cmp VDDA VSSA INP INM OUT VBP

* bias
* Every NMOS current source is a count of the lvt W=1 L=20 device, in strong inversion for matching.
XMB0  NBN  VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=20 AD=2.32 AS=2.32 PD=16.58 PS=16.58  $ core mirror unit, 125 nA
XMNB0 NBN  NBN  VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* input followers
* Matched lvt followers shift both inputs down by about 0.35 V, so the pair's tail keeps its headroom at
* an input of 0.95 V from 1.62 V. Their mismatch is an offset, which only scales the gain. At four times
* the area they cut the comparator's noise by a tenth but made its lag follow the ramp's slope.
XMNF1 SP   NBN  VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58 m=4 mult=4  $ 500 nA
XMNF5 SN   NBN  VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58 m=4 mult=4
XMSP  VDDA INP  SP   VSSA sky130_fd_pr__nfet_01v8_lvt W=16 L=16 AD=4.64 AS=4.64 PD=32.58 PS=32.58  $ weak inversion
XMSN  VDDA INM  SN   VSSA sky130_fd_pr__nfet_01v8_lvt W=16 L=16 AD=4.64 AS=4.64 PD=32.58 PS=32.58

* tail
XMNP1 NBP  NBN  VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58 m=2 mult=2  $ 250 nA
XMPD  NBP  NBP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMT1  TAIL NBP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=4 mult=4  $ 1 uA

* input pair, own n-well
* Regular Vt: behind the followers its larger V_SG lifts the tail, which keeps the pair's drains 0.6 V
* below it at ff_hot while the tail still has 0.2 V at ss_cold.
XM1A  D1   SP   TAIL TAIL sky130_fd_pr__pfet_01v8 W=16 L=4 AD=4.64 AS=4.64 PD=32.58 PS=32.58 m=2 mult=2
XM2A  D2   SN   TAIL TAIL sky130_fd_pr__pfet_01v8 W=16 L=4 AD=4.64 AS=4.64 PD=32.58 PS=32.58 m=2 mult=2

* preamplifier loads
* Plain diodes in strong inversion: a gain near 4 with no positive feedback, so the stage never
* saturates near the crossing and its lag stays a few tens of ns. Each is two mirror units in series,
* twice over, for four times the area at the mirror's W/L.
XM3A  D1   D1   d1m  VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58 m=2 mult=2
XM3B  d1m  D1   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58 m=2 mult=2
XM4A  D2   D2   d2m  VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58 m=2 mult=2
XM4B  d2m  D2   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58 m=2 mult=2

* output stage, current comparison
* Each side mirrors its load at 2:1, so O2 moves at twice the pair's current; the lag of this node sets
* most of the comparator's.
XM5   O1   D1   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58 m=2 mult=2
XM6   O2   D2   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58 m=2 mult=2
XM7   O1   O1   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58  $ lvt: O1 sits 0.4 V higher, XM5 stays saturated at 1.62 V; L=2 for O1's and O2's capacitance
XM8   O2   O1   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* output
* XM10 is a quarter of XM7 at a quarter of its current, so O2 trips where XM8 sits at XM7's V_SD and XM6 at
* XM5's V_DS: no systematic offset at any corner or supply. With an inverter on O2, tripping at VDDA / 2,
* the offset moved 1 mV over 1.62 to 1.98 V (0.11% of the count) and 1.2 mV over the corners.
XM10  OA   O2   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 AD=0.145 AS=0.145 PD=1.58 PS=1.58  $ XM7's current density
XMNS  OA   NBN  VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58 m=2 mult=2  $ two bias units, 250 nA: a quarter of XM7's 1 uA
XM11  OB   OA   VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XM12  OB   OA   VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XM9   OUT  OB   VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XM13  OUT  OB   VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.244 AS=0.244 PD=2.26 PS=2.26

* estimated wire loads
Cw_sp  SP  VSSA 5f
Cw_sn  SN  VSSA 5f
Cw_d1  D1  VSSA 3f
Cw_d2  D2  VSSA 3f
Cw_o2  O2  VSSA 3f
Cw_oa  OA  VSSA 3f
Cw_ob  OB  VSSA 3f
Cw_out OUT VSSA 10f
.ends pd_cmp
