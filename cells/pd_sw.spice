* pd_sw: sensor switches
.subckt pd_sw VDDD VSSD VSSA ICH DUMP A X Y S0 S1 S2 S3 S4

* gate drivers, digital supply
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

* S0 to A
* Both gates of S0 share one S0/S0B pair, so near mid-swing both conduct and ICH never floats.
XS0AN A    S0   ICH  VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XS0AP A    S0B  ICH  VDDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 AD=0.244 AS=0.244 PD=2.26 PS=2.26  $ low Vt conducts at 0.9 V from 1.62 V
XD0AN A    S0B  A    VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42  $ half-size dummy
XD0AP A    S0   A    VDDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42

* S0 to DUMP, no dummy on a low-impedance node
XS0DN DUMP S0B  ICH  VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XS0DP DUMP S0   ICH  VDDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 AD=0.244 AS=0.244 PD=2.26 PS=2.26

* S1 A to X, S2 A to Y
* Regular-Vt NMOS beside the low-Vt PMOS: an open nfet_01v8_lvt leaks 32 pA at 70 C, this one 5 pA.
XS1N X    S1   A    VSSA sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XS1P X    S1B  A    VDDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XD1N X    S1B  X    VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD1P X    S1   X    VDDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XS2N Y    S2   A    VSSA sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XS2P Y    S2B  A    VDDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XD2N Y    S2B  Y    VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD2P Y    S2   Y    VDDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* S3 X to ground, S4 Y to ground
* They return to the analog ground that V_REF and the comparator are referred to: a millivolt between
* the grounds would move the count by about 3 counts.
XS3N X    S3   VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XS3P X    S3B  VSSA VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XD3N X    S3B  X    VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XD3P X    S3   X    VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XS4N Y    S4   VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XS4P Y    S4B  VSSA VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.244 AS=0.244 PD=2.26 PS=2.26
XD4N Y    S4B  Y    VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42
XD4P Y    S4   Y    VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.122 AS=0.122 PD=1.42 PS=1.42

* dummy load on Y
* A copy of the comparator's input follower, so that X and Y carry the same on-chip capacitance.
XDY   VDDD Y YS VSSA sky130_fd_pr__nfet_01v8_lvt W=16 L=16 AD=4.64 AS=4.64 PD=32.58 PS=32.58

* estimated wire loads
Cw_s0 S0B VSSD 2f
Cw_a  A   VSSA 5f
.ends pd_sw
