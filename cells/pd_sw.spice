* pd_sw: the switches S0..S4 of pitch-dew (architecture, sections 3 and 4).
* Ports: VDDD VSSD ICH DUMP A X Y S0 S1 S2 S3 S4
* S0..S4 are digital at VDDD levels, active high. S0 high steers ICH to A, low to DUMP; S1 joins A and X,
* S2 joins A and Y, S3 joins X to VSSD, S4 joins Y to VSSD.
*
* S0, S1, S2 are transmission gates with a low-Vt PMOS (pfet_01v8_lvt), which conducts at a 0.9 V signal
* from 1.62 V at 0 C (design review, O5), beside a regular-Vt NMOS for the low signals: an open
* nfet_01v8_lvt leaked 32 pA at 70 C (ff, 0.9 V across), the nfet_01v8 5 pA. S3 and S4 pass 0 V and are
* regular Vt. The complements come from local inverters on VDDD. Half-size dummies (half the width,
* source and drain on the sensor side) on the opposite phase take up the channel charge that the main
* gate releases into X or Y.
* S0's two gates share one S0/S0B pair: near mid-swing both conduct, so ICH is never left floating
* (make before break).
* Matched dummy load on Y: the comparator's input device (its INP follower, nfet_01v8_lvt W=16 L=16,
* drain at the supply) loads X, so an equal device loads Y here; its source is left to follow its gate
* as the follower's does, so X and Y see about the same on-chip capacitance (architecture, section 5).
* Junction areas: AD = AS = 0.29 um x W, PD = PS = 2 (W + 0.29) um.
.subckt pd_sw VDDD VSSD ICH DUMP A X Y S0 S1 S2 S3 S4

* --- local inverters for the complements ------------------------------------------------------------
XI0N S0B S0 VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XI0P S0B S0 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XI1N S1B S1 VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XI1P S1B S1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XI2N S2B S2 VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XI2P S2B S2 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XI3N S3B S3 VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XI3P S3B S3 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XI4N S4B S4 VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XI4P S4B S4 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.244 AS=0.244 PD=2.26 PS=2.26

* --- S0: ICH to A (S0 high); W=0.84 L=0.5, 6 mV at 100 nA and 0.9 V (ss, 0 C) ----------------------
XS0AN A    S0   ICH  VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XS0AP A    S0B  ICH  VDDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XD0AN A    S0B  A    VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XD0AP A    S0   A    VDDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
* --- S0: ICH to DUMP (S0 low); no dummy: DUMP is a low-impedance node --------------------------------
XS0DN DUMP S0B  ICH  VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XS0DP DUMP S0   ICH  VDDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 AD=0.244 AS=0.244 PD=2.26 PS=2.26
* --- S1: A to X, S2: A to Y; W=4 L=1 (20 kOhm at 0.9 V, ss, 0 C): each carries half the PRE current,
* so X - Y at the end of PRE is 50 nA times their resistance mismatch (4 um2 gates: about 30 uV,
* 1 sigma); open, each leaks about 5 pA at 70 C (ff, 0.9 V across) ------------------------------------
XS1N X    S1   A    VSSD sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XS1P X    S1B  A    VDDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XD1N X    S1B  X    VSSD sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD1P X    S1   X    VDDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XS2N Y    S2   A    VSSD sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XS2P Y    S2B  A    VDDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XD2N Y    S2B  Y    VSSD sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD2P Y    S2   Y    VDDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* --- S3: X to VSSD, S4: Y to VSSD; regular Vt (they pass 0 V, where low Vt buys nothing), W=0.84
* L=0.5: the open switch holds X's leakage below 10 pA at 70 C ---------------------------------------------
XS3N X    S3   VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XS3P X    S3B  VSSD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XD3N X    S3B  X    VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XD3P X    S3   X    VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XS4N Y    S4   VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XS4P Y    S4B  VSSD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XD4N Y    S4B  Y    VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XD4P Y    S4   Y    VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42

* --- matched dummy load on Y: the comparator's INP follower device (see header) -------------------------
XDY   VDDD Y YS VSSD sky130_fd_pr__nfet_01v8_lvt W=16 L=16 AD=4.64 AS=4.64 PD=32.58 PS=32.58

* --- estimated wire loads (not drawn yet; about 0.1 fF/um of metal over field) -------------------------
Cw_s0 S0B VSSD 2f
Cw_a  A   VSSD 5f
.ends pd_sw
