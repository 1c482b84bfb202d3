bgr_mc: V_REF error before trim at the corner's temperature (architecture, section 6; specification, section 5)
* pd_bgr loaded as the whole circuit loads it (the real pd_ichg at code 01101 with ICH held by its own
* DUMP, the real pd_cmp with INM on VREF and INP on a divider near 0.9 V, pd_afe's estimated wire loads).
* Signoff runs it on 30 fixed-seed mismatch samples and judges mean +- 3 sigma.
* The reference starts itself: VDDA ramps from 0 in 1 us and V_REF is taken as its mean over the last
* 10 us of 150 us (start-up included), so a sample that starts into a wrong state shows as a large error,
* never a silent pass.
* Figures: vref_err_pct = (V_REF / 0.900 - 1) x 100; sat_margin_mv, the smallest V_SD - V_SDsat of the
* amplifier's input pair (upper devices of the two series devices a side) and tail at the end of the run.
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
save v(vref) v(xbgr.en_ea)
+ @m.xbgr.xea.xm1b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbgr.xea.xm1b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xbgr.xea.xm2b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbgr.xea.xm2b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xbgr.xea.xmt1.msky130_fd_pr__pfet_01v8[vds] @m.xbgr.xea.xmt1.msky130_fd_pr__pfet_01v8[vdsat]
tran 0.2u 150u 0 0.5u
meas tran vref_avg avg v(vref) from=140u to=150u
meas tran en_end find v(xbgr.en_ea) at=150u
let vref_err_pct = (vref_avg / 0.9 - 1) * 100
echo "bgr_mc_raw: V_REF = $&vref_avg V, start-up enable at the end = $&en_end V"
echo "vref_err_pct = $&vref_err_pct"
let n = length(time) - 1
let m1 = abs(@m.xbgr.xea.xm1b.msky130_fd_pr__pfet_01v8_lvt[vds][n]) - abs(@m.xbgr.xea.xm1b.msky130_fd_pr__pfet_01v8_lvt[vdsat][n])
let m2 = abs(@m.xbgr.xea.xm2b.msky130_fd_pr__pfet_01v8_lvt[vds][n]) - abs(@m.xbgr.xea.xm2b.msky130_fd_pr__pfet_01v8_lvt[vdsat][n])
let t1 = abs(@m.xbgr.xea.xmt1.msky130_fd_pr__pfet_01v8[vds][n]) - abs(@m.xbgr.xea.xmt1.msky130_fd_pr__pfet_01v8[vdsat][n])
compose mlist values $&m1 $&m2 $&t1
let sat_margin_mv = 1000 * vecmin(mlist)
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
