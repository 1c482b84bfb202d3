* blocks: one point's block measurements
* The caller sets s_tag (the point's name), s_vdd, s_temp, s_tc (1 to measure the temperature terms,
* 0 where the model runs at the point's own temperature only) and s_tcg (1 to measure what each TC group
* changes, 0 where the model runs at TC code 100 only). Raw values print as 'blocks_raw: NAME TAG = value';
* a value that a meas sets is -99 until it succeeds.
.control
echo "blocks_raw: vdd $s_tag = $s_vdd"
echo "blocks_raw: temp $s_tag = $s_temp"
echo "blocks_raw: tc_runs $s_tag = $s_tc"
echo "blocks_raw: tc_groups $s_tag = $s_tcg"

* supply and temperature
alter vdda dc = $s_vdd
option temp = $s_temp

* reference, base current, each trim group alone, output resistance at code 01101 from 0.2 to 1.0 V
dc vsel 0 7 1
let vref_v = v(vref)[0]
let ich_base = i(vprobe)[0]
echo "blocks_raw: vref $s_tag = $&vref_v"
echo "blocks_raw: ich_base $s_tag = $&ich_base"
foreach b 0 1 2 3 4
  let ib = i(vprobe)[$b + 1] - ich_base
  echo "blocks_raw: i_d$b $s_tag = $&ib"
end
let cur_low = i(vprobe)[6]
let cur_high = i(vprobe)[7]
let rout = 0.8 / (cur_low - cur_high)
echo "blocks_raw: rout $s_tag = $&rout"
set s_vr = "$&vref_v"

* code 01101 at TC codes 000, 101 and 110
if $s_tcg = 1
  dc vsel 9 11 1
  let i_tc000 = i(vprobe)[0]
  let i_tc101 = i(vprobe)[1]
  let i_tc110 = i(vprobe)[2]
  echo "blocks_raw: ich_tc000 $s_tag = $&i_tc000"
  echo "blocks_raw: ich_tc101 $s_tag = $&i_tc101"
  echo "blocks_raw: ich_tc110 $s_tag = $&i_tc110"
end
alter vsel dc = 8

* comparator on two ramps from 20 mV below V_REF, at 2.57 and 5.85 mV/us (the slowest MEAS and the
* fastest PRE ramp): the input at the output's crossing is V_REF + offset + slope x lag
* A dc sweep of INP took 1.7 s a point on the extracted core, so the offset comes from the ramps too.
* Each ramp runs to its end and 2 us beyond, so offsets up to about +19 mV are caught; it stopped 2 us
* after V_REF once, and a sample's offset above 4 mV gave no crossing.
let vhalf = $s_vdd / 2
set s_half = "$&vhalf"
foreach sl 2570 5850
  let v0 = $s_vr - 0.02
  let v1 = $s_vr + 0.02
  let t1 = 1u + 0.04 / $sl
  alter @vramp[pwl] = [ 0 $&v0 1u $&v0 $&t1 $&v1 ]
  let t_stop = t1 + 2u
  tran 10n $&t_stop 0 100n
  let ty = -99
  meas tran ty when v(cmpb)=$s_half rise=1 td=1u
  let vy = -99
  if ty > 0
    meas tran vy find v(inp) at=$&ty
  end
  set s_vin_$sl = "$&vy"
end
let lag = ($s_vin_5850 - $s_vin_2570) / (5850 - 2570)
let offset = $s_vin_2570 - 2570 * lag - $s_vr
if $s_vin_2570 < 0 or $s_vin_5850 < 0
  let lag = -99
  let offset = -99
end
echo "blocks_raw: offset $s_tag = $&offset"
echo "blocks_raw: lag $s_tag = $&lag"

* V_REF and the charge current at code 01101 at 0, 35 and 70 C, with TC codes 100 and 000: the
* difference is the 4-unit TC group's share of the CTAT copy
* A dc sweep of sel here landed at a false state with V_REF near 1.7 V, so each code is an op of its own.
if $s_tc = 1
  foreach t 0 35 70
    option temp = $t
    let vk = -99
    let ik = -99
    let ik0 = -99
    alter vsel dc = 8
    op
    let vk = v(vref)
    let ik = i(vprobe)
    echo "blocks_raw: vref_at $s_tag $t = $&vk"
    echo "blocks_raw: ich_at $s_tag $t = $&ik"
    alter vsel dc = 9
    op
    let ik0 = i(vprobe)
    echo "blocks_raw: ich_tc000_at $s_tag $t = $&ik0"
  end
  alter vsel dc = 8
  option temp = $s_temp
end
.endc
