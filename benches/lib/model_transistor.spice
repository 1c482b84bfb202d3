* model_transistor: one whole-circuit conversion on transistors beside the model
* The first conversion of the conv bench: the sensor at 30% RH and nominal parasitics, the run from
* power-up (uic) to DONE. Raw values print as 'model_raw: words = value'; the waveforms for the datasheet
* go to transistor_wave.txt in the run's folder.

* sensor at 30% RH: C_RH = 21.80 pF, 17.09 pF from each side
Crh x y 21.8p
Cp1 x 0 17.09p
Cp2 y 0 17.09p

.control
set num_threads=1
save v(vdda) v(vddd) v(x) v(y) v(vref) v(cmp) v(s1b) v(s4b) v(done) i(vdda) i(vddd)
+ v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)

* run to READY, then to DONE and 1 us more
stop when time > 162u
tran 2n 4.5m 0 20n uic
delete all
stop when v(done) > 0.9
resume
let t_end = time[length(time)-1] + 1u
delete all
stop when time > t_end
resume
delete all

* guard every value: a failed meas keeps its old one
let vsup = -99
meas tran vsup find v(vdda) at=2u
echo "model_raw: vdd = $&vsup"
let t_done = -99
meas tran t_done when v(done)=0.9 rise=1 td=160u
let t_elim = -99
meas tran t_elim when v(s4b)=0.9 rise=1 td=160u
let t_ms = -99
meas tran t_ms when v(s1b)=0.9 rise=1 td=$&t_elim
let t_cr = -99
meas tran t_cr when v(cmp)=0.9 rise=1 td=$&t_ms
echo "model_raw: t_start = 160e-6"
echo "model_raw: t_done = $&t_done"
echo "model_raw: t_meas_start = $&t_ms"
echo "model_raw: t_cmp_rise = $&t_cr"

* energy from START to DONE, both supplies
let p_supply = -(v(vdda) * i(vdda) + v(vddd) * i(vddd))
let e_conv = -99
if t_done > 160u
  meas tran e_conv integ p_supply from=160u to=$&t_done
end
echo "model_raw: e_conv = $&e_conv"

* COUNT after DONE
let t_rd = t_done + 500n
foreach b 0 1 2 3 4 5 6 7 8 9 10 11
  let cb = -99
  meas tran cb find v(c$b) at=$&t_rd
  echo "model_raw: bit $b = $&cb"
end

* waveforms from START to DONE
set wr_singlescale
set wr_vecnames
wrdata transistor_raw.txt v(x) v(y) v(vref) v(cmp) v(s1b) v(s4b) v(done)
let n_points = length(time)
echo "model_raw: points = $&n_points"
.endc
