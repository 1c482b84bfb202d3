* model_noise: seeded noise sources for the behavioural model
* The deck that includes this file, after model_circuit.spice, first includes the generated
* noise_params.spice of its run folder (scripts/noise_model.tcl, from the noise bench's spectra), which
* sets every .param below. Four sources, each relative (1 V = 1), each white plus five flicker decades:
* the comparator's threshold, V_REF's own part, the charge current's own part, and the part that V_REF and
* the charge current share (one core current sets both). The sum drives the model's noise inputs.

* one source: a held gaussian white part, and five white drives through first-order filters with poles
* one decade apart, 1 Hz to 10 kHz; each filter's state is preset from P0..P4 while PRE is high
.subckt pd_noise_src OUT PRE P0 P1 P2 P3 P4 ts=1u sw=0 s0=0 s1=0 s2=0 s3=0 s4=0
* white part: held for ts, density 2 sw^2 ts
Vw  w  0 dc 0 trrandom(2 {ts} 0 {sw} 0)

* flicker decades: 1 uS into 1 MOhm, a gain of 1 below the pole
Vd0 i0 0 dc 0 trrandom(2 {ts} 0 {s0} 0)
Vd1 i1 0 dc 0 trrandom(2 {ts} 0 {s1} 0)
Vd2 i2 0 dc 0 trrandom(2 {ts} 0 {s2} 0)
Vd3 i3 0 dc 0 trrandom(2 {ts} 0 {s3} 0)
Vd4 i4 0 dc 0 trrandom(2 {ts} 0 {s4} 0)
G0  0 f0 i0 0 1u
G1  0 f1 i1 0 1u
G2  0 f2 i2 0 1u
G3  0 f3 i3 0 1u
G4  0 f4 i4 0 1u
R0  f0 0 1meg
R1  f1 0 1meg
R2  f2 0 1meg
R3  f3 0 1meg
R4  f4 0 1meg
C0  f0 0 159.15494n  $ 1 Hz
C1  f1 0 15.915494n  $ 10 Hz
C2  f2 0 1.5915494n  $ 100 Hz
C3  f3 0 159.15494p  $ 1 kHz
C4  f4 0 15.915494p  $ 10 kHz

* preset: 5 S pulls the 159 nF of the 1 Hz decade within 32 ns
B0  0 f0 I = 5 * v(pre) * (v(p0) - v(f0))
B1  0 f1 I = 5 * v(pre) * (v(p1) - v(f1))
B2  0 f2 I = 5 * v(pre) * (v(p2) - v(f2))
B3  0 f3 I = 5 * v(pre) * (v(p3) - v(f3))
B4  0 f4 I = 5 * v(pre) * (v(p4) - v(f4))

Bout out 0 V = v(w) + v(f0) + v(f1) + v(f2) + v(f3) + v(f4)
.ends pd_noise_src

* preset pulse, timed by the noise check before each START; on switches the noise on
Vnz_pre nz_pre 0 dc 0 pulse(0 0 1 2n 2n 0.5u 1)
Vnz_on  nz_on  0 dc 1

* presets of the filters' states, altered before each conversion
Vp_thr0 p_thr0 0 dc 0
Vp_thr1 p_thr1 0 dc 0
Vp_thr2 p_thr2 0 dc 0
Vp_thr3 p_thr3 0 dc 0
Vp_thr4 p_thr4 0 dc 0
Vp_vr0  p_vr0  0 dc 0
Vp_vr1  p_vr1  0 dc 0
Vp_vr2  p_vr2  0 dc 0
Vp_vr3  p_vr3  0 dc 0
Vp_vr4  p_vr4  0 dc 0
Vp_ich0 p_ich0 0 dc 0
Vp_ich1 p_ich1 0 dc 0
Vp_ich2 p_ich2 0 dc 0
Vp_ich3 p_ich3 0 dc 0
Vp_ich4 p_ich4 0 dc 0
Vp_sh0  p_sh0  0 dc 0
Vp_sh1  p_sh1  0 dc 0
Vp_sh2  p_sh2  0 dc 0
Vp_sh3  p_sh3  0 dc 0
Vp_sh4  p_sh4  0 dc 0

* the four sources
Xnz_thr nthr nz_pre p_thr0 p_thr1 p_thr2 p_thr3 p_thr4 pd_noise_src ts={nz_ts}
+ sw={thr_w} s0={thr_d0} s1={thr_d1} s2={thr_d2} s3={thr_d3} s4={thr_d4}
Xnz_vr  nvr  nz_pre p_vr0 p_vr1 p_vr2 p_vr3 p_vr4 pd_noise_src ts={nz_ts}
+ sw={vr_w} s0={vr_d0} s1={vr_d1} s2={vr_d2} s3={vr_d3} s4={vr_d4}
Xnz_ich nich nz_pre p_ich0 p_ich1 p_ich2 p_ich3 p_ich4 pd_noise_src ts={nz_ts}
+ sw={ich_w} s0={ich_d0} s1={ich_d1} s2={ich_d2} s3={ich_d3} s4={ich_d4}
Xnz_sh  nsh  nz_pre p_sh0 p_sh1 p_sh2 p_sh3 p_sh4 pd_noise_src ts={nz_ts}
+ sw={sh_w} s0={sh_d0} s1={sh_d1} s2={sh_d2} s3={sh_d3} s4={sh_d4}

* the shared part reaches V_REF through the reference's output pole, gain nz_h0 below it
Gnz_sh  0 nshf nsh 0 1u
Rnz_sh  nshf 0 1meg
Cnz_sh  nshf 0 {0.15915494 / (nz_fp * 1meg)}  $ 1 / (2 pi fp 1 MOhm); numparam has no pi

* to the model's noise inputs: the threshold in volts, the charge current in microamperes
Bnz_thr nz_thr 0 V = v(nz_on) * {nz_vref} * (v(nthr) + v(nvr) + {nz_h0} * v(nshf))
Bnz_ich nz_ich 0 V = v(nz_on) * {nz_ich_ua} * (v(nich) + v(nsh))
