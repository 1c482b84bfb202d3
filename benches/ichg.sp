ichg: charge source, trim steps, supply, output resistance
* pd_ichg biased by pd_bgr, loaded as in the whole circuit by the comparator, at the corner's supply and
* temperature. The output is held at 0.6 V through 1 kOhm; the trim pins sit at VDDA or VSSA.
* Figures (nA): ich_base_na at code 00000; ich_d0_na to ich_d4_na, what each bit adds alone; ich_default_na
* at code 01101; ich_tc000_na and ich_tc111_na at code 01101 with the TC code at its ends (100 elsewhere).
* tc_open_pct: the default current with the TC pins left open (each towards code 011 through 1e15 Ohm)
* against them driven to 100;
* idd_open_na: the supply current that opening them adds. ich_vdd_lo_pct and ich_vdd_hi_pct: the change
* of the default current at 0.95 and 1.05 of the corner's supply; ich_supply_pct: the one of larger
* magnitude, signed. fva_mv: the CTAT copy's static error F - V_A at code 01101, the largest magnitude at
* 0.95, 1 and 1.05 of the supply. rout_gohm: output resistance at code 01101 from 0.2 to 1.0 V;
* rout_min_gohm: the smallest over its 0.1 V steps. vdump_v: DUMP while it sinks the default current.
.include cells/pd_bgr_core.spice
.include cells/pd_bgr_ea.spice
.include cells/pd_ichg.spice
.include cells/pd_cmp.spice
.include cells/pd_bgr.spice

* Tight tolerances: a 0.1 V step moves the output current by a few pA in 100 nA.
.options reltol=1e-6 abstol=1e-15

Vdda vdda 0 {vdd}
Xbgr  vdda 0 vref vbp vbpc va pd_bgr
Xcmp  vdda 0 vref vref cmpo vbp pd_cmp
Ccmpo cmpo 0 5f
Cw_vbp  vbp  0 30f
Cw_vbpc vbpc 0 30f
Cw_vref vref 0 30f

* trim pins, each at VDDA or VSSA
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
* TC pins at code 100, each through 1 Ohm that can be opened
Vtc2 tc2s 0 {vdd}
Vtc1 tc1s 0 0
Vtc0 tc0s 0 0
Rtc2 tc2s tc2 1
Rtc1 tc1s tc1 1
Rtc0 tc0s tc0 1
Xichg vdda 0 vbp vbpc va d4 d3 d2 d1 d0 tc2 tc1 tc0 ich dump pd_ichg

* output held at 0.6 V; Rtie joins ICH to DUMP for vdump_v alone
Rhold ich hold 1k
Vprobe hold hsrc 0
Vhold hsrc 0 0.6
Rtie ich dump 1e15

.control
set num_threads=1
let vd = @vdda[dc]
set s_vd = "$&vd"

* code 00000
op
let ich_base_na = 1e9 * i(vprobe)
let vref_v = v(vref)
let sense = v(xichg.sense)
set s_base = "$&ich_base_na"
set s_vref = "$&vref_v"
echo "ichg_raw: V_REF $&vref_v V, start-up sense node $&sense V (near VDDA once released)"
if vref_v < 0.85 or vref_v > 0.95 or sense < vd - 0.3
  echo "ichg_raw: wrong operating state"
end

* each bit alone
foreach b 0 1 2 3 4
  alter vd$b dc = $s_vd
  op
  let ib = 1e9 * i(vprobe) - $s_base
  echo ich_d{$b}_na = $&ib
  alter vd$b dc = 0
end

* code 01101
alter vd3 dc = $s_vd
alter vd2 dc = $s_vd
alter vd0 dc = $s_vd
op
let ich_default_na = 1e9 * i(vprobe)
let idd_default = i(vdda)
set s_default = "$&ich_default_na"
set s_idd = "$&idd_default"
let fva = 1000 * (v(xichg.f) - v(va))
set s_fva_1 = "$&fva"

* TC code at its ends, then back to 100
alter vtc2 dc = 0
op
let ich_tc000_na = 1e9 * i(vprobe)
set s_tc000 = "$&ich_tc000_na"
alter vtc2 dc = $s_vd
alter vtc1 dc = $s_vd
alter vtc0 dc = $s_vd
op
let ich_tc111_na = 1e9 * i(vprobe)
set s_tc111 = "$&ich_tc111_na"
alter vtc1 dc = 0
alter vtc0 dc = 0

* TC pins open, each held only through 1e15 Ohm towards the opposite code (011), so that only the pulls
* can bring them to 100
alter rtc2 = 1e15
alter rtc1 = 1e15
alter rtc0 = 1e15
alter vtc2 dc = 0
alter vtc1 dc = $s_vd
alter vtc0 dc = $s_vd
op
let tc_open_pct = (1e9 * i(vprobe) / $s_default - 1) * 100
let idd_open_na = 1e9 * ($s_idd - i(vdda))
set s_open = "$&tc_open_pct"
set s_idd_open = "$&idd_open_na"
alter rtc2 = 1
alter rtc1 = 1
alter rtc0 = 1
alter vtc2 dc = $s_vd
alter vtc1 dc = 0
alter vtc0 dc = 0

* supply at 0.95 and 1.05 of the corner's, trim pins with it
foreach f 0.95 1.05
  let vs = $f * $s_vd
  alter vdda dc = $&vs
  alter vd3 dc = $&vs
  alter vd2 dc = $&vs
  alter vd0 dc = $&vs
  alter vtc2 dc = $&vs
  op
  let dv = (1e9 * i(vprobe) / $s_default - 1) * 100
  set s_vdd_$f = "$&dv"
  let fva = 1000 * (v(xichg.f) - v(va))
  set s_fva_$f = "$&fva"
end
alter vdda dc = $s_vd
alter vd3 dc = $s_vd
alter vd2 dc = $s_vd
alter vd0 dc = $s_vd
alter vtc2 dc = $s_vd

* output resistance
dc vhold 0.2 1.0 0.1
let iout = i(vprobe)
let vout = v(ich)
let np = length(iout)
let rout_gohm = 1e-9 * (vout[np - 1] - vout[0]) / (iout[0] - iout[np - 1])
let rout_min_gohm = rout_gohm
let k = 0
while k < np - 1
  let rs = 1e-9 * (vout[k + 1] - vout[k]) / (iout[k] - iout[k + 1])
  if rs < rout_min_gohm
    let rout_min_gohm = rs
  end
  let k = k + 1
end
set s_rout = "$&rout_gohm"
set s_rmin = "$&rout_min_gohm"

* DUMP sinking the default current
alter rhold = 1e15
alter rtie = 1
op
let vdump_v = v(dump)

echo "ich_base_na = $s_base"
echo "ich_default_na = $s_default"
echo "ich_tc000_na = $s_tc000"
echo "ich_tc111_na = $s_tc111"
echo "tc_open_pct = $s_open"
echo "idd_open_na = $s_idd_open"
echo "ich_vdd_lo_pct = $s_vdd_0.95"
echo "ich_vdd_hi_pct = $s_vdd_1.05"
let dlo = $s_vdd_0.95
let dhi = $s_vdd_1.05
let ich_supply_pct = dlo
if abs(dhi) > abs(dlo)
  let ich_supply_pct = dhi
end
echo "ich_supply_pct = $&ich_supply_pct"
echo "ichg_raw: F - V_A $s_fva_0.95 / $s_fva_1 / $s_fva_1.05 mV at 0.95 / 1 / 1.05 of the supply"
let fva_mv = abs($s_fva_1)
let fva_lo = abs($s_fva_0.95)
let fva_hi = abs($s_fva_1.05)
if fva_lo > fva_mv
  let fva_mv = fva_lo
end
if fva_hi > fva_mv
  let fva_mv = fva_hi
end
echo "fva_mv = $&fva_mv"
echo "rout_gohm = $s_rout"
echo "rout_min_gohm = $s_rmin"
echo "vdump_v = $&vdump_v"
echo "vref_v = $s_vref"
.endc
.end
