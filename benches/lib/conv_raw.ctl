* conv_raw: raw values of each conversion
* Every value is set to -99 before it is measured, so a measurement that fails leaves a value that no run
* gives. The deck sets runs (the conversions' numbers) and t_starts (their START times).
.control
let vxyd = v(x) - v(y)
let vsup = -99
meas tran vsup find v(vdda) at=2u
echo "conv_raw: vdd = $&vsup"
foreach k $runs
  let t_from = t_starts[$k - 1]
  echo "conv_raw: t_start $k = $&t_from"
  let t_done = -99
  meas tran t_done when v(done)=0.9 rise=1 td=$&t_from
  let t_elim = -99
  meas tran t_elim when v(s4b)=0.9 rise=1 td=$&t_from
  let t_ms = -99
  meas tran t_ms when v(s1b)=0.9 rise=1 td=$&t_elim
  let t_cr = -99
  meas tran t_cr when v(cmp)=0.9 rise=1 td=$&t_ms
  let t_rd = t_done + 500n
  let t_xy = t_elim - 10n
  let vxy = -99
  meas tran vxy find vxyd at=$&t_xy
  let idd = -99
  meas tran idd avg i(vdda) from=$&t_ms to=$&t_cr
  let dn = -99
  meas tran dn find v(done) at=$&t_rd
  let er = -99
  meas tran er find v(err) at=$&t_rd
  echo "conv_raw: t_done $k = $&t_done"
  echo "conv_raw: t_meas_start $k = $&t_ms"
  echo "conv_raw: t_cmp_rise $k = $&t_cr"
  echo "conv_raw: vxy $k = $&vxy"
  echo "conv_raw: idd_meas $k = $&idd"
  echo "conv_raw: done $k = $&dn"
  echo "conv_raw: err $k = $&er"
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11
    let cb = -99
    meas tran cb find v(c$b) at=$&t_rd
    echo "conv_raw: bit $k $b = $&cb"
  end
end
.endc
