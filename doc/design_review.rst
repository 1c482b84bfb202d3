Design review
=============

Every finding of the reviews of pitch-dew, with its severity, what the design does about it and the test
or run that answers it. The plan was reviewed before any circuit was drawn (tags O, L and B, by failure
kind); a second review of the plan added four cases; the review of the first landing, on the schematic,
added R1 to R6; the work that drew the core and the amplifier added N1 to N7; the model, the trim and
the logic's flow added M1 to M7, and the work that brought CI back inside its time M8 to M10. The
review of the second landing added S1 to S7, the review of the plan of the temperature trim T1 to T6, the
review of the third landing U1 to U8, the review of the plan of the supply and noise repair V1 to V5, and
the review of the datasheet W1.

In the last column, *sim* is ``signoff sim signoff/pitch_dew.toml BENCH --corner C`` and *run* is
``signoff run`` on the configuration named; *CI* is the sign-off of commit |ci_commit| in .ci/run.

.. |ci_commit| replace:: 504ab4d

The plan: ordinary operation
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 33 33

   * - tag
     - failing case
     - severity
     - fix, or the reason for none
     - answered by
   * - O1
     - ss_cold, 1.62 V: a regular-Vt pair at the comparator's 0.9 V input, or the amplifier's at V_BE,
       cannot bias its tail.
     - high
     - The amplifier's pair is pfet_01v8_lvt in its own n-well at V_BE. The comparator's inputs pass
       matched lvt NMOS followers, behind which a regular-Vt pair lifts its tail clear of the loads.
     - bgr_tc prints ea_vsd_mv (V_SD of the amplifier's tail and upper pair devices, whose V_SDsat is 66 to
       110 mV) and cmp_sat_margin_mv (V_SD − V_SDsat of the comparator's pair and tail, balanced at
       V_REF): 247 and 119 mV at ss_cold, 111 mV or more at every crossing (datasheet, operating
       conditions).
   * - O2
     - With 100.0 nA at code 13, ff_hot with C0 −15% reaches only 2603 counts at code 00000.
     - high
     - The charge source's ratio is set so that the count at tt lies in the middle of the trim range.
     - conv.count at tt (count_typ), CI; the trim row comes with the model (pending).
   * - O3
     - vref_tc and loop_pm need core and amplifier closed together; a configuration with one drawn block
       cannot give the whole extracted figure.
     - medium
     - pitch_dew.toml holds both layouts, so its rows are wholly extracted; each block also has a
       kind-analog configuration of its own with one row.
     - run of pd_bgr_core.toml and pd_bgr_ea.toml (SIGNOFF PASS); vref_tc and loop_pm in pitch_dew.toml
       on both extracted netlists, CI.
   * - O4
     - Halving the parasitics moves PRE's crossing by 154 us; a PRE stopped on the clock costs up to
       0.5 count.
     - medium
     - PRE's stop is a flop clocked by the comparator, armed by PRE, that opens S0 before any clock edge.
     - logic bench case pre_stop_async (S0 falls 0 ns after the comparator, no clock edge between);
       parasitic_shift at every corner, CI.
   * - O5
     - A regular-Vt switch barely conducts at 0.9 V at ss_cold; any V_X − V_Y after PRE stays on C_RH
       (1 mV is 3 counts).
     - high
     - Low-Vt PMOS beside regular NMOS in S0 to S2; EQ holds S1 and S2 closed with no current after PRE
       (N-row R1).
     - sw bench (R_on at 0.9 V, datasheet); conv prints vxy_uv at every corner, CI.

The plan: limits, errors and mode changes
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 33 33

   * - tag
     - failing case
     - severity
     - fix, or the reason for none
     - answered by
   * - L1
     - 1 ms ramp: the start-up lets go while the pnp legs carry pA and an amplifier offset of the wrong
       sign wins; V_REF settles near 0.35 V.
     - high
     - The start-up senses the PTAT drop across R1 and releases at about half the Q2 current; a
       zero-current detector covers the dead state; EN_EA holds the amplifier's tail on until release.
     - rows startup and startup_final: bgr_start on 30 samples at every corner, 1 us and 1 ms ramps,
       extracted core and amplifier, CI.
   * - L2
     - A carrier pause of 28 to 40 cycles in MEAS lowers the count silently.
     - medium
     - None in the logic, which cannot see the carrier; the datasheet states that the count assumes an
       unbroken carrier.
     - logic bench case carrier_pause_meas (40 cycles lower the count by exactly 40).
   * - L3
     - PRE lasts about 4270 cycles at tt; a 12-bit limit would end it 16 mV short.
     - high
     - A 13-bit phase timer apart from COUNT; a time-out ends in DONE with COUNT = 4095 and ERR.
     - logic bench cases pre_4270_cycles, pre_timeout, meas_timeout, saturation.
   * - L4
     - START right after reset, comparator still high: PRE ends at once and DONE reports 4095 as valid.
     - high
     - The comparator must be seen low in RESET and in MEAS; READY 2048 cycles after the reset's release;
       START before READY or while busy is ignored.
     - logic bench cases cmp_stuck_high, cmp_stuck_low, cmp_high_after_pre, start_before_ready; the
       planted fault meas_on_level fails logic_bench.
   * - L5
     - After a trim at 27 °C the count follows R_out's +514 ppm/K over temperature.
     - low
     - None on silicon that ngspice can show (res_xhigh_po loses its coefficient there); the stretch row
       trim_drift is expected unmet.
     - model_temp comes with the model (pending).

The plan: budgets
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 33 33

   * - tag
     - failing case
     - severity
     - fix, or the reason for none
     - answered by
   * - B1
     - At ss and ff the kit moves every MOS width by ±45 nm: narrow units against wide core devices shift
       I_ch by 4 to 11% and the trim fails at both extremes.
     - high
     - Every ratio from the core to the array is a count of devices of one geometry.
     - count_corners at ss_cold and ff_hot, CI; ichg bench (unit steps at every corner and crossing).
   * - B2
     - σV_T of the low-Vt pair gives 3.5 mV 3 sigma on 50 um2, 3% of V_REF.
     - medium
     - 1800 um2 a side (two W=45 L=20 in series).
     - vref_spread at tt on 30 samples, CI; make vref-shares (pair 0.33%).
   * - B3
     - A core mirror error lands on the pnp legs and moves V_REF 1.4 to 1.9 times as much.
     - medium
     - Eight units of W=8 L=20 a branch.
     - vref_spread, CI; make vref-shares (mirrors 0.47%).
   * - B4
     - The parasitic-shift budget summed to 1.37 counts and left out the on-chip capacitance of X
       against Y.
     - medium
     - PRE stops asynchronously; a copy of the comparator's input follower loads Y.
     - parasitic_shift at every corner, CI.
   * - B5
     - A signed shift under a lone maximum fails a compliant −0.7 and passes −3.
     - medium
     - conv prints shift_counts and split_counts as magnitudes, the signed values beside them.
     - tcltest case conv-2 (a negative split and a positive shift, in both orders).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 33 33

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - answered by
   * - 1
     - The start-up row passes a reference that settles quickly into a wrong state.
     - high
     - bgr_start prints settle_us = 1e4 unless the final V_REF is within 5% of 0.900 V; the project's row
       startup_final holds that final value.
     - rows startup and startup_final, 30 samples at every corner, CI.
   * - 2
     - Breaking the loop at the amplifier's output flatters the phase margin.
     - medium
     - bgr_loop injects voltage and current at the unbroken VBP node with every load in place.
     - loop_pm at every corner on the extracted netlists, run of pd_bgr_ea.toml and CI.
   * - 3
     - A trim bench that searches the code again at each supply hides the supply's effect.
     - medium
     - The code is found at 1.8 V and 27 °C and held; the error is judged at the corner's supply.
     - the trim bench comes with the model (pending).
   * - 4
     - START as a level restarts conversions while it is held.
     - low
     - START acts on a synchronised rise while READY and idle or done, and must fall before the next.
     - logic bench cases start_held_through_ready, start_held_through_done, start_while_busy.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 33 33

   * - tag
     - failing case
     - severity
     - fix, or the reason for none
     - answered by
   * - R1
     - C_p1 and C_p2 unequal by a factor of two moved the interval by about 1.6 counts at tt; C_p2 halved
       at ss_cold gave +2.35 counts from the switches' IR drop alone (0.7 mV on C_RH), and the
       comparator's 1.3 us lag added t_d C_p2 / (C_p1 + C_p2).
     - high
     - At PRE's crossing S0 alone opens; S1 and S2 stay closed through EQ (128 cycles, about eight time
       constants) so X and Y settle with no current in the switches. The comparator was rebuilt for a
       short lag: 308 ns at tt, 330 to 380 ns at the corners and crossings (against 1.39 us).
     - row split_shift (C_p1 alone or C_p2 alone halved, the worse) at every corner, CI: 0.89 counts at
       tt, 1.41 at ss_cold, 0.72 at ff_hot; make sweep-split on 745a24d records C_p2 halved and wider splits, the largest
       2.08 counts with C_p2 at a quarter at ss_cold (doc/split_sweep.md); logic bench cases
       pre_stop_async and eq_hold.
   * - R2
     - A failed measurement keeps the nominal run's value, so a later conversion that never ran passes.
     - medium
     - Every value is set to −99 before it is measured; the post script checks each value's range and
       that each conversion follows the one before it.
     - tcltest cases conv-8 (a later run repeating the earlier run's values), conv-9 (its times before
       the earlier run's), conv-10 (a value left at −99), conv-11 and bits-3.
   * - R3
     - S3, S4 and the Y dummy return to the digital ground, which the counter's current moves; 1 mV
       between the grounds is 3 counts.
     - low to medium
     - They return to VSSA (pd_sw's new port); the gate drivers stay on VDDD and VSSD. conv's VSSD
       reaches ground through 0.5 Ohm of its own.
     - conv at every corner with the digital return in place, CI.
   * - R4
     - The comparator's pair had 37 mV of headroom at ff_hot.
     - low
     - The rebuilt comparator's regular-Vt pair lifts its tail: 111 mV or more at every corner and
       crossing.
     - bgr_tc's cmp_sat_margin_mv, datasheet (operating conditions).
   * - R5
     - Cell files opened with paragraphs that refer to the plan and the reviews by section, and two files
       named the project's own work items.
     - low
     - Files begin with their titles; reasons sit beside the devices; the design notes moved to the
       datasheet.
     - reading of every cell, bench and script (this change).
   * - R6
     - After a fast supply ramp the charge current settled about 25 us after READY.
     - medium
     - A replica unit against a half-unit sink kicks the array's bias down until the array conducts.
     - row ich_settle (within ±0.1% of its final value at READY, both ramps, 30 samples at every corner):
       within ±0.0003%, CI.

Drawing the core and the amplifier
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 33 33

   * - tag
     - failing case
     - severity
     - fix, or the reason for none
     - answered by
   * - N1
     - V_REF mean ± 3 sigma before trim, 30 samples at tt: −3.19% to +3.70% against the ±2.5% stretch
       row. The amplifier's load (weak inversion) held the largest share.
     - low (stretch row)
     - Three attempts, each cutting the largest share: the load at four times the area, the pair at twice,
       the mirror units at L=20. On the schematic the 30 seeds still read −2.76% to +3.06% (one sample at
       +2.53%; 300 samples −2.20% to +2.32%). On the extracted core and amplifier the 30 seeds read −1.51%
       to +1.90%, 300 samples −1.99% to +2.10%.
     - vref_spread_stretch met, CI; make vref-shares; design failures 26 and 27.
   * - N2
     - The first faster comparator put its pair in triode at ff_hot (−113 mV).
     - high
     - A regular-Vt pair behind the followers.
     - bgr_tc's cmp_sat_margin_mv at every corner and crossing; design failure 35.
   * - N3
     - S1 and S2 release 0.6 to 2.9 fC into X and Y, above the 1 fC an edge of the plan.
     - low
     - None: the charges are nearly equal (0.01 to 0.05 fC apart at the corners, 0.52 fC sigma under
       mismatch at tt), so they add a fixed count of 0.2 to 0.4 that does not move with the parasitics.
     - sw bench at every corner and crossing (datasheet); parasitic_shift and split_shift, CI.
   * - N4
     - X loses 8.5 pA during MEAS at ff_lowv_hot (S2 and S3 open) against the 10 pA budget.
     - low
     - None: it moves the count by about 0.3 and does not change with the parasitics.
     - sw bench at ff_lowv_hot (datasheet).
   * - N5
     - The whole circuit's DC operating point did not converge at ff_hot once the charge source had
       grown, and converged at tt and ss_cold only after source stepping.
     - high
     - conv and split_sweep start at power-up with every node at 0 V while the supplies ramp in 1 us;
       the reference has settled to 0.2 ppm by the first START.
     - conv at every corner, CI; design failure 38.
   * - N6
     - A whole-circuit conversion takes about four times the 5 minutes aimed at, and the extracted core makes
       each time point dearer.
     - low
     - None yet: device bypass was tried and corrupts the operating point (design failure 37); KLU was
       faster by about a fifth and solved MEAS wrongly at ff_hot (N7). The time stands in signoff/pending.
     - the README's timing of each configuration in CI.
   * - N7
     - With KLU as the solver, X stopped charging in MEAS at ff_hot (0.402 V falling to 0.392 V over
       35 us) while the charge current flowed into it; the conversion never ended and conv ran out of time.
     - high
     - conv and split_sweep use ngspice's default solver, with which the same deck charged X from
       0.40 V to 0.475 V by 490 us (a transient of the front end alone, without the logic, charged it
       at 2.8 mV/us with KLU).
     - conv at ff_hot, CI; design failure 39.

The model, the trim, the noise and the logic's flow
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 33 33

   * - tag
     - failing case
     - severity
     - fix, or the reason for none
     - answered by
   * - M1
     - A second block-run point in one ngspice session (1.62 V after 1.8 V at ss, or 0 to 60 °C after
       27 °C at tt) started from the first one's solution and landed at V_REF = 1.55 to 1.73 V; the same
       point alone gives 0.901 V.
     - high
     - Each point runs in a session of its own on the same netlist and seed, so all points of a sample
       see one mismatch draw. The state is a DC solution that the running reference does not reach: after
       steps of its supply to 1.62 V, to 1.98 V and back, V_REF stays within 0.03% at every corner.
     - trim and model_temp, CI; bgr_step at tt, ss_cold and ff_hot, sim (outside CI).
   * - M2
     - A model conversion took 23 to 25 s, so a trim run of 21 conversions took up to 520 s and the
       trim row with its planted fault would not fit CI.
     - high
     - The logic's wrapper clocks the logic digitally and holds COUNT between conversions (now inside
       the compiled Verilog wrapper, so the counting makes no events at all), and the comparator's
       decision is 1 mV wide, so a 30 ns step serves: about 0.8 s a conversion at tt, the count within
       one of the 10 ns step's.
     - model_count at tt, sim; trim, CI; design failures 43 and 50.
   * - M3
     - With a 30 or 60 ns step and a decision 0.1 mV wide, the Icarus shim behind d_cosim reported time
       running backwards at the comparator's crossings.
     - medium
     - The decision is 1 mV wide; nine conversions (C_RH of 0.85, 1.00 and 1.15 times nominal at 1.62,
       1.8 and 1.98 V) showed no such report. The model's session fails on any ngspice error line.
     - trim, CI (every conversion of every sample).
   * - M4
     - Trim groups 3 and 4 swapped in the charge source.
     - high
     - The block runs measure each group's current, so the model carries the swap; the binary search
       then cannot reach more than 15 trim units, and misses where a sample, corner or C0 needs more.
     - fault_trim_bits, CI.
   * - M5
     - The count's noise, estimated from .noise, is 1.4 to 1.6 counts rms against the plan's 0.45.
     - medium
     - None yet: the remedies (a narrower comparator, larger followers and loads, a harder V_REF filter,
       more area in the amplifier's NMOS) move drawn and signed-off blocks. The datasheet states the
       figure; no row reads it.
     - make noise; design failure 44; signoff/pending.
   * - M6
     - The trimmed count drifts 3.5% over 0 to 70 °C at tt, against the 1% stretch row.
     - low
     - None in this design: R_out's +514 ppm/K reaches the count. A trim of the PTAT-to-CTAT ratio is
       planned.
     - model_temp, CI; signoff/pending.
   * - M7
     - With 0.5 ns of clock uncertainty and a 0.1 ns margin for hold, the stock flow stopped in
       clock-tree synthesis after 101 hold buffers.
     - low
     - Hold uses 0.05 ns of uncertainty and margin; setup keeps 0.5 ns.
     - flow, CI; design failure 46.
   * - M8
     - A whole-circuit conversion took about 23 minutes on one thread (34 time points a carrier cycle
       from the carrier's pad and kit buffer, more from COUNT's toggles), so conv took 77 to over 95 min a
       corner and CI ran past its 120 minutes.
     - high
     - The transistor benches share the model's wrapper: the carrier is a digital clock inside it, so it
       sets no time points. conv's three conversions with the wait for READY take about 4.5 min a
       corner; the count at tt is 2721 as on the analog carrier. The plan's carrier through 1 kOhm with
       2 ns edges is given up in the benches; the logic's input thresholds and the kit buffers between
       the logic and the analog blocks stay.
     - conv and model, CI; design failure 48.
   * - M9
     - With the carrier digital, outputs of the logic inside ngspice's step cut the step, and where a cut
       step failed ngspice went on from before the logic's time: 'time reversal' in the Icarus shim, and
       an input changing in that gap would be lost.
     - high
     - COUNT is held inside a Verilog wrapper around pd_logic (tb/pd_logic_cosim.sv), read 1 ns after
       DONE rises, and d_cosim's delay is 30 ns, no shorter than any bench's largest step, so no output
       cuts a step. The price is a 30 ns latency of every output, the PRE stop's too (31.4 ns against
       the comparator's 0.3 us lag). Every run fails on any ngspice error line.
     - conv, model, trim and model_temp, CI; make cosim-demo; design failure 49.
   * - M10
     - A trim run took up to 131 s, so the trim row and its planted fault (180 runs) set CI's length.
     - medium
     - The trim leaves out the block runs' temperature points, which a model at 27 C does not use, and
       the unused default-code point; the model conversions are faster with COUNT held in the wrapper.
       Model sessions run pinned to one CPU, which d_cosim's hand-overs to Icarus need on a machine
       with idle cores (0.8 against 2.7 s a conversion). CI takes 29.4 min on 4ba29cb. A trim run
       takes 32 s on average at tt and 46 to 47 s at ss_cold and ff_hot, which take block runs at two
       supplies: the 30 s aim is not met.
     - trim and fault_trim_bits, CI; design failures 50 and 51; signoff/pending.

Review of the second landing
----------------------------

Read as a designer would: the cells, the benches, the model and its driver, the noise bench, the flow's
reports, and a clean-clone CI (134 passed, 0 failed, 45.5 min on 8 cores).

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 33 33

   * - tag
     - failing case
     - severity
     - fix, or the reason for none
     - answered by
   * - S1
     - Every transistor bench runs the carrier as a digital clock inside the logic's wrapper, which hides
       the clock receiver's current and return, the carrier's edges near X, the receiver's delay and duty
       distortion and the PRE stop's real path.
     - high
     - A bench, carrier, runs two conversions in one transient on one sensor (a sixteenth of the real
       one, so that the second conversion takes about 80 us): the first on the digital clock, the
       second on a 13.56 MHz pulse with 2 ns edges through 1 kOhm into a kit clkbuf_16 on transistors
       that clocks the logic (a wrapper with a clock select). Every cycle from START to DONE of the second
       comes from the real carrier. The counts agree at every corner (178, 199 and 156 on both clocks;
       the intervals differ by +0.008, −0.083 and +0.047 counts); the receiver draws 5.6 to 8.2 uA from
       VDDD and lifts VSSD by at most 1.05 mV.
     - carrier_diff (at most 1 count, tt), CI; sim carrier on 745a24d at tt, ss_cold and ff_hot
       (datasheet, section "Carrier input"); tests/carrier.test; design failures 61 and 62.
   * - S2
     - The 10.0 nJ of a conversion "from both supplies" is the analog supply alone; the flow's own report
       gives the logic 55 to 78 uW at 13.56 MHz, 30 to 42 nJ a conversion, and the same whenever the
       carrier runs idle.
     - high
     - The flow bench runs one whole-circuit conversion on transistors beside the stock flow and reads
       the routed netlist's power with the activity of one conversion from the gate-level bench
       (OpenROAD's report_power, typical Liberty, extracted parasitics), so one run sums both supplies
       and the logic. Five kit clock gates (dlclkp) then stop each group of registers outside the phases
       that use it: the logic fell from 29.7 to 10.1 nJ a conversion and from 51.5 to 2.8 uW idle with
       the carrier running. The total stays above the 10 nJ aim, since the analog supply alone draws
       about 10.5 nJ.
     - flow (conversion_energy, printed), CI; tests/flow_power.test; design failures 55 to 58;
       signoff/pending (conversion_energy).
   * - S3
     - The noise bench let the noise that V_REF and the charge current share cancel below 1/(2T) and
       counted V_REF alone above it, where the count takes V_REF at two crossings about 211 us apart and
       the current averaged over MEAS.
     - medium
     - Four .noise runs at one operating point give each device's cross spectrum of threshold and
       charge current, weighted by the count's transfer from 1 Hz up, cross term kept. The estimate at
       tt rose from 1.49 to 1.59 counts rms (on the charge source before the temperature trim); the
       increase lies between 100 Hz and 2.5 kHz.
     - ``make noise``; tests/noise.test; design failure 52; signoff/pending (noise).
   * - S4
     - split_shift halved C_p1 only; C_p2 halved moves the interval more at every corner (−1.38 counts
       at ss_cold) and a quarter C_p2 by −2.06.
     - medium
     - conv runs a fourth conversion with C_p2 alone halved, and split_shift takes the worse of the two.
       The PRE stop keeps the comparator's 0.3 us lag and the benches' 30 ns output delay; the row holds
       at every corner with both, and the quarter split stays recorded in the split sweep.
     - split_shift, CI; tests/measure.test (conv-12); make sweep-split on 745a24d (doc/split_sweep.md:
       C_p2 halved −0.84, −1.53 and −0.79 counts; C_p2 at a quarter −2.08 at ss_cold, beyond 2 counts,
       recorded and outside the row).
   * - S5
     - trim_drift's reason said that the kit has no negative-TC resistor that ngspice models; the older
       library under libs.tech/ngspice does give res_xhigh_po −1418 ppm/K, the combined models that the
       sign-off loads do not.
     - low
     - The compensation rests on V_BE and res_high_po, whose coefficients the sign-off's models keep
       (the charge source's CTAT copy, T1 to T6). res_xhigh_po is not used.
     - trim_drift and drift_transistor, CI.
   * - S6
     - The planted fault of the trim groups reran the trim row's 90 runs (1356 s), so CI took 45.5 min.
     - medium
     - A project row trim_nominal holds the same trim without mismatch at the three corners (three runs),
       and fault_trim_bits fails it instead.
     - trim_nominal and fault_trim_bits, CI: the fault takes 69 s and is caught at −6.54% at ss_cold;
       CI took 22.8 min on 8 cores.
   * - S7
     - The trimmed count drifted 3.57% over 0 to 70 °C at tt, about 90% RH of error on a sensor whose
       full scale is 4% of its capacitance.
     - high
     - The charge source subtracts a CTAT copy (V_A across R3) from four core units, with a 3-bit TC
       code (T1 to T6).
     - drift_transistor and trim_drift, CI: 0.12% on transistors at tt, 0.113 / 0.188 / 0.224% on the
       model at tt / ss_cold / ff_hot; fault_tc_share is caught at 3.66%; make temperature.

The temperature trim of the charge current
------------------------------------------

The change that answers S7 was reviewed as a plan before any circuit, by a reviewer with no part in it,
who built the plan's V-to-I in a scratch deck on the kit to show each case. The plan then changed as
below.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 33 33

   * - tag
     - failing case
     - severity
     - fix, or the reason for none
     - answered by
   * - T1
     - The plan named no compensation for the new loop (OTA, follower, R3): broken at the OTA's input at
       tt it had 43 dB and no phase margin at 1 MHz, and a 1 us supply ramp showed a 30 us limit cycle of
       F between 0.42 and 1.06 V, 2.5% on the charge current and kick-back into V_A; ich_ready_pct read
       +0.51%.
     - high
     - A 2 pF MIM capacitor on the OTA's output sets the dominant pole (86° in the reviewer's broken
       loop at tt, ss and ff). A bench steps and sweeps the loop from the charge source's VA pin;
       rows v2i_overshoot (at most 10%) and v2i_peaking (at most 1 dB) hold at every corner. With the
       capacitor cut to 8 fF the same bench reads 75% and 15 dB.
     - ichg_loop, CI; ich_settle, CI.
   * - T2
     - The plan took the R3 unit as 11.19 kOhm (the body alone; the kit's unit is 11.73 kOhm), so a copy
       unit was 0.95% of the core units, not 1%, and code 100 missed the drift aim at every corner.
     - medium
     - The share was set from runs of the drawn V-to-I: 112 diode units, base 28 and TC groups of 1, 2
       and 4 units (0.47% each). Code 100 gives a V_REF / I_ch drift of 0.10 / 0.19 / 0.23% at tt / ss
       1.62 V / ff 1.98 V (schematic charge source, extracted core; scratch operating points over 0 to
       70 °C).
     - model_temp and drift_transistor, CI; make temperature.
   * - T3
     - With one copy unit at 1% a step, TC 000 raised the charge current by 4.7%: at ff, 1.98 V, C0 −15%
       the 5-bit trim no longer reached 2660 ± 1.5%, and TC 000 and 001 drifted 1.3 and 1.1%.
     - medium
     - The TC step is halved (0.47% of the core units, 0.12% of drift), so the eight codes span −1.7 to
       +2.3% of the charge current and 0.10 to 0.51% of drift at tt. The production order sets TC before
       the 5-bit search; the datasheet tables the trim's reach at the ends of the TC code.
     - trim and trim_nominal, CI; make temperature (drift against TC code); trim_tc (the trim's reach
       at TC 000, 100 and 111). At ff_hot one mismatch sample with C0 of 0.85 reaches the bottom code
       (+1.466%, design failure 60).
   * - T4
     - Open TC pins had no default and drew shoot-through current: idd rose to 14.4 uA with the three
       pins at 0.70 V, and the code flipped between 000 and 111.
     - medium
     - Each TC pin has a pull of a few nA from the core's bias (TC2 up, TC1 and TC0 down), so open pins
       read 100 once the core runs.
     - tc_open (ichg, every corner), CI: the charge current with open pins against code 100, and the
       supply current that opening them adds.
   * - T5
     - The plan counted the fourth core unit once; it flows twice (XMP0 and again through VBP2), and the
       OTA's tail was 42 nA, not 31, with twelve turnaround units: +0.57 uA, not +0.43.
     - low
     - The turnaround has sixteen units a side, so every unit on NT, the OTA's tail included, stays at
       31 nA. idd_meas is restated from the whole-circuit transient.
     - idd_meas, CI.
   * - T6
     - The count no longer follows R_out over the mirror ratio alone: it depends on V_A / V_REF with a
       weight of −0.16, so R1, R2, the amplifier's offset and the core mirrors reach it (a V_REF 4% high
       moves the untrimmed count by −0.65%).
     - medium
     - Accepted and stated: the production trim at 27 °C takes it out, and its effect on the drift is
       under 0.1%. The datasheet states the new dependence beside the count's equation.
     - trim, CI (30 mismatch samples).

Review of the third landing
---------------------------

Read as a designer would: the charge source with its CTAT copy, the benches and rows added, the clock
gates, the energy and noise scripts; a clean-clone CI (238 passed, 0 failed, 29.1 min on 8 cores);
whole-circuit runs of the landed design at supplies, temperatures, codes and splits that the benches do
not reach. Weighed on the product's scale: one count is about 0.95% RH, 0.04% of the count is 1% RH.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 33 33

   * - tag
     - failing case
     - severity
     - fix, or the reason for none
     - answered by
   * - U1
     - The count follows the supply: the charge current moved +0.085% / −0.063% at 0.95 / 1.05 VDD at
       tt, and whole-circuit conversions fell about 0.24% from 1.8 to 1.62 V (about 6% RH), 0.38% over
       1.62 to 1.98 V. No row read it.
     - high
     - The paths were split with .dc per node and cut at the cause. The CTAT copy's amplifier is two
       stages, so both pair drains sit one load V_SG under VDDA (F − V_A moved 2.2 mV over 1.62 to
       1.98 V; now at most 0.055 mV at every corner); the copy units are cascoded on the array's bias
       and switched at their cascode gates, with no switch in series; the turnaround's output cascode is
       regulated. The comparator's O2 trips at a quarter-size replica of its mirror's diode in place of
       an inverter at VDDA / 2 (its offset moved 1 mV over the range, 0.11% of the count; now under
       0.1 mV). Project rows count_supply (±0.05% at tt) and ichg_supply (±0.01%, every corner).
     - count_supply, CI; conv_supply at ss_cold and ff_hot (make conv-supply): −0.0116% at ss_cold and −0.008% at ff_hot (sim conv_supply on 65c68ad).
       ichg_supply, CI.
   * - U2
     - The residual drift is a bow (2725 / 2723 / 2727 at 0 / 27 / 70 °C) from res_high_po's second-order
       coefficient and V_BE's curvature; no linear TC step removes it.
     - medium
     - Not in this change: a temperature reading from the same sensor, so that the reader takes out the
       bow from a stored curve, is the next change (modes). conv_temp at 1.62 and 1.98 V tables the drift
       at each supply.
     - make conv-temp-supply (make conv-temp-supply on 2c477b1: 0.193, 0.189 and 0.187% at 1.62, 1.8 and 1.98 V).
   * - U3
     - tc_open could not detect a missing pull: the pins were driven to 100 before they were opened, so a
       deleted pull left its pin at the code and the row read 0.000%.
     - medium
     - The opened pins are held towards the opposite code (011) through 1e15 Ohm, so that only the pulls
       bring them to 100, in the ichg bench's operating point and in a power-up transient (bench
       tc_open: two charge sources on one bandgap after a 1 us ramp, one with its pins open). A planted
       fault removes the TC1 pull: the open source reads −1.16% at tt.
     - tc_open and tc_open_powerup, every corner, CI; fault tc1_pull, CI.
   * - U4
     - The datasheet tabled the charge source from before the CTAT copy, and no crossing result of the
       copy's loop.
     - medium
     - The charge-source table and its supply column are rerun on the repaired source at the three
       corners and the crossings; ichg_loop at the crossings.
     - ichg and ichg_loop at tt, ss_cold, ff_hot (sim) and at the crossings (make crossings) on e94411a;
       the datasheet's tables name the runs.
   * - U5
     - The trim text overstated its resolution: a step is 1/(37 + code) of the current, 2.7% at codes
       00000 and 00001, so rounding alone leaves ±1.35% there.
     - medium
     - The datasheet says so (±1.35% at the bottom codes, ±0.74% at the top) and tables the trim's reach
       at TC 000, 100 and 111 at every corner.
     - make trim-tc (make trim-tc on 2c477b1, doc/trim_tc.md: every corner, TC and C0 within ±1.17%).
   * - U6
     - The noise is five times the count's quantisation: 1.59 / 1.66 / 1.49 counts rms at tt / ss_cold /
       ff_hot, mostly flicker noise of the amplifier and the core, and the comparator's channel
       thermal noise over its bandwidth (about 88% of its variance lies above 100 kHz).
     - medium
     - Three attempts, each recorded in the design failures: the comparator's followers and loads at
       four times their area (the loads kept; the followers went back, since at that size the lag
       followed the ramp's slope); a low-pass of 2.38 MOhm and 5.2 pF on V_REF at the comparator's INM,
       so that V_REF is filtered as the charge current is averaged (taken out: startup at ss_cold); the
       charge source's turnaround at four times its area (kept). The aim of 0.5 count is not met: 1.64, 1.71 and 1.59 counts rms at tt, ss_cold and ff_hot on the kept design; the best figure reached, 1.22, 1.25 and 1.17 with the V_REF low-pass, missed startup at ss_cold. It stays in the pending list
       with its best figure. The model's check of the estimate agrees within a quarter.
     - make noise (make noise on 65c68ad; the attempts in design failures 72 to 74); make noise-check (1.47 counts rms over 200 model conversions at tt against the estimate's 1.64, on 65c68ad).
   * - U7
     - The copy's static error F − V_A had no bound, and the logic's energy took the gate-level bench's
       window (531 us) in place of the transistor conversion's time.
     - low
     - A row copy_offset bounds F − V_A at every corner; the logic's energy is its power over the
       transistor conversion's START-to-DONE time (flow bench, test figures-5).
     - copy_offset, every corner, CI; conversion_energy, CI.
   * - U8
     - CI took 29.1 minutes: the carrier bench, about 10 minutes on one thread, ran last.
     - low
     - The carrier and conv benches were listed first, but signoff starts the runs in its own order:
       on 13801ea the carrier bench began about 22 minutes in, after bgr_start's 90 sample runs, and CI
       took 41.2 minutes. Not met; it stays in the pending list (ci_time). Its conversion on the carrier
       takes about 12 of the run's 14 minutes, so running its two conversions apart would save about a
       minute (design failure 77); shorter trim runs would start it sooner.
     - .ci/run on a clean clone: 41.2 min on 13801ea, 39.8 min on 504ab4d, 48.6 min on 5a2e374 and 40.3 min
       on 4002464, 8 cores; signoff sim carrier on 5a2e374.

The supply path and the noise: review of the plan
-------------------------------------------------

The plan of the change that answers U1 and U6 was reviewed before any circuit by a reviewer with no part
in it, who built the plan's charge source in scratch decks on the kit (extracted core and amplifier) at
tt, ss_cold, ff_hot and ff with 1.62 V at 70 °C.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 33 33

   * - tag
     - failing case
     - severity
     - fix, or the reason for none
     - answered by
   * - V1
     - The plan's longer OTA loads (two L=20 a side) left F − V_A moving 2.24 mV over 1.62 to 1.98 V at
       tt (2.34 ss_cold, 2.14 ff_hot; L=80 too): the offset comes from the pair's drains, one following
       VDDA through the diode load, the other held to ground by the follower's gate.
     - high
     - Cascoding the pair did not hold at ss_cold with 0.95 of its supply (od1 fell below the cascodes'
       sources). The amplifier became two stages: both pair drains sit one lvt load V_SG under VDDA and
       move together, and the second stage's PMOS repeats od1; a 1 pF Miller capacitor sets the loop.
     - copy_offset (F − V_A at 0.95, 1 and 1.05 of the supply, at most 0.5 mV), every corner, CI; v2i_overshoot, v2i_peaking, CI.
   * - V2
     - With F − V_A flat, the charge current still moved +0.056% over 1.62 to 1.98 V at tt (+0.064%
       ss_cold), about 0.013% for 5% of supply, above the ichg_supply row's 0.01%.
     - medium
     - Split per node: about 0.006% is ngspice's gmin (1 pS across each of the 68 output drain
       junctions at ICH), 0.003 to 0.005% the turnaround's output cascode, +0.002% the core's units and
       −0.002% the copy units. The output cascode is regulated (an lvt device holds NO at its V_GS, its
       twin sets the input side), which takes out its share; the gmin share is the simulator's and is
       stated beside the row.
     - ichg_supply, every corner, CI.
   * - V3
     - A TC group switched off at its gate (pulled to VDDA) leaked 4.2% of a unit at ff, 1.62 V, 70 °C,
       where the copy diode's V_SG is only 0.156 V: the TC weights shrank about 4% at ff hot.
     - low
     - Each copy unit has a regular-Vt cascode on the array's bias, and a TC group is switched at that
       cascode's gate as the trim groups are: an off group leaks about 4.5e-17 A at ff with 1.62 V and
       70 °C. The cascoded units carry 3% less at their lower V_SD, so the base has a 29th unit (code
       100 gives 33 units) and the model's unit count follows.
     - tc_open, trim, trim_nominal, model_temp and drift_transistor, CI; make trim-tc.
   * - V4
     - A low-pass of 30 us on V_REF at the comparator could not settle to 1e-6 by the PRE crossing of a
       conversion started at READY (ff_hot, halved parasitics).
     - low
     - A low-pass of 2.38 MOhm and 5.2 pF (13 us alone, about 22 us at tt and 28 us at ss_cold behind
       R_out and C_REF) settled INM to 9 uV at ss_cold 320 us after the ramp, but its capacitor loads
       V_REF through R_out while the core starts: startup at ss_cold read 99.7 to 103.2 us over 30
       samples against 100 us. Taken out; a filter that holds the startup row needs a bypass until
       READY (a pin from the logic) or a faster start-up of the drawn core.
     - bgr_start at ss_cold with the filter (sim on 24684b8) and without it (sim on 65c68ad: 44.6 to
       51.6 us); startup, every corner, CI.
   * - V5
     - The plan's three noise attempts (comparator, V_REF low-pass, amplifier) could not reach 0.5 count
       while the charge source's own 0.41 stayed.
     - medium
     - The third attempt aimed at the charge source's own noise: its turnaround units carried about half
       of its 0.41 counts; at W=16 L=16 (the same W/L at four times the area) the charge source gives
       0.35. The rest of the reference's noise sits in the drawn core and amplifier (Q1, the branch B
       and V_REF branch mirror units, the amplifier's second stage and loads), whose change is left to
       a change of those layouts.
     - make noise on 65c68ad; the attempts in design failures 72 to 74

Checked and sound by the reviewer's runs: copy groups switched at their gates hold flat against VDDA
(0.005% ss_cold, 0.007% ff_hot, 0.004% ff 1.62 V 70 °C); headroom at ss_cold and at ff 1.62 V 70 °C; the
gate passes conduct; the copy's loop with the longer loads stays stable (overshoot 0.91 / 0.48 / 1.36%,
no peaking); start-up at ss_cold (ich_ready 0.014%); the count's base moves +0.09% with the copy (no
bank change); the trim still reaches ff_hot with C0 −15%.

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 33 33

   * - tag
     - failing case
     - severity
     - fix, or the reason for none
     - answered by
   * - W1
     - Comparator rows predated its output stage; no steady supply during a conversion; READY ignored a
       capacitor on VREF.
     - medium
     - Stale rows removed, lag about 0.4 µs; both conditions stated.
     - make crossings on e94411a.
