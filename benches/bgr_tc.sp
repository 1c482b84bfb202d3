bgr_tc: V_REF over 0 to 70 C, box method (architecture, section 6; specification, section 5)
* pd_bgr (core + error amplifier) loaded as the whole circuit loads it: the real pd_ichg on VBP and VBPC
* (trim pins at the default code 01101 tied to VDDA/VSSA, ICH held by its own DUMP) and the real pd_cmp
* (INM and INP both on VREF: balanced, as at its crossings), with the estimated wire loads of pd_afe.
* Figures: vref_v (V_REF at the corner's temperature), tc_ppm = (max - min) / (mean x 70 C) x 1e6 over
* eight operating points at 0, 10, ... 70 C, and sat_margin_mv, the smallest V_SD - V_SDsat of the
* amplifier's input pair and tail at the corner's temperature (design review, O1), and cmp_sat_margin_mv,
* the same for the comparator's input pair and tail, balanced at V_REF. The pair is drawn as two
* series devices a side (one L = 40 um device); the lower one works in triode by design, so the pair's
* margin is the upper device's.
* Guard: an operating point that lands in a wrong state (V_REF below 0.8 V at any temperature) prints
* tc_ppm = 1e4, never a passing figure.
.include cells/pd_bgr.spice

Vdda vdda 0 {vdd}
Xbgr  vdda 0 vref vbp vbpc pd_bgr
* loads as in pd_afe: the charge source at code 01101 (D4..D0 = 0 1 1 0 1) and the comparator
Xichg vdda 0 vbp vbpc 0 vdda vdda 0 vdda ich ich pd_ichg
* the comparator balanced at its crossing: INP and INM both on V_REF, as at the end of PRE and MEAS
Xcmp  vdda 0 vref vref cmpo vbp pd_cmp
Ccmpo cmpo 0 5f
* estimated wire loads between the blocks (as in pd_afe)
Cw_vbp  vbp  0 30f
Cw_vbpc vbpc 0 30f
Cw_vref vref 0 30f

.control
set num_threads=1
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
* saturation margins, V_SD - V_SDsat of the pair's upper devices and the tail (four units, one instance with m = 4) (mV)
let m1 = abs(@m.xbgr.xea.xm1b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbgr.xea.xm1b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m2 = abs(@m.xbgr.xea.xm2b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbgr.xea.xm2b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let t1 = abs(@m.xbgr.xea.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbgr.xea.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
compose mlist values $&m1 $&m2 $&t1
let sat_margin_mv = 1000 * vecmin(mlist)
echo "sat_margin_mv = $&sat_margin_mv"
* the same for the comparator's lvt pair and its tail, balanced at V_REF
let c1 = abs(@m.xcmp.xm1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmp.xm1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let c2 = abs(@m.xcmp.xm2a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmp.xm2a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ct = abs(@m.xcmp.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcmp.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
compose clist values $&c1 $&c2 $&ct
let cmp_sat_margin_mv = 1000 * vecmin(clist)
echo "cmp_sat_margin_mv = $&cmp_sat_margin_mv"
* the temperature sweep
set vals = ( )
foreach t 0 10 20 30 40 50 60 70
  set temp = $t
  op
  let vr = v(vref)
  set vals = ( $vals $&vr )
  echo "bgr_tc_raw: vref at $t C = $&vr"
end
compose vl values $vals
let vmin = vecmin(vl)
let vmax = vecmax(vl)
let vmean = mean(vl)
let tc_ppm = (vmax - vmin) / (vmean * 70) * 1e6
if vmin < 0.8
  echo "bgr_tc_raw: wrong operating state (V_REF $&vmin V at one temperature): tc_ppm set failing"
  let tc_ppm = 1e4
end
echo "tc_ppm = $&tc_ppm"
.endc
.end
