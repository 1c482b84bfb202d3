# pitch-dew

pitch-dew is a capacitance-to-count humidity readout IP for a 13.56 MHz NFC sensor tag, in SKY130 at
1.8 V (1.62 to 1.98 V, 0 to 70 °C). A current-mode sub-1 V bandgap sets V_REF = 0.900 V and, from the same
PTAT-plus-CTAT current, a trimmed charge current near 100 nA. A parasitic-cancelling capacitance-to-time
conversion charges the sensor and counts the recovered carrier: one comparator makes both threshold
crossings, so the count follows C_RH·V_REF·f/I_charge, ignores both parasitics, and its offset only scales
the gain. At 30% RH it gives 2660 counts after trim; the 12-bit COUNT saturates at 4095.

The bandgap core and its error amplifier are drawn (layout/, Magic Tcl on the kit's device generators),
extracted and signed off; every bench simulates their extracted netlists. The charge source, the
comparator, the switches and the logic are schematic. doc/datasheet.md is the user guide (a draft until
the behavioural model lands), doc/design_review.rst the review table and doc/failures.md the design
failures met. The specification, its locked rows and the plan are the project's shared documents.

## Block diagram

    CLK ─1 kΩ─► clock buffer ─► pd_logic (SystemVerilog: sequencer, 13-bit phase timer, two-flop
    RST_N, START ───────────►   synchroniser, 12-bit saturating counter) ─► COUNT[11:0], DONE, ERR, READY
                                      │ S0..S4 (kit buffers)            ▲ cmp (kit buffer)
      ┌───────────────────────────────▼─────────────────────────────────┼──────────────────────────┐
      │ pd_bgr_core ─VA,VB─► pd_bgr_ea ─VBP─► core mirrors               │                          │
      │   Q1:Q2 = 1:8 pnp_05v5, R1, R2a/b, R_out (res_high_po units),    │                          │
      │   start-up on sensed PTAT current ─────────► VREF ───────────► pd_cmp (INM)                 │
      │   VBP, VBPC ─► pd_ichg (TRIM[4:0]) ─ICH─► pd_sw ─A─┬─S1─ X ─────► pd_cmp (INP)               │
      │                                       S0 or DUMP   └─S2─ Y      S3: X to 0, S4: Y to 0       │
      └────────────────────────────────────────────────────────────────────────────────────────────┘
                   X ──┤C_RH├── Y;  C_p1 from X and C_p2 from Y to ground (the sensor, outside the IP)

| block | file | what |
|---|---|---|
| pd_bgr_core | cells/pd_bgr_core.spice, layout/pd_bgr_core.tcl | Banba core, three 1 µA branches of eight cascoded W=8 L=20 PMOS units, Q1:Q2 = 1:8, every resistor a count of one res_high_po unit, start-up that releases on the PTAT drop across R1 |
| pd_bgr_ea | cells/pd_bgr_ea.spice, layout/pd_bgr_ea.tcl | two-stage Miller amplifier, low-Vt input pair of 1800 µm² a side in its own well, 30 pF MIM compensation |
| pd_ichg | cells/pd_ichg.spice | cascoded charge source, 37 + 1/2/4/8/16 units of 1.963 nA (three core units into 191), every ratio a count of one device geometry; start-up kick; DUMP sink |
| pd_cmp | cells/pd_cmp.spice | regular-Vt PMOS pair behind matched lvt NMOS followers, linear diode-loaded preamplifier, 2:1 current-comparison stage; lag about 0.3 µs |
| pd_sw | cells/pd_sw.spice | S0..S4: transmission gates with half-size dummies, make-before-break steering of ICH, S3, S4 and dummies on VSSA, dummy load on Y |
| pd_bgr, pd_afe | cells/pd_bgr.spice, cells/pd_afe.spice | levels above (core and amplifier; all five blocks), included by the benches |
| pd_logic | rtl/pd_logic.sv | RESET, PRE, EQ, ELIM, MEAS, DONE with break-before-make gaps; PRE's end opens S0 asynchronously on cmp, S1 and S2 stay closed through EQ |

Ports of the IP: VDDA, VSSA, VDDD, VSSD, CLK, RST_N, START, TRIM[4:0] (default 01101), X, Y, VREF,
COUNT[11:0], DONE, ERR, READY. The datasheet describes each pin, the sequence and the timing of START.

## Results

Every figure says whether it comes from the schematic or the extracted layout (the core and the amplifier
are extracted in every configuration; "extracted" below means those two, with the other blocks as
schematic). *CI* is the sign-off of commit b3bb973 in .ci/run; *sim* is `signoff sim
signoff/pitch_dew.toml BENCH --corner C` from the project's root after `make all`.

| row (limit) | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|
| vref_tc: V_REF box TC, 0 to 70 °C (at most 75 ppm/°C) | 16.2 | 14.6 | 26.4 | extracted; CI (pitch_dew.toml and pd_bgr_core.toml) |
| V_REF at the corner's temperature (0.900 V) | 0.90021 V | 0.90037 V | 0.90022 V | extracted; sim bgr_tc |
| loop_pm: bandgap loop phase margin (at least 55°) | 70.9° | 70.3° | 71.8° | extracted; CI (pitch_dew.toml and pd_bgr_ea.toml) |
| loop gain at low frequency; unity-gain frequency | 61.9 dB; 14.6 kHz | 63.2 dB; 14.5 kHz | 58.9 dB; 14.1 kHz | extracted; CI (bgr_loop's log) |
| vref_spread: V_REF error, mean ± 3σ of 30 fixed-seed samples (±4%; stretch ±2.5%) | −1.51% to +1.90% (σ 0.57%): met, stretch met | | | extracted; CI. 300 samples: −1.99% to +2.10% (σ 0.68%), sim bgr_mc --samples 300 |
| startup: V_REF within 1% after 1 µs and 1 ms ramps, worst of 30 samples (at most 100 µs) | 55.3 µs | 50.8 µs | 51.3 µs | extracted; CI |
| startup_final (project's row): final V_REF against 0.900 V (±5%) | −1.51% to +1.16% | −1.57% to +1.16% | −1.40% to +1.18% | extracted; CI |
| ich_settle (project's row): charge current at READY against its final value (±0.1%) | −0.0003% | +0.0015% | −0.0009% | extracted; CI (worst of 30 samples) |
| count_typ: count at 30% RH, code 01101 (2580.2 to 2739.8, tt; aim 2719 to 2729) | 2721 | | | extracted; CI |
| count_corners: the same at every corner (1968.4 to 3617.6) | 2721 | 3009 | 2414 | extracted; CI |
| parasitic_shift: shift of the interval, both parasitics halved (at most 2 counts) | 0.353 (−0.35) | 0.339 (−0.34) | 0.203 (−0.20) | extracted; CI (signed shift in brackets) |
| split_shift (project's row): shift of the interval, C_p1 alone halved (at most 2 counts) | 0.502 (+0.50) | 1.017 (+1.02) | 0.380 (+0.38) | extracted; CI (signed shift in brackets) |
| V_X − V_Y after EQ, nominal / C_p1 halved (design budget 50 µV) | 0.03 / −10.1 µV | −0.03 / −4.5 µV | 0.11 / −23.4 µV | extracted; CI |
| idd_meas: VDDA current during MEAS (at most 12 µA, tt) | 10.43 µA | 9.18 µA | 12.03 µA | extracted; CI, average from the transient |
| comparator pair and tail balanced at V_REF, smallest V_SD − V_SDsat (design budget 100 mV) | 318 mV | 119 mV | 534 mV | schematic comparator; sim bgr_tc (111 mV or more at the crossings, datasheet) |
| logic_bench, logic_reset: failed checks; unknown outputs after reset (0; 0) | 0; 0 (64 checks) | | | Icarus, RTL with a behavioural front end; `make logic-bench` |
| pd_bgr_core and pd_bgr_ea drawn: DRC, LVS, their row at every corner, planted fault | SIGNOFF PASS each | | | extracted; CI (pd_bgr_core.toml, pd_bgr_ea.toml) |
| trim, model_agree, trim_drift, flow rows | not built | | | signoff/pending |

The block benches (ichg, cmp, sw) and the figures at the four crossings of the supply, temperature and
process ranges are tabled in the datasheet, section "Operating conditions".

### Run times

| run | wall time | source |
|---|---|---|
| signoff run signoff/pd_bgr_core.toml | 38 s | CI |
| signoff run signoff/pd_bgr_ea.toml | 33 s | CI |
| signoff run signoff/pitch_dew.toml | 79.7 min | CI; set by conv, three whole-circuit conversions at each corner in parallel |
| .ci/run, whole | 79.7 min | CI, on 8 cores |
| conv, three conversions and the 151 µs wait for READY, each corner on one thread | tt 77.1, ss_cold 78.7, ff_hot 62.7 min | CI, the three corners side by side |

A whole-circuit conversion takes about 23 minutes on one ngspice thread, against the 5 minutes aimed at:
the carrier's edges set about 34 time points a cycle, and the extracted core (303 resistor units and
1,562 coupling capacitors) makes each point dearer. KLU was about a fifth faster but solved MEAS wrongly at
ff_hot (design failure 39), and device bypass corrupts the operating point; both were dropped. The aims stand in signoff/pending.

## Commands

    make layout        # the GDS of the drawn blocks into build/layout/ (Magic, from layout/*.tcl)
    make count         # the whole circuit at tt: conversions at nominal parasitics, C_p1 halved and
                       # both halved; prints the count and the interval
    make test          # builds everything from source, runs the Tcl test suite (tests/all.tcl) and
                       # `signoff run` on each configuration in signoff/ side by side, then prints
                       # signoff/pending
    make crossings     # each block's short bench at the crossings of the ranges (outside CI)
    make vref-shares   # each device group's share of the V_REF spread (outside CI)
    make sweep-split   # conversions at uneven splits of the parasitics at every corner (outside CI);
                       # writes doc/split_sweep.md, failures too

`.ci/run` installs what the project uses, calls `make test` and ends with 'N passed, N failed'.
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
