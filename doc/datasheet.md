# pitch-dew datasheet

pitch-dew turns the capacitance of a humidity sensor into a count of the 13.56 MHz carrier of an NFC tag.
You connect the sensor between X and Y, feed the recovered carrier to CLK and pulse START. The IP charges
the sensor from a trimmed current of about 100 nA, compares the sensor node with its own 0.900 V bandgap
reference, and counts carrier cycles while X charges across C_RH alone. At 30% RH the count is 2660 after
trim, and it ignores the sensor's parasitic capacitances to ground. The IP is built in SKY130 for 1.8 V.

## Block diagram

    CLK (carrier) ──────────►   pd_logic (sequencer, 13-bit phase timer, two-flop synchroniser,
    RST_N, START ───────────►   12-bit saturating counter) ─► COUNT[11:0], DONE, ERR, READY
                                      │ S0..S4 (kit buffers)            ▲ cmp (kit buffer)
      ┌───────────────────────────────▼─────────────────────────────────┼──────────────────────────┐
      │ pd_bgr_core ─VA,VB─► pd_bgr_ea ─VBP─► core mirrors               │                          │
      │   Q1:Q2 = 1:8 pnp_05v5, R1, R2a/b, R_out (res_high_po units),    │                          │
      │   start-up on sensed PTAT current ─────────► VREF ───────────► pd_cmp (INM)                 │
      │   VBP, VBPC, VA ─► pd_ichg (TRIM, TC) ─ICH─► pd_sw ─A─┬─S1─ X ──► pd_cmp (INP)               │
      │                                       S0 or DUMP   └─S2─ Y      S3: X to 0, S4: Y to 0       │
      └────────────────────────────────────────────────────────────────────────────────────────────┘
                   X ──┤C_RH├── Y;  C_p1 from X and C_p2 from Y to ground (the sensor, outside the IP)

## How it counts

One charge current I_ch charges X, and one comparator compares V_X with V_REF. A conversion runs through
these phases, in carrier cycles of 73.75 ns:

| phase | cycles | S0 | S1 | S2 | S3 | S4 | ends when |
|---|---|---|---|---|---|---|---|
| RESET | 64 or more | dump | on | on | on | on | the comparator has been seen low and 64 cycles have passed |
| gap | 1 | dump | off | off | off | off | |
| PRE | up to 8191 | on | on | on | off | off | the comparator rises; S0 opens at once, with no clock edge |
| EQ | 128 | dump | on | on | off | off | X and Y have settled to one voltage with no current in the switches |
| gap | 1 | dump | off | off | off | off | |
| ELIM | 16 | dump | off | off | off | on | |
| MEAS | up to 8191 | on | on | off | off | on | the comparator rises after it has been seen low |
| DONE | | dump | on | on | on | on | the next START |

PRE charges X and Y together to V_REF. ELIM grounds Y, so X falls to C_p1 V_REF / (C_p1 + C_RH). MEAS then
charges X alone until it reaches V_REF again, which takes C_RH V_REF / I_ch whatever C_p1 and C_p2 are:

    N = C_RH V_REF f / I_ch          C_RH = 21.80 pF at 30% RH, V_REF = 0.900 V, I_ch = 98.5 nA at code 01101

The charge current is a count of the core's mirror units less a copy of V_BE across a resistor of the
core's own material (see Charge source), so V_REF and the charge current come from one core and the
count follows R_out, the mirror ratio and, with a weight of about −0.16, the ratio V_BE / V_REF. The
production trim at 27 °C takes out their spread, and the temperature code keeps the count flat over 0 to
70 °C.

The comparator's offset moves both crossings alike and only scales the gain. Its delay does not cancel
in full: PRE overcharges X and Y for the comparator's lag t_d, and the interval gains
t_d C_p2 / (C_p1 + C_p2), which moves when the parasitics split unevenly. The comparator is therefore
built for a short lag (about 0.4 µs) rather than a small offset, and EQ keeps the switches' on-resistance
out of the voltage that C_RH holds after PRE. At the split that the sensor is built for (C_p1 = C_p2)
halving both parasitics shifts the count by 0.2 to 0.3; C_p1 or C_p2 halved alone by up to 1.4 (CI on
fd06c81), and a 4:1 split by up to 2.1 counts at ss_cold (doc/split_sweep.md, make sweep-split on
745a24d, transistors).

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog blocks; VDDA's current is the supply current of the specification |
| VDDD, VSSD | supply | logic, switch drivers and the kit cells at the logic's edge |
| CLK | input | recovered 13.56 MHz carrier |
| RST_N | input | asynchronous reset, released through two flops |
| START | input | a synchronised rise while READY and idle (or in DONE) starts one conversion; high and low for at least two carrier cycles |
| TRIM[4:0] | input | charge current code, static; 01101 is nominal, each step 2% |
| TC[2:0] | input | temperature code of the charge current, static; 100 is the design default, and open pins read 100 once the reference runs |
| X, Y | analog | sensor terminals; X carries the charge current |
| VREF | output | 0.900 V from about 0.9 MOhm, for capacitive loads only. READY's delay assumes no capacitor on VREF: a capacitor C there settles with a time constant of about 0.9 MOhm × C, which READY does not wait for. |
| COUNT[11:0] | output | result, saturating at 4095, valid while DONE is high |
| DONE | output | the conversion has ended |
| ERR | output | the conversion timed out (COUNT = 4095) |
| READY | output | 2048 cycles (151 us) after the reset's release, when the reference and the charge current have settled |

The count assumes an unbroken carrier. A pause of k cycles during MEAS lowers COUNT by k, which the logic
cannot see.

### Carrier input

The carrier bench runs two conversions in one transient on one sensor, a sixteenth of the real one: the
first on an ideal digital clock, the second on a 13.56 MHz pulse with 2 ns edges through 1 kOhm into a
kit clkbuf_16 on transistors, which clocks the logic from before START to DONE. Whole circuit on
transistors, core and amplifier extracted (sim carrier on 745a24d, `signoff sim signoff/pitch_dew.toml
carrier --corner tt,ss_cold,ff_hot -j 3`; CI runs tt, the row carrier_diff):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| count, digital clock / carrier | 178 / 178 | 199 / 199 | 156 / 156 |
| interval, carrier less digital clock (counts) | +0.008 | −0.083 | +0.047 |
| buffer delay, rise / fall (ns) | 0.37 / 0.56 | 0.67 / 0.87 | 0.23 / 0.38 |
| duty cycle at the logic's clock | 50.26% | 50.27% | 50.20% |
| VDDD current of the buffer, average (uA) | 6.28 | 5.58 | 8.20 |
| VSSD lift during MEAS, peak (mV) | 0.85 | 0.50 | 1.05 |

## Operating conditions

| quantity | range |
|---|---|
| supply VDDA, VDDD | 1.62 to 1.98 V. Hold VDDA and VDDD steady from START to DONE. The count is characterised with static supplies only, and V_REF and the charge current follow a supply that steps or ripples during a conversion, which moves the count by many counts. |
| temperature | 0 to 70 °C |
| carrier | 13.56 MHz |
| sensor | C_RH = 21.54 pF (1 + 0.0004 RH/%), 17.09 pF from each terminal to ground |

The sign-off corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, 0 °C, resistors and capacitors high) and
ff_hot (ff, 1.98 V, 70 °C, resistors and capacitors low). Each block's short bench was also run once at
four crossings of the ranges, which pair a process corner with the other end of supply or temperature,
or the passives against the transistors:

| crossing | process | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_lowv_cold | ss | 1.62 V | 0 °C | typical |
| ff_lowv_hot | ff | 1.62 V | 70 °C | typical |
| ss_passlow_highv_hot | ss | 1.98 V | 70 °C | low |
| ff_passhigh_lowv_cold | ff | 1.62 V | 0 °C | high |

### The count against the supply

A tag's rectified supply moves with the reader's field, and the trim at 1.8 V cannot hold a count that
follows it. The bench conv_supply runs the whole circuit on transistors at 1.62, 1.8 and 1.98 V (VDDA and
VDDD together, side by side), at the corner's temperature, 30% RH, default codes; the row count_supply
holds the larger change of the measured interval against 1.8 V to 0.05% at tt (the aim is 0.02%, half a
count). Hold VDDA and VDDD steady from START to DONE. The count is characterised with static supplies
only, and V_REF and the charge current follow a supply that steps or ripples during a conversion, which
moves the count by many counts.

| corner | interval at 1.62 / 1.8 / 1.98 V (counts) | larger change | run |
|---|---|---|---|
| tt, 27 °C | 2725.0 / 2724.7 / 2724.7 | +0.0095% | sim conv_supply on e94411a |
| ss, 0 °C | 3050.9 / 3050.6 / 3050.3 | −0.0116% | sim conv_supply on 65c68ad |
| ff, 70 °C | 2370.2 / 2370.0 / 2369.8 | −0.008% | sim conv_supply on 65c68ad |

Before the repair the count fell 0.24% from 1.8 to 1.62 V at tt (2715.9 / 2722.6 / 2726.4 counts, sim
conv_supply on 7183166): 0.17% from the charge source's CTAT copy (its amplifier's offset and the series
switches of its TC groups) and 0.07% from the comparator's offset (design failures 63 to 69 and 71). The charge
current alone moves at most 0.008% for 5% of supply at any corner (ichg_supply), about 0.006% of which
is ngspice's gmin across the output units' drain junctions.

The drift over 0 to 70 °C at each supply (make conv-temp-supply at tt, the same whole-circuit conversion
at 0, 27 and 70 °C; the aim is 0.25% at each):

| supply | interval at 0 / 27 / 70 °C (counts) | drift over 0 to 70 °C |
|---|---|---|
| 1.62 V | 2726.2 / 2725.0 / 2730.2 | 0.193% |
| 1.80 V | 2726.1 / 2724.7 / 2729.9 | 0.189% |
| 1.98 V | 2725.9 / 2724.7 / 2729.8 | 0.187% |

(make conv-temp-supply on 2c477b1.) The supply moves the interval by −0.005%, +0.010% and +0.013% at 0,
27 and 70 °C (the larger change against 1.8 V). The bow has both ends high, as before the change, but
its hot end rose: the drift at 1.8 V was 0.12% before (2725 / 2723 / 2727 counts, CI on fd06c81).

### Block figures at the corners and crossings

Reference (bgr_tc, the core and the amplifier extracted from their layouts, loaded by the charge source
and the comparator). tc_ppm is the box method over 0 to 70 °C; ea_vsd_mv is the smallest V_SD of the
amplifier's tail and upper pair devices (their V_SDsat is 66 to 110 mV); cmp_sat_margin_mv is the
smallest V_SD − V_SDsat of the comparator's pair and tail, balanced at V_REF.

| corner | V_REF (V) | tc_ppm (ppm/°C) | ea_vsd_mv | cmp_sat_margin_mv |
|---|---|---|---|---|
| tt | 0.90021 | 16.2 | 486 | 318 |
| ss_cold | 0.90037 | 14.6 | 247 | 119 |
| ff_hot | 0.90022 | 26.4 | 275 | 534 |
| ss_lowv_cold | 0.89988 | 15.0 | 239 | 114 |
| ff_lowv_hot | 0.90026 | 22.4 | 279 | 188 |
| ss_passlow_highv_hot | 0.90038 | 16.0 | 403 | 451 |
| ff_passhigh_lowv_cold | 0.89931 | 20.3 | 407 | 111 |

Comparator (cmp, biased from the extracted reference, input on 38.9 pF through 1 kOhm, output into the
kit buffer). The lag runs from the input crossing V_REF plus the offset to the buffer's output crossing
half the supply, on ramps from 0.4 V (MEAS) and from 0 V (PRE). The table holds the crossings only
(make crossings on e94411a).

| crossing | offset (mV) | lag, MEAS 2.57 / 3.22 / 3.30 mV/us (ns) | lag, PRE 2.93 / 3.81 / 5.85 mV/us (ns) |
|---|---|---|---|
| ss_lowv_cold | +0.1 | 421 / 416 / 415 | 418 / 412 / 401 |
| ff_lowv_hot | −0.5 | 496 / 481 / 479 | 487 / 470 / 443 |
| ss_passlow_highv_hot | −0.1 | 479 / 464 / 463 | 470 / 454 / 432 |
| ff_passhigh_lowv_cold | −0.3 | 485 / 469 / 468 | 476 / 458 / 432 |

Charge source (ichg, biased from the reference, output held at 0.6 V). The currents are in nA. TC 000 /
111 is the code-01101 current with the TC code at its ends (100 elsewhere). The supply column is the
change of the code-01101 current at 0.95 and 1.05 times the corner's supply, and F − V_A is the CTAT
copy's static error, the largest magnitude at 0.95, 1 and 1.05 times the supply.

| corner | code 00000 | D0 / D1 / D2 / D3 / D4 | code 01101 | TC 000 / 111 | supply (%) | F − V_A (mV) | R_out, smallest step (GOhm) | DUMP (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 72.50 | 1.957 / 3.915 / 7.830 / 15.66 / 31.32 | 97.95 | 100.15 / 96.30 | −0.0061 / +0.0060 | 0.038 | 14.4 / 14.3 | 0.485 |
| ss_cold | 64.77 | 1.749 / 3.497 / 6.995 / 13.99 / 27.98 | 87.50 | 89.61 / 85.92 | −0.0065 / +0.0056 | 0.055 | 14.4 / 14.3 | 0.526 |
| ff_hot | 83.36 | 2.250 / 4.500 / 9.000 / 18.00 / 36.00 | 112.61 | 114.83 / 110.94 | −0.0076 / +0.0076 | 0.026 | 14.4 / 13.8 | 0.429 |
| ss_lowv_cold | 73.65 | 1.989 / 3.977 / 7.955 / 15.91 / 31.82 | 99.50 | 101.91 / 97.70 | −0.0064 / +0.0049 | 0.055 | 14.4 / 14.3 | 0.531 |
| ff_lowv_hot | 71.07 | 1.919 / 3.837 / 7.675 / 15.35 / 30.70 | 96.02 | 97.92 / 94.59 | −0.0070 / +0.0069 | 0.034 | 14.5 / 14.4 | 0.422 |
| ss_passlow_highv_hot | 86.29 | 2.329 / 4.659 / 9.318 / 18.64 / 37.27 | 116.57 | 118.83 / 114.88 | −0.0064 / +0.0062 | 0.029 | 14.3 / 13.7 | 0.467 |
| ff_passhigh_lowv_cold | 62.52 | 1.688 / 3.376 / 6.752 / 13.50 / 27.01 | 84.47 | 86.54 / 82.92 | −0.0059 / +0.0060 | 0.047 | 14.4 / 14.4 | 0.489 |

These come from `signoff sim signoff/pitch_dew.toml ichg --corner CORNER` (tt, ss_cold, ff_hot, on
e94411a) and `signoff sim benches/crossings.toml ichg --corner CROSSING` (make crossings on e94411a).
R_out is the simulator's, not the circuit's: ngspice puts gmin (1 pS) across the drain junction of each of the 68 output units at ICH,
68 pS or 14.7 GOhm. The same conductance carries 0.006% of the supply column (68 pS times 5% of the
supply, against the current), because the units' drain-to-well voltage moves with the supply while the
output is held at 0.6 V. What remains of the supply column is within 0.002% at every corner.

The copy's loop (ichg_loop) overshoots 0.71%, 0.03% and 2.22% after a 10 mV step of VA at tt, ss_cold
and ff_hot (sim on e94411a), with 0.04 dB of peaking at ff_hot, none at tt and ss_cold, and a bandwidth
of 144 to 198 kHz; at the crossings it overshoots 0.17% to 1.40% with no peaking and a bandwidth of 146
to 190 kHz (make crossings on e94411a).

Switches (sw, gates driven through kit buffers). The on-resistances are at 0.9 V for S0 to S2 and at 0 V
for S3 and S4, in kOhm; the leakages of the open switches with 0.9 V across are in pA (ngspice puts 1 pS
across every junction, so below about 1 pA the figure is the simulator's); the charges are in fC, into X
and Y when S1 and S2 open after EQ, and into Y when S4 opens.

| corner | R_on S0 / S1 / S2 / S3 / S4 | leakage S1 / S2 / S3 / S4 | charge X / Y, S4 |
|---|---|---|---|
| tt | 14.8 / 5.28 / 5.28 / 2.63 / 2.63 | 0.23 / 0.23 / 0.09 / 0.09 | −1.37 / −1.35, +0.04 |
| ss_cold | 48.3 / 24.3 / 24.3 / 2.92 / 2.92 | 0.02 / 0.02 / 1.09 / 1.09 | −0.59 / −0.58, +0.04 |
| ff_hot | 6.68 / 2.62 / 2.62 / 2.60 / 2.60 | 4.56 / 4.56 / 1.80 / 1.80 | −2.88 / −2.82, +0.05 |

Every block works at every crossing and keeps its design budgets there. Two figures sit near their
budgets: X loses about 8.5 pA during MEAS at ff_lowv_hot (S2 and S3 together) against 10 pA, and the
charge that S1 and S2 release into X and Y (0.6 to 2.9 fC) exceeds the 1 fC an edge of the plan. That
charge is nearly equal on X and Y (their difference is 0.01 to 0.05 fC at the corners, 0.52 fC sigma
under mismatch at tt), so it adds a fixed count of 0.2 to 0.4 that does not move with the parasitics.

The figures above come from `signoff sim signoff/pitch_dew.toml BENCH --corner CORNER` for tt, ss_cold
and ff_hot, and `signoff sim benches/crossings.toml BENCH --corner CROSSING` for the crossings, on the
schematic of every block but the drawn core and amplifier.

## Trimming

The count follows R_out over the mirror ratio of the charge source, and res_high_po spreads by about
±15% over the process, so every tag is trimmed once, in production, at 1.8 V and 27 °C with its own
sensor attached. Set the temperature code first, then search TRIM[4:0], since each TC step moves the
count by about 0.6%.

1. Leave TC[2:0] at 100, the design default (open pins read 100), or set the code found below.
2. Hold the sensor at a known humidity (30% RH here) and take one conversion with the default code 01101.
3. Set the bits from D4 down. Keep a bit while the count stays above the target (2660 at 30% RH), since the
   count falls as the code rises.
4. Of the two codes around the target, keep the one whose count is nearer to it, and store both codes
   for the tag.

The codes are never searched again: a trimmed tag lives on every supply and temperature with its stored
codes. Each TRIM step adds one array unit (1.96 nA in tt), 2% of the nominal current but 1/(37 + code) of
the current at the code reached, so a step moves the count by 2.7% at codes 00000 and 00001 and by 1.5% at
11111. Rounding to the nearer code alone then leaves up to ±1.35% at the bottom of the range and ±0.74%
at the top, before the supply and temperature move the count.
The codes run from 00000 (0.74 of nominal current) to 11111 (1.36), which covers the process corners, the
mismatch and C0 within ±15%. At ff_hot with C0 of 0.85 the bottom code is close: in CI on 504ab4d the
worst of 30 mismatch samples ends at 00000 with +1.28% (+1.466% in CI on fd06c81, doc/trim.md).

### The temperature code

TC[2:0] sets how much of the CTAT copy is taken from the charge source's bank. A higher code gives less
current and a count that rises less with temperature: each step lowers the count's change from 27 to
70 °C by about 0.08% and raises its change from 27 to 0 °C by about 0.05%. The trimmed count's drift over
0 to 70 °C, the largest count less the smallest over the count at 27 °C, is tabled below (model, `make
temperature` on e94411a, count and measured interval; doc/temperature.md).

| TC code | tt (%) | ss_cold (%) | ff_hot (%) |
|---|---|---|---|
| 000 | 0.575 / 0.588 | 0.574 / 0.619 | 0.610 / 0.629 |
| 001 | 0.496 / 0.476 | 0.495 / 0.507 | 0.493 / 0.518 |
| 010 | 0.341 / 0.355 | 0.417 / 0.390 | 0.415 / 0.415 |
| 011 | 0.264 / 0.251 | 0.301 / 0.281 | 0.300 / 0.316 |
| 100 | 0.188 / 0.178 | 0.187 / 0.188 | 0.224 / 0.233 |
| 101 | 0.112 / 0.111 | 0.112 / 0.111 | 0.186 / 0.166 |
| 110 | 0.185 / 0.191 | 0.148 / 0.156 | 0.184 / 0.190 |
| 111 | 0.295 / 0.280 | 0.258 / 0.235 | 0.293 / 0.279 |

The design default 100 keeps the drift within 0.25% at every corner, so most products need no second
temperature. Where you need less, calibrate at a second temperature:

1. Trim at 27 °C with TC 100.
2. Average about 16 conversions at 27 °C and at 70 °C (one count is 0.038%, and the noise about 1.6
   counts rms), and compute e = N70 / N27 − 1.
3. Set TC = 100 + round((e − 0.08%) / 0.08%), within 000 to 111, and search TRIM[4:0] again at 27 °C.

On the model the least drift lies at 101, 101 and 110 at tt, ss_cold and ff_hot: since the charge
source's repair (design failure 75) the default 100 sits one step from the flattest code at tt. Moving
the default by one copy unit moves the count's base by about 0.5%, which the bank's unit count then
re-centres; it is left for the next change of the charge source. The trim still reaches 2660 ± 1.5% at the ends of the TC code at every corner
(model, nominal devices, C0 of 0.85, 1.00 and 1.15; doc/trim_tc.md, made by `make trim-tc` on 2c477b1):
the largest error is +1.165% (tt, TC 000, C0 −15%). TC 000 on a fast die with a small sensor ends at the
bottom TRIM code (ff_hot, C0 −15%: 00000, −0.41%), with no room left for mismatch.

## Results

Every figure names the kind of netlist it comes from: *model* (the behavioural model), *schematic*, or
*extracted* (the core and the amplifier extracted from their layouts, every other block schematic). *CI*
is the sign-off of commit 504ab4d in .ci/run on a clean clone; *sim* is
`signoff sim signoff/pitch_dew.toml BENCH --corner C` on the same sources. The limits are the
specification's.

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
| comparator pair and tail balanced at V_REF, smallest V_SD − V_SDsat (design budget 100 mV) | 318 mV | 119 mV | 529 mV | schematic comparator; sim bgr_tc (111 mV or more at the crossings, see Operating conditions) |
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

## Curves

The plots are made by `make plots` (scripts/plots.tcl, gnuplot) from the files that the runs named in
each caption leave in their run folders.

The count over 0 to 100% RH at tt, on the model with the trimmed code 01110 (`make transfer` on
0cde815). The span is 105 counts, and the count stays within 0.5 counts of the straight line through its
ends, its quantisation; the measured interval strays from its own line by up to 0.9 counts (0.68 in the
record before the logic's 30 ns output delay; the cause is not isolated). The table is in
doc/transfer.md.

![transfer](plots/transfer.png)

V_REF against temperature at the three corners, extracted (sim bgr_tc at tt, ss_cold and ff_hot).

![V_REF against temperature](plots/vref_temp.png)

The trimmed count's error over the 30 mismatch samples and the three sensors (C0 at 0.85, 1.00 and 1.15
of nominal) at tt, ss_cold and ff_hot, model (the trim row in CI on fd06c81, before this change). The
worst was +1.47% at ff_hot, sample 24 with C0 of 0.85, which ends on the bottom code; the table by corner
and C0 is in doc/trim.md (`make trim-sweep`, the same figures). In CI on 504ab4d, with the repaired charge
source and comparator, the trim row reads −1.17% to +1.28% (the plot was not redrawn).

![trimmed count error](plots/trim_error.png)

The trimmed count against temperature at every corner with the default TC code 100, model (`make
temperature` on 0d8a6cb; the plot gives the measured interval's error from 27 °C). The count drifts
0.113, 0.188 and 0.224% at tt, ss_cold and ff_hot (the same in CI on fd06c81, rows trim_drift and
trim_drift_corners), against 3.57% before the charge current took its CTAT copy: the charge current,
four core units less V_A over R3, is now as flat as V_REF, so R_out's +514 ppm/K no longer reaches the
count, and what remains is the curvature of the two. On
transistors, the whole circuit at tt reads 2725, 2723 and 2727 counts at 0, 27 and 70 °C (conv_temp in
CI on fd06c81, 0.12%). doc/temperature.md tables the drift at every TC code.

![trimmed count against temperature](plots/count_temp.png)

The bandgap loop's gain and phase at the three corners, extracted (sim bgr_loop).

![loop gain and phase](plots/loop_gain.png)

One conversion on transistors at tt, from START to DONE (the model bench's whole-circuit conversion
in CI on fd06c81): PRE charges X and Y together to V_REF, ELIM grounds Y so that X falls to
C_p1 V_REF / (C_p1 + C_RH), and MEAS charges X alone until the comparator rises again.

![one conversion](plots/conversion.png)

## Noise and energy

ngspice has no periodic noise analysis and its devices are silent in transient, so the count's noise is
an estimate from .noise (`make noise`, benches/noise.sp and scripts/noise_post.tcl). The bench holds the
comparator at its trip point, with the extracted reference and the charge source in their MEAS state. A
conversion takes the threshold at the PRE and MEAS crossings, τ apart, and the charge current averaged
over the measurement time T:

    dN/N = (v2 − k v1) / ((1 − k) V_REF) − i_ch / I_ch        k = C_X / (C_X + C_RH)

C_X is C_p1 plus the comparator's input capacitance (0.32 pF), so k = 0.444. τ is T plus 147.5 carrier
cycles (the PRE stop, EQ, a gap and ELIM). Each device's noise reaches the threshold and the charge
current through its own pair of transfers, and the estimate weights both with the count's transfer,
cross term included:

    |H| = |(1 − k e^(−jωτ)) / (1 − k) · H_V − (1 − e^(−jωT)) / (jωT)|

Noise that V_REF and the charge current share cancels only in part, even at low frequency: the charge
current is four core units less the CTAT copy, so a change of the core current moves it by about 1.17
times its share of V_REF (the bench's common transfer to V_REF is 0.855 at tt). For the core current,
|H| is about 11.6 × 2πfT below about 100 Hz at tt (1.34 × 2πfT if the common transfer were 1) and 2.2
at 1/(2T). The integration starts at 1 Hz, and slower drift counts as a change of the reading.

| corner | comparator | core | amplifier | charge source | total (counts rms) |
|---|---|---|---|---|---|
| tt | 0.87 | 0.90 | 1.00 | 0.35 | 1.64 |
| ss_cold | 0.90 | 0.97 | 1.01 | 0.39 | 1.71 |
| ff_hot | 0.92 | 0.79 | 0.98 | 0.30 | 1.59 |

(make noise on 65c68ad.) 1.6 counts rms is about 1.5% RH rms on the 105-count span, well above the aim
of 0.5 counts and the plan's budget of 0.1 from the comparator and 0.35 from the reference. Averaging
conversions helps less than the square root of their number, because part of the noise is flicker noise
(see the check on the model below). The largest shares are the core's Q1, the mirror units of the core's
branch B and of the V_REF branch, the amplifier's second-stage NMOS and its NMOS loads, and in the
comparator its input followers, their sinks and the 2:1 mirror devices. About 88% of the comparator's
variance is channel thermal noise above 100 kHz, over its noise bandwidth. Not included: the switches'
sampled thermal noise (about 0.04 counts each at the end of EQ and on Y during MEAS) and the count's
quantisation (0.29 counts rms).

Before this change the totals were 1.59, 1.66 and 1.49 (make noise on 672a837). The comparator's output
stage that takes its offset off the supply (design failure 71) lowered the gain to O2 from 49 to 42 dB
and widened its noise bandwidth: the comparator went from 0.76 to 0.87 counts rms at tt, about 0.05 on
the total, against 0.07% of the count (about 2 counts) that its offset moved from 1.8 to 1.62 V.

Three attempts at the noise were made, each alone at tt with `signoff sim signoff/pitch_dew.toml noise
--corner tt` on 7183166 with one block changed (design failures 72 to 74):

| change | comparator | reference (core, amplifier) | charge source | total | kept |
|---|---|---|---|---|---|
| none (7183166) | 0.76 | 1.40 (0.89, 1.00) | 0.41 | 1.59 | |
| 1. comparator followers and loads at four times their area | 0.67 | 1.40 | 0.41 | 1.55 | the loads; the followers made the lag follow the slope |
| 2. V_REF low-pass at INM, 2.38 MOhm and 5.2 pF | 0.79 | 1.00 (0.65, 0.64) | 0.41 | 1.28 | no: startup at ss_cold |
| 3. turnaround units W=16 L=16 in the charge source | 0.76 | 1.39 | 0.35 | 1.59 | yes, on the repaired charge source |

All three together gave 1.22, 1.25 and 1.17 counts rms at tt, ss_cold and ff_hot (make noise on
653b8e2), the best figure reached; with the low-pass V_REF took 99.7 to 103.2 µs to settle at ss_cold
over 30 samples (bgr_start on 24684b8) against the startup row's 100 µs, since its capacitor loads V_REF
through R_out while the core starts. The aim of 0.5 counts rms is not met. With the comparator at 0.3,
the reference at 0.3 and the charge source at 0.25 the total would be 0.49; even behind a filter that
needs the reference's noise power about ten times lower (most of it between 1 and 10 kHz), which only
the drawn core and amplifier can give, and the comparator's about six times lower, which needs more
current in its followers and pair at the same lag than idd_meas leaves. A filter that holds the startup
row needs a bypass until READY.

### Check on the model

You can check the estimate in transient on the behavioural model with `make noise-check` (outside CI,
about 11 minutes on one thread). The check runs the noise bench on the netlist of its own run, fits each
part of the spectra with a white level and five first-order decades from 1 Hz to 10 kHz, and drives
seeded trrandom sources held for 0.2 µs into the model (benches/lib/model_noise.spice). The four sources
are the comparator's threshold, V_REF's own part, the charge current's own part and the part that both
share, which reaches V_REF through the gain and delay of the bench's common core transfer (0.855 and a
40.8 kHz pole at tt). Between 1 Hz and 100 kHz the fitted sources give 1.43 counts rms against the
estimate's 1.41. The model then runs 200 conversions at 30% RH and code 01101, in four groups of 50 back
to back, one every 532 µs. Each conversion seeds its own draws, and each group starts its flicker decades
from fresh draws of their steady spread.

| tt | counts rms |
|---|---|
| estimate from .noise, 1 Hz up | 1.64 |
| the model's sources through its comparator pole (0.27 MHz) and the hold, predicted | 1.54 |
| model, MEAS interval | 1.47 |
| model, COUNT | 1.51 |
| model with the sources off (8 conversions) | 0.06 |

The model's spread is 10% below the estimate, inside the quarter that the check allows, and 5% below its
own prediction, about the sampling error of 200 conversions (5%). The difference lies above 100 kHz,
where the fit stops: there the estimate holds 0.84 counts rms, nearly all from the comparator over the
bandwidth of its O2 node, while the model's white threshold source passes its comparator's single pole
of 0.27 MHz and the hold, about 0.57. Each source's rms over the run lies within 1% of its size.

| conversions averaged | model | predicted | single ÷ √n |
|---|---|---|---|
| 1 | 1.47 (200 conversions) | 1.54 | |
| 4 | 0.68 (48 means) | 0.78 | 0.73 |
| 16 | 0.36 (12 means) | 0.41 | 0.37 |

The prediction weights the sources' spectra with the kernel of the mean of n conversions 532 µs apart.
It gains 1.98 for 4 conversions and 3.77 for 16, since noise below the averaging rate (about 120 Hz for
16) does not average out. The model's means agree within their sampling error (10% for 48 means, 21% for
12). (make noise-check at tt on 65c68ad, run folder build/signoff/pitch_dew.sim.noise_check, seeds 101 to
300 with the sources on and 1 to 8 with them off; the blocks as the noise bench simulates them, with the
core and amplifier extracted and the charge source, comparator and switches from their schematics. On
103d749, before the repair of the charge source and the comparator: 1.69 counts rms against the
estimate's 1.59.)

### Energy

One conversion at 30% RH, from START to DONE, takes 21.07 nJ at tt. The analog supply draws
10.81 nJ, the routed logic 10.27 nJ, and the buffers between the logic and the switches 2 pJ (the flow
bench in CI on 504ab4d; the logic's power over the transistor conversion's START-to-DONE time). Before
this change it took 20.66 nJ (CI on fd06c81): the repaired charge source's bias branches and the
comparator's output stage add about 0.2 uA (idd_meas 10.97 to 11.20 uA at tt). Between conversions, with the carrier running, the logic
draws 2.84 uW (fd06c81). Kit clock gates stop each group of registers outside the phases that use it, so
only START's synchroniser and the first gate see every carrier edge. The analog and buffer figures come
from the whole circuit on transistors; the logic's from OpenROAD's power report on the routed netlist,
with the gate-level bench's activity over one conversion. The project's aim of 10 nJ is not met: the
analog supply alone exceeds it.

| energy of one conversion, tt | nJ |
|---|---|
| analog supply (VDDA) | 10.81 |
| switch and input buffers (VDDD) | 0.002 |
| logic, routed | 10.27 |
| total | 21.07 |

| logic power at 13.56 MHz (uW) | slow | typical | fast |
|---|---|---|---|
| during a conversion | 16.6 | 19.0 | 23.0 |
| carrier idle | 4.2 | 2.8 | 3.5 |

The slow and fast columns come from flow/power.tcl on the same dumps with slow and fast Liberty
(openroad by hand on a0b5d53); the flow bench gives the typical ones.

## Behavioural model

The model (model/, Verilog-A compiled by OpenVAF) has one file a block:

| file | what it computes |
|---|---|
| pd_ref_model.va | V_REF, the core's mirror current and the CTAT copy, each a quadratic in temperature times a linear supply term |
| pd_ichg_model.va | the 37 base units and five trim groups at TC 100, each with its own measured current, switched by smooth functions of the trim pins; the bank as (1 + s_ctat) times the core current less the TC share times the CTAT copy, with the TC groups' measured weights; output resistance and a soft headroom limit |
| pd_cmp_model.va | a smooth step of INP − INM − offset through one pole that gives the measured lag; no events |
| pd_sw_model.va | the switches as smooth conductances: 100 nA through their resistance drops well under a millivolt, and their charge moves the count by about 0.15 |

Its parameters come from block runs of the transistor blocks, in ngspice on the very netlist that the
sign-off gives each corner and mismatch sample (scripts/pdmodel.tcl): V_REF, the current of code 00000
and what each trim group adds at 0.6 V, the output resistance from 0.2 to 1.0 V, the comparator's offset
and lag from two short ramps, what each TC group takes from the charge current, and V_REF and the charge
current at 0, 35 and 70 °C at TC 000 and 100, which split the current into its core part and its CTAT
copy (the model bench; the trim, whose model runs at 27 °C only, leaves the temperature points and the
TC groups out). The model runs beside the
same compiled logic through d_cosim (Icarus), in the wrapper that the transistor benches use too
(benches/lib/pd_logic_cosim.spice): the carrier is a digital clock inside it, COUNT is held from one
DONE to the next inside the compiled wrapper (tb/pd_logic_cosim.sv), and every output of the logic
reaches the analog blocks 30 ns after its edge, no less than the largest time step, so that no output
cuts a step that the logic has already run through (design failure 49). A model conversion takes 0.72 to
0.94 s on one thread in a trim run and 1.05 to 1.39 s in the model bench (CI on fd06c81), against about
a minute on transistors.

Each block-run point runs in an ngspice session of its own, on the same netlist and seed, so every point
of a sample sees the same mismatch draw. A second operating point in one session started from the first
one's solution and landed at a false state with V_REF near 1.6 V. The running reference does not reach
that state: stepped from the corner's supply to 1.62 V, to 1.98 V and back in 1 µs each, V_REF stays
within 0.03% at tt, ss_cold and ff_hot (sim bgr_step, outside CI).

| corner | model | transistors | difference (row at most 1%) |
|---|---|---|---|
| tt | 2717.8 | 2724.8 | 0.26% |
| ss_cold | 3043.6 | 3050.6 | 0.23% |
| ff_hot | 2363.1 | 2370.1 | 0.30% |

(measured intervals in counts, model bench in CI on 504ab4d)

## Logic implementation

The logic goes through the stock OpenROAD flow for sky130_fd_sc_hd (flow/, `make flow`), timed at the
kit's slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty with a 5% derate. The SDC clocks
CLK at 13.56 MHz and CMP, which clocks the PRE stop flop; the two are asynchronous, and every path
between them passes a two-flop synchroniser. The self-checking bench runs on the RTL, on the synthesised
netlist and on the routed netlist, with the kit's functional cell models.

| figure (limit) | value | run |
|---|---|---|
| worst setup slack, slow and fast, 5% derate (at least 0) | 51.06 ns (slow) | CI, flow bench |
| worst hold slack, slow and fast, 5% derate (at least 0) | 0.102 ns (fast, the synchroniser's first to second flop) | CI, flow bench |
| routing DRC and antenna violations (0) | 0 | CI, flow bench |
| failed checks and unknown outputs after reset: RTL; synthesised netlist; routed netlist (0) | 0, 0; 0, 0; 0, 0 | CI, logic and flow benches |
| cell area after synthesis | 2615 µm² | flow bench (`signoff sim signoff/pitch_dew.toml flow`) before commit f7b5909, same sources |

## Design

### Bandgap core (pd_bgr_core)

A Banba core runs three equal branches of 1.0 uA, each eight PMOS mirror units (W=8 L=20, 125 nA) with
their own W=8 L=2 low-voltage cascodes. Branch A feeds Q1 (one pnp_05v5) beside R2a; branch B feeds R1 in
series with Q2 (eight units) beside R2b; the error amplifier holds V_A = V_B by driving VBP:

    I = V_BE1 / R2 + V_T ln 8 / R1,        V_REF = I R_out

Every resistor is a chain of one res_high_po unit (L = 23.76 um, about 11.7 kOhm): R1 = 10, R2a = R2b = 106
and R_out = 77 units, so V_REF and its temperature coefficient rest on counts, and the poly's own
coefficient cancels in V_REF. The count of the IP follows R_out over the mirror ratio and is trimmed.

VBPC comes from one mirror unit (with no cascode, so that it conducts before VBPC exists) through a 1:1
NMOS turnaround into a weak triode PMOS and a diode copy of the cascode; the mirror units then sit at
V_SD of 0.25 to 0.32 V.

The start-up senses the PTAT drop across R1 with a small comparator (two lvt devices on V_B against one
on E2), so it releases only once the Q2 leg carries about half its current, at any temperature. A
zero-current detector (a leaker gated by V_REF against an NMOS gated by V_A) covers the state in which
nothing conducts. Either raises EN_EA, which holds the amplifier's tail on and pushes its first stage,
so the amplifier pulls VBP down. Released, the start-up draws one mirror unit and a few nA.

### Error amplifier (pd_bgr_ea)

The amplifier is a two-stage Miller design. Its input pair is pfet_01v8_lvt in its own n-well, each side
two W=45 L=20 devices in series (1800 um2 a side). The NMOS mirror load (two W=4 L=20 in series a side) is
cascoded and runs in weak inversion like the pair, so its area was raised at the same V_GS, which the
headroom at ff_hot needs. The second stage drives eight diode-connected mirror units, so the core current
follows it and stays bounded through any transient, and their pull-up outruns the Miller slew on the
30 pF MIM capacitor, so the loop never winds up.

The V_REF spread before trim splits into the shares of the device groups below (sigma of V_REF, schematic
at tt). For the MOS devices, `make vref-shares` raises each device's threshold by 1 mV in turn and weighs
the change of V_REF by that device's sigma(V_T) from the kit; the resistors' and the pnp pair's shares
come from 30-sample runs with every other device's mismatch removed (a scratch configuration, not kept).

| group | share (%) |
|---|---|
| core mirror units | 0.47 |
| amplifier load | 0.35 |
| amplifier input pair | 0.33 |
| amplifier load cascodes | 0.07 |
| resistors | 0.15 |
| pnp pair | 0.06 |
| all MOS devices | 0.68 |

On the extracted core and amplifier, the 30 fixed-seed samples that sign-off judges read −1.51% to
+1.90% (sigma 0.57%), inside the stretch row's ±2.5%, and 300 samples read −1.99% to +2.10% (sigma 0.68%,
`signoff sim signoff/pitch_dew.toml bgr_mc --corner tt --samples 300`). On the schematic, where each
branch's eight units are one grouped instance that draws a different sequence of samples, the same 30
seeds read −2.76% to +3.06%, and 300 samples −2.20% to +2.32% (sigma 0.75%).

### Charge source (pd_ichg)

Four copies of the core's mirror unit (500 nA at tt) feed a 1:1 NMOS turnaround (sixteen cascoded W=16
L=16 units a side, 31 nA a unit; four times the area of W=8 L=8 units at their W/L, which cut the charge
source's noise from 0.41 to 0.35 counts rms) into a diode bank of 215 array units (W=2 L=16 with their own W=2 L=8 cascodes). The
output is 37 base units plus binary groups of 1, 2, 4, 8 and 16 units on TRIM[4:0]: code 01101 gives 50
units, 97.9 nA at tt. Every ratio is a count of devices of one geometry, so the corners' width bias
cancels. A disabled group has its cascode gates at VDDA and neither conducts nor leaks. DUMP is an NMOS
diode that takes the current near 0.45 V while S0 steers it away from X, so the cascodes stay saturated.

The turnaround is a wide-swing mirror: its units' drains sit about 0.17 V under their gate, set by a
small bias stack, so its output cascode keeps 0.27 V when the bank's node VBP2 falls to 0.59 V (ss_cold at
0.95 of its supply). VBP2 follows VDDA, so a plain output cascode would let the supply reach the mirror's
output units. An lvt NMOS holds the output units' drain at its own V_GS instead, and its twin in the bias
stack holds the input units' drain at the same voltage.

The core current falls about 480 ppm/°C, since V_REF = I R_out is flat and R_out rises with res_high_po's
+514 ppm/°C. A count taken with a current that follows the core would follow R_out. The bank therefore
carries the four core units less a CTAT copy. A two-stage amplifier with an lvt NMOS pair holds node F at
the core's V_A (the V_BE of Q1, about 0.66 V at 27 °C, falling 1.9 mV/°C), and an lvt NMOS follower
carries V_A / R3 through R3, 212 units of the core's resistor (about 265 nA at tt). Both of the pair's
drains sit one load V_SG under VDDA, and the second stage's PMOS repeats the first stage's diode, so F −
V_A stays within 0.06 mV at every corner and moves by a few µV with the supply. A 1 pF Miller capacitor
sets the loop's bandwidth at 150 to 206 kHz. The follower's lvt PMOS diode of 112 units is copied into
VBP2: 29 base units plus groups of 1, 2 and 4 units on TC[2:0], each unit 0.47% of the four core units.
Each copy unit has a cascode on the array's cascode bias, and a TC group is switched at its cascode's
gate as the trim groups are: a disabled group's unit sits at V_SD = 0 under a regular-Vt cascode that
is off, even at ff with 1.62 V and 70 °C, where the lvt units' own V_SG is only 0.16 V.
R3 and R_out are one material, so the share rests on V_A / V_REF and on unit counts. The amplifier's
tail and second stage are units of the turnaround, so the copy runs only once the core does. Each TC pin
has a pull of a few nA from the bias (TC2 up, TC1 and TC0 down).

A cascoded copy unit carries 3% less than one with its drain on VBP2, since its V_SD fell from about
0.9 V to 0.3 V, so the base has a 29th unit: code 100 gives 33 units, the share that flattened the count
at tt before the change.

The array's bias nodes carry about 17 pF of unit gates. A replica unit compared with a half-unit sink
kicks VBP2 down, with a clamp that takes VBPC2 along, until the array carries current, so the charge
current has settled by READY.

### Comparator (pd_cmp)

Matched lvt NMOS followers shift both inputs down by about 0.5 V into a regular-Vt PMOS pair in its own
n-well. The pair's larger V_SG lifts its tail clear of the diode loads at ff_hot while the tail keeps
0.2 V at ss_cold. The preamplifier's loads are plain NMOS diodes in strong inversion (gain near 4, no
positive feedback), so it stays linear through the crossing; each load is four W=1 L=20 units, two in
series twice over, for four times the area at one unit's W/L. A current-comparison stage mirrors each
side at 2:1 into an lvt PMOS mirror (W=2 L=2). O2 drives a PMOS a quarter of the mirror's diode, fed a
quarter of its current from two bias units, so O2 trips where the mirror's output sits at its diode's
V_SD and the 2:1 devices at equal V_DS: the comparator has no systematic offset, at any supply or
corner. With an inverter on O2, tripping at VDDA / 2, the offset moved 1 mV over 1.62 to 1.98 V (0.11% of
the count) and 1.2 mV over the corners (design failure 71). Two inverters give full-swing levels. The
comparator draws about 4.7 uA.

### Switches (pd_sw)

S0, S1 and S2 are transmission gates of a low-Vt PMOS, which conducts at 0.9 V from 1.62 V, beside a
regular-Vt NMOS, which leaks far less when open. S3 and S4 pass 0 V and are regular Vt. Half-size dummies
on the opposite phase take up the channel charge. S0's two gates share one drive, so near mid-swing both
conduct and ICH never floats. S3, S4 and the dummies return to VSSA, the ground of V_REF and the
comparator, while the gate drivers stay on VDDD and VSSD. A copy of the comparator's input follower loads
Y, so X and Y carry the same on-chip capacitance.

### Logic (pd_logic)

The sequencer, a 13-bit phase timer and the 12-bit saturating counter run on the carrier. The
comparator's rise in PRE clocks a flop that PRE arms, which opens S0 before the next clock edge; S1 and S2
stay closed through EQ. A PRE or MEAS that lasts 8191 cycles, or a RESET that never sees the comparator
low, ends in DONE with COUNT = 4095 and ERR. COUNT is the number of carrier cycles from the edge that
closes S0 in MEAS to the comparator's rise, with the synchroniser's two cycles taken out.

## Layout

The core and the amplifier are drawn by Magic Tcl scripts (layout/) that place the kit's device
generators and draw straight straps. `make layout` builds them, and `$PYTHON_EXE scripts/layout_png.py
pd_bgr_core pd_bgr_ea` renders the pictures below from the built GDS.

pd_bgr_core, 439 x 133 um: two interdigitated rows of mirror units over their cascodes, with dummies at
the row ends; the resistor array of 303 units in a common pattern with dummies at both ends; the 3 x 3 pnp
array with Q1 in the centre; the 10 pF MIM capacitor.

![pd_bgr_core](layout_pd_bgr_core.png)

pd_bgr_ea, 46 000 um2: the mirror-unit row at the top, the input pair in common centroid in its own
n-well, the loads and cascodes below it, and the 30 pF Miller capacitor.

![pd_bgr_ea](layout_pd_bgr_ea.png)
