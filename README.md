# pitch-dew

pitch-dew is a capacitance-to-count humidity readout IP for a 13.56 MHz NFC sensor tag, in SKY130 at
1.8 V (1.62 to 1.98 V, 0 to 70 °C). A current-mode sub-1 V bandgap sets V_REF = 0.900 V and, from the same
PTAT-plus-CTAT current, a trimmed charge current near 100 nA. A parasitic-cancelling capacitance-to-time
conversion charges the sensor and counts the recovered carrier: one comparator makes both threshold
crossings, so the count follows C_RH·V_REF·f/I_charge, ignores both parasitics, and its offset only scales
the gain. At 30% RH it gives 2660 counts after trim; the 12-bit COUNT saturates at 4095.

The bandgap core and its error amplifier are drawn (layout/, Magic Tcl on the kit's device generators),
extracted and signed off; every bench simulates their extracted netlists. The charge source, the
comparator and the switches are schematic. The logic goes through the kit's stock OpenROAD flow. A
Verilog-A behavioural model (model/), whose parameters come from block runs of the transistors, runs the
production trim and the sweeps. doc/datasheet.md is the user guide, doc/design_review.rst the review
table and doc/failures.md the design failures met. The specification, its locked rows and the plan are
the project's shared documents.

## Block diagram

    CLK (carrier) ──────────►   pd_logic (SystemVerilog: sequencer, 13-bit phase timer, two-flop
    RST_N, START ───────────►   synchroniser, 12-bit saturating counter) ─► COUNT[11:0], DONE, ERR, READY
                                      │ S0..S4 (kit buffers)            ▲ cmp (kit buffer)
      ┌───────────────────────────────▼─────────────────────────────────┼──────────────────────────┐
      │ pd_bgr_core ─VA,VB─► pd_bgr_ea ─VBP─► core mirrors               │                          │
      │   Q1:Q2 = 1:8 pnp_05v5, R1, R2a/b, R_out (res_high_po units),    │                          │
      │   start-up on sensed PTAT current ─────────► VREF ───────────► pd_cmp (INM)                 │
      │   VBP, VBPC, VA ─► pd_ichg (TRIM, TC) ─ICH─► pd_sw ─A─┬─S1─ X ──► pd_cmp (INP)               │
      │                                       S0 or DUMP   └─S2─ Y      S3: X to 0, S4: Y to 0       │
      └────────────────────────────────────────────────────────────────────────────────────────────┘
                   X ──┤C_RH├── Y;  C_p1 from X and C_p2 from Y to ground (the sensor, outside the IP)

| block | file | what |
|---|---|---|
| pd_bgr_core | cells/pd_bgr_core.spice, layout/pd_bgr_core.tcl | Banba core, three 1 µA branches of eight cascoded W=8 L=20 PMOS units, Q1:Q2 = 1:8, every resistor a count of one res_high_po unit, start-up that releases on the PTAT drop across R1 |
| pd_bgr_ea | cells/pd_bgr_ea.spice, layout/pd_bgr_ea.tcl | two-stage Miller amplifier, low-Vt input pair of 1800 µm² a side in its own well, 30 pF MIM compensation |
| pd_ichg | cells/pd_ichg.spice | cascoded charge source, 37 + 1/2/4/8/16 units of 1.96 nA: four core units less a CTAT copy (V_A across 212 resistor units held by a two-stage amplifier, 29 + 1/2/4 cascoded copy units on TC[2:0]) into 215, every ratio a count of one device geometry; start-up kick; DUMP sink |
| pd_cmp | cells/pd_cmp.spice | regular-Vt PMOS pair behind matched lvt NMOS followers, linear diode-loaded preamplifier, 2:1 current-comparison stage that trips at a replica of its mirror's diode, so its offset ignores the supply; lag about 0.4 µs |
| pd_sw | cells/pd_sw.spice | S0..S4: transmission gates with half-size dummies, make-before-break steering of ICH, S3, S4 and dummies on VSSA, dummy load on Y |
| pd_bgr, pd_afe | cells/pd_bgr.spice, cells/pd_afe.spice | levels above (core and amplifier; all five blocks), included by the benches |
| pd_logic | rtl/pd_logic.sv | RESET, PRE, EQ, ELIM, MEAS, DONE with break-before-make gaps; PRE's end opens S0 asynchronously on cmp, S1 and S2 stay closed through EQ |

Ports of the IP: VDDA, VSSA, VDDD, VSSD, CLK, RST_N, START, TRIM[4:0] (default 01101), TC[2:0] (default
100, pulled there when open), X, Y, VREF, COUNT[11:0], DONE, ERR, READY. The datasheet describes each pin, the sequence and the timing of START.

## Results

Every figure says whether it comes from the schematic or the extracted layout (the core and the amplifier
are extracted in every configuration; "extracted" below means those two, with the other blocks as
schematic; "model" is the behavioural model). *CI* is the sign-off of commit 504ab4d in .ci/run on a
clean clone; *sim* is `signoff sim signoff/pitch_dew.toml BENCH --corner C`
from the project's root after `make all`.

| row (limit) | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|
| vref_tc: V_REF box TC, 0 to 70 °C (at most 75 ppm/°C) | 16.2 | 14.6 | 26.4 | extracted; CI (pitch_dew.toml and pd_bgr_core.toml) |
| V_REF at the corner's temperature (0.900 V) | 0.90021 V | 0.90037 V | 0.90022 V | extracted; sim bgr_tc |
| loop_pm: bandgap loop phase margin (at least 55°) | 70.8° | 70.2° | 71.7° | extracted; CI (pitch_dew.toml and pd_bgr_ea.toml) |
| loop gain at low frequency; unity-gain frequency | 61.9 dB; 14.6 kHz | 63.2 dB; 14.5 kHz | 58.9 dB; 14.1 kHz | extracted; CI (bgr_loop's log) |
| vref_spread: V_REF error, mean ± 3σ of 30 fixed-seed samples (±4%; stretch ±2.5%) | −1.51% to +1.90% (σ 0.57%): met, stretch met | | | extracted; CI. 300 samples: −1.99% to +2.10% (σ 0.68%), sim bgr_mc --samples 300 |
| startup: V_REF within 1% after 1 µs and 1 ms ramps, worst of 30 samples (at most 100 µs) | 54.1 µs | 51.6 µs | 56.6 µs | extracted; CI on 504ab4d |
| startup_final (project's row): final V_REF against 0.900 V (±5%) | −1.51% to +1.16% | −1.57% to +1.16% | −1.40% to +1.18% | extracted; CI on 504ab4d (30 samples) |
| ich_settle (project's row): charge current at READY against its final value (±0.1%) | +0.0019% to +0.0027% | +0.032% to +0.038% | −0.0027% to −0.0017% | extracted; CI on 504ab4d (30 samples) |
| count_typ: count at 30% RH, code 01101 (2580.2 to 2739.8, tt; aim 2719 to 2729) | 2726 | | | extracted; CI on 504ab4d |
| count_corners: the same at every corner (1968.4 to 3617.6) | 2726 | 3052 | 2371 | extracted; CI on 504ab4d |
| parasitic_shift: shift of the interval, both parasitics halved (at most 2 counts) | 0.339 (−0.34) | 0.258 (−0.26) | 0.258 (−0.26) | extracted; CI on 504ab4d (signed shift in brackets) |
| split_shift (project's row): shift of the interval, C_p1 alone or C_p2 alone halved, the worse (at most 2 counts) | 1.153 (C_p1 +0.77, C_p2 −1.15) | 1.749 (+1.37, −1.75) | 0.881 (+0.88, −0.80) | extracted; CI on 504ab4d (signed shifts in brackets) |
| V_X − V_Y after EQ, nominal / C_p1 halved / C_p2 halved (design budget 50 µV) | 0.05 / −12.8 / 12.8 µV | 0.21 / −5.0 / 5.8 µV | 0.13 / −26.4 / 26.9 µV | extracted; CI on 504ab4d |
| idd_meas: VDDA current during MEAS (at most 12 µA, tt) | 11.20 µA | 9.99 µA | 12.77 µA | extracted; CI on 504ab4d, average from the transient |
| comparator pair and tail balanced at V_REF, smallest V_SD − V_SDsat (design budget 100 mV) | 318 mV | 119 mV | 529 mV | schematic comparator; sim bgr_tc (111 mV or more at the crossings, datasheet) |
| logic_bench, logic_reset: failed checks; unknown outputs after reset (0; 0) | 0; 0 (64 checks) | | | Icarus, RTL with a behavioural front end; `make logic-bench` |
| pd_bgr_core and pd_bgr_ea drawn: DRC, LVS, their row at every corner, planted fault | SIGNOFF PASS each | | | extracted; CI (pd_bgr_core.toml, pd_bgr_ea.toml) |
| model_agree: model count against the whole circuit on transistors, 30% RH, code 01101 (at most 1%) | 0.26% (2717.8 against 2724.8) | 0.23% | 0.30% | model and extracted; CI on 504ab4d (model bench) |
| trim: count after the production trim, worst of 30 samples and C0 of 0.85, 1.00 and 1.15 (±1.5%) | −1.13% to +1.09% | −0.98% to +1.17% | −1.17% to +1.28% | model; CI on 504ab4d (doc/trim.md predates this change) |
| trim_nominal (project's row): the same without mismatch (±1.5%) | +1.02% | −0.71% | −0.83% | model; CI on 504ab4d (the largest magnitude of C0 0.85, 1.00, 1.15) |
| trim_drift (stretch): trimmed count drift over 0 to 70 °C (at most 1%, tt) | 0.188%, met | | | model; CI on 504ab4d |
| trim_drift_corners (project's aim): the same at every corner, TC code 100 (at most 0.25%) | 0.188% | 0.187% | 0.224% | model; CI on 504ab4d (doc/temperature.md, make temperature on e94411a) |
| drift_transistor (project's row): interval over 0, 27 and 70 °C against 27 °C, default codes, whole circuit on transistors (at most 1%, tt) | 0.189% (2726, 2726, 2731) | | | extracted; CI on 504ab4d (conv_temp) |
| v2i_overshoot, v2i_peaking (project's rows): the CTAT copy's loop, step and sweep from its VA pin (at most 10%; at most 1 dB) | 0.71%; 0 dB | 0.03%; 0 dB | 2.22%; 0.04 dB | schematic charge source; CI on 504ab4d |
| tc_open (project's row): charge current with the TC pins open, each held towards 011 through 1e15 Ohm, against code 100 (±0.1%) | −0.00005% | +0.00003% | −0.00002% | schematic charge source, extracted core; CI on 504ab4d |
| ichg_supply (project's row): charge current at 0.95 and 1.05 of the supply, the larger change (±0.01%) | −0.0061% | −0.0065% | +0.0076% | schematic charge source, extracted core; CI on 504ab4d (about 0.006% of each is ngspice's gmin at ICH) |
| copy_offset (project's row): the CTAT copy's F − V_A, largest magnitude at 0.95, 1 and 1.05 of the supply (at most 0.5 mV) | 0.038 mV | 0.055 mV | 0.026 mV | schematic charge source, extracted core; CI on 504ab4d |
| tc_open_powerup (project's row): charge current after a 1 µs ramp with the TC pins open (each held towards 011 through 1e15 Ohm) against them driven to 100, at READY and at 300 µs (±0.1%) | +0.0013% | +0.0129% | 0.0000% | schematic charge source, extracted core; CI on 504ab4d |
| count_supply (project's row): the interval at 1.62 and 1.98 V against 1.8 V, the larger change, whole circuit on transistors at the corner's temperature (±0.05%, tt; aim 0.02%) | +0.0095% | −0.0116% | −0.008% | extracted; CI on 504ab4d at tt; sim conv_supply on 65c68ad at ss_cold and ff_hot |
| carrier_diff (project's row): COUNT on the carrier through a kit clkbuf_16 against the digital clock (at most 1 count, tt) | 0 (178 and 178) | 0 (199 and 199) | 0 (156 and 156) | extracted; CI at tt, sim carrier on 745a24d at ss_cold and ff_hot |
| flow_setup, flow_hold: worst slack of the routed logic, slow and fast Liberty, 5% derate (at least 0) | 49.08 ns; 0.097 ns | | | stock OpenROAD flow; CI |
| flow_violations: routing DRC and antenna violations (0) | 0 | | | stock OpenROAD flow; CI |
| gates_bench, gates_reset, routed_gates_bench, routed_gates_reset (project's rows): the logic bench on the synthesised and the routed netlist (0 failed checks, 0 unknown outputs) | 0, 0; 0, 0 | | | Icarus with the kit's functional cell models; CI |
| energy of one conversion at 30% RH, START to DONE: analog supply | 10.81 nJ | 9.69 nJ | 11.90 nJ | extracted; CI on 504ab4d (model bench) |
| conversion_energy (project's aim): the same with the switch buffers and the routed logic (at most 10 nJ, tt) | 21.07 nJ, unmet | | | extracted and routed logic; CI on 504ab4d (flow bench) |
| count noise, an estimate from .noise (no row; aim 0.5) | 1.64 | 1.71 | 1.59 counts rms | extracted; `make noise` on 65c68ad (best reached 1.22 / 1.25 / 1.17 with a V_REF low-pass that misses startup at ss_cold) |
| count noise on the model, seeded sources sized from the .noise spectra, 200 conversions (no row) | 1.47 counts rms (estimate 1.64); means of 4 and 16: 0.68, 0.36 | | | core and amplifier extracted; `make noise-check` on 65c68ad |

The block benches (ichg, cmp, sw) and the figures at the four crossings of the supply, temperature and
process ranges are tabled in the datasheet, section "Operating conditions".

### Run times

| run | wall time | source |
|---|---|---|
| signoff run signoff/pd_bgr_core.toml | 35 s | CI on fd06c81 |
| signoff run signoff/pd_bgr_ea.toml | 31 s | CI on fd06c81 |
| signoff run signoff/pitch_dew.toml | 40.1 min (39.6 min on 504ab4d, 40.9 min on 13801ea); signoff starts the runs in the order of the rows, the locked ones first, and the carrier bench began 22.7 min in and ran 15.2 min | CI on 4002464 |
| .ci/run, whole | 40.3 min on 4002464 (287 passed, 0 failed), 48.6 min on 5a2e374, 39.8 min on 504ab4d and 41.2 min on 13801ea, against the 25 aimed at (22.8 min on fd06c81, 29.4 min on 4ba29cb) | CI on a clean clone, 8 cores |
| conv, four conversions and the 151 µs wait for READY, each corner on one thread | tt 4.5, ss_cold 4.7, ff_hot 4.1 min (77 to over 95 min on f7b5909) | CI on fd06c81, beside the other benches |
| carrier: one conversion on the digital clock and one on the carrier through the kit's clock buffer, one thread | tt 15.2 min among CI's other runs (22.2 min on 5a2e374), 13.7 min in signoff sim (11.6 of them the conversion on the carrier) | CI on 4002464 and 5a2e374, clean clones; signoff sim carrier on 5a2e374 |
| conv_temp: the whole circuit on transistors at 0, 27 and 70 °C, one thread each | 2.2 min | CI on fd06c81 |
| model bench: block runs, one model conversion, one whole-circuit conversion on transistors | tt 2.7, ss_cold 2.7, ff_hot 2.6 min | CI on fd06c81 |
| one model conversion, one thread, pinned to one CPU | 0.72 to 1.39 s | CI on fd06c81 (trim and model bench) |
| trim, one corner and sample | tt 25.5 to 35.5 s (29.4 on average); ss_cold 42.4 to 58.9 s (47.6); ff_hot 39.6 to 51.8 s (45.3) | CI on fd06c81, the 93 runs of trim and trim_nominal |
| planted faults: fault_trim_bits (trim_nominal's three runs), fault_tc_share (conv_temp), meas_on_level (logic bench) | 69 s, 66 s and 11 s, side by side | CI on fd06c81 |
| flow bench: the stock flow, the gate-level benches, the power runs and one whole-circuit conversion | 3.3 min (the flow 2.7 min) | CI on fd06c81 |

A whole-circuit conversion takes about a minute on one thread: the 13.56 MHz carrier is a digital
clock inside the logic's wrapper, so it sets no time points, and COUNT is held between conversions
(design failures 48 and 49). The plan's 5 minutes are met. A model conversion hands over to Icarus at
every carrier edge; across cores, with idle cores waking for each hand-over, it took about three times
as long as on one, so every model session is now pinned to the CPU that the fewest other sessions hold
(scripts/pdmodel.tcl, session_cpu). CI took 40.3 minutes on 4002464: it misses the 30 minutes that the
house aims at and the 25 of review U8 (pending ci_time), and stays inside its 120. A trim run at tt takes 29.4 s on average
but up to 35.5 s, and at ss_cold and ff_hot about half as long again as the 30 s aimed at, since they take
block runs at two supplies; the unmet aims stand in signoff/pending.

## Commands

    make layout        # the GDS of the drawn blocks into build/layout/ (Magic, from layout/*.tcl)
    make count         # the whole circuit at tt: conversions at nominal parasitics, C_p1 halved, both
                       # halved and C_p2 halved; prints the count and the interval
    make test          # builds everything from source, runs the Tcl test suite (tests/all.tcl) and
                       # `signoff run` on each configuration in signoff/ side by side, then prints
                       # signoff/pending
    make crossings     # each block's short bench at the crossings of the ranges (outside CI)
    make vref-shares   # each device group's share of the V_REF spread (outside CI)
    make sweep-split   # conversions at uneven splits of the parasitics at every corner (outside CI);
                       # writes doc/split_sweep.md, failures too
    make model         # the Verilog-A model compiled by OpenVAF into build/model/ (part of make all)
    make model-count   # block runs and one model conversion at every corner, no transistors
    make transfer      # the model's count over 0 to 100% RH at tt; writes doc/transfer.md
    make temperature   # the trimmed count over 0 to 70 C at every corner, and its drift at every TC
                       # code; writes doc/temperature.md
    make trim-sweep    # the trim row's 90 runs outside CI; writes doc/trim.md
    make flow          # the logic through the stock OpenROAD flow, its slack, violations, the
                       # self-checking bench on the gates and the logic's power from its activity
    make noise         # the count's noise, an estimate from .noise, at every corner
    make noise-check   # the estimate against 200 model conversions with seeded noise sources, at tt
    make conv-supply   # the whole circuit at 1.62, 1.8 and 1.98 V at every corner (outside CI but tt)
    make conv-temp-supply  # the drift over 0 to 70 C at each of those supplies, at tt
    make trim-tc       # the trim's reach at TC 000, 100 and 111 at every corner; writes doc/trim_tc.md
    make plots         # the datasheet's plots into doc/plots/ (needs gnuplot; PLOTS= picks them)

`.ci/run` installs what the project uses, calls `make test` and ends with 'N passed, N failed'.
`make plots` needs gnuplot (Debian's gnuplot-nox), which .ci/run installs for the plot script's tests;
CI makes no plots for doc/.
`$PYTHON_EXE scripts/layout_png.py pd_bgr_core pd_bgr_ea` renders the layout pictures in doc/ from the
built GDS.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`); it is not
part of this repository. `signoff run signoff/pitch_dew.toml` judges every row of the specification at the
typical, slow-cold and fast-hot corners, with fixed-seed mismatch where matching matters, on the extracted
core and amplifier. signoff/pd_bgr_core.toml and signoff/pd_bgr_ea.toml sign off each drawn block alone:
zero DRC errors, an LVS match, its row at every corner on its extracted netlist, and its planted fault.
The last line of each run is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending, the list of rows not met and parts not built yet, which
`make test` prints.

## Layout of the repository

    cells/      hand-written SPICE, one block a file          rtl/      the logic (SystemVerilog)
    layout/     Magic Tcl layout scripts of the drawn blocks  tb/       the logic's Icarus bench
    benches/    plain ngspice decks, one a bench              tests/    tcltest suite, cases, faults
    scripts/    Tcl measurements (scripts/measure.tcl)        doc/      datasheet, review table, failures
    signoff/    configurations, locked limits copies, pending
    model/      Verilog-A model, one block a file             flow/     the stock flow's settings and SDC
