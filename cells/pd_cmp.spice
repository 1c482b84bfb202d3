* pd_cmp: the continuous-time comparator of pitch-dew (architecture, section 3; specification, section 4).
* Ports: VDDA VSSA INP INM OUT VBP
* OUT (VDDA levels) is high when INP > INM. INP is the sensor node X, INM sits on VREF (0.9 MOhm).
*
* Matched NMOS source followers shift both inputs down by about 0.35 V, so a pfet_01v8_lvt pair in its
* own n-well (body to the pair's source) keeps its tail saturated at an input of 0.95 V at 1.62 V, 0 C.
* The followers' mismatch is an offset, which only scales the gain (specification, section 3); they
* also keep the pair's kickback off VREF.
* Stage 1 is a preamplifier: the lvt pair into NMOS diodes with cross-coupled devices of half their
* size (gain about 15, no hysteresis since the cross pair stays weaker than the diodes). Its outputs D1,
* D2 never saturate, so near the crossing the chain is linear and its delay is a fixed lag plus an
* overdrive over the slope, both of which cancel in the count (architecture, section 5).
* Stage 2 compares the currents of D1 and D2 through an NMOS pair with a PMOS mirror (O2); an inverter
* gives VDDA levels. With INP well below INM the INP side takes the whole tail: D2 is low, O2 is high and
* OUT is low and steady, from V_X = 0 V upwards.
* Bias: one copy of the core mirror unit (W=8 L=16 at VBP, 125 nA) into an NMOS diode; every other
* bias current is a count of that diode's device. No VBPC port: the unit sits alone.
* Junction areas: AD = AS = 0.29 um x W, PD = PS = 2 (W + 0.29) um.
* Equal devices in parallel (all four terminals shared) are one instance with m = N and mult = N: ngspice
* multiplies the instance by m, and the kit's mismatch term divides by sqrt(W L mult), so the group draws
* the mismatch of the average of its N devices, as N separate devices on the same nodes do, at a fraction
* of the simulation cost (the whole-circuit conversion runs every parallel device at every time point).
.subckt pd_cmp VDDA VSSA INP INM OUT VBP

* --- bias: core unit copy into one NMOS bias device (nfet_01v8_lvt W=1 L=20, 125 nA) -------------------
* All NMOS current sources are this device (lvt: no subthreshold-offset mismatch in the kit; W/L = 1/20
* puts them in strong inversion, gm/I about 8, so their mismatch moves the followers by < 0.4 mV).
XMB0  NBN  VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=16 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XMNB0 NBN  NBN  VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* --- follower sinks, 4 devices each (500 nA) ------------------------------------------------------------
XMNF1 SP   NBN  VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58 m=4 mult=4
XMNF5 SN   NBN  VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58 m=4 mult=4
* --- matched source followers nfet_01v8_lvt W=16 L=16 (sigma dVt about 0.5 mV a pair), weak inversion;
* the lvt follower shifts by about 0.35 V, which leaves the pair's tail 0.5 V at CM 0.95 V, 1.62 V, 0 C
XMSP  VDDA INP  SP   VSSA sky130_fd_pr__nfet_01v8_lvt W=16 L=16 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XMSN  VDDA INM  SN   VSSA sky130_fd_pr__nfet_01v8_lvt W=16 L=16 AD=4.64 AS=4.64 PD=32.58 PS=32.58

* --- local PMOS bias: 2 NMOS bias devices (250 nA) into a PMOS diode W=4 L=4 ---------------------------
XMNP1 NBP  NBN  VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58 m=2 mult=2
XMPD  NBP  NBP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* tail: 4 PMOS units (1.0 uA); V_SD 0.6 V at CM 0.95 V, 1.62 V, 0 C
XMT1 TAIL NBP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 AD=1.16 AS=1.16 PD=8.58 PS=8.58 m=4 mult=4

* --- input pair: pfet_01v8_lvt, two W=32 L=8 a side (512 um2: sigma dVt about 0.5 mV a side), body to
* TAIL; W/L = 4 keeps it in weak inversion (gm/I about 25), which divides the loads' mismatch
XM1A D1   SP   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=32 L=8 AD=9.28 AS=9.28 PD=64.58 PS=64.58 m=2 mult=2
XM2A D2   SN   TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=32 L=8 AD=9.28 AS=9.28 PD=64.58 PS=64.58 m=2 mult=2
* --- stage-1 loads, nfet_01v8_lvt units W=0.5 L=20: diode 3 units, cross-coupled 2 units a side ----------
* (strong inversion at 100 nA a unit, gm/I about 8, a third of the pair's, so their mismatch is divided;
* gain gm_pair/(gm_diode - gm_cross) about 15; the cross pair stays a third weaker than the diodes, so no
* hysteresis even with 30% mismatch)
XM3A D1   D1   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58 m=3 mult=3
XM4A D2   D2   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58 m=3 mult=3
XM3X D1   D2   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58 m=2 mult=2
XM4X D2   D1   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58 m=2 mult=2

* --- stage 2: one load unit on each of D1, D2 (100 nA each at balance) into a PMOS mirror; O2 -----------------------
XM5   O1   D1   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XM6   O2   D2   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=20 AD=0.145 AS=0.145 PD=1.58 PS=1.58
* the mirror is long (W=1 L=20, gm/I about 8): its mismatch, divided by stage 1's gain, stays < 0.3 mV
XM7   O1   O1   VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM8   O2   O1   VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* --- output inverter (O2 high while INP < INM, so OUT low) ---------------------------------------------
XM9   OUT  O2   VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XM10  OUT  O2   VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.244 AS=0.244 PD=2.26 PS=2.26

* --- estimated wire loads (not drawn yet; about 0.1 fF/um of metal over field) --------------------------
Cw_sp  SP  VSSA 5f
Cw_sn  SN  VSSA 5f
Cw_d1  D1  VSSA 3f
Cw_d2  D2  VSSA 3f
Cw_o2  O2  VSSA 3f
Cw_out OUT VSSA 10f
.ends pd_cmp
