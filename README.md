# pitch-dew

pitch-dew is a capacitance-to-count humidity readout IP for a 13.56 MHz NFC sensor tag, in SKY130 at
1.8 V (1.62 to 1.98 V, 0 to 70 °C). A current-mode sub-1 V bandgap sets V_REF = 0.900 V and, from the same
PTAT-plus-CTAT current, a trimmed charge current near 100 nA. A parasitic-cancelling capacitance-to-time
conversion charges the sensor and counts the recovered carrier: one comparator makes both threshold
crossings, so the count follows C_RH·V_REF·f/I_charge, ignores both parasitics, and its offset only scales
the gain. At 30% RH it gives 2660 counts after trim; the 12-bit COUNT saturates at 4095.

Everything here is schematic-level: no block is drawn yet. The specification, its locked rows and the plan
live in the project's shared documents (the specification, the architecture, the design review and the
tool notes).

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
| pd_bgr_core | cells/pd_bgr_core.spice | Banba core, three 1 µA branches of cascoded PMOS units, Q1:Q2 = 1:8, all resistors counts of one res_high_po unit, start-up that releases on the PTAT drop across R1 and holds the amplifier's tail on until then |
| pd_bgr_ea | cells/pd_bgr_ea.spice | two-stage Miller amplifier, low-Vt input pair of 900 µm² a side in its own well, 30 pF MIM compensation |
| pd_ichg | cells/pd_ichg.spice | cascoded charge source, 37 + 1/2/4/8/16 units of 1.953 nA, every ratio a count of one device geometry; DUMP sink |
| pd_cmp | cells/pd_cmp.spice | low-Vt PMOS-input comparator behind matched NMOS level shifters, preamplifier plus current-comparison stage |
| pd_sw | cells/pd_sw.spice | S0..S4: transmission gates with half-size dummies, make-before-break steering of ICH, matched dummy load on Y |
| pd_bgr, pd_afe | cells/pd_bgr.spice, cells/pd_afe.spice | levels above (core + amplifier; all five blocks), included by the benches |
| pd_logic | rtl/pd_logic.sv | the sequence RESET, PRE, ELIM, MEAS, DONE with break-before-make gaps; PRE ends asynchronously on cmp |

Ports of the IP: VDDA, VSSA, VDDD, VSSD, CLK, RST_N, START, TRIM[4:0] (default 01101), X, Y, VREF,
COUNT[11:0], DONE, ERR, READY. START: a synchronised rise of START while READY and idle (or in DONE)
starts one conversion; START must return low before its next rise counts; minimum pulse width, high and
low, two carrier cycles. READY rises 2048 cycles after reset release. ERR marks a conversion that timed
out (COUNT = 4095). The count assumes an unbroken carrier: a pause of k cycles during the measurement
lowers COUNT by k (the logic cannot see it; a carrier monitor is planned beyond the specification).

## Results

Every figure is schematic unless it says model; none is extracted yet (nothing is drawn). Each names the
command that made it; `signoff sim` runs are from the project's root after `make cosim`.

| row (limit) | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|
| count_typ: count at 30% RH, code 01101 (2580.2 to 2739.8, tt; aim 2719 to 2729) | 2724 (interval 2723.19 counts) | | | schematic, whole circuit; `signoff run signoff/pitch_dew.toml` (CI run of commit bad9172, conv at tt) |
| count_corners: the same at every corner (1968.4 to 3617.6) | 2724 | 3013 | 2417 | schematic, whole circuit; the same CI run, conv at each corner |
| parasitic_shift: shift of the interval, both parasitics halved (at most 2 counts) | 0.108 (−0.108) | 0.081 (−0.081) | 0.014 (+0.014) | schematic, whole circuit; same runs (signed shift in brackets) |
| V_X − V_Y after PRE (design budget 50 µV) | 1.8 µV (3.6 at half) | 1.4 µV (3.3) | 2.4 µV (5.2) | schematic, whole circuit; same runs |
| idd_meas: VDDA current during MEAS (at most 12 µA, tt) | 8.36 µA | 7.49 µA | 9.45 µA | schematic, whole circuit, average from the transient; same runs |
| vref_tc: V_REF box TC, 0 to 70 °C (at most 75 ppm/°C) | 16.1 | 14.7 | 23.6 | schematic (extracted once drawn); `signoff sim ... bgr_tc --corner C` |
| V_REF at the corner's temperature (0.900 V) | 0.90033 V | 0.90046 V | 0.90020 V | schematic; same runs |
| loop_pm: bandgap loop phase margin (at least 55°) | 77.9° | 77.1° | 78.9° | schematic, double injection at VBP with every load; `signoff sim ... bgr_loop --corner C` |
| loop gain at low frequency; unity-gain frequency | 61.6 dB; 13.1 kHz | 63.1 dB; 13.1 kHz | 58.5 dB; 12.6 kHz | schematic; same runs |
| vref_spread: V_REF error, mean ± 3σ of 30 fixed-seed samples (±4%; stretch ±2.5%) | −3.19% to +3.70% (σ 1.15%): met; stretch missed | | | schematic; `signoff sim ... bgr_mc --corner tt --samples 30` |
| startup: V_REF within 1% after 1 µs and 1 ms ramps, worst, 30 samples (at most 100 µs) | 44.3 µs | 70.8 µs | 61.8 µs | schematic; `signoff sim ... bgr_start --corner tt,ss_cold,ff_hot --samples 30` |
| final V_REF after the ramps against 0.900 V (project's row, within ±5%) | −1.84% to +2.66% | −1.91% to +2.75% | −1.73% to +2.53% | schematic; same runs |
| amplifier pair and tail, smallest V_SD − V_SDsat (design budget 100 mV at ss_cold) | 431 mV | 116 mV | 207 mV | schematic; `signoff sim ... bgr_tc --corner C` |
| comparator pair and tail balanced at V_REF, smallest V_SD − V_SDsat | 142 mV | 223 mV | 37 mV (thin, listed in signoff/pending) | schematic; same runs |
| logic_bench, logic_reset: failed checks; unknown outputs after reset (0; 0) | 0; 0 (59 checks) | | | Icarus, RTL with a behavioural front end; `make logic-bench` |
| trim, model_agree, trim_drift, flow rows | not built | | | signoff/pending |

Simulation time of the whole circuit (a benchmark, not a test): one conv run, two conversions in one
transient of about 1.15 ms (the 151 µs wait for READY, the nominal conversion, then the one at half
parasitics), took 24.7 minutes of wall time on one ngspice thread at tt, in the CI run of commit bad9172
(8 cores shared with the other benches; file times of the run's deck and log): about 12 minutes a
conversion, against the 5 minutes aimed at. The cost is the carrier's edges (about 34 time points a cycle
at reltol 1e-3) times some 200 transistors; it stands in signoff/pending. The whole CI run took 25 minutes.

## Commands

    make count     # builds the logic's simulation view and runs the whole circuit at tt: one conversion
                   # at nominal parasitics and one at half; prints the count and the interval
    make test      # builds everything from source, runs the Tcl test suite (tests/all.tcl) and
                   # `signoff run` on each configuration in signoff/, then prints signoff/pending

`.ci/run` installs what the project uses, calls `make test` and ends with 'N passed, N failed'.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`); it is not
part of this repository. `signoff run signoff/pitch_dew.toml` judges every row of the specification at the
typical, slow-cold and fast-hot corners, with fixed-seed mismatch where matching matters. Its last line
is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending, the list of rows not met and parts not built yet, which `make test` prints.

## Layout of the repository

    cells/      hand-written SPICE, one block a file          rtl/      the logic (SystemVerilog)
    benches/    plain ngspice decks, one a sign-off bench      tb/       the logic's Icarus bench
    scripts/    Tcl measurements (scripts/measure.tcl)         tests/    tcltest suite, cases, faults
    signoff/    configuration, locked limits copy, pending     docs/     review table, failures
