* cosim_demo: pd_logic running in ngspice 45 through d_cosim, on digital stimulus only (a test of the
* glue, not a sign-off bench). The carrier runs inside the wrapper for 1 ms; RST_N is released at
* 1 us, START pulses at 160 us (after READY), and CMP stands for the comparator: low, a rise at 420 us
* (the end of PRE), low again 1 us later (X drops in ELIM), and a rise at 600 us (the end of MEAS).
* Run with 'make cosim-demo' from the project's root (it writes the root in place of $ROOT).
* Prints: ready_us (READY's rise), pre_stop_ns (from CMP's rise in PRE to S0's fall through the glue),
* meas_us (S0 closed in MEAS), done (V), count (COUNT read from its pins), then the analysis time.
.include $ROOT/benches/lib/pd_logic_cosim.spice

.param vdd=1.8
Vddd vddd 0 {vdd}

Vrst rst_n 0 PWL(0 0 1u 0 1.002u {vdd})
Vstart start 0 PWL(0 0 160u 0 160.002u {vdd} 161u {vdd} 161.002u 0)
Vcmp cmp 0 PWL(0 0 420u 0 420.002u {vdd} 421u {vdd} 421.002u 0 600u 0 600.002u {vdd})

Xlogic rst_n start cmp s0 s1 s2 s3 s4 done err ready
+ c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vddd 0 pd_logic_cosim

.control
set num_threads=1
save v(cmp) v(s0) v(s1) v(s2) v(s4) v(done) v(err) v(ready)
+ v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 2n 1m 0 20n
meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_cmp when v(cmp)=0.9 rise=1
meas tran t_s0 when v(s0)=0.9 fall=1 td=$&t_cmp
meas tran t_m0 when v(s0)=0.9 rise=1 td=420.5u
meas tran t_m1 when v(s0)=0.9 fall=1 td=420.5u
meas tran v_done find v(done) at=990u
let ready_us = t_ready * 1e6
let pre_stop_ns = (t_s0 - t_cmp) * 1e9
let meas_us = (t_m1 - t_m0) * 1e6
let count = 0
let w = 2048
foreach b 11 10 9 8 7 6 5 4 3 2 1 0
  meas tran vb find v(c$b) at=990u
  if vb > 0.9
    let count = count + w
  end
  let w = w / 2
end
echo "ready_us = $&ready_us"
echo "pre_stop_ns = $&pre_stop_ns"
echo "meas_us = $&meas_us"
echo "done = $&v_done"
echo "count = $&count"
rusage time
.endc
.end
