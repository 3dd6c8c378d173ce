# Design failures

Each failure met while designing kudmon, with its cause and its fix (or why it
is still open). Runs are named by bench and corner; "block bench" means a deck
under benches/blocks/ run with tools/blocksim.py, "signoff sim" the sign-off
command's single-bench run on the schematic.

## ref_core

1. **Second stable point at ss -40 C.** Forced-VREF sweep (current into VREF
   against a forced VREF, as the native-NMOS bandgap paper's Figure 5-c): the
   paper's Figure 3 built as drawn crossed zero three times at ss_cold (near
   0.03 V, 0.42 V and 1.11 V), the lowest a stable state. Cause: the kit's
   native has a positive threshold (about +0.15 V at tt, +0.3 V at ss -40 C),
   so at low VREF M_C chokes M1 while M2, with its drain on VREF, sinks 12x
   M_C's current in triode. The paper's start-up argument needs the native to
   carry more than I_N1 at VGS = 0. Widening M_C 24x only moved the low state.
   Fix: M_C2, a native cascode on M2's drain with its gate on VREF, 12 units
   of M_C: both pair devices see the same cascode at 1:12 current, so below
   the PNP's turn-on the mirror always pushes current into VREF. After the
   fix: one crossing at tt, ss_cold and ff_hot.
2. **Line regulation 43 mV from 2.4 to 3.55 V (tt).** Cause: the diode M3
   sits at VSD = VSG while M4 sees VDD - VREF; the mirror error reaches I_BG
   amplified 7x (I_BG = I_P4 - I_N2 with I_P4 = 12 I_N1). Fix: a PMOS cascode
   on every mirror leg, gate line PC = PG - I_N1 R_C. After: 1.1 mV (tt),
   1.6 mV (ss_cold) over the same range (block bench ref_core_op).
3. **TC turned CTAT after the cascodes** (VREF 1.169 V, -30 mV over
   -40..105 C). Cause: the mirror's VDD-dependent error had been adding a
   PTAT-like share. Fix: R_G from 12 to 13 segments: VREF 1.210 V at tt,
   within 9 mV over -40..105 C.
4. **Native card fails at L = 1.0 um, ff 105 C** ("pdits is negative", the
   whole ff_hot run aborted). Fix: M_C and M_C2 at L = 1.2 um. The divider's
   natives (L = 0.9 um) and the others are in bins that pass.
5. **Start-up slower than the 10 us ramp (open).** The only start-up current
   is M_C's zero-VGS current (the design has no start-up circuit), limited
   further by M1 at VG = 0 and R_A: about 45 nA at tt and about 1 nA at
   ss -40 C, against some 0.7 pF of gate line to charge by about 1 V.
   Three attempts, each on a copy of the cell with the block bench
   ref_core_ramp at tt (VREF when VDD reaches 2.45 V, 6.8 us into the ramp):
   M_C widened from 10 to 50 um (the core starts at about 8.5 us, settles
   near 17 us; VREF at 2.45 V 4 mV); the mirror units shrunk from W/L 4/8 to
   2/4 (VREF at 2.45 V still 4 mV); the bootstrap MIMs removed as well
   (VREF at 2.45 V 18 mV, the mirror on at about 9 us). None reaches 1 %
   by 2.45 V; the signoff run gives vref_err_pct 98 % at tt for 10 us. A capacitive kick from the gate line
   to VSS would start it but is a start-up circuit by another name and
   undoes the bootstrap that a falling step needs (DR7). Listed in
   signoff/pending.
6. **A 1 V / 10 ns falling step sags the core's VREF by 0.34 V for about 1 us
   (tt and ss_cold; block bench ref_core_step, make dr-runs).** Cause: the PMOS drain junctions couple the step
   into VREF, VG and S1 and the cascode gate line PC lags the supply; the
   sub-uA loop then takes about 1 us to recover. Adding 1 pF on VG and VREF
   only halved it (and slowed start-up); a 0.2 pF bootstrap from PC to PG did
   nothing. Fix: an RC output filter (R_F 2.05 Mohm, C_F 1.8 pF MIM, tau about
   3.7 us), so the comparator sees a sag of 87 mV (84 mV at ss_cold). The
   core's own sag stays, and IBC falls to 48 % (tt) and 34 % (ss_cold) with
   it, which slows the comparator (assert_delay 657.7 ns at ss_cold; open).
   The filter has a cost found afterwards: C_F charges through R_F from the
   core's VREF node at start-up and slows it. Core VREF reaches 1.1 V 14 us
   into the 10 us ramp without the filter, 33 us with it, and 43 us with it
   and M_C at L = 1.2 um (block bench ref_core_ramp at tt, run on copies of
   the cell). A 5.1 Mohm / 0.75 pF filter of the same tau gives 31 us but
   lets 104 mV of the sag through. Superseded by 28: the filter is gone.

## Whole monitor

7. **Reset released at VDD = 1.25 V on the 1 ms ramp (tt; open).** signoff
   sim ramp at tt, tramp = 1 ms: held_ratio 1.01. Between about 1.0 and
   1.7 V the reference has no headroom (VREF reaches 1.2 V only from
   VDD = 1.9 V) while the comparator and the deglitch already have bias and
   read TAP > VREF as a good supply; the native hold in rst_out ends at
   |Vtp| + Vtn (1.26 V tt, 0.92 V ff_hot, 1.67 V ss -40 C). The plan leaves
   this window to the native hold, which does not reach it at any corner.
   A Vth-stack detector cannot place its threshold between the highest
   headroom limit (about 1.75 V, ff_hot) and the lowest trip (2.25 V) at
   every corner. The cure needs a reference-valid signal from ref_core
   (a replica of its own headroom) gating the reset; that changes the
   block's ports and goes through design review first. Built since as
   REF_OK (30, 31).

## Benches

8. **Measures evaluated twice.** A netlist .tran with a .control `run` ran the
   analysis twice in batch mode, and the second pass of a `.meas ... param=`
   printed `failed`. Fix: every deck runs its analysis from .control, and
   every measure is a control-mode `meas`.
9. **`when v(a)=v(b)` stops ngspice** ("Cannot compute substitute") in the
   HSPICE-compatible mode that signoff runs. Fix: difference nodes in the
   harness (rh = RST_N - VDD/2, rt = RST_N - VDD/10) measured against 0.
10. **A meaningless release check.** `when v(rh)=0 rise=1` found RST_N
    crossing VDD/2 at 165 ns, as VDD leaves 0 V. Fix: RST_N's level 0.1 us
    before the step or droop, and no figure unless it is released.

## divider

11. **Mux strays misjudged:** the first compensation left the held taps 5.5 mV
    high for microseconds and TAP dipped 18 mV: the "on" pass devices' gates
    couple VDD into the string. Fix: the generator models each device's
    junction, overlap, channel and body terms and balances TAP with its path.
12. **Mux too narrow:** at W = 2 um the path was 29..35 kohm and TAP took 34 ns
    to settle at ff_hot, code 0. Fix: W = 4 um.
13. **Middle of the trim section unheld:** code 16 was 12..15 mV low 20 ns
    after the edge. Fix: a third held tap at code 16.
14. **End taps too small:** with 3 pF, code 0 stayed 5 mV high for 300 ns.
    Fix: 6 pF at taps 0 and 31.
15. **Bench parameters:** a deck's own `.param code` overrode the command
    line's, and a control-section name collided with node t0. Fix: code is a
    required parameter; t0 renamed.
16. **Open:** the codes span 2.255..2.707 V (VREF -9.8 % .. +8.3 %), not
    +-10 %; hysteresis settles with the string's slow mode (2..3 us to half).

## comparator

17. **No-bias default, first version:** a PMOS mirror copy held the detect node
    high against a native leaker; with IB = 0 the unbiased diode sat 90 mV
    below VDD for tens of us and its copy out-leaked the native. Fix: natives
    at VGS = 0 pull PD up, MKD (a copy of the load diode) pulls it down.
18. **Power-up divider too small:** with PD's capacitive divider at 0.37, OUT
    was low at ss_cold from 2.0 to 2.7 V. Fix: 0.5.
19. **Offset sigma 3.34 mV** with a 2/8 load and a 70/0.7 pair. Fix: 0.7/11
    load, 80/0.8 pair: 2.78 mV (80 samples, tt).
20. **Systematic offset** +4.5 mV (tt), +8.7 mV (ff_hot) with M5 at a higher
    density than the load. Fix: M5 at the load's current density.
21. **Second-stage load at L = 0.5 um** doubled its current (4.5 uA BAD) and
    gave -20 mV offset. Fix: L = 1 um.

## deglitch and rst_out

22. **Delay spread:** a starved mirror alone gave 2.4:1 over corners. Fix: a
    switched resistor path in parallel (its current rises with VDD, as the
    Schmitt trip does) and a skewed Schmitt: 112..229 ns over all runs.
23. **Bias detect at ss -40 C:** one mirror unit against NMOS leakage left OUT
    low with IB = 0. Fix: a wide PMOS against a stack of 15 long NMOS.
24. **Bias detect on ramps:** the stack's gates on the bias line let the detect
    node ride up with VDD; with no bias RST_N released near 1.9 V (1 ms) and
    2.4 V (10 us). Fix: stack gates on VDD, 0.13 pF MIM from the node to VSS.
25. **Native leakage:** W/L = 10/0.9 leaked 8.4 uA at ff_hot with VGS = 0.
    Fix: W/L = 8/4, 0.14 uA.
26. **Released current:** a 3 Mohm gate pull-up draws 1.1 uA at 3.3 V. Fix:
    4.3 Mohm.
27. **Hold with IN low at 1.0 V:** the input inverter turned the release NMOS
    on. Fix: a diode-connected PMOS in the inverter's pull-up; the hold still
    ends at |Vtp| + Vtn (see 7).

## Second round: the reference reworked

28. **VREF sags on the 3.3 -> 2.3 V step, without a filter (open after three
    attempts).** Block bench ref_core_step: 456 mV at tt with the filter
    removed, against a budget of 20 mV. Cause, read from the saved nodes: at
    the edge the cascode gate line PC follows VDD by only 0.74 of the step
    (its capacitance to fixed nodes: M_C's drain, the cascodes' overlaps,
    R_C's body on VSS), so PG - PC collapses from 183 to 16 mV, M3's current
    halves, the mirror's VSG falls 12..21 mV, and I_BG = I_P4 - I_N2 turns a
    10 % mirror deficit into most of I_BG for about a microsecond. Attempts,
    each a copy of the cell on the block step and ramp decks:
    1. R_C's body on VDD and a 0.45 pF PC bootstrap to VDD: 196 mV at tt;
       the ss -40 C start on the 1 ms ramp went from 616 to 883 us.
    2. A hold capacitor on VREF (1.0 to 3.5 pF) with PC bootstraps of 50 fF
       to 0.8 pF: 46..80 mV; every 0.1 pF on PC adds about 20 us to the
       ss -40 C start (0.6 pF: 630 us).
    3. PC bootstrapped to PG instead of VDD (no start-up cost, no gain:
       297 mV), and twice the core current by halving every resistor (the
       operating point broke: VREF 0.73 V at tt).
    Chosen: R_C over an n-well on VDD, 50 fF on PC, 3.5 pF on VREF, no PG
    MIM: 46, 44, 52 mV at tt, ss_cold, ff_hot, ss -40 C start 341 us on a
    fast ramp. What the budget needs is PG and PC held to VDD within about
    1 mV through the edge; a passive bootstrap that tight costs more
    start-up than the 1 ms ramp allows at ss -40 C.
29. **Sag read on a dead core (bench).** The step decks held 400 us before
    the edge; with the larger capacitors the core at ss -40 C had not
    started, and the deck printed a 13 mV "sag" of a VREF at 0 V. Fix: the
    edge at 600 us, as in the whole-monitor decks, and a check that VREF is
    within 1 % of its DC value before the edge (dc_err_pct).
30. **REF_OK rose before VREF was valid.** DC sweep 1.0 -> 3.6 V on the
    block bench ref_core_op: first at VDD = 1.18 V with VREF at 0.13 V
    (tt): the PMOS pull-up fades at low VDD and a few nA tripped the
    detector. A resistor pull-up moved it to 1.45 V with VREF at 0.33 V: at
    low VDD the mirror runs on M_C's zero-VGS current, more than its settled
    current at tt, so the replica's current alone cannot tell a formed loop.
    Fix: MN_V, gated by VREF, in series with the replica's detector, over a
    wide native diode. A native at L = 1.0 um failed its card's parameter
    check at ff 105 C (as in 4): L = 1.2 um. REF_OK now rises at VDD = 1.62,
    1.73, 1.55 V (tt, ss_cold, ff_hot) with VREF at 0.72, 1.04, 0.49 V.
31. **REF_OK high 2 us into a fast ramp with the core dead (ss -40 C).** The
    detector's node charged through R_PU's 8 Mohm and its distributed
    capacitance to VSS, so it lagged VDD and the inverter read it as low.
    Fix: R_PU's body on VDD and 50 fF from the node to VDD. REF_OK now rises
    7 to 13 us before VREF is within 1 % (block bench ref_core_ramp).

## Layout

32. **First DRC of the drawn core: 165 latch-up errors in Magic (LU.2, LU.3),
    then one nwell.4.** The MOS rows had well and substrate taps only at
    their ends, and R_C's n-well was tapped only at its bottom. Fix: a tap
    strip under every MOS cell, joined by local interconnect, and n-taps
    every 40 um up the resistor well. Both DRC decks are now clean.

## Divider, second round

33. **Middle codes dipped on the step after the range was widened.** With
    the trim section at 186 units and only taps 0, 16 and 31 held, TAP at
    code 24 was 16 mV low 20 ns after the 3.3 -> 2.3 V step at ss_cold and
    took 34 ns to come within 5 mV. Cause: TAP's MIM balanced its load for
    code 16's ratio only, and the mux's on devices couple every tap to VDD
    through their gates. Fix: TAP's MIMs go to VDD, to the hysteresis
    complement and to the complements of the code bits, so they split as
    r_fall(c) at every code, and every fourth tap is held: worst code 2,
    -4.7 mV at 20 ns (block bench divider_step, every code).

## The drawn core on the step

34. **The extracted core sagged 123 mV where the schematic sagged 46 mV
    (tt).** Block bench ref_core_step on the extracted netlist: at the edge
    the node between the mirror units and their shared cascode (x4, 89 fF of
    wire across the common-centroid array, 22 fF of it to VSS) lagged VDD and
    rose above it, so the mirror's drain-source voltage went to zero, VSG
    fell 147 mV and the core lost its current for about a microsecond.
    Bootstrap MIMs of 0.2 pF on PG or PC gained 1 to 7 mV and cost up to
    270 us of start at ss -40 C. Fix: every mirror unit stacked on its own
    cascode (W/L 2/1) in one diffusion strip, so the node between them has
    no wire. Schematic after: 41, 39, 45 mV (tt, ss_cold, ff_hot), start at
    ss -40 C 361 us; VREF at ss_cold moved from 1.118 to 1.206 V.

## Comparator and deglitch, second round

35. **Comparator 384 ns at ss_cold (whole-monitor step).** A long, strongly
    inverted 5 V NMOS load put D and X's trip near 1.1..1.5 V, so X climbed
    from 0 V with about 90 fF on it, and TAP's fall pulled the tail node
    down through M2's gate. Fix: a native degenerated load (D swings to
    about 0.5 V), a second stage copied from the load device so that it
    trips at D's level, tail 8 x IB: 122 ns at 53 mV of overdrive (block
    bench comparator_delay, ss_cold).
36. **Bias line starved on the step.** With IBC's wire and the sinks'
    junctions on the line, 0.1 pF to VDD let the comparator's bias line lose
    about 0.2 V of drive on the 1 V step, and the 53 mV delay went to
    192..209 ns at ss_cold (whole-monitor step). Fix: 0.5 pF to VDD
    (122 ns); the deglitch's line got 0.29 pF.
37. **Deglitch latch woke up released on biased ramps.** Block bench
    deglitch_ramp_bias: RST_N/VDD reached 1.0 at ss_cold on both ramps.
    With its set input low both latch states hold, and the release side's
    pull-up conducted from 0 V. Fix: a weak pull-up on that side and 32 fF
    on its node: RST_N/VDD at most 0.047.
38. **Latch flipped in a transient with a 2 ns step at ff_hot** (numerical;
    a 0.1 ns step held). Fix: the set input's PMOS at the VDD end of its
    stack and a long inverter before it, so its edge spans a few ns.
39. **Hold-off too short for the 1 ms ramp at tt (whole-monitor ramp).** With
    4 us of hold-off RST_N was released for about 3 us at VDD = 1.70 V:
    REF_OK rose at 1.687 V with VREF at 0.77 V, still below TAP, and the
    comparator already read a good supply. Fix: the hold-off capacitor from
    0.29 to 0.88 pF: 12.0, 15.0, 8.0 us at tt, ss_cold, ff_hot (block bench
    deglitch_ok), longer than REF_OK's lead of 7 to 13 us over VREF's 1 %.

## Release, headroom and mismatch

40. **Reset released on the way down (1 ms ramp, tt and ff_hot; signoff
    sim ramp, schematic).** held_ratio 1.04 (tt) and 1.24 (ff_hot) after
    the assertion: below about 1.65 V (tt) the core loses headroom and VREF
    falls under TAP while REF_OK, which only asked for the replica's current
    and VREF above a threshold, was still high. When hot the window was
    0.15 V wide (REF_OK high from 1.55..1.71 V, VREF under TAP below
    1.71..1.87 V; block bench ref_core_op at nine points). Fix: REF_OK also
    asks that a tap of R_OK (26 of 39 segments) stand above a second replica
    load of 0.6 R_OK: as VDD falls the higher node clips first, at a supply
    that rises with temperature as the core's own limit does. REF_OK now
    rises at 2.20..2.40 V when hot, above that limit, and is high at 2.45 V
    at all nine points.
41. **Release 100 mV early at ss_cold on the 1 ms ramp.** REF_OK rose 33 us
    before VREF was within 1 %, and up to 114 us before it on the slow ramp
    at tt and ff_hot (block bench ref_core_ramp, 1 ms): on a slow ramp
    REF_OK rises near 1.6 V, well before the supply lets VREF settle. Fix:
    the hold-off charged by about IB / 10: 96, 104, 78 us at tt, ss_cold,
    ff_hot (block bench deglitch_ok). REF_OK rises at 1.55..1.75 V at -40 and
    27 C, 70 us or more of the 1 ms ramp before the rising threshold; at
    105 C it rises at 2.20..2.40 V (the headroom test of 40), so on the ss
    process at 105 C the hold-off ends after the rising threshold and the
    1 ms release comes late there (no bench runs that point).
42. **VREF's spread with mismatch 8.4..11 % (budget 1.5 %).** Recorded runs
    (make ref-mc, 300 and 40 samples, tt): the native pair at four times the
    area changed nothing (8.3 %); the mirror units at four times the area
    halved it (4.2 %), as the architecture's linearisation says. Fix: mirror
    units 4/8 (32 um^2), cascodes 4/1. Cost: the ss -40 C start on a fast
    ramp went from about 400 to 615 us, so the whole-monitor decks now hold
    1 ms before their events. The final cell (with 44 and M_C2 at 8 units)
    gives 5.52 % over 300 samples (make ref-mc), still over the 1.5 %
    budget: see signoff/pending.
43. **A low stable point in mismatch samples (design review R10).** Forced-VREF
    sweep at ss -40 C: 6 of 30 samples crossed three times, with a low state
    at 0.05..0.26 V; 56 of 300 samples at tt -40 C had more than one
    crossing. M_C2 at 12 units sank nearly all of M_C's current through M2
    at low VREF. Fix: M_C2 at 8 units (a cascode only at the operating
    point): none of 40 samples at -40 C crossed more than once.
44. **Line change 12.8 mV at ss_cold with the larger mirror.** With 4/8 units
    and 4/2 cascodes VREF fell to 1.126 V at ss_cold and bowed by 14 mV from
    2.2 to 3.6 V: the L = 2 cascodes left the mirror too little VSD at
    -40 C. A longer R_C did nothing; cascodes at 4/1 restored 1.206 V and
    1.0 mV (block bench ref_core_op).
45. **The threshold deck missed low readings (bench).** It fell only to
    2.2 V, and a sample whose VREF is 12 % low reads 2.17 V at code 16: 5 of
    16 mismatch runs at tt -40 C gave no figure. Fix: the deck falls to
    2.0 V, below the lowest reading the trim range takes, from 3.1 V.
46. **A plain operating point misreads VREF in mismatch runs.** With three
    crossings a DC solve returns any of them: 24 of 300 samples landed on a
    low state, and a nodeset put two on the unstable middle one. Fix: the
    recorded runs read VREF as the highest zero of the current into a forced
    VREF (within 6 uV of the operating point on the nominal core).
47. **Stacked mirror layout, first cuts.** (a) LVS counted 4 extra pfets: a
    stacked dummy with every terminal on VDD extracts as two devices around a
    floating node, so neither is dropped; a VDD contact between its gates
    fixed it. (b) nwell.9 (KLayout) and diff/tap.21 (Magic): the well added
    under PG and PC joins the 5 V PMOS wells, so it and every well it merges
    with needs the thick-oxide marker. (c) PG kept 14..17 fF to VSS over the
    well: the fringe reaches the substrate past the well's edge; PG and PC
    on the first tracks and the well over their stubs gave 2.1 fF.
48. **RST_N let go at VDD = 1.0 V on the way down at ss -40 C (1 ms ramp).**
    signoff run, ramp at ss_cold, 1 ms: held_ratio 1.03 at VDD =
    1.02 V. Read from the run with the inner nodes saved (ramp deck of
    signoff sim at ss_cold, tramp = 1 ms, 1 us steps): at 2.4703 ms (VDD
    1.007 V) the deglitch's latch flips RST from 1.04 V to 0, and in the same
    step rst_out's release-gate node INB jumps to 1.41 V, above VDD, with
    both of its drivers off; the release device then pulls the native's gate
    to VSS and RST_N follows VDD; the first landing read 1.019 at the same
    point. Cause: the integration with 1 us steps on a floating node. The same run with the
    deck's steps at most 0.1 us reads 0.0278, at 30 ns 0.0268. Fix: the ramp
    deck steps at most 0.1 us (10 us ramps keep tramp/200 = 50 ns); 1 ms
    ramps at tt, ss_cold, ff_hot: 0.027, 0.028, 0.025 (signoff sim ramp).
49. **The model read VREF at DC and sat 3.5 mV above the circuit (tt).**
    signoff sim model at tt, first cut: model 2.5291 V, whole monitor
    2.5256 V. The circuit's VREF at the trip was 1.7 mV below the block's DC
    sweep at the same supply; at 3.1 V, before the ramp, both read 1.21547 V.
    On the threshold deck's falling ramp (1.57 mV/us) the reference sits
    1.5..1.6 mV low. Fix: the model's VREF deck runs the same ramp on the
    core alone and adds the difference at 2.5 V (dVREF_ramp): 0.29, 0.68,
    0.09 mV at tt, ss_cold, ff_hot.
50. **The noise record read nan at ss_cold.** .noise of TAP (block bench
    divider_noise, tools/model_records.py). This kit gives a fully-on device
    negative thermal noise: the pin inverters' nfet_g5v0d10v5 pull-downs,
    coupled to TAP through the code MIMs, and at ss -40 C the native mux
    pass devices too. At ss_cold the negative readings outweigh the rest of
    the total above about 400 MHz; at tt the pull-down's reading alone took
    about 4 % off TAP's integrated noise power. Fix: the record flags every
    contributor that reads nan or negative and puts a stated bound in its
    place (twice 4kT R_on k^2, or 4kT g_ds |Z|^2 from a probe); a device
    with no stated bound stops the record.

52. **Threshold after trim with mismatch: 3 of 96 runs below 2.45 V
    (attempt 4, the trim's aim).** signoff run, vth_fall_mismatch: the low
    misses lay at 105 C, where the reference's curvature alone takes the
    threshold 10..28 mV below its 27 C value, while at -40 C it moves only
    -8..+7 mV. Fix: the production trim aims at 2.51 V, centring that
    drift: 1 of 96 outside, 2.4487..2.5398 V (signoff sim trim, every
    corner, 16 samples). The one left (ss, 105 C, reading 2.214 V) is out of
    reach of a 5-bit trim: its mismatch residual is PTAT-shaped, 82 mV from
    -40 to 105 C, so its 27 C threshold must lie within 2.491..2.509 V to
    keep both ends inside 2.45..2.55 V, an 18 mV window, narrower than the
    23.6 mV code step. Samples with low readings (VREF 8..12 % low) have the
    widest span; a finer step would need a sixth trim bit, a smaller spread
    a larger mirror, which stops the 1 ms start at ss -40 C (42, V4).

## Logic

51. **The safe code does not clear BAD near the bottom of the trim range.**
    Logic bench with the hysteresis model. With every trial after code 0,
    as planned, parts whose answer is 0..3 (readings from about 2.83 V up,
    VREF about 13 % high) got code 0: code 0's rising threshold lies 1.78 %
    (2.2 steps) above its falling one, above the tester's VDD, so a BAD set
    by a trial stays set and every later trial reads 1. Fix: codes 0..3 are
    tried first, upward, from BAD = 0, the first BAD = 1 being the answer;
    only then the successive approximation runs, where code 0 surely clears
    BAD. Without the low trials the bench counts 323 failed checks; with
    them, 0.

## Brown-out

53. **Reset released during a brown-out held at 1.4..1.6 V, and early after
    1.7 V (tt; make brownout; open, cause and a withdrawn cure in 59).** VDD goes from 3.3 V down to the level
    in 10 us, stays 200 us, and comes back. At 1.5 V the core loses
    headroom: VREF sags from 0.96 V to under TAP (0.70 V) 8.4 us into the
    level, while REF_OK is still high; REF_OK falls 2.2 us later. In between,
    the comparator reads a good supply and the fast clear drops the timing
    node. The latch holds a set reset only while its hold input is high,
    and that is low because REF_OK was high, so RST_N rises to VDD. The
    hold-off that REF_OK's fall then starts only holds a reset that is
    already set, and on the way back VREF restarts under TAP, so RST_N is
    never pulled low again. At 1.7 V REF_OK stays high and VREF sags to
    0.89 V; on the rising edge TAP outruns VREF and RST_N is released at
    about 2.1 V. Dips to 1.3, 1.8 and 2.0 V are good, and so are ss_cold and
    ff_hot at 1.5 and 2.0 V. The 1 ms ramp down passes through the window
    too fast to show it (held_ratio 0.024).
54. **A 0.5 us release at 1.2 V at ss -40 C in the brown-out deck**
    (numerical). With 200 ns steps the timing node sagged and RST_N rose
    above VDD; with 50 ns steps it holds, and RST_N is released 188 us after
    VDD is back. Fix: the deck steps at most 50 ns.

## The reference's start at ss -40 C

55. **The start at ss -40 C, measured before it was changed.** `python3
    tools/ref_start.py --corner ss_cold` on the extracted core alone (its
    layout before 56), VDD stepped to a fixed 2.45 V in 10 us; `--corner tt`
    and `--corner ff_hot` for the escape current. Escape current with VREF
    and VG held at 0 V (M_C, M1 and R_A in series): 0.39 nA at ss -40 C,
    7.4 nA at tt, 22.6 nA at ff 105 C. In the start itself VG sits at
    0.10..0.11 V (kicked up by the step; M5 carries nearly nothing), so M1
    is in triode with about 1 mV across it and M_C alone sets the current:
    1.28 nA 30 us in, 1.06 nA over the slew. Node by node, capacitance from
    an AC run with every other node held at its value 30 us in and at the
    10 % point of VREF (t10):

    | node | C at 30 us | C at t10 | of it wire (extracted) | V at 30 us | V at t10 | final |
    |---|---|---|---|---|---|---|
    | gate line PG + PC | 1402 fF | 1522 fF | 215 fF | 2.254 V | 1.312 V | 1.212 V |
    | VG | 245 fF | 315 fF | 98 fF | 0.110 V | 0.362 V | 0.605 V |
    | S1 | 423 fF | 434 fF | 108 fF | 0.002 V | 0.054 V | 0.399 V |
    | VREF | 5080 fF | 5071 fF | 371 fF | 0.005 V | 0.120 V | 1.206 V |
    | D1 | 103 fF | 135 fF | 27 fF | 0.003 V | 0.054 V | 0.921 V |

    The start has two parts. From the step to about 570 us the gate line
    slews down by 0.9 V on M_C's current alone (0.96 pC from 30 us to t10 =
    704 us): two thirds of the 837 us to 1 %. The loop then gains, and the
    mirror charges VREF (5.1 pF, 6.1 pC), VG and S1 in the last 270 us. So
    the levers are M_C's zero-VGS current and the gate line's charge; VREF's
    capacitor costs time only once the mirror conducts.
56. **The start at ss -40 C made faster (attempts; the extracted core alone,
    `tools/ref_start.py --ramp 1m` for REF_OK's rise t_ok and VREF within
    1 % t99 on the 1 ms ramp at ss_cold; benches/blocks/ref_core_step.sp on
    the extracted netlist for the sag at tt/ss_cold/ff_hot; sigma(VREF)
    from `tools/refruns.py mc --samples 40`, tt, 27 C).** Before: t_ok 927,
    t99 954 us; sag 72/-/83 mV (the ss_cold deck's core had not started by
    its edge); sigma 4.13 % (5.52 % over 300 samples). The hold-off is
    about 104 us at ss_cold in every attempt (the deglitch and its bias are
    unchanged), so the release at ss_cold needs t_ok by about 615 us.
    1. M_C 4 x 50 um (escape 4x): t_ok 531, t99 561 us; sag 132/125/145 mV;
       sigma unchanged. 8 x 50 um: 512/543 us: past 4x the ramp's start
       waits for headroom, not for the escape.
    2. Spent on matching, M_C 8 x 50 um with mirror units 4/12 and 4/16:
       t_ok 535 and 594 us; sigma 3.11 and 2.47 %; sag 197/186/210 and
       190/180/211 mV. The sag is M_C itself: at 2.3 V M_C is in triode at
       every corner (VDS under 15 mV at DC), so D1 follows PC down on the
       edge and M_C's gate capacitance couples that fall into VREF. A PC
       bootstrap of 0.6 and 3.2 pF (schematic) left 181 and 137 mV; R_C at
       4 or 5 segments left it unchanged.
    3. M_C 2 and 3 x 50 um, units 4/8: t_ok 655 and 570 us; sag 94/87/106
       and 113/106/126 mV: about 20 mV of sag per 50 um of M_C.
    4. VREF hold 7 pF (60 um MIM): M_C 3 x 50: 619/676 us, sag 65/60/76 mV;
       4 x 50: 573/625 us, sag 77/71/88 mV; 4 x 50 with 4/12 units:
       662/717 us; 6 x 50 with 4/12 units: 601/651 us, sag 101/92/117 mV.
       10 pF (two 50 um MIMs; one 71 um MIM does not fit over a resistor
       group) with 5..6 x 50 and 4/12..4/16 units: t_ok 620..706, t99
       695..777 us, sag 64..80 mV: the sag is bought back, the start lost.
    5. R_C at 4 segments, 4 x 50, 7 pF: t_ok 557, t99 611 us, sag
       72/68/79 mV, sigma unchanged. Chosen: the start target met with
       60 us to spare and a sag no worse than before. With 4/10 units and
       5 x 50 the sag was 82/77/91 mV at 575/628 us, for about 13 % less
       spread: the matching this start could buy costs sag that the step
       has no room for.
    Whole monitor with 5 (signoff sim ramp startup step droop, every
    corner): ramp_release_1ms 12.1, 12.5, 10.7 mV (lag 3.4, 3.5, 3.0 us) at
    tt, ss_cold, ff_hot; startup_1ms 0.69, 0.57, 0.68 %; assert_delay 275,
    361, 238 ns; ramp_held at most 0.047. make ref-forced: 30 of 30 samples
    cross once, at least 34 nA of push below.
57. **VREF's drift from 27 C spread over 14 mV across the corners (nominal
    curvature).** Block deck of VREF against temperature at 2.5 V, schematic
    core, each corner's process and passives: the drift from 25 C at -40 and
    105 C was tt -0.5/-8.1, ss_cold +2.3/-11.7, ff_hot -4.4/-3.4 mV, so
    the trim's aim can centre only part of it. The native-NMOS bandgap
    paper tunes its high-temperature minimum with M5's overdrive (Section
    2.4); here a weaker M5 (two in series) let the pair fail when hot (VREF
    1.07 V at 105 C) and one of the same ratio spread 10.9 mV at tt. Fix: a
    quarter segment (50 um) at the end of R_G, a little more PTAT: tt
    -3.0/-5.1, ss_cold -0.1/-8.8, ff_hot -6.9/-0.3 mV (8.7 mV over the
    corners). A half segment gave 12.1 mV, the hot side at ff rising.
58. **RST_N rose to 0.6 V at the end of the 10 us ramp at ff_hot
    (numerical).** signoff run, ramp at ff_hot, 10 us: held_ratio 0.167 at
    10.16 us. Rerun from the run's own deck with the deglitch's nodes saved:
    TRIP falls from 3.6 to 0.02 V inside one 35 ns step (its edge is a few
    ns), and RSTB jumps to 3.5 V for 30 ns with both of its pull-ups off,
    then alternates by +-12 mV from one point to the next: trapezoidal
    ringing, as in 38. The same deck stopped at 30 us held 0.017 V. Gear
    integration read 0.090, steps of at most 25 or 20 ns 0.024 (at 2.0 and
    2.4 times the run time), trtol = 1 0.024 at the same time. Fix: the
    ramp deck runs with trtol = 1.
59. **The cause of 53: REF_OK's headroom test passed at 1.5 and 1.6 V (tt;
    make brownout; the cure withdrawn, open).** At 1.5 V the mirror runs at 69 % of its settled
    current; OK1, at 1.36 V, is clipped by only 3 %, so its tap (0.91 V)
    stays above OK2 (0.83 V) and the test passes. Only MN_V's VREF level
    (about 0.72 V at tt) is left, and that is where VREF meets TAP. DC sweep
    down (block, tt, 27 C): REF_OK low from 1.90 to 1.62 V and high again
    below, with VREF at 0.77 V: with R_OK all PTAT, the falling mirror
    current lowers OK2 as fast as the supply clips OK1. Over temperature the
    test fell at 1.59 V at -40 C (VREF 21 % low) and at 2.29 V at 105 C,
    while the core's own limit moves only from 1.73 to 1.90 V. Fix: each
    replica load on a 5 V NMOS diode (4 x 2/8), R_OK 26 segments with the
    tap 10 up, R_OK2 8 segments: OK1's leg then needs a threshold under a
    PTAT drop, as the core's diode leg does, and once clipped its tap falls
    under OK2 at every lower supply. REF_OK now falls at 1.81..2.31 V over
    the nine points of tt/ss/ff at -40/27/105 C, 0.07..0.38 V above the
    supply where VREF is 1 % low, and stays low to 1.0 V (schematic block
    sweep). make brownout: tt 1.3..2.0 V released 90..109 us after VDD is
    back, REF_OK falling every time; ss_cold 170.4 us at 1.5 V, -3.9 us at
    2.0 V (REF_OK stays high; released near the rising threshold); ff_hot
    63.2 and 61.6 us. signoff sim ramp, inrange, droop2, step at every
    corner: ramp_release_1ms 12.6, 12.9, 11.4 mV; inrange 2.685..2.700 V;
    droop2 2.848..2.863 V; assert_delay 282, 392, 251 ns (the ss_cold figure
    28 ns slower: the redrawn core sags 2 mV more on the step). make
    ref-refok: REF_OK rises at 1.79..2.31 V, below 2.45 V at all nine
    points; t_ok on the 1 ms ramp at ss -40 C 555.9 us (extracted core
    alone). Withdrawn after the CI run of that tree (clean clone, fe668de):
    in vth_fall_mismatch, ss_cold at -40 C, sample 16 (VREF 1.051 V, 13 %
    low) kept REF_OK at 0.01 V from the start to the end of the deck, so
    RST_N was never released and the threshold deck found no falling
    crossing; its 27 C reading had passed. The diodes' threshold and the
    lower replica current of a low-VREF sample leave the cold test no
    margin: the DC margin at the cold points was already the thinnest,
    0.07..0.08 V, on the nominal core. A part held in reset when cold is
    no cure for a brown-out; the core went back to its resistor loads. What
    a cure must also show: make ref-refok with mismatch at ss -40 C, a
    VREF 15 % low sample rising.
60. **The step deck read a release after a clean assertion (bench).** With
    the core of 59 the step at tt gave no figure: `meas max ... from=`
    took in the point before `from`, RST_N 4 ns before its crossing, when
    one step spanned the crossing. Fix: the maximum of RST_N - VDD/10 over
    the points after the assertion only (the points up to it masked); the
    deck ends at t_end, so the window's end is unchanged.

## The reference's matching

61. **Where sigma(VREF) comes from, before any change (schematic core of
    cc94418, tt, 27 C, 3.3 V; `make ref-shares`, tools/ref_shares.py).**
    Each device's sensitivity is VREF's change for a 1 mV shift of its
    gate-source voltage (a source in series with the gate, +-1 mV), for 1 %
    of a resistor segment, or for 1 mV on Q1's emitter; its sigma is the
    kit's mismatch term (a Vth shift of the coefficient over sqrt(W L): 12 mV um
    for the 5 V PMOS, 6 for the native, 8.2 for the 5 V NMOS; the high-po
    body and head; Q1's Is). Shares add in quadrature:

    | group | devices | sigma a device | VREF per step, a device | sigma(VREF) | of the variance |
    |---|---|---|---|---|---|
    | M6 (mirror into R_A) | 3 | 2.12 mV | +13.5 mV/mV | 49.7 mV | 49.7 % |
    | M3 (diode) | 1 | 2.12 mV | +16.7 mV/mV | 35.3 mV | 25.1 % |
    | M4 (into VREF) | 12 | 2.12 mV | -4.7 mV/mV | 34.7 mV | 24.2 % |
    | M1, M2 (native pair) | 1 + 1 | 0.67 mV | +6.9, -6.7 mV/mV | 4.6, 4.5 mV | 0.8 % |
    | R_B | 8 | 0.135 % | -4.3 mV/% | 1.7 mV | 0.1 % |
    | cascodes of M6, M3, M4 | 3, 1, 12 | 6.0 mV | 0.05..0.19 mV/mV | 1.4, 1.1, 1.0 mV | < 0.1 % |
    | R_A | 24 | 0.135 % | +1.7 mV/% | 1.1 mV | < 0.1 % |
    | M7 (into M5) | 2 | 2.12 mV | -0.28 mV/mV | 0.8 mV | < 0.1 % |
    | R_G | 14 | 0.25..0.51 % | -0.1..-0.4 mV/% | 0.4 mV | < 0.1 % |
    | M5 | 1 | 2.07 mV | -0.16 mV/mV | 0.3 mV | < 0.1 % |
    | Q1 | 1 | 0.06 mV | -1.0 mV/mV | 0.06 mV | < 0.1 % |
    | M_C, M_C2, R_C, M7's cascodes | 4, 8, 4, 2 | | under 0.01 mV/mV | under 0.05 mV | 0 |
    | M8, REF_OK's legs and loads, bias sinks | 2 + 138 | | 0 | 0 | 0 |

    Sum in quadrature: 70.6 mV, 5.75 % of VREF (1.2273 V); `make ref-mc` on
    the same cell gives 5.50 % over 300 samples, so the shares add up to
    within 5 %. A sample at +3 sigma of one group alone (every device of the
    group shifted along its sensitivity), trimmed at 27 C by scaling, leaves
    at -40 and 105 C: M6 -8.7 and +8.3 mV of VREF (-0.71, +0.68 %), M3
    -6.4 and +6.0 mV, M4 -6.4 and +6.1 mV: a PTAT-shaped tilt of about
    1.4 % of the threshold from end to end, near the whole 2 % window.

    Why: the mirror's three legs carry the whole spread, each PMOS unit
    amplified twice. The loop turns a mirror error e into a PTAT current
    error of e V_S1 / dV_GS: V_S1 is 0.500 V and dV_GS 70.8 mV at tt, a gain
    of 7.1. And the 4/8 units run at gm/I of 13.2 /V (130 nA, near weak
    inversion), so each unit's 2.1 mV is 2.8 % of its current. The native
    pair, M5, the resistors and Q1 are under 1 % of the variance together.
62. **sigma(VREF) cut from 5.5 to about 1.3 % (attempts; each variant
    drawn by layout/ref_core.py and extracted, `tools/ref_start.py --ramp
    1m` at ss_cold for REF_OK's rise t_ok and VREF within 1 % t99,
    benches/blocks/ref_core_step.sp on the extracted netlist for the sag at
    tt/ss_cold/ff_hot, `make ref-shares` for sigma(VREF) at tt, 27 C).**
    Before (the core of 61): sigma 5.75 % (5.50 % over 300 samples), t_ok
    557, t99 611 us, sag 72/68/79 mV.
    1. The loop's gain halved: M5 at 0.42/4 instead of 0.42/20 lowers V_G,
       so V_S1 falls from 0.50 to 0.25 V; R_A and R_B at 12 and 4 segments
       keep I_N1 (129 nA); R_G at 7 segments. Gain V_S1 / (V_S1 - V_S2) 3.7
       against 7.1: sigma 3.07 %; t_ok 500, t99 533 us; sag 75/69/83 mV,
       over at every corner: M_C is in triode at 2.3 V (V_DS 18 mV at tt).
    2. With it, mirror units 2/16 (same gate area, gm/I 7.4 against 13 /V):
       sigma 1.78 %; t_ok 549, t99 582 us; sag 75/66/88 mV. The units'
       extra 0.12 V of VSG leaves M_C 0.6 mV of V_DS at 2.3 V.
    3. With it, M_C's and M_C2's gates on R_G's tap G3 (3 of 7 segments
       below VREF): D1 falls by 0.21 V and M_C is saturated at 2.3 V (V_DS
       95 mV at tt, 82 at ss_cold): sigma 1.78 %; t_ok 547, t99 578 us; sag
       70/64/77 mV, every target met.
    4. Units 1.5/20 (gm/I 5.5 /V) and the gates on G4: sigma 1.44 %; t_ok
       544, t99 574 us; sag 65/60/72 mV.
    5. V_S1 at 0.22 V with R_A and R_B at 9 and 3 segments, M5 0.42/2.5:
       sigma 1.24 % (1.22 % over 300 samples, make ref-mc on the variant);
       t_ok 548, t99 553 us; sag 65/59/70 mV. But I_N1 rose 17 % (152 nA),
       OK1 with it, and REF_OK rose at 2.56 V at ss 105 C and at 2.31 V at
       tt 27 C (make ref-refok on the variant). Not taken.
    6. Chosen: V_S1 0.22 V at I_N1 kept (132 nA): R_A and R_B at 12 and 4
       segments of 151 um, M5 0.42/2.8, units 1.5/20, gates on G4 (4 of 6
       segments), R_G 6 segments and one of 60 um for the curvature (drift
       from 27 C -8.5..+0.5 mV over the corners, as before). sigma 1.33 %
       (make ref-shares), 1.31 % over 300 samples (make ref-mc; VREF
       1.2003..1.2867 V at 27 C; after a 27 C trim the residual's sigma is
       0.42 mV at -40 C and 0.46 mV at 105 C, worst 1.7 mV, against 4.7 and
       4.5 mV before); make ref-forced: 30 of 30 samples at ss -40 C
       cross once, at least 57 nA of push below (34 before); t_ok 539, t99
       567 us; sag 66/60/72 mV; the
       untrimmed VREF 1.243 V at tt (was 1.227). Whole monitor, ramp at
       every corner (signoff sim ramp on the extracted variant):
       ramp_release_1ms 6.7, 7.2, 6.2 mV (was 12.4, 12.7, 11.1), lag 1.9 us.
    What it costs: the units' 0.2 V more VSG moves REF_OK's headroom test
    up by about 0.12 V: REF_OK rises at 2.41, 2.51 and 2.32 V at 105 C on
    tt, ss and ff (make ref-refok), against 2.29, 2.40 and 2.20 V before,
    so at ss 105 C it now rises above 2.45 V (the 1 ms release there was
    already late, 41). R_OK at 36 segments with R_OK2 at 22 moved it only to
    2.47 V, since the tap ratio tightened the test; R_OK at 30 with R_OK2 at
    18 made REF_OK pass at 1.38..1.61 V with VREF at 0.48..1.02 V at all
    nine points, the low-supply pass of 59 everywhere. R_OK is kept; its
    rework belongs with the brown-out's (signoff/pending, brownout).

## The narrowed trim range

63. **The trim search on the transistor monitor picks one code below the
    production trim (tt, make logic-cosim, schematic blocks, the core
    before 62).** The search found code 13 (2.4990 V); trim.py gives 14
    from the same part's reading, 2.5469 V. Cause: the reading is taken on
    the threshold deck's falling ramp, where VREF sits about 1.5 mV below
    its DC value (49), so trim.py's predicted thresholds lie about 3 mV
    below those that the search meets at DC: a fifth of the new 15.7 mV
    step (an eighth of the old one), and code 13's DC threshold sits on the
    tester's level. Open: lower the tester's level by that offset, or
    correct the reading for VREF's ramp error before trim.py picks a code,
    then rerun make logic-cosim.
64. **The assertion delay at ss_cold depends on the code (signoff sim
    step at ss_cold, the core before 62, the narrowed range).** Codes 14,
    15, 16 and 17 gave 361, 450, 359 and 436 ns; the nominal part then
    trimmed to 15. At code 15 BAD rises 14 ns later, TAP being about 7 mV
    closer to the sagging VREF, and the deglitch sets 76 ns later; why the
    deglitch is that sensitive to BAD's timing after a step is not found.
    Open: the deglitch's set after a supply step, and assert_delay at every
    code at ss_cold. On the core of 62, with 67 and 68, the same deck at
    ss_cold gives 358, 354, 347, 339, 329 and 328 ns at codes 12 to 17
    (signoff sim): the jump at code 15 does not show there; why it showed on
    the earlier core is still not found. All these figures were read with
    the step deck's 20 ns step, which 70 shows too coarse; the earlier
    core was not rerun.

## CI time

65. **The planted hysteresis fault took 923 s at ss_cold (faults check; CI
    on a clean clone of cc94418, 37 min in all).** With the hysteresis
    switch driven by the inverse of BAD (tests/faults/hysteresis_inverted.patch),
    the comparator chatters while VDD lies between its two thresholds: at
    tt BAD toggled 567 times, in ns pulses, over the 47 us from VDD 2.609 to
    2.572 V, and the function deck went on through the chatter to the end
    of its 3.8 ms triangle. The row's figure is decided at RST_N's first
    rise after its first fall; the lock names it function.hyst_mv, so the
    row keeps the function deck. Fix: benches/run_function.spi runs the
    deck with ngspice stops (at RST_N's release after 1 ms, at its fall and
    at its next rise) and ends it there. A stop and its resume leave the
    time points as in one uninterrupted run (bit-identical at ss_cold), so
    the figures are unchanged on the core of cc94418: hysteresis 67.516,
    63.673, 68.345 mV and falling threshold 2.5493, 2.5256, 2.5803 V at tt,
    ss_cold, ff_hot (signoff sim function, one corner at a time). The clean
    deck took 29, 37, 35 s before and 24, 31, 27 s after; the planted fault
    is caught at every corner in 110, 173, 84 s against 309, 607, 267 s
    (signoff sim on the planted copy). At ss_cold and ff_hot the log shows
    "Too many iterations without convergence" from the operating point's
    gmin stepping at the first stop; it is no error and the figures read
    as before. tests/test_measures.py runs the run file on synthetic
    signals: it must end at the first rise, in a chatter and after a late
    release; a missing crossing must fail.
66. **CI took 33.6 min on a clean clone (8 cores, empty HOME, commit
    4b2531d), against its 30-minute aim.** The faults check fell to 217 s
    (65), but the spec check took 1763 s: its last 12 minutes were one
    ngspice run, the ramp deck's 1 ms ramp at ff_hot on the extracted core
    (steps of at most 0.1 us, 48; trtol = 1, 58), about 22 minutes on its
    own. Open: that run is the long pole; a deck that steps finely only
    around RST_N's events, or an end once its figures are decided as in 65,
    would shorten it. Until then CI runs over 30 minutes.

## Supply events in the hold-off

67. **A step or a droop to 2.3 V late in the power-up hold-off released
    RST_N (holdoff row; signoff sim holdoff at tt, ss_cold and ff_hot,
    trimmed codes 12, 13 and 10).** VDD rises to 3.3 V in 10 us; the
    specification's 3.3 -> 2.3 V step and its 50 ns droop come at 0.75 and
    0.9 of the time from REF_OK's rise to the release. Before the fix
    RST_N/VDD reached 0.92..0.97 after the step and 0.995..1.0 after the
    droop at every corner, with VDD at 2.3 V below the threshold; after the
    droop the part left reset for good, before the hold-off had run. Cause:
    the hold-off ended on an inverter on CH, whose trip scales with VDD.
    Late in the hold-off CH sat under the trip at 3.3 V and above it at
    2.3 V, so the fall ended the hold-off at once; with TRIP low the latch
    was held by OUT and HOLD alone and cleared in about 50 ns, before the
    comparator and the slow set could set it again. The step, droop and
    ramp decks had no supply event during the hold-off. Fix: CH against an
    NMOS threshold (the gate to VSS, pulled up by about 0.4 IB), which a fall
    of VDD does not move; a PMOS on BOK keeps HOLD high without bias. With
    CH unchanged the hold-off fell to 60, 86 and 39 us at tt, ss_cold and
    ff_hot (block bench deglitch_ok; 96, 104 and 78 before), the NMOS
    threshold being lower and falling with temperature. A 4/1 detector
    gave 46, 71 and 26 us, shorter when hot than VREF's last 1 % after
    REF_OK's rise on the 10 us ramp (35..52 us at 105 C, whole monitor):
    not taken. Chosen: CH at 23 x 23 um, 72, 103 and 47 us (59 us at tt
    105 C). The rows after it: holdoff_held 0.0042..0.0067 at every corner;
    the other deglitch block benches read as before, the idle current
    0.06 uA more at tt (deglitch_nobias).

## REF_OK when hot

68. **The 1 ms release came 137 and 280 mV late at 105 C (row
    ramp_release_1ms_hot; signoff sim ramptrim at tt and ss_cold, 105 C,
    trimmed codes 12 and 13).** REF_OK's headroom test (a tap of R_OK at
    26 of 39 segments against R_OK2) passed at 2.41 V at tt 105 C and
    2.51 V at ss 105 C, 2.65 V at ss 105 C with low passives (DC sweep up
    from 1.0 V of the schematic core), while VREF is within 1 % from 1.77,
    1.81 and 1.92 V there. The hold-off started only then and ended well
    above the rising threshold. Cause: OK1 and OK2 are PTAT (OK1 1.64, 2.05,
    2.55 V at -40, 27, 105 C at tt), so the supply at which OK1 clips rises
    with temperature faster than the core's own limit; the mirror units of
    62 lifted it by another 0.12 V. Attempts, the same DC sweep at tt, ss
    (both passive corners) and ff at -40, 27 and 105 C:
    1. The tap at 27, 28 and 29 of 39 segments (sooner with a higher tap):
       REF_OK at 105 C 2.22..2.54, 2.13..2.44 and 2.05..2.35 V; at 27 C
       1.89..2.02, 1.82..1.94 and 1.75..1.87 V, against VREF within 1 %
       from 1.68..1.77 V. The tap at 31 segments left no headroom test at
       27 C. With 29 segments and 67's hold-off ramp_release_1ms_hot read
       6.9 and 7.5 mV, but the low-supply pass of 59 widened at 27 C (REF_OK
       high from 1.47 to 1.58 V at tt, to 1.49 V before; 1.55 to 1.62 V at
       ss, none before): a brown-out held 200 us at 1.5 V at tt, code 12 or
       16, kept REF_OK high and released RST_N on VDD's way back, at about
       2.1 V, 6.8 us before VDD was back at 3.3 V (benches/brownout.sp
       through signoff sim; with 3 below, 67.5 us after VDD's return,
       REF_OK falling). Not taken.
    2. Each replica load on an NMOS diode (R_OK 17 segments, its tap 15
       up, R_OK2 12): OK1 1.62..1.85 V from -40 to 105 C, but the pair test
       then passed at every supply, REF_OK rising at 1.38..1.67 V with VREF
       at 0.48..1.05 V. Not taken.
    3. Chosen: the tap kept at 26 segments, and OK2 clamped by two stacked
       NMOS diodes (4/1 each; 2/2 clamped less: 2.19..2.47 V at 105 C). Their
       thresholds fall as OK2 rises with temperature, so the clamp holds OK2
       down when hot only: REF_OK rises at 1.96..2.25 V at 105 C (2.25 V at
       ss with low passives), 1.94..2.08 V at 27 C (1.98..2.11 V before),
       and as before at -40 C; the low-supply pass of 59 is as before at
       every point. make ref-refok: REF_OK at 1.96..2.13 V at 105 C on tt,
       ss and ff (2.32..2.51 V before), high at 2.45 V at all nine points.
       With mismatch (8 samples, schematic core): 2.24..2.29 V at ss 105 C
       with low passives (2.65 V before, nominal); at ss -40 C every sample
       rises, at 1.58..1.78 V, a VREF 1.3 % low one at 1.61 V. Whole
       monitor with 67's hold-off: ramp_release_1ms_hot 6.86 and 7.49 mV
       (signoff sim ramptrim); brown-outs held 200 us at 1.4..1.7 V at tt,
       code 16, released 67..74 us after VDD's return, REF_OK falling
       every time.

## CI time, second round

69. **The 1 ms ramp at ff_hot ran past signoff's 30 minutes (signoff sim
    ramp at ff_hot on this machine, the tree before 67 and the tree of 67
    alike; 22 minutes in the CI run of 66).** A copy of the run, stopped
    after 37 minutes at 3.02 ms of its 4.8, printed ngspice's progress
    lines: 870 of its 6,200 cover the first 2.8 ms of the deck, the rest
    the supply's fall through its last 0.5 V to 0 V (2.9..3.02 ms), where
    the times printed move by about 10 ns. No row looks below 1.0 V on the
    way down. Fix: the
    ramp deck falls to 0.6 V instead of 0 V, then rises to 2.2 V as before
    for the static rising threshold. Every figure of the six ramp runs
    reads as before within 0.01 mV and 0.0001 (ramp_release_1ms 6.719,
    7.145, 6.208 mV against 6.709, 7.136, 6.198; held_ratio 0.0238, 0.0268,
    0.0223 and 0.0283, 0.0473, 0.0235), and the six runs took 6 minutes
    together (signoff sim ramp, -j 6). CI on a clean clone of b4e8def
    still ran 43.4 min (spec check 2123 s, faults 416 s), over the
    30-minute aim: the spec check's runs add up to about 15,700 s on 8
    cores, 7,200 s of it the trim bench's 105 runs and 1,130 s the two new
    rows' benches (holdoff, ramptrim); no run is a long pole any more (the
    longest, about 6.5 min, are the step, inrange and ramp runs). A second
    clean-clone run, of 8c5f2e3 (docs and tests after b4e8def), gave the
    same figures in 32.7 min (spec check 1610 s, faults 290 s). Open.

## The step deck's time step

70. **The assertion delay read about a quarter short (signoff sim step deck
    at ss_cold, code 13).** With only the 20 ns maximum step the deck read
    354 ns. With a corner of a dummy PWL source every 0.5 ns from 0.1 us
    before the edge to 1 us after it, it reads 450.52 ns, and with a corner
    every 0.25 ns the same 450.52 ns. At tt, code 12, both give 329.69 ns;
    at ff_hot, code 10, 248.26 and 248.29 ns. At ss_cold, codes 12 to 17
    now give 456, 451, 445, 441, 436 and 432 ns: the limit of 500 ns is met
    with 44 ns to spare, not 146; 16 mismatch samples at ss_cold, each at
    its own trimmed code, give 397.6..470.8 ns (signoff sim step). Cause:
    the time step, not the circuit.
    Fix: the breakpoints in benches/step.sp.
    A second fault showed with the fine step: at ss_cold, codes 12, 14 and
    16, and at ff_hot, code 10, the measure gave no figure. meas keeps 7
    digits, so the assertion's time at 1 ms came rounded to 1 ns; a point
    just before the crossing, still above VDD/10, lay outside the mask of
    the points up to the assertion and read as a release after it. Fix:
    the delay is a trig/targ measure from the edge, and the mask ends at
    the edge plus that delay; tests/test_measures.py puts a point 0.2 ns
    before a crossing at 1000.4564 us, which the old measure failed.
    Cost: in CI on a clean clone of 8106016, alone on the machine, each
    step run took 8.1..8.6 min (its step deck 7.4..8.0 min), against about
    6.5 min before; CI took 57.0 min (spec check 2683 s). The faults check,
    which runs no step deck, took 666 s there against 290 and 416 s in the
    runs of 69, so this machine's speed varies by about that much from run
    to run. Open: CI time (69).
