# Design failures

Each entry says what failed, where it was seen, why, and what changed. Entries are grouped by block,
oldest first. The runs named are scratch block runs during design unless a sign-off bench is named.

## Bandgap (pd_bgr_core, pd_bgr_ea)

1. **Start-up left half on at ff_hot.** The start-up inverter was fed by a comparator whose high level is
   only about 1 V; at 1.98 V it drew 2.5 µA, kept the kick half on and lifted V_REF by 3.5% at 70 C.
   Fix: the released state is a clean 0 V from the comparator's NMOS mirror, into a static NOR and inverter.
2. **The all-off state was a valid operating point** (V_REF = 0) without a kick. Fix: a zero-current
   detector, a leaker gated by VREF against an NMOS gated by V_A.
3. **A leaker on the comparator output leaked back through its input pair**, pinning EN at 0.68 V. Fix: a
   separate node Z, combined with EN through a NOR.
4. **An off state through the VBPC generator**: its feed branch was cascoded by VBPC itself, so VBP sat at
   0 and V_REF at 0.02 V. Fix: the feed unit has no cascode.
5. **Cascodes off during start-up**: a VBPC stack of 8 W=8 L=16 devices put about 7 pF on VBPC, fed by
   125 nA, so the cascodes stayed off while VBP was already low. Fix: one W=0.42 L=16 device.
6. **Late or repeated release**: a moderate-inversion start-up comparator (W=4 L=4) had its threshold near
   the 54 mV operating point. Fix: W=16 L=2 in weak inversion, threshold near 25 mV.
7. **Large-signal oscillation of the first cut**: a resistor-loaded second stage showed 77° of small-signal
   margin, but a 2 µA, 1 µs kick on VBP started a sustained oscillation (the loop's bandwidth grows with
   the core current squared while the output pole stays). Fix: the second stage is loaded by diode-
   connected unit copies, so the core current follows it.
8. **Miller wind-up into the dead zone**: with 4 diode loads and Cc = 13 pF the diodes' pull-up (0.5 µA
   into 30 pF) was slower than the Miller slew; the second-stage NMOS cut off, V_REF fell to where nothing
   conducts and the start-up re-fired in a loop. Fix: 8 diodes (1 µA) and Cc = 30 pF; it now recovers from
   5 and 20 µA kicks.
9. **Low loop gain and TC at ff_hot**: one input device a side gave 55.7 dB and 43 ppm/C. Fix: two devices
   in series a side (L = 40 µm) and a cascoded load: 58.5 to 63 dB and 15 to 24 ppm/C (bgr_loop, bgr_tc).
10. **A pole at the crossover**: a 6 pF second-stage gate with a nulling resistor left 23° of margin.
    Superseded by fix 8.

26. **The V_REF spread missed its stretch row** (bgr_mc, 30 samples at tt: mean ± 3 sigma −3.19% to
    +3.70%). A sensitivity run (each MOS gate moved by 1 mV in turn, the change of V_REF times that
    device's sigma(V_T) from the kit) split sigma = 1.10% into the amplifier's NMOS load 0.78%, its input
    pair 0.54%, the core mirrors 0.54%, resistors 0.15% and the pnp pair 0.06%. The load runs in weak
    inversion like the pair, so its offset counts in full. Three attempts, each cutting the largest share,
    each judged on the 30 fixed seeds and on 300 (signoff sim bgr_mc --samples 30, then 300):
    attempt 1, the load as two W=4 L=20 in series a side (four times the area at the same V_GS, which the
    headroom at ff_hot needs): 3.81% and 2.85%; attempt 2, the input pair at twice the area (W=45 L=20,
    two in series a side): 3.24% and 2.49%; attempt 3, every mirror unit at L=20 in place of 16: 3.06% and 2.32%. These were schematic runs, on
    which the 30 fixed seeds hold one sample at +2.53%. Once the core and the amplifier were drawn, the
    sign-off's 30 samples on their extracted netlists (each unit a device of its own, so the seeds draw
    other samples) read 1.90% (sigma 0.57%), and 300 read 2.10% (sigma 0.68%): the stretch row is met.
27. **A longer load lost the headroom at ff_hot** (sensitivity and operating-point runs during attempt 1):
    two W=2 L=20 in series a side halved the load's share but raised its V_GS, left the pair's upper
    device at V_SD = 0.25 V and moved V_REF by +0.3% at ff_hot (tc_ppm 59). Four in series put V_REF at
    0.929 V there. Fix: the same W/L at four times the area (W=4 L=20, two in series).
28. **Layout: the mirror stacks split the branch nodes** (LVS of the first core layout): strapping each
    mirror unit's drain only to its own cascode left eight series stacks where the schematic has one node
    sa, sb or sr. Fix: the drain straps of a branch are joined.
29. **Layout: dummies were not dropped** (LVS): dummy units with source and drain on VDDA but the gate on
    VBP or VBPC are live devices to netgen. Fix: each dummy's gate is tied to its source.
30. **Layout: MIM spacing** (DRC of the first core layout): the plate's metal3 lay closer than 1.2 um to
    other metal3 (capm.2b), the capacitor layer closer than 1.34 um (capm.11), and a via2 sat under the
    capacitor layer (capm.8). Fix: the landing pads moved out, and the bottom plate's via2 land beyond the
    top plate.
31. **Layout: drawing at twice the size, and stubs lost on odd widths** (first core script): without
    `snap internal`, Magic reads `box values` in lambda; and Tcl's integer division made 1/2 zero for W = 1.
    Fix: every coordinate carries its `um` suffix, and sizes are doubles before any arithmetic.

## Charge source (pd_ichg)

11. **1:1 NMOS turnaround 3.8% high** (101.4 nA against 97.7 nA): the two sides sat at 0.49 V and 0.91 V
    of drain voltage. Fix: NMOS cascodes so both drains sit at V(NT).
12. **ngspice stopped at ss** with 'Pclm is not positive' for a pfet_01v8 of W=0.42 L=20 (a model bin).
    Fix: W=0.5 L=20 in the array's cascode bias.
13. **R_out 8.8 GΩ at ff_hot** against 10 GΩ: array cascodes of W=2 L=4. Fix: L=8, at least 13.5 GΩ.
14. **A core copy of two-series, two-parallel units** meant to halve its mismatch gave a +2.9 to +5.3%
    systematic error that moved with the corner. Rejected; the single unit copy stays.

32. **The charge current settled after READY** (bgr_start's new figure ich_ready_pct: +79.7% at tt on a
    1 us ramp). VBP2 (13 pF of unit gates) and VBPC2 (4 pF) were fed by 250 and 31 nA only once the core
    ran, so the array's cascodes stayed off while VBP2 fell, and the current then overshot. Fix: a replica
    array unit against a half-unit sink turns on a kick on VBP2, with a clamp that takes VBPC2 down with
    it; the error at READY is now within ±0.0003% at every corner and sample.
33. **A probe current rang under the trapezoidal rule** (bgr_start): the current into DUMP alternated from
    step to step (by 0.04% on the first cut, by tens of percent with the kick) while every voltage was
    steady. Fix: bgr_start integrates with Gear's method; settle_us moved by less than 1 us.

53. **The first CTAT copy ran open** (scratch operating points of the new charge source at tt, ss and
    ff): F sat at a few microvolts and the follower's gate at 0 V, so nothing was subtracted. The OTA's
    inputs were swapped: F on the diode side of the PMOS mirror makes the loop through the follower
    positive. Fix: V_A on the diode side, F on the output side.
54. **The first cut of the TC code missed the centre** (the same scratch runs, V_REF / I_ch over 0 to
    70 °C): with base 26 and a default of 30 copy units, the flattest count came at code 110 at tt (0.11%
    against 0.25% at 100) and at 111 at ss 1.62 V. The plan had taken the subtracted share from the
    27 °C coefficients alone; the OTA's offset on F also shrinks from 3.6 mV at 0 °C to 0.8 mV at 70 °C.
    Fix: base 28, so code 100 is the flattest at tt (0.10%), and the bank at 215 units for 97.9 nA at
    code 01101.
63. **The charge current followed the supply** (ichg_supply: +0.085% and −0.063% at 0.95 and 1.05 of
    the supply at tt, −0.095% at ss_cold, sim ichg on 1a2fcc2). Causes: the copy amplifier's output GF
    is fixed to ground while its diode side follows VDDA, so F − V_A moved 2.2 mV over 1.62 to 1.98 V;
    and each copy group's series switch ate its units' V_SD at low supply. Fix: the entries below;
    ichg_supply is now −0.0066% to +0.0080% at the corners and crossings (sim ichg on 973f264).
64. **Cascoding the amplifier's pair did not hold at ss_cold** (scratch operating points at 0.95 of
    each corner's supply). With regular-Vt loads od1 fell to 0.43 V at 1.54 V and 0 °C, under the
    cascodes' sources, and F − V_A reached −1.06 mV; with lvt loads the load mirror still saw VDDA − GF
    (0.24 to 1.04 V over the corners), F − V_A spanned −0.50 to +0.44 mV and moved 0.19 mV per 5% of the
    supply at ss_cold. Fix: two stages. Both pair drains then sit one load V_SG under VDDA, and the second
    stage's PMOS repeats the diode, so F − V_A is −0.02 to −0.06 mV and moves by 4 µV at most.
65. **The first two-stage amplifier peaked 6 to 10 dB** (ichg_loop at the three corners, first cut): its
    loads, two W=2 L=20 devices in series a side, put about 1.4 pF of gates on od1, a mirror pole near
    50 kHz. Fix: single W=2 L=8 loads and a 1 pF Miller capacitor: 0.05 to 2.4% overshoot, 0.05 dB at
    most (ichg_loop on 973f264).
66. **The second stage sat 25 mV under od1** (scratch, F − V_A −0.18 to −0.25 mV): one W=8 PMOS against
    W=2 loads, whose threshold differs with width. Fix: four W=2 L=8 units.
67. **The turnaround's output cascode carried the supply** (scratch split of the supply change per node,
    with F − V_A already flat): VBP2 follows VDDA, and NO moved 0.22 mV per 5% of supply whatever the
    cascode's length (L=2 to 20; the kit's NMOS keep gds/Id near 0.09/V beyond L=8), 0.003 to 0.005% of
    the charge current. At ss_cold and 0.95 of the supply the cascode also had only 0.11 V. A longer core
    cascode (XMP0C at L=8) starved the core copies instead (0.017% per 5%). Fix: a wide-swing turnaround
    whose output drain an lvt NMOS holds at its own V_GS, with its twin setting the input side.
68. **A gate-switched copy group leaked 4% of its current when off** at ff with 1.62 V and 70 °C (review
    of the planned fix): the lvt units' V_SG is only 0.16 V there. Fix: every copy unit has a cascode on
    VBPC2, switched at its gate as the trim groups are; an off group leaks under 0.1 fA. The units' V_SD
    fell from about 0.9 V to 0.3 V, so each carries 3% less, and the count at tt moved from 2723 to 2707
    (sim conv on 973f264).
69. **R_out and part of the supply figure are ngspice's gmin** (ichg, every corner): 1 pS across the drain
    junction of each of the 68 output units is 68 pS at ICH, the 14.4 GOhm that the bench reports, and
    it moves the current 0.006% per 5% of supply. With gmin at 1e-15 S (scratch) that share vanished. Not
    changed: the bench keeps the simulator's default, and ichg_supply is met with it included.

## Comparator (pd_cmp)

15. **3.3 µs delay and 69 ns residue** in the first comparator: its high-gain first stage swung fully and
    slewed through a large capacitance. Fix: a non-saturating preamplifier (diode plus cross-coupled
    loads), then a current-comparison stage: residue 16 to 21 ns (0.22 to 0.29 count).
16. **Offset sigma 4.6 mV, then 2.6 mV**: the nfet_01v8's subthreshold mismatch in the followers and
    sinks, a short PMOS mirror and moderate-inversion loads. Fix: lvt followers, sinks and loads;
    strong-inversion L=20 loads and mirror; a wider weak-inversion pair: sigma 1.22 mV (30 samples, tt).

34. **The comparator's lag moved the count with the split of the parasitics** (review of the first
    landing, R1): 1.39 us from the input crossing to the buffer's output at 2.57 mV/us (benches/cmp.sp at
    tt). The preamplifier's cross-coupled loads saturated it before the crossing, and its 100 nA output
    stage slewed its node through 0.9 V. Fix: plain diode loads (a linear stage of gain near 4), a 2:1
    current-comparison output stage at 1 uA a side: 308 ns at tt, 330 to 380 ns at the crossings, nearly
    the same at every slope from 2.57 to 5.85 mV/us.
35. **The faster comparator's pair fell into triode at ff_hot** (bgr_tc's cmp_sat_margin_mv: −113 mV at
    ff_hot, 59 mV at tt). The strong-inversion diode loads sit at 0.74 V, while behind the followers the
    low-Vt pair's tail sat at only 0.80 V. Fix: a regular-Vt pair, whose larger V_SG lifts the tail to
    1.34 V at ff_hot and 1.42 V at ss_cold: 111 mV or more at every corner and crossing.
36. **The sw bench's transient stopped** ("timestep too small" at S0's edge) with abstol = 1e-15. Fix:
    abstol 1e-14 and chgtol 1e-17 in that bench.

## Switches (pd_sw)

17. **All-lvt S1/S2 leaked 32 pA at ff_hot, 70 C** against 10 pA. Fix: regular NMOS beside the lvt PMOS,
    W=4 L=1: 5 pA at about the same on-resistance.

## Logic and its bench

18. **The bench did not compile**: a front-end task was named `solve`, a SystemVerilog keyword. Renamed.
19. **A READY check read 1749 cycles**: the bench counted from when it started waiting, not from the
    reset's release. Fix: the reset task records the release cycle.
20. **The first d_cosim demo ran without the logic**: the included subcircuit still held the unreplaced
    path placeholder, Icarus could not open the compiled logic, and ngspice ran on with every output at 0
    and only 'mismatched input counts' warnings. Fix: the demo includes a copy with the root written in.
    A conv run in that state never sees DONE, so its measurements fail and void the run.

## Whole circuit (conv)

21. **A conversion did not finish in 20 minutes** (signoff's time-out for the bench; first run of conv at
    tt). Causes, measured on 10 to 60 µs windows of the same deck: (a) the charge source as 314 separate
    devices and the core's 48 mirror units made every Newton iteration slow; (b) XSPICE lowers trtol to 1
    when digital devices are present; (c) at reltol 1e-4 the carrier's 2 ns edges took about 67 time
    points a cycle. Fixes: equal parallel devices written as one instance with m = N and mult = N (the same
    currents to the last digit and the same mismatch statistics: 300-sample bgr_mc gave sigma 1.17% grouped
    against 1.12% ungrouped); xtrtol = 7; reltol 1e-3 in conv alone (34 points a cycle). A tanh-shaped
    carrier without breakpoints was tried and gave no gain (57 points a cycle, more iterations).
22. **Count 2745 at tt, over the 2739.8 of count_typ** (conv at tt, first whole run: interval 2744.5
    counts). Cause: the comparator's delay (about 1.3 µs at 2.57 mV/µs), less the half of it that PRE's
    crossing takes off, adds about 19 counts (0.7%) that the 1:64 step-down of pd_ichg did not allow for;
    the plan's aim of 2719 to 2729 includes every fixed offset. Fix: two core-unit copies into a bank of 127
    array units (2:127 for 1:64), +0.79% of current with every ratio still a count of one geometry
    (98.45 nA at code 13 against 97.69 nA in the block run on the ideal bias of the design runs).
23. **The first conv run lost V_X - V_Y**: `meas ... find v(x,y)` is not a vector ngspice knows. Fix: the
    difference is a `let` vector first. The post script refused the run, as it should, for the missing
    value.
24. **The second transient of conv ran without the logic** (conv at ss_cold and ff_hot, when the deck ran
    the half-parasitics conversion as a second `tran`): 'This VVP simulation has already run and can not
    be reused'; Icarus behind d_cosim runs once a session, ngspice went on with the outputs frozen, and the
    post script refused the run for its missing values. Fix: both conversions in one transient; the sensor
    fixture lifts one half of each parasitic while DONE holds X and Y at 0 V, and START is pulsed again.
25. **The project's own start-up row was first written as a [[goal]]**, which reads only the figures of
    the specification's rows, so the first CI run failed with 'this run measured no figure
    bgr_start.vref_final_pct'. Fix: a [[spec]] row of the project's own, startup_final.
37. **Device bypass corrupted the operating point** (a trial of `.options bypass=1` for the conversion's
    speed, on the cmp bench): the operating point landed at V_REF = 1.80 V with VBP at 1.58 V, a state
    that no device equations allow; the trial was dropped. KLU alone gave the right state and was kept in
    conv (about a fifth faster) until design failure 39.
38. **The whole circuit's operating point did not converge at ff_hot** (the first CI run of conv with
    the charge source at 3:191: "Too many iterations without convergence" after gmin and source stepping,
    no time point, every figure void; at tt and ss_cold it converged only after source stepping). Fix:
    conv and split_sweep start at power-up, every node at 0 V (uic) while the supplies ramp in 1 us, as a
    tag does in the field. V_REF at ff_hot reads 0.9001611 V at 150 us and 0.9001613 V at 200 us, so the
    first conversion (START at 160 us) runs on a settled reference.
39. **X did not charge in MEAS at ff_hot with KLU** (CI's conv at ff_hot ran past 80 minutes in its
    first conversion). Probes of the ff_hot deck: PRE charged X and Y at 3.1 mV/us and ended at 453 us,
    EQ and ELIM ran, and in MEAS the charge current reached X through S0 and S1 (0.5 mV across them, the
    bias nodes steady) while X wandered from 0.402 V down to 0.392 V over 35 us, with steps of 0.4 mV
    that no current in the circuit can make. The same deck with the default solver charged X from 0.40 V
    to 0.475 V by 490 us; with KLU and gear integration X fell to 0.365 V. Fix: conv and split_sweep
    drop KLU.
48. **CI ran past its 120 minutes** (the system's CI of commit 630bbe2; conv took 77 to over 95 min a
    corner on f7b5909). Cause: a whole-circuit conversion took about 23 minutes on one thread, for the
    carrier through 1 kOhm, a pad and a kit clock buffer on transistors set about 34 time points a cycle,
    and every toggle of COUNT's pins through the output bridges set more. Fix: the transistor benches
    share the model's logic wrapper, with the carrier a digital clock inside it: one conversion with the
    wait for READY took 66 s at tt (a scratch copy of conv's deck: count 2721, interval 2720.35 counts,
    idd 10.43 uA, as on the analog carrier), and conv's three conversions take about 4.5 min a corner
    (sim conv on 3dbff20, three corners beside the model bench). A triangle carrier, analog but with
    breakpoints only at its corners, took ten times as long. conv now runs at the project's reltol of
    1e-4 (1e-3 before, to save carrier points): parasitic_shift 0.20 / 0.31 / 0.24 and split_shift 0.52 /
    1.04 / 0.56 counts at tt / ss_cold / ff_hot; at 1e-3 the same deck gave 0.35 and 0.42 at tt.
49. **The Icarus shim reported time running backwards** in the transistor conversions once the carrier
    was digital (conv, 1 to 16 'Error: time reversal' lines a corner; signoff refused the runs). Cause:
    d_cosim runs the logic when ngspice accepts a step; an output that the logic made earlier in the step
    than d_cosim's delay cuts the step back to it, and where the cut step failed (at the comparator's
    edge, at a phase change, in the supply's ramp) ngspice went on from before the logic's time. An input
    that changes in that gap is dropped as an event in the past. Tried, each on conv's deck: a delay of
    1 ns (4 left at tt), 1 ns output edges (0 at tt), COUNT held 50 ns after DONE in XSPICE latches (9 at
    ss_cold, 6 at ff_hot at reltol 1e-4), itl4 = 50 (9 at ss_cold), COUNT held inside a Verilog wrapper
    (0 / 1 / 1), read 1 ns after DONE's rise so that it does not race the count's reset at START (0 at
    ss_cold and ff_hot, but the model bench's transistor conversion still had them at tt, 5 us after
    START, and at ff_hot, at the carrier's first edge in the supply's ramp). Fix: the Verilog wrapper
    (tb/pd_logic_cosim.sv) and a d_cosim delay of 30 ns, no shorter than the largest step of any bench
    on the wrapper (20 ns on transistors, 30 ns on the model), so that no output ever cuts a step. The
    logic's outputs now reach the analog blocks 30 ns after its edge; the PRE stop follows the comparator's
    rise by 31.4 ns (make cosim-demo; 1.9 ns at a delay of 1 ns), beside the comparator's own lag of
    about 0.3 us. No run since has printed the error (conv, model, trim and split_sweep at every corner, sim on
    3dbff20; every bench in CI on a43f5e5).

## Behavioural model and trim

40. **The model's block runs took 332 to 361 s** (the model bench at tt): a `dc` sweep of the comparator's
    input across V_REF fell back to gmin stepping at every one of its 201 points on the extracted core,
    about 1.7 s a point. Fix: the offset and the lag come from two short ramps from 20 mV below V_REF, at
    2.57 and 5.85 mV/us; the input at the output's crossing is V_REF + offset + slope x lag. The block
    runs take 26 to 30 s a supply; the `dc` over the trim groups still falls back to gmin stepping at each
    of its points (about 19 s of that), and neither itl2 = 200 nor gminsteps = 0 cured it (the latter
    landed one point at V_REF = 1.556 V).
41. **A `dc temp` sweep of the block runs returned V_REF = 1.75 V.** Fix: separate operating points at 0,
    35 and 70 C, with a quadratic through them.
42. **Measured values were lost between analyses** in the block runs: vectors made by `let` belong to the
    plot of the analysis before, so the lag's `meas` failed once a new analysis ran. Fix: the values are
    kept in `set` variables.
43. **A model conversion took 23 to 25 s** (the model bench at tt): the carrier's edges, and then every
    toggle of COUNT through the output bridges, set analog breakpoints. A sine carrier with a 10 ns step
    brought it to about 12 s with the wait for READY. Fix: the model's logic wrapper (pd_logic_model)
    runs the same compiled logic with a digital clock inside it and latches COUNT while DONE is high;
    6.7 s with the wait for READY (`signoff sim signoff/pitch_dew.toml model_count --corner tt`, count
    2714 as before within one count). Steps of 30 and 60 ns were faster still (2.0 to 2.9 s, the same
    count), but the Icarus shim then reported time running backwards at the comparator's crossings. A
    comparator decision 1 mV wide (0.1 mV before) ended those reports, so the model now steps 30 ns:
    about 1.8 s a conversion with the wait for READY, and the same count of 2714 at tt.
47. **A second block-run point in one ngspice session landed in a false state** (the trim bench at
    ss_cold, and model_temp at tt): 1.62 V after 1.8 V gave V_REF = 1.552 V, 1.8 V after 1.62 V gave
    1.720 V, and 0 to 60 C after 27 C gave 1.63 to 1.73 V, where the same point alone gives 0.901 V.
    The operating point started from the previous point's solution and converged to another DC
    solution. Fix: each point runs in a session of its own on the same netlist and seed, so it sees the
    same mismatch draw. A transient of the running reference through supply steps (bgr_step) stays
    within 0.03% of V_REF at every corner, so the state is not reached from operation.
50. **A trim run took 47.5 to 130.9 s** (CI on f7b5909) against the 30 s aimed at. Causes: the block
    runs (26 to 30 s a supply: each point of the `dc` over the trim groups falls back to gmin stepping on
    the extracted core, about 1.2 s a point, and the temperature points cost three operating points
    more), and model conversions of about 1.8 s, whose COUNT latches in XSPICE made events every carrier
    cycle. Neither 1 GOhm on the charge source's DUMP nor 1e12 or 1e15 Ohm of rshunt, itl1 and itl2 of
    1000, reltol 1e-3 or abstol 1e-13 let the operating point converge without gmin stepping; KLU gave a
    charge current of -4.5 nA at one point, and gminsteps = 0 or an operating point by transient landed
    at false states (0.43 and 2.05 uA). Fix: the trim, whose model runs at 27 C only, leaves the
    temperature points out (the model refuses another temperature without them), the sweep drops the
    default-code point that no figure read, and COUNT is held inside the logic's Verilog wrapper: 26.5 s
    a run at tt, 0.78 s a conversion (sim trim on 3dbff20). ss_cold and ff_hot run block runs at two
    supplies and still take 52 to 86 s; the aim stands in signoff/pending.
51. **The planted trim fault took 30 minutes of CI** (CI on a43f5e5; the same trim runs took 31 to 51 s
    on average in the bench phase, 62 to 88 s under the fault). Cause: model conversions of 2.3 to 3.6 s
    against 0.8 to 1.0 s: d_cosim hands over to Icarus, which runs in a thread of its own, at every
    carrier edge, and with four runs on eight cores each hand-over woke an idle core (1.1 million futex
    calls for two conversions); with eight runs on eight cores the threads met on busy cores. The same
    two conversions took 2.2 and 3.1 s on any CPU and 0.9 and 0.8 s pinned to one. Fix: each model
    session, and the model bench's whole-circuit conversion, runs pinned to the allowed CPU that the
    fewest other pinned ngspice sessions hold, counted from the one the bench runs on; 0.72 to 0.93 s a
    conversion with four or six runs at once (sim trim on the tree after a43f5e5). In CI on 4ba29cb the
    planted fault took 15.1 min (30.1 on a43f5e5) and CI 29.4 min, with the same figures.

59. **A block run's dc sweep of the codes landed in the core's false state at a new temperature** (the
    model's block runs with the TC groups: V_REF 1.73 V, which would have read as -2655 ppm/C). Fix: one
    operating point a code at each temperature point, and a V_REF outside 0.5 to 1.3 V at any point
    fails the run.
60. **The trim's bottom code is reached at ff_hot** (make trim-sweep on c3d80df): sample 24 with C0 of
    0.85 ends at code 00000 and reads +1.466% against the row's 1.5%. The CTAT copy adds a little
    mismatch to the charge current, and a die 2% low at ff with the smallest sensor needs less current
    than the range gives. Not changed: 36 base units would move the DAC's range, which the specification
    sets, and a larger bank would put the typical count 3.8 counts from count_typ's limit. The margin is
    stated in the datasheet and the review table.

## Noise

44. **The count's noise is over the plan's budget at every corner** (`make noise`, an estimate from
    .noise): 1.49 counts rms at tt (comparator 0.74, reference 1.29), 1.58 at ss_cold and 1.42 at ff_hot,
    against about 0.1 and 0.35. Above 1/(2T) the amplifier's NMOS devices (mostly 1/f) and the core's pnp
    reach V_REF at about 7.7 times the amplifier's input noise, and the comparator's lvt followers, their
    bias and the W=1 L=20 loads dominate its input noise over its 0.75 MHz noise bandwidth. Below 1/(2T)
    the charge source's NMOS turnaround and PMOS units add through the charge current. Not fixed: the
    remedies are a narrower comparator (its lag budget is 2 us against 0.3 us now), larger loads and
    followers, a harder V_REF filter than 10 pF on 0.9 MOhm, and more area in the amplifier's NMOS and
    the turnaround; each moves a drawn or signed-off block. The aim stands in signoff/pending.
45. **The noise bench's first trip-point search took 9 min 16 s at tt**: a `dc` sweep restarted gmin
    stepping at every point on the extracted core. Fix: 15 halvings by `op`; the bench takes 34 s.

52. **The noise estimate let the noise that V_REF and I_ch share cancel up to 1/(2T)** (review of the
    second landing, S3). The bench took the reference below 1/(2T) as the ratio V_REF / I_ch with no
    delay, and above it V_REF alone. The count takes V_REF at two crossings 211 us apart and I_ch averaged
    over 200 us, so shared noise cancels only to first order (|H| about 1.31 (2 pi f T) at low frequency).
    Fix: four .noise runs at one operating point give each device's cross spectrum, weighted by the
    count's transfer from 1 Hz. At tt the total went from 1.49 to 1.59 counts rms (make noise before the
    temperature trim); the increase lies between 100 Hz and 2.5 kHz. A first post-processing run stopped
    on its own check that the runs agree: devices whose noise hardly reaches the output (about
    1e-45 V^2/Hz) come back rounded, so the check allows a floor of 1e-12 of the run's spectrum.
70. **The noise check's first model session waited for ever** (sim noise_check at tt): the model's
    noise deck gave the shared part's pole capacitor with `pi`, which numparam does not know, so ngspice
    asked whether to run anyway and the session sat on its pipe waiting for an answer. Fix: the deck
    writes 1/(2 pi) as a number, and a model session stops on numparam's errors before the prompt.
71. **The comparator's offset followed the supply** (conv_supply at tt on 7183166: the count −0.2445% at
    1.62 V, of which the charge current −0.17%; cmp at 1.62, 1.8 and 1.98 V: offset −1.7, −1.1, −0.7 mV):
    O2 drove an inverter that trips at VDDA / 2, while O1 sits one V_SG under VDDA, so XM8 and XM6 met
    XM7 and XM5 at V_DS that moved apart with the supply. Longer mirror devices and NMOS cascodes under
    XM5 and XM6 (scratch) left it unchanged. Fix: O2 trips at a quarter-size replica of XM7 at a quarter
    of its current, with the mirror in lvt at L=2: the offset moves under 0.1 mV over 1.62 to 1.98 V at
    tt, ss_cold and ff_hot, and its spread over the corners fell from 1.2 to 0.5 mV; the lag rose from
    308 to 367 ns at tt (scratch runs of the cmp deck).

72. **Larger followers and loads cut little of the comparator's noise** (signoff sim noise at tt, on
    7183166 with the comparator alone changed). With the followers and the preamplifier loads at four
    times their area, pair and tail currents unchanged, the comparator's share fell from 0.76 to 0.67
    counts rms (total 1.59 to 1.55). Cause: about 88% of its variance lies above 100 kHz, the channel
    thermal noise of the followers, their sinks and the loads over the comparator's 0.75 MHz noise
    bandwidth, which area does not change. The first cut (W=32 L=32 followers, W=2 L=40 loads) found no
    model, since the lvt models stop at L=20, and W=64 L=16 followers shift the inputs 40 mV less (a
    scratch operating point at tt), a third of the tail's 119 mV margin at ss_cold. Kept as four W=16
    L=16 and four W=1 L=20 units, two in series twice over: lag 308 to 358 ns at tt and 360 to 412 ns at
    ss_cold (cmp), input 0.32 to 1.27 pF. The rows hold at tt, ss_cold and ff_hot (conv), but
    split_shift at ss_cold rose from 1.41 to 1.65 counts. The rest needs more current in the followers
    and the pair at the same lag, and idd_meas leaves about 1 uA. Beside the repaired output stage the
    larger followers made the lag follow the ramp's slope (cmp at tt on bddf6dc: 327 ns at 2.93 mV/us,
    390 ns at 5.85 mV/us), so they went back to one W=16 L=16 device each; the larger loads stay.
73. **A V_REF low-pass at INM slowed the reference's start-up past its row at ss_cold** (bgr_start at tt
    and ss_cold, noise at tt). 1.29 MOhm and 9.8 pF at the comparator's INM took the count's noise from
    1.59 to 1.21 counts rms at tt (reference 1.40 to 0.94), but V_REF settled in 69.5 to 71.5 us at tt
    against 51.7 us without it, and at ss_cold INM still sat 79 uV low 320 us after the ramp. 2.38 MOhm
    and 5.2 pF (13 us alone) gave 1.28 counts rms and held every row at tt (conv, bgr_start 59.5 to 62.8
    us), but V_REF took 101.5 us at ss_cold without mismatch and 118 to 121 us over 30 samples with the
    other two changes in place (startup, at most 100 us; 47.7 us without the filter). 4.76 MOhm and 3.2
    pF gave 1.30 counts rms and still 90.2 us without mismatch. Cause: the capacitor loads V_REF through
    R_out while the core starts, and at ss_cold the core's start-up has no margin for it. On the repaired
    charge source and comparator it read 99.7 to 103.2 us over 30 samples (bgr_start at ss_cold on
    24684b8). Not kept. A
    filter needs a bypass until READY, which takes a pin from the logic, or a faster start-up of the
    drawn core.
74. **Larger turnaround units in the charge source slowed the charge current at READY** (bgr_start at
    ss_cold, noise at tt). XMNin and XMNout, sixteen W=8 L=8 units a side in weak inversion at 500 nA,
    gave 0.24 counts rms each of the charge source's 0.41, about half 1/f and half channel thermal noise
    (2.25 times 2qI in the kit's model). W=16 L=16 units keep the W/L, so NT and every current biased
    from it stay (ichg at tt equal to 5 digits), and cut the charge source to 0.35 counts rms, but
    ich_settle at ss_cold read 0.279% without mismatch (at most 0.1%; 0.008% before). W=11 L=11 units
    still gave 0.268%, worst of 30 samples with 4 outside (beside the larger comparator followers).
    Cause: NT's gate capacitance grows with the area, and the bank and the CTAT copy's OTA tail hang on
    NT, so the current settled later after the 1 us ramp. On the repaired charge source, whose input
    units sit under a cascode and whose output cascode is regulated, W=16 L=16 units hold ich_settle
    (0.031 to 0.037% over 30 samples, bgr_start at ss_cold on 24684b8): kept there. The thermal half
    stays in any weak-inversion turnaround; a strong-inversion one would move NT and every device biased
    from it.
75. **The drift on transistors at tt rose from 0.12 to 0.19%** (make conv-temp-supply on 2c477b1:
    2726.1 / 2724.7 / 2729.9 counts at 0 / 27 / 70 °C, against 2725 / 2723 / 2727 in CI on fd06c81). The
    hot end rose by about two counts with the repair of the charge source (cascoded copy units and a 29th
    base unit) and of the comparator (its offset no longer moves over the corners). The share of each is
    not split yet. It stays inside the drift aim of 0.25% at every supply; TC code 101 would flatten the
    hot end by about 0.08% and raise the cold end by about 0.05%.
76. **The comparator's random offset grew, and the model's block runs missed it** (CI on 13801ea: trim
    gave no value in 26 of 90 runs, the same samples at every corner). The block runs take the
    comparator's offset from two ramps that stopped 2 us after V_REF, so an offset above about 4 mV gave
    no crossing. With the output stage's lvt mirror at W=2 L=2, in moderate inversion, its mismatch
    reaches the input about three times as strongly as the regular W=2 L=4 mirror's did: sample 1 reads
    +9.9 mV at ff_hot (sim trim with the fix below). The offset scales the gain and the trim takes it out, but
    it uses the trim's range. Fix of the measurement: each ramp runs to its end and 2 us beyond (offsets
    up to +19 mV). Not fixed in the circuit yet: a mirror in strong inversion (longer, narrower lvt
    units) at the same lag.

## Logic flow

46. **The stock flow stopped in clock-tree synthesis** (RSZ-0060, the most buffers reached after 101
    hold buffers) with 0.5 ns of clock uncertainty for hold as well as setup, and a 0.1 ns hold margin.
    Fix: 0.05 ns for the hold uncertainty and margin; setup keeps 0.5 ns.

55. **The stock clock tree on gated clocks cost more than it saved** (flow bench with the first clock
    gates): the tree gave each gated clock its own buffers, dummy loads and 28 delay buffers to match the
    ungated branch, 61 clkbuf_16 in all, and the logic's power rose to 139.5 uW from 55.7 uW without
    gating. Fix: the stock tree is skipped on every clock net (flow/pre_cts.tcl); one small root buffer
    from the RTL drives the gates.
56. **A zero-delay race in the gate-level bench** (3 cases failed with COUNT 4095 and ERR low on a
    netlist with tree buffers): a register whose clock passed fewer buffers changed a gate's enable before
    that gate's latch had closed. The routed block is protected by the gate's hold check. Fix: 1 ps per
    flip-flop in the gate-level bench.
57. **Clock pins were powered from the constraints, not the dump**: CMP is a 13.56 MHz clock in the
    timing constraints, so the PRE stop's flip-flop and CMP's buffers were counted at full rate, about
    10 uW that never toggles. Fix: the power run reads flow/power.sdc, with a virtual clock only.
58. **Placement removed the clock gates' root buffer** as a plain buffer, and clock-tree synthesis then
    failed on the missing net. Fix: the buffer is marked don't-touch at floorplan (flow/pre_floorplan.tcl).

## Carrier bench (carrier)

61. **The receiver's rise was missed at ff_hot** (carrier at ff_hot, first run): each edge was measured
    from a time substituted into the deck, which keeps six digits, so an anchor meant 0.5 ns before the
    source's rise fell up to 1 ns off and after the buffer's rise. Fix: the anchor is a quarter period
    before the source's rise, and the delay may come out negative (01b9727).
62. **The carrier's edges moved by up to 0.6 ns from cycle to cycle at ff_hot** (carrier at ff_hot): the
    carrier, the clock select and the second START were pulses changed with `alter` after the first
    conversion, and the altered pulse lost its breakpoints, so the step stepped over edges. Fix: all three
    are sources written in the deck, timed from a carrier start after the latest first conversion; the
    run stops if the first conversion reaches it (f2ea9ed).
77. **CI failed after 60 minutes on 5a2e374** (the system's CI, with the same runs as the submission before,
    which passed in 42.5 minutes). Its printed tail shows the spec check failed and names no row. In a clean
    clone's CI of 5a2e374 the carrier run took 22.2 of its 30 minutes and no other run more than 0.4 of its
    own (conv_supply 5.7 of 15, conv at ss_cold 6.1 of 20); with its time-out set to one minute, signoff sim
    gives the row as not measured and the spec check fails. Cause, from the run times (the tail does not
    show it): the carrier run's margin. The conversion on the carrier takes about 11.6 of the run's 13.7
    minutes at tt (signoff sim on 5a2e374), since the kit's clock buffer switching sets steps of 14 ps at
    every edge, 95 to 134 time points a carrier cycle at 5.9 ms each (rusage on a copy of the deck);
    power-up and the conversion on the digital clock take 1.2 minutes. Fix: the carrier run's time-out is 60
    minutes; in a clean clone's CI of 4002464 it took 15.2 minutes, and CI 40.3 (287 passed, 0 failed).
    Running the two conversions apart would save about a minute, so it no longer stands as the next step for
    CI's time.
