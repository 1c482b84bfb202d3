split_sweep: whole-circuit conversions at wider splits of the parasitics
* The circuit of conv; five conversions in one transient: nominal parasitics, C_p2 halved, C_p1 at a
* quarter, C_p2 at a quarter, C_p1 at 1.5 times. Raw values as in conv; scripts/sweep_post.tcl turns them
* into each case's shift of the interval against the nominal conversion. Outside CI: make sweep-split.
.include cells/pd_bgr_core.spice
.include cells/pd_bgr_ea.spice
.include cells/pd_ichg.spice
.include cells/pd_cmp.spice
.include cells/pd_sw.spice
.include cells/pd_bgr.spice
.include cells/pd_afe.spice
.include benches/lib/pd_logic_cosim.spice

.include benches/lib/conv_setup.spice

* sensor at 30% RH, each parasitic in quarters on relays, and half a parasitic more that X can take
Crh  x y 21.8p
Cp1a x 0 4.2725p
Cp1b x p1b 4.2725p
Cp1c x p1c 4.2725p
Cp1d x p1d 4.2725p
Cp1x x p1x 8.545p
Cp2a y 0 4.2725p
Cp2b y p2b 4.2725p
Cp2c y p2c 4.2725p
Cp2d y p2d 4.2725p
Vr1b r1b 0 DC {vdd}
Vr1c r1c 0 DC {vdd}
Vr1d r1d 0 DC {vdd}
Vr1x r1x 0 DC 0
Vr2b r2b 0 DC {vdd}
Vr2c r2c 0 DC {vdd}
Vr2d r2d 0 DC {vdd}
S1b p1b 0 r1b 0 relay
S1c p1c 0 r1c 0 relay
S1d p1d 0 r1d 0 relay
S1x p1x 0 r1x 0 relay
S2b p2b 0 r2b 0 relay
S2c p2c 0 r2c 0 relay
S2d p2d 0 r2d 0 relay
.model relay sw vt=0.5 vh=0 ron=1 roff=1e15

.control
set num_threads=1
save v(vdda) v(x) v(y) v(vref) v(s1b) v(s4b) v(cmp) v(done) v(err) i(vdda)
+ v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)

* conversion 1, nominal, from power-up as in conv
stop when time > 162u
tran 2n 7.5m 0 20n uic
delete all
stop when v(done) > 0.9
resume

* conversions 2 to 5: the board changes the parasitics, START pulses 1 us later
foreach k 2 3 4 5
  let t_sw = time[length(time)-1] + 1u
  delete all
  stop when time > t_sw
  resume
  let vd = v(vdda)[length(time)-1]
  let t_st = time[length(time)-1] + 1u
  set t_start_$k = "$&t_st"
  if $k = 2
    alter vr2c dc = 0
    alter vr2d dc = 0
  end
  if $k = 3
    alter vr2c dc = $&vd
    alter vr2d dc = $&vd
    alter vr1b dc = 0
    alter vr1c dc = 0
    alter vr1d dc = 0
  end
  if $k = 4
    alter vr1b dc = $&vd
    alter vr1c dc = $&vd
    alter vr1d dc = $&vd
    alter vr2b dc = 0
    alter vr2c dc = 0
    alter vr2d dc = 0
  end
  if $k = 5
    alter vr2b dc = $&vd
    alter vr2c dc = $&vd
    alter vr2d dc = $&vd
    alter vr1x dc = $&vd
  end
  alter @vstart[pulse] = [ 0 $&vd $&t_st 2n 2n 1u 1 ]
  let t_low = t_st + 3u
  delete all
  stop when time > t_low
  resume
  delete all
  stop when v(done) > 0.9
  resume
end
let t_end = time[length(time)-1] + 2u
delete all
stop when time > t_end
resume
delete all

set runs = ( 1 2 3 4 5 )
compose t_starts values 160u $t_start_2 $t_start_3 $t_start_4 $t_start_5
source $ROOT/benches/lib/conv_raw.ctl
.endc
.end
