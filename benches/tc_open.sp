tc_open: charge current after power-up with the TC pins open
* pd_bgr feeds two charge sources after VDDA ramps from 0 in 1 us: Xtied has its TC pins driven to code
* 100, Xopen has each pin left open, held only through 1e15 Ohm towards the opposite code (011), so that
* only the pins' own pulls can bring it to 100. Trim code 01101 on both.
* tc_open_powerup_pct: Xopen's charge current against Xtied's at READY (152 us) and over the last 10 us,
* the one of larger magnitude, signed. A tied current outside 50 to 200 nA prints 1e4.
.include cells/pd_bgr_core.spice
.include cells/pd_bgr_ea.spice
.include cells/pd_ichg.spice
.include cells/pd_cmp.spice
.include cells/pd_bgr.spice

Vdda vdda 0 PWL(0 0 1u {vdd})
Xbgr  vdda 0 vref vbp vbpc va pd_bgr
Xcmp  vdda 0 inp vref cmpo vbp pd_cmp
XRa   vdda inp 0 sky130_fd_pr__res_high_po_0p69 L=200
XRb   inp  0   0 sky130_fd_pr__res_high_po_0p69 L=200
Ccmpo cmpo 0 5f
Cw_vbp  vbp  0 30f
Cw_vbpc vbpc 0 30f
Cw_vref vref 0 30f

* TC pins driven to 100
Xtied vdda 0 vbp vbpc va 0 vdda vdda 0 vdda vdda 0 0 icht dumpt pd_ichg
Vicht dumpt icht 0

* TC pins open, each towards the opposite code
Xopen vdda 0 vbp vbpc va 0 vdda vdda 0 vdda tc2 tc1 tc0 icho dumpo pd_ichg
Vicho dumpo icho 0
Rtc2 tc2 0 1e15
Rtc1 tc1 vdda 1e15
Rtc0 tc0 vdda 1e15

.options method=gear

.control
set num_threads=1
save i(vicht) i(vicho) v(tc2) v(tc1) v(tc0)
tran 0.2u 300u 0 0.5u
let n = length(time) - 1
let it = -i(vicht)
let io = -i(vicho)
let itf = 0
let iof = 0
let itr = 0
let ior = 0
meas tran itf avg it from=290u to=300u
meas tran iof avg io from=290u to=300u
meas tran itr find it at=152u
meas tran ior find io at=152u
let p2 = v(tc2)[n]
let p1 = v(tc1)[n]
let p0 = v(tc0)[n]
echo "tc_open_raw: TC pins at the end $&p2 $&p1 $&p0 V"
echo "tc_open_raw: at READY $&ior A open, $&itr A tied; final $&iof A open, $&itf A tied"
let tc_open_powerup_pct = 1e4
if itf > 50n and itf < 200n
  let cr = (ior / itr - 1) * 100
  let cf = (iof / itf - 1) * 100
  let tc_open_powerup_pct = cf
  if abs(cr) > abs(cf)
    let tc_open_powerup_pct = cr
  end
else
  echo "tc_open_raw: the tied charge current is outside 50 to 200 nA: a wrong state"
end
echo "tc_open_powerup_pct = $&tc_open_powerup_pct"
.endc
.end
