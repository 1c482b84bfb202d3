bgr_loop: bandgap loop gain and phase margin by double injection at VBP, the loop left closed
* (architecture, section 6; second review, case 2; Middlebrook's general feedback theorem)
* The netlist is pd_bgr's (cells/pd_bgr.spice: core + amplifier, INP = V_B, INM = V_A) with one
* difference: the amplifier's output pin and the VBP net (26 unit gates in the core, the amplifier's own
* tail and cascode-bias units, pd_ichg's and pd_cmp's unit gates, wire load) are joined through the probe
* Vz, a 0 V source, with the current probe Iz on the VBP side. Nothing is broken at DC: the operating point
* is the closed loop's, and the 30 pF of gates stays on VBP.
* Run 1: Vz = 1 (AC), Iz = 0: T_v = -v(out)/v(vbp). Run 2: Vz = 0, Iz = 1: T_i = -i_z/(i_z + 1), with i_z
* the current through Vz from the amplifier into VBP. Loop gain T = (T_v T_i - 1) / (T_v + T_i + 2).
* Figures: gain_db (|T| at 0.1 Hz), ugf_hz (first fall of |T| through 0 dB), pm_deg = 180 + phase(T) there.
* Guards: a wrong operating state (V_REF outside 0.8 to 1.0 V), a loop whose low-frequency phase is not
* near 0 (wrong sign), or no crossover, prints pm_deg = 0. sat_margin_mv as in bgr_tc.
.include cells/pd_bgr.spice

Vdda vdda 0 {vdd}
* pd_bgr, opened at its VBP pin for the probe (same instances and connections as cells/pd_bgr.spice)
Xcore vdda 0 va vb vbp vbpc vref en_ea pd_bgr_core
Xea   vdda 0 vb va outa vbp en_ea pd_bgr_ea
Vz    vbp outa dc 0 ac {vac}
Iz    0 vbp dc 0 ac {iac}
.param vac=1 iac=0
* loads as in pd_afe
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
op
let vref_op = v(vref)
let m1 = abs(@m.xea.xm1b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xea.xm1b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m2 = abs(@m.xea.xm2b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xea.xm2b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let t1 = abs(@m.xea.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xea.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
compose mlist values $&m1 $&m2 $&t1
let sat_margin_mv = 1000 * vecmin(mlist)
set s_vref = "$&vref_op"
set s_sat = "$&sat_margin_mv"
* run 1: voltage injection
ac dec 20 0.1 100meg
set p1 = $curplot
* run 2: current injection
alterparam vac=0
alterparam iac=1
reset
ac dec 20 0.1 100meg
set p2 = $curplot
let tv = -{$p1}.v(outa) / {$p1}.v(vbp)
let iz = -{$p2}.i(vz)
let ti = -iz / (iz + 1)
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let gain_db = tdb[0]
let ph0 = tph[0]
let ugf_hz = -1
let phx = -180
meas ac ugf_hz when tdb=0 fall=1
meas ac phx find tph when tdb=0 fall=1
let pm_deg = 180 + phx
let vref_op = $s_vref
let sat_margin_mv = $s_sat
if ugf_hz < 0
  echo "bgr_loop_raw: no 0 dB crossover found: pm_deg set failing"
  let pm_deg = 0
end
if abs(ph0) > 30
  echo "bgr_loop_raw: low-frequency phase $&ph0 deg, not a negative feedback loop: pm_deg set failing"
  let pm_deg = 0
end
if vref_op < 0.8
  echo "bgr_loop_raw: operating point in a wrong state (V_REF $&vref_op V): pm_deg set failing"
  let pm_deg = 0
end
if vref_op > 1.0
  echo "bgr_loop_raw: operating point in a wrong state (V_REF $&vref_op V): pm_deg set failing"
  let pm_deg = 0
end
echo "bgr_loop_raw: V_REF at the operating point $&vref_op V, phase at 0.1 Hz $&ph0 deg"
echo "gain_db = $&gain_db"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
