* pd_logic_model: the logic through d_cosim beside the behavioural model
* The same compiled logic as pd_logic_cosim, with two differences that set the model's time step: the
* carrier is a digital clock inside the subcircuit, so its edges set no analog breakpoints, and COUNT
* passes latches that open while DONE is high, so the counting sets none either. Keep the .model line of
* the logic one logical line, as in pd_logic_cosim.
.subckt pd_logic_model RST_N START CMP S0 S1 S2 S3 S4 DONE ERR READY
+ C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 VDDD VSSD

* carrier, 13.56 MHz
Vcarrier carrier_ctl VSSD 1
Acarrier carrier_ctl d_clk pd_carrier
.model pd_carrier d_osc(cntl_array=[0 2] freq_array=[13.56e6 13.56e6] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p)

* inputs at half the supply
Emid mid VSSD VDDD VSSD 0.5
Ain [%vd(RST_N mid) %vd(START mid) %vd(CMP mid)] [d_rst_n d_start d_cmp] pd_model_in
.model pd_model_in adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p

* the logic, ports in its own order
Alogic [d_clk d_rst_n d_start d_cmp]
+ [d_s0 d_s1 d_s2 d_s3 d_s4 d_done d_err d_ready
+  d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] pd_model_vvp
.model pd_model_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pd_logic.vvp"] delay=10p

* COUNT latched while DONE is high
Azero d_zero pd_zero
.model pd_zero d_pulldown
.model pd_count_latch d_dlatch(data_delay=10p enable_delay=10p set_delay=10p reset_delay=10p ic=0
+ rise_delay=10p fall_delay=10p)
Al11 d_c11 d_done d_zero d_zero l_c11 n_c11 pd_count_latch
Al10 d_c10 d_done d_zero d_zero l_c10 n_c10 pd_count_latch
Al9  d_c9  d_done d_zero d_zero l_c9  n_c9  pd_count_latch
Al8  d_c8  d_done d_zero d_zero l_c8  n_c8  pd_count_latch
Al7  d_c7  d_done d_zero d_zero l_c7  n_c7  pd_count_latch
Al6  d_c6  d_done d_zero d_zero l_c6  n_c6  pd_count_latch
Al5  d_c5  d_done d_zero d_zero l_c5  n_c5  pd_count_latch
Al4  d_c4  d_done d_zero d_zero l_c4  n_c4  pd_count_latch
Al3  d_c3  d_done d_zero d_zero l_c3  n_c3  pd_count_latch
Al2  d_c2  d_done d_zero d_zero l_c2  n_c2  pd_count_latch
Al1  d_c1  d_done d_zero d_zero l_c1  n_c1  pd_count_latch
Al0  d_c0  d_done d_zero d_zero l_c0  n_c0  pd_count_latch

* outputs at the supply
Aout [d_s0 d_s1 d_s2 d_s3 d_s4 d_done d_err d_ready
+ l_c11 l_c10 l_c9 l_c8 l_c7 l_c6 l_c5 l_c4 l_c3 l_c2 l_c1 l_c0]
+ [u_s0 u_s1 u_s2 u_s3 u_s4 u_done u_err u_ready
+ u_c11 u_c10 u_c9 u_c8 u_c7 u_c6 u_c5 u_c4 u_c3 u_c2 u_c1 u_c0] pd_model_out
.model pd_model_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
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
.ends pd_logic_model
