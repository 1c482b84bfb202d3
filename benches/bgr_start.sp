bgr_start: start-up of the bandgap after VDDA ramps from 0 in 1 us and in 1 ms (architecture, section 6;
* design review, L1; second review, case 1)
* pd_bgr loaded as the whole circuit loads it (the real pd_ichg at code 01101 with ICH held by its own
* DUMP, the real pd_cmp with INM on VREF and INP on a divider near 0.9 V, pd_afe's estimated wire loads).
* VDDA reaches {vdd} through the bench's source only. Run 1: a 1 us ramp, 150 us in all; run 2: a 1 ms
* ramp, 1.15 ms in all. In each run the final V_REF is the last point; settle time = the last instant at
* which V_REF lies outside +-1% of that final value, less the end of the ramp (0 if it never leaves).
* Figures: settle_us, the worse of the two runs; vref_final_pct, the final V_REF error against 0.900 V
* with the larger magnitude. A run whose final V_REF is more than 5% from 0.900 V started into a wrong
* state: settle_us is then printed as 1e4 (failing) and the log says so. sat_margin_mv as in bgr_tc, at the
* end of run 1.
.include cells/pd_bgr.spice

Vdda vdda 0 PWL(0 0 1u {vdd})
Xbgr  vdda 0 vref vbp vbpc pd_bgr
Xichg vdda 0 vbp vbpc 0 vdda vdda 0 vdda ich ich pd_ichg
Xcmp  vdda 0 inp vref cmpo vbp pd_cmp
XRa   vdda inp 0 sky130_fd_pr__res_high_po_0p69 L=200
XRb   inp  0   0 sky130_fd_pr__res_high_po_0p69 L=200
Ccmpo cmpo 0 5f
Cw_vbp  vbp  0 30f
Cw_vbpc vbpc 0 30f
Cw_vref vref 0 30f

.control
set num_threads=1
save v(vref) v(vdda)
+ @m.xbgr.xea.xm1b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbgr.xea.xm1b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xbgr.xea.xm2b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbgr.xea.xm2b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xbgr.xea.xmt1.msky130_fd_pr__pfet_01v8[vds] @m.xbgr.xea.xmt1.msky130_fd_pr__pfet_01v8[vdsat]
* ---- run 1: 1 us ramp ----
tran 0.2u 150u 0 0.5u
let n = length(time) - 1
let vsup = v(vdda)[n]
let vf1 = v(vref)[n]
let out1 = abs(v(vref) - vf1) gt 0.01 * vf1
let ts1 = vecmax(out1 * time) - 1u
if ts1 < 0
  let ts1 = 0
end
let m1 = abs(@m.xbgr.xea.xm1b.msky130_fd_pr__pfet_01v8_lvt[vds][n]) - abs(@m.xbgr.xea.xm1b.msky130_fd_pr__pfet_01v8_lvt[vdsat][n])
let m2 = abs(@m.xbgr.xea.xm2b.msky130_fd_pr__pfet_01v8_lvt[vds][n]) - abs(@m.xbgr.xea.xm2b.msky130_fd_pr__pfet_01v8_lvt[vdsat][n])
let t1 = abs(@m.xbgr.xea.xmt1.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xbgr.xea.xmt1.msky130_fd_pr__pfet_01v8[vdsat][n])
compose mlist values $&m1 $&m2 $&t1
let sat_margin_mv = 1000 * vecmin(mlist)
* scalars that run 2 reads are kept as shell variables (each run has its own plot)
set s_vf1 = "$&vf1"
set s_ts1 = "$&ts1"
set s_sat = "$&sat_margin_mv"
* ---- run 2: 1 ms ramp ----
alter @vdda[pwl] = [ 0 0 1m $&vsup ]
tran 1u 1.15m 0 1u
let n = length(time) - 1
let vf2 = v(vref)[n]
let out2 = abs(v(vref) - vf2) gt 0.01 * vf2
let ts2 = vecmax(out2 * time) - 1m
if ts2 < 0
  let ts2 = 0
end
* ---- figures ----
let vf1 = $s_vf1
let ts1 = $s_ts1
let sat_margin_mv = $s_sat
let e1 = (vf1 / 0.9 - 1) * 100
let e2 = (vf2 / 0.9 - 1) * 100
echo "bgr_start_raw: 1 us ramp: final V_REF $&vf1 V, settle $&ts1 s"
echo "bgr_start_raw: 1 ms ramp: final V_REF $&vf2 V, settle $&ts2 s"
let settle_us = 1e6 * ts1
if ts2 > ts1
  let settle_us = 1e6 * ts2
end
let vref_final_pct = e1
if abs(e2) > abs(e1)
  let vref_final_pct = e2
end
if abs(vref_final_pct) > 5
  echo "bgr_start_raw: final V_REF more than 5% from 0.900 V: a wrong state; settle_us set failing"
  let settle_us = 1e4
end
echo "settle_us = $&settle_us"
echo "vref_final_pct = $&vref_final_pct"
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
