* pd_logic_cosim: the logic (rtl/pd_logic.sv) running in Icarus Verilog inside ngspice 45, through the
* XSPICE code model d_cosim with the ivlng shim. It is the logic's model in the whole-circuit benches; the
* benches put kit cells of sky130_fd_sc_hd at transistor level between it and the analog blocks.
*
* Build first, from the project's root: 'make cosim' compiles the logic to build/logic/pd_logic.vvp.
* Path: d_cosim looks the compiled logic up from the simulator's working folder, and signoff runs each deck
* in a folder of its own, so the path is written from the project's root as $ROOT/build/logic/pd_logic.vvp.
* signoff puts the root in place of $ROOT in decks and in the files that they .include, and links the file
* into the run's folder (ngspice lowers the case of a path in sim_args). Plain ngspice knows no $ROOT:
* 'make cosim-demo' copies this file and the demo to build/logic/ with the root written in, and runs there.
* Keep the .model line on one logical line (continuation lines are fine): signoff finds it by 'ivlng' and
* 'sim_args = ["$ROOT/...'.
*
* Ports: CLK RST_N START CMP in; S0..S4 DONE ERR READY and COUNT[11:0] (C11 = MSB) out; VDDD VSSD.
* Inputs switch at half the supply, (V(in) - V(VSSD)) against (V(VDDD) - V(VSSD))/2, with no hysteresis
* and no unknown band (an unknown level on CLK would clock the logic twice). Outputs are 0 or 1 times
* V(VDDD) - V(VSSD) above VSSD, with 100 ps edges, so they follow the supply at every corner and through a
* supply ramp. The pins carry no load of their own: the kit cells that the bench puts at the edge carry
* the real input and output capacitance. The glue adds 10 ps at each bridge and 10 ps in d_cosim (the
* XSPICE default of 1 ns is not wanted); the logic itself has zero delay, so the kit buffers at the edge
* give the delays. Icarus times the logic on a 1 ps grid (the module's timescale precision). The input
* bridge reads its input at the simulator's time points, so a crossing is seen at the first time point
* after it: with transistor-level edges at the pins the steps there are short, but a slow linear edge may
* be seen up to a step late (the demo's 2 ns PWL edges gave 0.5 ns from CMP's rise to S0's fall).
* Cost: d_cosim runs Icarus in a thread of its own and hands over to it at every accepted time point; the
* 1 ms demo took 14.6 s of CPU (9.5 s user, 5.1 s system) over 349,748 time points, about 40 us a time
* point; cut to 300 us, the demo took 3.9 s with d_cosim and 0.44 s with the bridges alone.
.subckt pd_logic_cosim CLK RST_N START CMP S0 S1 S2 S3 S4 DONE ERR READY
+ C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 VDDD VSSD

* half-supply reference for the input thresholds (a model of the logic's input switching point)
Emid mid VSSD VDDD VSSD 0.5
Ain [%vd(CLK mid) %vd(RST_N mid) %vd(START mid) %vd(CMP mid)] [d_clk d_rst_n d_start d_cmp] pd_logic_in
.model pd_logic_in adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p

* the logic: inputs in its port order, then outputs in its port order (COUNT from bit 11 down)
Alogic [d_clk d_rst_n d_start d_cmp]
+ [d_s0 d_s1 d_s2 d_s3 d_s4 d_done d_err d_ready
+  d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] pd_logic_vvp
.model pd_logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pd_logic.vvp"] delay=10p

* outputs: a 0 or 1 V level from the bridge, scaled to the supply
Aout [d_s0 d_s1 d_s2 d_s3 d_s4 d_done d_err d_ready
+ d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [u_s0 u_s1 u_s2 u_s3 u_s4 u_done u_err u_ready
+ u_c11 u_c10 u_c9 u_c8 u_c7 u_c6 u_c5 u_c4 u_c3 u_c2 u_c1 u_c0] pd_logic_out
.model pd_logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
Bs0    S0    VSSD V = V(u_s0)    * V(VDDD, VSSD)
Bs1    S1    VSSD V = V(u_s1)    * V(VDDD, VSSD)
Bs2    S2    VSSD V = V(u_s2)    * V(VDDD, VSSD)
Bs3    S3    VSSD V = V(u_s3)    * V(VDDD, VSSD)
Bs4    S4    VSSD V = V(u_s4)    * V(VDDD, VSSD)
Bdone  DONE  VSSD V = V(u_done)  * V(VDDD, VSSD)
Berr   ERR   VSSD V = V(u_err)   * V(VDDD, VSSD)
Bready READY VSSD V = V(u_ready) * V(VDDD, VSSD)
Bc11   C11   VSSD V = V(u_c11)   * V(VDDD, VSSD)
Bc10   C10   VSSD V = V(u_c10)   * V(VDDD, VSSD)
Bc9    C9    VSSD V = V(u_c9)    * V(VDDD, VSSD)
Bc8    C8    VSSD V = V(u_c8)    * V(VDDD, VSSD)
Bc7    C7    VSSD V = V(u_c7)    * V(VDDD, VSSD)
Bc6    C6    VSSD V = V(u_c6)    * V(VDDD, VSSD)
Bc5    C5    VSSD V = V(u_c5)    * V(VDDD, VSSD)
Bc4    C4    VSSD V = V(u_c4)    * V(VDDD, VSSD)
Bc3    C3    VSSD V = V(u_c3)    * V(VDDD, VSSD)
Bc2    C2    VSSD V = V(u_c2)    * V(VDDD, VSSD)
Bc1    C1    VSSD V = V(u_c1)    * V(VDDD, VSSD)
Bc0    C0    VSSD V = V(u_c0)    * V(VDDD, VSSD)
.ends pd_logic_cosim
