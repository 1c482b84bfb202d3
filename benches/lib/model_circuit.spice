* model_circuit: the behavioural model beside the logic
* The deck that includes this file loads the compiled model (pre_osdi), gives the .model lines of the
* four blocks (pd_ref_va, pd_ichg_va, pd_cmp_va, pd_sw_va) and includes pd_logic_cosim with the root
* written in. Supplies, trim and TC pins and the sensor are altered between conversions while DONE holds X
* and Y at 0 V.

* supplies
Vdda vdda 0 DC {vdd}
Vddd vddd 0 DC {vdd}

* host: reset released at 1 us, START pulsed by the control section
Vrst rst_n 0 PWL(0 0 1u 0 1.002u {vdd})
Vstart start 0 PULSE(0 0 1 2n 2n 1u 2)

* trim pins, code 01101 until altered
Vd4 d4 0 DC 0
Vd3 d3 0 DC {vdd}
Vd2 d2 0 DC {vdd}
Vd1 d1 0 DC 0
Vd0 d0 0 DC {vdd}

* TC pins, code 100 until altered
Vtc2 tc2 0 DC {vdd}
Vtc1 tc1 0 DC 0
Vtc0 tc0 0 DC 0

* the logic, with the carrier inside
Xlogic rst_n start cmp s0 s1 s2 s3 s4 done err ready
+ c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vddd 0 pd_logic_cosim

* the model's blocks
Nref  vdda 0 vref bias va pd_ref_va
Nichg vdda 0 bias va d4 d3 d2 d1 d0 tc2 tc1 tc0 ich dump pd_ichg_va
Nsw   vddd 0 0 ich dump a x y s0 s1 s2 s3 s4 pd_sw_va
Ncmp  vdda 0 x vrefc cmp pd_cmp_va
Ca    a 0 10f

* noise inputs, at 0 V unless a noise deck drives them (benches/lib/model_noise.spice)
* NZ_THR moves V_REF as the comparator sees it, so the threshold, by its voltage; NZ_ICH adds 1 uA a
* volt to the charge current.
Enz_thr vrefc vref nz_thr 0 1
Rnz_thr nz_thr 0 1meg
Gnz_ich vdda ich nz_ich 0 1u
Rnz_ich nz_ich 0 1meg

* sensor, altered for each conversion
Crh x y 21.8p
Cp1 x 0 17.09p
Cp2 y 0 17.09p
