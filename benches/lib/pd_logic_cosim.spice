* pd_logic_cosim: the logic through d_cosim
* d_cosim looks the compiled logic up from the run's own folder, so the path is written from the project's
* root as $ROOT/...: signoff writes the root in and links the file into the run's folder. Keep the .model
* line one logical line, since signoff finds it by 'ivlng' and 'sim_args = ["$ROOT/...'.
* The carrier is a digital clock inside, so its edges set no analog time points. The compiled module is
* pd_logic inside tb/pd_logic_cosim.sv, which holds COUNT from one DONE to the next, as the host reads
* it: the counting then makes no output events.
* d_cosim can't take back a step of the logic. An output that the logic makes more than d_cosim's delay
* before the end of ngspice's step cuts the step, and where the cut step fails (at the comparator's edge,
* in the supply's ramp) ngspice goes on from before the logic's time: 'time reversal' in the Icarus shim,
* and an input change in that gap is lost. A delay of 30 ns, no shorter than the largest step of any
* bench that uses this wrapper (20 ns on transistors, 30 ns on the model), means no output ever cuts a
* step: every output reaches the analog blocks 30 ns after the logic's edge, the PRE stop 30 ns after
* the comparator's rise (beside the comparator's own 0.3 us). The transistor benches and the
* behavioural model share this wrapper.
.subckt pd_logic_cosim RST_N START CMP S0 S1 S2 S3 S4 DONE ERR READY
+ C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 VDDD VSSD

* carrier, 13.56 MHz
Vcarrier carrier_ctl VSSD 1
Acarrier carrier_ctl d_clk pd_carrier
.model pd_carrier d_osc(cntl_array=[0 2] freq_array=[13.56e6 13.56e6] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p)

* half-supply reference for the input thresholds (a model of the logic's input switching point)
Emid mid VSSD VDDD VSSD 0.5
Ain [%vd(RST_N mid) %vd(START mid) %vd(CMP mid)] [d_rst_n d_start d_cmp] pd_logic_in
.model pd_logic_in adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p

* the logic: inputs in its port order, then outputs in its port order (COUNT from bit 11 down)
Alogic [d_clk d_rst_n d_start d_cmp]
+ [d_s0 d_s1 d_s2 d_s3 d_s4 d_done d_err d_ready
+  d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] pd_logic_vvp
.model pd_logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pd_logic_cosim.vvp"] delay=30n

* outputs: a 0 or 1 V level from the bridge, scaled to the supply
Aout [d_s0 d_s1 d_s2 d_s3 d_s4 d_done d_err d_ready
+ d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [u_s0 u_s1 u_s2 u_s3 u_s4 u_done u_err u_ready
+ u_c11 u_c10 u_c9 u_c8 u_c7 u_c6 u_c5 u_c4 u_c3 u_c2 u_c1 u_c0] pd_logic_out
.model pd_logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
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
