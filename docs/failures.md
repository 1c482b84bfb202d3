# Design failures met, with cause and fix

Each entry: what failed, where it was seen, why, and what changed. Grouped by block, oldest first. The
runs named are scratch block runs during design unless a sign-off bench is named.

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

## Charge source (pd_ichg)

11. **1:1 NMOS turnaround 3.8% high** (101.4 nA against 97.7 nA): the two sides sat at 0.49 V and 0.91 V
    of drain voltage. Fix: NMOS cascodes so both drains sit at V(NT).
12. **ngspice stopped at ss** with 'Pclm is not positive' for a pfet_01v8 of W=0.42 L=20 (a model bin).
    Fix: W=0.5 L=20 in the array's cascode bias.
13. **R_out 8.8 GΩ at ff_hot** against 10 GΩ: array cascodes of W=2 L=4. Fix: L=8, at least 13.5 GΩ.
14. **A core copy of two-series, two-parallel units** meant to halve its mismatch gave a +2.9 to +5.3%
    systematic error that moved with the corner. Rejected; the single unit copy stays.

## Comparator (pd_cmp)

15. **3.3 µs delay and 69 ns residue** in the first comparator: its high-gain first stage swung fully and
    slewed through a large capacitance. Fix: a non-saturating preamplifier (diode plus cross-coupled
    loads), then a current-comparison stage: residue 16 to 21 ns (0.22 to 0.29 count).
16. **Offset sigma 4.6 mV, then 2.6 mV**: the nfet_01v8's subthreshold mismatch in the followers and
    sinks, a short PMOS mirror and moderate-inversion loads. Fix: lvt followers, sinks and loads;
    strong-inversion L=20 loads and mirror; a wider weak-inversion pair: sigma 1.22 mV (30 samples, tt).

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
