# Review table

Each finding of the plan's design review (the shared document of that name), and each case of the second
review of the plan (filed as an issue), with what the design does about it and the run or test that
answers it. 'sim' is `signoff sim signoff/pitch_dew.toml BENCH`; 'run' is `signoff run
signoff/pitch_dew.toml`, which runs every bench at its corners.

## Design review: ordinary operation

| tag | finding | what the design does | answered by |
|---|---|---|---|
| O1 | input pairs cannot be biased at ss_cold | pfet_01v8_lvt pairs in their own wells; the comparator's inputs shifted down by matched lvt NMOS followers; the amplifier's pair sits at V_BE | bgr_tc, bgr_loop, bgr_mc, bgr_start print `sat_margin_mv`, the smallest V_SD − V_SDsat of the amplifier's pair and tail: 115.6 mV at ss_cold (sim bgr_tc --corner ss_cold); bgr_tc also prints `cmp_sat_margin_mv` for the comparator's pair and tail balanced at V_REF: 142 / 223 / 37 mV at tt / ss_cold / ff_hot, the last thin and listed in signoff/pending (cmp_headroom_ff_hot) |
| O2 | trim centring was built into no block | code 01101 = 50 units of 1.953 nA = 97.6 nA at nominal core current | conv.count at tt (count_typ): 2724, inside the 2719 to 2729 aim after the change to 2:127 (failures note 22), CI run of commit bad9172; the trim row waits for the model (pending) |
| O3 | extracted rows against one-block configurations | both layout keys will sit in pitch_dew.toml; each drawn block gets its own kind-analog configuration | not built: waits for the layout (pending: layout_pd_bgr_core, layout_pd_bgr_ea) |
| O4 | PRE stopped on the clock costs up to 0.5 count | pre_stop is a flop clocked by cmp, armed by PRE, opening S0, S1, S2 through one gate each | logic bench case pre_stop_async (S0 falls 0 ns after cmp, no clock edge between); conv.shift_counts at every corner |
| O5 | switches at 0.9 V and 1.62 V; X and Y must end PRE equal | lvt PMOS beside regular NMOS in S0..S2 (lvt NMOS leaked 32 pA at 70 C); S1 and S2 of one size | conv prints vxy_uv (V_X − V_Y after PRE, S1 and S2 open) at every corner: 1.8 / 1.4 / 2.4 µV at tt / ss_cold / ff_hot (3.6 / 3.3 / 5.2 µV at half parasitics), CI run of commit bad9172 |

## Design review: limits, errors and mode changes

| tag | finding | what the design does | answered by |
|---|---|---|---|
| L1 | start-up can let go in a false state | the start-up senses the PTAT drop across R1 (release above about 25 mV of the 54 mV operating point), plus a zero-current detector; EN_EA holds the amplifier's tail on until release | bgr_start on 30 samples at every corner, 1 µs and 1 ms ramps (worst settle 70.8 µs, ss_cold); it prints settle_us = 1e4 unless the final V_REF is within 5% of 0.900 V, and the project's row startup_final holds vref_final_pct within ±5% |
| L2 | a carrier pause corrupts the count silently | stated in the README and the logic's header; carrier monitor beyond the specification | logic bench case carrier_pause_meas (40 cycles lower the count by exactly 40) |
| L3 | PRE outlasts a 12-bit counter | 13-bit phase timer apart from COUNT; timeouts go to DONE with COUNT = 4095 and ERR | logic bench cases pre_4270_cycles, pre_timeout, meas_timeout, saturation |
| L4 | no seen-low guard; START before the reference | cmp must be seen low in RESET before PRE and in MEAS before its end; READY after 2048 cycles; START ignored before READY | logic bench cases cmp_stuck_high, cmp_stuck_low, cmp_high_after_pre, start_before_ready; planted fault meas_on_level must fail logic_bench |
| L5 | the trimmed count drifts with R_out | expected unmet stretch row | not built: model_temp (pending) |

## Design review: budgets

| tag | finding | what the design does | answered by |
|---|---|---|---|
| B1 | width bias in the mirror ratio | every ratio from the core to the array is a count of one geometry: core unit W=8 L=16 copied 1:1, NMOS 8:8, array 64:N of W=2 L=16 | conv.count at ss_cold and ff_hot (count_corners): 3013 and 2417, CI run of commit bad9172; the trim row waits for the model |
| B2 | amplifier offset understated | 900 µm² a side of lvt (two W=22.5 L=20 in series) | bgr_mc on 30 samples (vref_spread) |
| B3 | core mirror share understated | 8 units of 128 µm² a branch (1024 µm²) | bgr_mc on 30 samples (vref_spread) |
| B4 | parasitic-shift shares overran | PRE ends asynchronously; comparator residue about 0.2 to 0.3 count in block runs; dummy load on Y equal to the comparator's input device | conv.shift_counts at every corner (parasitic_shift): 0.108 / 0.081 / 0.014 count at tt / ss_cold / ff_hot, CI run of commit bad9172 |
| B5 | the shift is a magnitude | conv prints shift_counts = |shift| and shift_signed beside it | tcltest case conv-2 (a negative signed shift gives a positive magnitude); conv at every corner |

## Second review of the plan (issue 4)

| case | finding | what was done | answered by |
|---|---|---|---|
| 1 | the start-up row passes a reference that settles in the wrong state | bgr_start prints settle_us = 1e4 (fails the 100 µs row) unless the final V_REF is within 5% of 0.900 V, and prints vref_final_pct; the start-up releases on the sensed PTAT drop across R1, not on a fixed V_A | bgr_start, 30 samples at every corner: the startup row and the project's own row startup_final (final V_REF within ±5%: −1.91% to +2.75% over the 90 runs) |
| 2 | breaking the loop at the amplifier output flatters the phase margin | bgr_loop injects voltage and current at the unbroken VBP node (Middlebrook's double injection), with pd_ichg and pd_cmp attached and the whole VBP gate load in place | bgr_loop at every corner |
| 3 | the trim bench re-trims at each supply | rule written into the pending row of the trim bench: the code is found at 1.8 V and 27 C and held; the error is judged at the corner's supply | not built: trim (pending) |
| 4 | START as a level or an edge | START acts on a synchronised rise while READY and idle or done; it must return low before the next; minimum pulse two carrier cycles, high and low (stated in the logic's header and the README) | logic bench cases start_held_through_ready, start_held_through_done, start_while_busy, start_before_ready |
