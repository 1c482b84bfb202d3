sw: sensor switches, on-resistance, leakage, charge injection
* pd_sw at the corner's supply and temperature, its S pins driven through sky130_fd_sc_hd__buf_2 cells. Two
* copies: Xdc has every terminal on a bench source for the operating points, Xtr carries the sensor for the
* transient.
* Figures: ron_s0_kohm, ron_s1_kohm, ron_s2_kohm at 0.9 V, ron_s3_kohm, ron_s4_kohm at 0 V, each from 1 mV
* across; ron_s1_s2_pct = (R_S1 / R_S2 - 1) x 100 (zero at a corner, the pair's mismatch under samples).
* leak_s1_pa, leak_s2_pa: what 0.9 V across an open S1 (S2) adds to the current that X (Y) loses, with A
* at 0 V against 0.9 V. leak_s3_pa, leak_s4_pa: all that X (Y) loses at 0.9 V with A at 0.9 V, that is the
* open S3 (S4) and every junction on the node. Positive: the node loses charge. ngspice puts gmin (1 pS)
* across every junction, so below about 1 pA the leakage is the simulator's own.
* qinj_x_fc, qinj_y_fc: charge into X and Y when S1 and S2 open together at 0.9 V, 5 us after S0 has
* steered the current to DUMP (the end of equalisation); qinj_s4_fc: charge into Y when S4 opens at 0 V.
* Each is the charge through a probe between the pin and the sensor over 300 ns from the edge, less the
* same over the 300 ns before it.
.include cells/pd_sw.spice

* Gear integration and small tolerances: the figures are femtocoulombs on tens of picofarads. With
* abstol = 1e-15 the time step collapsed at S0's edge.
.options reltol=1e-6 abstol=1e-14 chgtol=1e-17 method=gear

Vddd vddd 0 {vdd}

* gate drive: bench sources with 2 ns edges into kit buffers
Vs0 g0 0 PWL(0 {vdd} 100n {vdd} 102n 0)
Vs1 g1 0 PWL(0 {vdd} 5u {vdd} 5.002u 0)
Vs2 g2 0 PWL(0 {vdd} 5u {vdd} 5.002u 0)
Vs3 g3 0 0
Vs4 g4 0 PWL(0 0 6u 0 6.002u {vdd} 14u {vdd} 14.002u 0)
Xb0 g0 0 0 vddd vddd s0 sky130_fd_sc_hd__buf_2
Xb1 g1 0 0 vddd vddd s1 sky130_fd_sc_hd__buf_2
Xb2 g2 0 0 vddd vddd s2 sky130_fd_sc_hd__buf_2
Xb3 g3 0 0 vddd vddd s3 sky130_fd_sc_hd__buf_2
Xb4 g4 0 0 vddd vddd s4 sky130_fd_sc_hd__buf_2

* copy for the operating points: static gates, every terminal on a source
Vd0 h0 0 0
Vd1 h1 0 0
Vd2 h2 0 0
Vd3 h3 0 0
Vd4 h4 0 0
Xc0 h0 0 0 vddd vddd t0 sky130_fd_sc_hd__buf_2
Xc1 h1 0 0 vddd vddd t1 sky130_fd_sc_hd__buf_2
Xc2 h2 0 0 vddd vddd t2 sky130_fd_sc_hd__buf_2
Xc3 h3 0 0 vddd vddd t3 sky130_fd_sc_hd__buf_2
Xc4 h4 0 0 vddd vddd t4 sky130_fd_sc_hd__buf_2
Vich_d ich_d 0 0.9
Vdump_d dump_d 0 0.5
Va_d a_d 0 0.9
Vx_d x_d 0 0.9
Vy_d y_d 0 0.9
Xdc vddd 0 0 ich_d dump_d a_d x_d y_d t0 t1 t2 t3 t4 pd_sw

* copy for the transient: ICH and DUMP held through 1 kOhm, the sensor at 30% RH on X and Y
Vich ich_s 0 0.9
Rich ich_s ich 1k
Vdump dump_s 0 0.48
Rdump dump_s dump 1k
Xtr vddd 0 0 ich dump a x y s0 s1 s2 s3 s4 pd_sw
Vpx x xs 0
Vpy y ys 0
Crh xs ys 21.8p
Cp1 xs 0 17.09p
Cp2 ys 0 17.09p

.control
set num_threads=1
let vd = @vddd[dc]
set s_vd = "$&vd"

* on-resistance of S0 at 0.9 V: ICH to A
alter vd0 dc = $s_vd
alter vich_d dc = 0.9005
alter va_d dc = 0.8995
op
let r = 1e-3 / i(va_d) * 1e-3
set s_r0 = "$&r"
alter vd0 dc = 0
alter vich_d dc = 0.9
alter va_d dc = 0.9

* S1 and S2 at 0.9 V: A to X, A to Y
alter vd1 dc = $s_vd
alter va_d dc = 0.9005
alter vx_d dc = 0.8995
op
let r = 1e-3 / i(vx_d) * 1e-3
set s_r1 = "$&r"
alter vd1 dc = 0
alter vx_d dc = 0.9
alter vd2 dc = $s_vd
alter vy_d dc = 0.8995
op
let r = 1e-3 / i(vy_d) * 1e-3
set s_r2 = "$&r"
alter vd2 dc = 0
alter vy_d dc = 0.9
alter va_d dc = 0.9

* S3 and S4 at 0 V: X and Y to VSSA
alter vd3 dc = $s_vd
alter vx_d dc = 1m
op
let r = -1e-3 / i(vx_d) * 1e-3
set s_r3 = "$&r"
alter vd3 dc = 0
alter vx_d dc = 0.9
alter vd4 dc = $s_vd
alter vy_d dc = 1m
op
let r = -1e-3 / i(vy_d) * 1e-3
set s_r4 = "$&r"
alter vd4 dc = 0
alter vy_d dc = 0.9

* leakage, every switch open, X and Y at 0.9 V
op
let lx = -1e12 * i(vx_d)
let ly = -1e12 * i(vy_d)
set s_l3 = "$&lx"
set s_l4 = "$&ly"
alter va_d dc = 0
op
let l1 = -1e12 * i(vx_d) - $s_l3
let l2 = -1e12 * i(vy_d) - $s_l4
set s_l1 = "$&l1"
set s_l2 = "$&l2"

* charge injection
tran 2n 15u 0 20n
* an integral past the end of the run reads 0, so a short run must fail here
let tend = time[length(time) - 1]
if tend < 14.9u
  echo "sw_raw: the transient stopped at $&tend s"
  let qa = 1
  let qb = 0
else
  meas tran qa integ i(vpx) from=5u to=5.3u
  meas tran qb integ i(vpx) from=4.7u to=5u
end
let qinj_x_fc = 1e15 * (qa - qb)
if tend >= 14.9u
  meas tran qa integ i(vpy) from=5u to=5.3u
  meas tran qb integ i(vpy) from=4.7u to=5u
end
let qinj_y_fc = 1e15 * (qa - qb)
if tend >= 14.9u
  meas tran qa integ i(vpy) from=14u to=14.3u
  meas tran qb integ i(vpy) from=13.7u to=14u
end
let qinj_s4_fc = 1e15 * (qa - qb)
meas tran vx_eq find v(x) at=4.9u
meas tran vy_eq find v(y) at=4.9u
meas tran vy_s4 find v(y) at=13.9u
echo "sw_raw: X and Y before S1 and S2 open $&vx_eq V, $&vy_eq V; Y before S4 opens $&vy_s4 V"

echo "ron_s0_kohm = $s_r0"
echo "ron_s1_kohm = $s_r1"
echo "ron_s2_kohm = $s_r2"
echo "ron_s3_kohm = $s_r3"
echo "ron_s4_kohm = $s_r4"
let mm = ($s_r1 / $s_r2 - 1) * 100
echo "ron_s1_s2_pct = $&mm"
echo "leak_s1_pa = $s_l1"
echo "leak_s2_pa = $s_l2"
echo "leak_s3_pa = $s_l3"
echo "leak_s4_pa = $s_l4"
echo "qinj_x_fc = $&qinj_x_fc"
echo "qinj_y_fc = $&qinj_y_fc"
echo "qinj_s4_fc = $&qinj_s4_fc"
.endc
.end
