* conv: the whole circuit on transistors converting 30% RH, at nominal and then at half parasitics, in one
* transient (architecture, sections 4 and 6; the Icarus process behind d_cosim runs once a session, so a
* second transient cannot restart the logic). pd_afe (all five analog blocks) on transistors; the logic runs in
* Icarus through d_cosim; kit cells of sky130_fd_sc_hd at transistor level sit at the logic's edge (the
* clock receiver, a buffer on each phase output, a buffer on cmp). The carrier comes from a source through
* 1 kOhm with 2 ns edges. Raw values are printed as 'conv_raw: words = value'; scripts/conv_post.tcl
* turns them into the figures count, interval_counts, shift_counts (magnitude) with shift_signed, idd_ua
* and vxy_uv.
* Simulator accuracy: reltol 1e-3 (the ngspice default) here, against 1e-4 in the other benches. The
* carrier's edges set the time step; at 1e-4 a 60 us window took 117 s (67 time points a carrier cycle
* against 34), over 20 minutes a conversion, in a run before the bandgap's parallel devices were grouped. The count
* rests on linear nodes (X, Y charged by the current source), where Newton's method converges to far below
* the tolerance, and the interval is measured at the comparator's output edge.
.options reltol=1e-3
.include cells/pd_bgr.spice
.include cells/pd_afe.spice
.include benches/lib/pd_logic_cosim.spice

* ---- supplies (bench) ----
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* ---- carrier: 13.56 MHz (73.746 ns), 2 ns edges, through 1 kOhm into the pin ----
Vcar car_src 0 PULSE(0 {vdd} 20n 2n 2n 34.873n 73.746n)
Rcar car_src clk_pin 1k
* pin and bond pad load, estimated
Cclk_pin clk_pin 0 0.3p
Xclkrx clk_pin 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_2

* ---- host signals through 1 kOhm with 2 ns edges: reset released at 1 us, START at 160 us for 1 us; the
* control section moves START's pulse to just after the first DONE for the second conversion ----
Vrst rst_src 0 PWL(0 0 1u 0 1.002u {vdd})
Rrst rst_src rst_pin 1k
Crst rst_pin 0 0.3p
Xrstrx rst_pin 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2
Vstart start_src 0 PULSE(0 {vdd} 160u 2n 2n 1u 1)
Rstart start_src start_pin 1k
Cstart start_pin 0 0.3p
Xstartrx start_pin 0 0 vddd vddd start sky130_fd_sc_hd__buf_2

* ---- the logic (d_cosim) ----
Xlogic clk rst_n start cmp_d s0 s1 s2 s3 s4 done err ready
+ c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vddd 0 pd_logic_cosim

* ---- kit buffers between the logic and the analog blocks ----
Xb0 s0 0 0 vddd vddd s0b sky130_fd_sc_hd__buf_2
Xb1 s1 0 0 vddd vddd s1b sky130_fd_sc_hd__buf_2
Xb2 s2 0 0 vddd vddd s2b sky130_fd_sc_hd__buf_2
Xb3 s3 0 0 vddd vddd s3b sky130_fd_sc_hd__buf_2
Xb4 s4 0 0 vddd vddd s4b sky130_fd_sc_hd__buf_2
Xbc cmp 0 0 vddd vddd cmp_d sky130_fd_sc_hd__buf_2

* ---- the IP: default trim code 01101 on its pins ----
Xafe vdda 0 vddd 0 0 vdda vdda 0 vdda s0b s1b s2b s3b s4b x y vref cmp pd_afe

* ---- the sensor at 30% RH: C_RH = 21.54 pF (1 + 0.0004 * 30) = 21.80 pF, 17.09 pF each side ----
* Each parasitic is two halves of 8.545 pF; the bench's fixture lifts one half from ground between the two
* conversions (Vsens goes low while DONE holds X and Y at 0 V), as a relay on the sensor board would.
* The fixture switch is part of the sensor model outside the IP (1 Ohm on, 1e15 Ohm off).
Crh  x y 21.8p
Cp1a x 0 8.545p
Cp1b x p1b 8.545p
Cp2a y 0 8.545p
Cp2b y p2b 8.545p
Vsens sens 0 DC {vdd}
Sp1 p1b 0 sens 0 sensw
Sp2 p2b 0 sens 0 sensw
.model sensw sw vt=0.5 vh=0 ron=1 roff=1e15

.control
save v(vdda) v(x) v(y) v(vref) v(s1b) v(s4b) v(cmp) v(done) v(err) i(vdda)
+ v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
* Conversion 1 (nominal parasitics): run past START, then until DONE rises, then 1 us more, with X and Y
* held at 0 V. A conversion that never ends runs to the stop time, where the measurements below fail and
* void the run.
stop when time > 162u
tran 2n 2.5m 0 20n
delete all
stop when v(done) > 0.9
resume
let t_sw = time[length(time)-1] + 1u
delete all
stop when time > t_sw
resume
* Conversion 2 (half parasitics): the fixture lifts one half of each parasitic, and START pulses again
* 1 us later (2 ns edges, 1 us wide); run until DONE rises again, then 2 us more.
let vd = v(vdda)[length(time)-1]
let t_st2 = time[length(time)-1] + 1u
alter vsens dc = 0
alter @vstart[pulse] = [ 0 $&vd $&t_st2 2n 2n 1u 1 ]
let t_low = t_st2 + 3u
delete all
stop when time > t_low
resume
delete all
stop when v(done) > 0.9
resume
let t_end = time[length(time)-1] + 2u
delete all
stop when time > t_end
resume
delete all
let vxyd = v(x) - v(y)
meas tran vsup find v(vdda) at=1u
echo "conv_raw: vdd = $&vsup"
let t_from = 162u
foreach tag nom half
  meas tran t_done when v(done)=0.9 rise=1 td=$&t_from
  meas tran t_elim when v(s4b)=0.9 rise=1 td=$&t_from
  meas tran t_ms when v(s1b)=0.9 rise=1 td=$&t_elim
  meas tran t_cr when v(cmp)=0.9 rise=1 td=$&t_ms
  let t_rd = t_done + 500n
  let t_xy = t_elim - 10n
  meas tran vxy find vxyd at=$&t_xy
  meas tran idd avg i(vdda) from=$&t_ms to=$&t_cr
  meas tran dn find v(done) at=$&t_rd
  meas tran er find v(err) at=$&t_rd
  echo "conv_raw: t_meas_start $tag = $&t_ms"
  echo "conv_raw: t_cmp_rise $tag = $&t_cr"
  echo "conv_raw: vxy $tag = $&vxy"
  echo "conv_raw: idd_meas $tag = $&idd"
  echo "conv_raw: done $tag = $&dn"
  echo "conv_raw: err $tag = $&er"
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11
    meas tran cb find v(c$b) at=$&t_rd
    echo "conv_raw: bit $tag $b = $&cb"
  end
  let t_from = t_st2
end
.endc
.end
