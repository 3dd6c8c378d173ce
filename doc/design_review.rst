Design review of kudmon
=======================

The plan of kudmon's blocks, ports and budgets was reviewed before any design
work, by hand and without simulation (DR1..DR10). Findings met in simulation
while building the first cut (K1..K3), the cases of a second reading of the
plan (C1, C2), the review of the first whole-circuit landing (R1..R10) and the
review of the third version of the plan (V1..V5), the findings of the
model and logic landing (M1..M5) and the review of the corners, layout,
model and logic landings and of the next work (R11..R14, N1..N3, N9) and the
review of the reference-start landing (R15..R17) and the findings on the
hold-off, on REF_OK when hot and on the step deck's time step (R18..R20)
follow in the same form. The table keeps each finding, its fix, the test or
run that covers it, and that run's result now.

Severity: B blocks a locked row as planned; L likely misses a row; M margin.
Runs: "signoff run" is ``signoff run signoff/kudmon.toml`` (the reference core
from its extracted layout, the other blocks schematic); "signoff sim B" one
bench of it at one corner on the schematic; "block bench B" a deck of
benches/blocks/ run by tools/blocksim.py on the schematic; "make X" a recorded
run outside CI.

.. list-table::
   :header-rows: 1
   :widths: 6 28 4 24 18 20

   * - Id
     - Failing case
     - Sev.
     - Fix, or reason for none
     - Test or run
     - Result now (run)
   * - DR1
     - Function bench, code 16: shorting R_HYS lowers R_total too, so the
       plan's R_HYS (2.4 % of R_below) gives 32 mV of hysteresis.
     - B
     - R_HYS = 2.11 % of R_total (28 of 1325 units); the generator computes
       the table with (1-k)/(1-k/r).
     - tests/test_divider_ratios.py; function.hyst_mv; block bench
       divider_hys at codes 0, 16, 31.
     - Met: 61.8..64.1 mV (signoff run). A trimmed part at codes 0/16/31,
       on the trim range of -9.4..+10.1 %: 47.5..48.4, 57.9..58.9,
       69.9..71.1 mV over tt, ss_cold and ff_hot (block bench divider_hys,
       TAP's step over r_rise; 43.1..43.8, 57.9..58.9, 76.9..78.2 mV on the
       earlier range); by the ratio formula a trimmed part at code 31 gives
       72.2 mV, and at VREF = 1.2 V 79.7 mV.
   * - DR2
     - Start-up at tramp = 10 us: R_G of 22 Mohm without M6 has a
       distributed tau of about 30 us.
     - B
     - Figure 3 with M6: K1 = 3, K2 = 12, M = 2; R_G 2.42 Mohm at minimum
       width.
     - startup.vref_err_pct (10 us, 1 ms); ramp rows.
     - R_G's RC is no longer the limit; the start is (see R1, R11).
       startup_1ms met; startup_10us out of reach (signoff run, pending).
   * - DR3
     - Step at ss_cold: a transmission-gate mux is off near the trip.
     - L
     - Binary tree of native pass devices, gates from each TRIM bit and its
       local inverter.
     - step.assert_ns; block bench divider_step at ss_cold, every code.
     - TAP within 5 mV of final 20 ns after the edge at every code: the
       worst -3.5 mV (code 4, ss_cold), +2.7 mV (code 7, ff_hot), +1.5 mV
       (code 23, tt), settled within 16.7 ns of the edge's start (block
       bench divider_step, every code, on the trim range of -9.4..+10.1 %;
       -4.7, +3.5, +1.9 mV and 19.5 ns on the earlier range). assert_ns
       248..451 ns (signoff run on db01c51).
   * - DR4
     - Step at ss_cold: the uncompensated divider alone takes 80..100 ns.
     - L
     - Compensated divider: MIMs to VDD, to the hysteresis complement and to
       the code bits' complements, every fourth tap held (27.2 pF).
     - step and droop rows.
     - Met: assert_ns 248..451 ns, rst_min_v 2.848..2.864 V (signoff run
       on db01c51).
   * - DR5
     - Release on the 10 us ramp about 230 mV late at ss_cold.
     - L
     - Asymmetric deglitch: starved set (plus a resistor path that tracks
       VDD), clear in 2..4 ns.
     - ramp.release_mv at 10 us; droop.
     - Out of reach with the start-up-free core: 930..968 mV, released
       50..248 us after the crossing, when the hold-off ends (signoff run
       on b4e8def; R1). Pending.
   * - DR6
     - Comparator headroom at ss -40 C with the pair's VGS magnitude 1.12 V.
     - L
     - PMOS pair W/L 80/0.8 in its own well; default BAD without bias.
     - Block bench comparator_lowvdd at ss_cold.
     - Trip moves 0.14 mV from 2.45 to 2.60 V at ss_cold (0.21 mV with INP
       at 1.3 V, 0.08 mV at 1.1 V) (block bench comparator_lowvdd).
   * - DR7
     - A 1 V / 10 ns step starves the mirror's gate line and every leg.
     - L
     - R_C over an n-well on VDD, a 50 fF PC bootstrap, 3.5 pF on VREF, the
       mirror units stacked on their own cascodes, PG and PC routed over
       VDD's well (doc/failures.md 28, 34).
     - Block bench ref_core_step (VREF from the edge to 30 us); step rows.
     - VREF sags 45, 41, 55 mV (schematic) and 72, 67, 83 mV (extracted
       core) at tt, ss_cold, ff_hot; the assertion is met (R5).
   * - DR8
     - A lagging or starved reference reads as a good supply.
     - L
     - Comparator and deglitch default to BAD and RST without bias; rst_out's
       native hold; REF_OK and its hold-off gate the release (R4).
     - ramp.held_ratio; make ref-dead.
     - Met: held_ratio 0.025..0.047 in the six ramp runs (signoff run; the
       1.03 read earlier at ss_cold was the deck's 1 us steps, M4). With
       the reference held at zero, RST_N/VDD at most 0.024, 0.027, 0.022 at
       tt, ss_cold, ff_hot from 1.0 to 3.6 V (make ref-dead).
   * - DR9
     - A single 27 C trim leaves a PTAT-shaped error from mismatch.
     - L
     - Mirror units 4/8 (mismatch halved); R_A, R_B 1.41 um wide from one
       unit; the model carries dV (T - T0)/T0 (kudmon.model.ptat_residual).
     - vth_fall_mismatch; make ref-mc.
     - 1 of 96 runs outside, 2.4487 V at ss, 105 C, with the trim's 2.51 V
       aim (signoff run; M5); out of reach of the 5-bit step
       (doc/failures.md 52). After a 27 C trim, VREF's residual sigma 4.61
       mV at -40 C and 4.56 mV at 105 C, worst 11.9 and -11.8 mV over 300
       samples (make ref-mc); the threshold's sigma after trim 9.8..10.4 mV
       (make model-records).
   * - DR10
     - The model reads VREF at the corner's supply; the circuit trips at
       2.5 V.
     - L
     - The model solves V_th = (VREF(V_th) + dVREF_ramp + Vos(V_th) - lag)
       / r(c) as a fixed point (kudmon/model.py), VREF swept through the
       trip supply on the drawn core.
     - model.vth_err_mv (row model_agreement); tests/test_model.py, a known
       line slope (3 mV/V reads 5 mV high at 3.3 V).
     - Met: 0.29, 0.68, 0.09 mV at tt, ss_cold, ff_hot (signoff sim model,
       extracted core). Reading VREF at DC alone left 3.5 mV at tt
       (doc/failures.md 49).
   * - K1
     - Forced-VREF sweep at ss -40 C: a second stable point (the kit's native
       has a positive threshold).
     - B
     - M_C2, a native cascode on M2's drain; 8 units since R10.
     - make ref-forced.
     - See R10.
   * - K2
     - Native card at L = 1.0 um fails its parameter check at ff, 105 C.
     - B
     - Natives at L = 1.2 um or more, the REF_OK diode included.
     - Every bench at ff_hot.
     - Met: every ff_hot run simulates (signoff run).
   * - K3
     - 1 ms ramp: between 1.0 and about 1.7 V the reference has no headroom
       while the comparator and deglitch have bias.
     - B
     - REF_OK (R4).
     - ramp.held_ratio at 1 ms.
     - Met at every corner: 0.025..0.028 on the 1 ms ramp (signoff run;
       M4).
   * - C1
     - TRIM pins read 0 before the trim source loads.
     - B
     - Bit 4 inverted inside the divider: all-zero pins select code 16.
     - tests/test_trim.py; benches drive pins as code XOR 16.
     - Fixed; function_tt 2.528 V with all-zero pins (signoff run).
   * - C2
     - Step and droop at the untrimmed code see another overdrive.
     - L
     - Step and droop run with the code that kudmon.trim returns.
     - step.assert_ns, droop.rst_min_v.
     - Fixed; code 15 at tt from a 2.528 V reading (signoff sim step).
   * - R1
     - Start-up is the kit's positive native threshold, not R_G.
     - B
     - Recorded: no start-up circuit; sizes chosen in architecture.md's order
       (doc/failures.md 5, 28, 42).
     - startup, ramp rows; block bench ref_core_ramp.
     - Out of reach for the 10 us rows (startup_10us 90.2..98.4 %). The
       1 ms rows met after R11: M_C four times as wide; the extracted core
       alone at ss -40 C on a fixed 2.45 V is within 1 % at 351 us (was
       837; make ref-start). The sweeps recorded cover MIM sizes, mirror
       area, M_C's width, R_C and VREF's capacitor at tt, ss_cold and
       ff_hot (doc/failures.md 28, 42, 56), not every size named in R1.
   * - R2
     - The step sag is the loop, and the VREF filter is 8 us.
     - L
     - The filter is gone; the cure at the loop (DR7).
     - Block bench ref_core_step with next-stage loads and the DC check.
     - VREF within 1 % of DC before the edge (dc_err_pct under 1e-4 %);
       sag as in DR7.
   * - R3
     - Mismatch from the mirror, amplified, outruns the trim range.
     - B
     - Trim range -14.2..+15.1 % (cells/divider.py); mirror units 4/8.
       The range has since been narrowed to -9.4..+10.1 % for a reference
       spread of about 1.3 % (R12).
     - vth_fall_mismatch; make ref-mc.
     - Met: no untrimmable run, 96 of 96 within 2.482..2.518 V (signoff
       run, spec check, on 33b87f8). sigma(VREF)/mean 1.31 % at 27 C over 300 samples, within
       the 1.5 % budget (was 5.52, and 11.1 before that; R17); no sample
       crosses more than once at -40, 27 or 105 C (make ref-mc).
   * - R4
     - Release needs a reference that has current and headroom.
     - B
     - REF_OK: replica legs, a headroom test (a tap of R_OK against a second
       replica load, clamped when hot, R19) and VREF above a threshold;
       hold-off 47..103 us (R18); gates only the release (doc/failures.md
       30, 31, 40, 41, 67, 68).
     - make ref-refok; ramp rows; inrange row.
     - REF_OK high at 2.45 V at all nine points, rises at 70.0..88.1 % of
       its settled current (make ref-refok); inrange met, 2.685..2.700 V
       (signoff run on b4e8def).
   * - R5
     - Assertion at ss_cold is the comparator and the deglitch.
     - B
     - Native degenerated comparator load, a second stage matched to it,
       tail 8 x IB; deglitch set budgeted at 2.3 V.
     - step.assert_ns at every corner.
     - Met: 248..451 ns, 451 ns at ss_cold (signoff run on db01c51),
       432..456 ns at ss_cold over codes 12..17 (step deck, signoff sim);
       comparator 122 ns at 53 mV at ss_cold (block bench comparator_delay).
   * - R6
     - The step bench cannot see a reset that releases again.
     - L
     - Step held 30 us; no figure if RST_N rises above VDD/10 again.
     - tests/test_measures.py; step at every corner.
     - Met at every corner (signoff run). At ss_cold with 16 mismatch
       samples: assert_ns 397.6..470.8 ns, none released again within
       30 us; readings 2.486..2.648 V, codes 7..18 (signoff sim step,
       ss_cold, 16 samples).
   * - R7
     - The power-down window opens on its own threshold crossing.
     - B
     - The window opens 50 ns after the assertion.
     - tests/test_measures.py.
     - pytest passes (finite-slope edge; a later rise still caught).
   * - R8
     - The droop row never exercises the deglitch.
     - M
     - The faster comparator now passes droop-length BAD pulses to the
       deglitch, which filters them.
     - Block benches deglitch_pulse and deglitch_droop2.
     - On the 50 ns droop BAD peaks at 2 mV even at ff_hot: the comparator
       itself rejects it. With the droop's flat part at 150 ns (ff_hot, the
       droop deck of signoff sim droop with its nodes saved) BAD is high
       from 108 to 188 ns, the deglitch's timing node peaks at 1.68 V, RST
       at 1.1 mV, and RST_N stays above 2.49 V. An 80 ns BAD pulse never
       passes the deglitch alone (block bench deglitch_pulse).
   * - R9
     - Open-list reasons that the logs contradict.
     - M
     - Reasons say what the log shows; loop.py loads IBC, IBD and REF_OK with
       the next stages' input devices.
     - signoff/pending; ref_loop.
     - ref_loop 0.0046..0.0070 on the extracted core (signoff run
       signoff/ref_core.toml).
   * - R10
     - A mismatch sample gives the core a second stable point.
     - B
     - M_C2 at 8 units, not 12 (doc/failures.md 43).
     - make ref-forced (30 samples, ss -40 C).
     - Every one of 30 samples crosses once, at least 14.7 nA of push below
       the operating point (make ref-forced); was 6 of 30 with three.
   * - V1
     - Assertion budget without the reference's own sag.
     - B
     - VREF within 20 mV of DC from the edge to 30 us: three attempts
       recorded (doc/failures.md 28, 34).
     - Block bench ref_core_step.
     - Not met: 45..55 mV (schematic), 67..83 mV (extracted); the assertion
       row is met regardless (R5).
   * - V2
     - A single absolute REF_OK level cannot follow a PTAT current.
     - B
     - REF_OK's level is a ratio of two replica loads plus VREF above a
       threshold, not a current level.
     - make ref-refok.
     - 80.7..88.1 % of the settled current over the nine points: a narrow
       band, above the plan's example of 20..60 %, because the test is now
       one of headroom (make ref-refok).
   * - V3
     - The trim search depends on its history.
     - B
     - Every trial from BAD = 0: code 0 before each approximation trial,
       and codes 0..LOW_TOP (4) tried first, upward (code 0 cannot clear a
       BAD that they set: doc/failures.md 51, N9); VDD half a step below
       2.50 V; the bench's model has the hysteresis.
     - logic.failures: 312 cases, crossings at c + 0.05 and c + 0.95 with
       -5/0/+5 mV offsets, noise near a step in both orders, VDD just above
       each code; the planted unsynchronised-bad fault.
     - Met: 0 failures, 0 unknown outputs (signoff sim logic, on the trim
       range of -9.4..+10.1 %); the planted unsynchronised-bad fault gives
       128 (the bench by hand on a patched copy; 126 on the earlier range). On the transistor monitor at tt (make
       logic-cosim, d_cosim, schematic blocks): code 13, threshold
       2.4990 V; trim.py gives 14 from the reading, which VREF's ramp
       offset (M2) puts about 3 mV below the search's DC thresholds, a
       fifth of the step (logic/datasheet.md).
   * - V4
     - Matching bought with area stops the 1 ms start at ss -40 C.
     - L
     - Recorded: the mirror's area was taken over the 0.8 pF budget because
       the threshold with mismatch ranks above start-up.
     - startup at 1 ms; vth_fall_mismatch.
     - The 1 ms start at ss_cold met with the escape current grown four
       times (R11); the gate line's 1.2..1.6 pF is over the 0.8 pF budget
       and within it grown with the escape current (make ref-start). VREF's
       spread is now 1.31 % (make ref-mc) with the start at 539 us: bought
       with the loop's gain and the units' inversion level at the same
       gate area, not with area (R17).
   * - V5
     - REF_OK would switch off the fast clear after a droop.
     - M
     - REF_OK gates only the release; the clear works whatever OK is.
     - droop2 row; block bench deglitch_ok.
     - Met: droop2 2.847..2.863 V (signoff run).

Review of the model and logic landing (M1 to M5)
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 4 24 18 20

   * - Id
     - Failing case
     - Sev.
     - Fix, or reason for none
     - Test or run
     - Result now (run)
   * - M1
     - R_B one unit segment short (N from 3 to 3.43), as planted: the plan
       expected VREF's PTAT part 16 % higher and vth_fall missed at 105 C.
       The core keeps no started state: the current into a forced VREF
       crosses zero only at 0.24, 0.59 and 0.71 V (tt); VREF sits at 0.23 V
       after the 1 ms start, REF_OK stays low, RST_N is never released.
     - M
     - None: the part fails safe (held in reset) and production trim sees
       no reading. The model's block decks stop with "not the started
       state", so the model's threshold cannot be moved by a measured
       amount; the fault that moves the model is R_G's (R13).
     - [[fault]] rb_segment_short, fails function_tt.
     - Caught: function_tt gives no falling crossing (signoff run,
       faults 3 of 3).
   * - M2
     - The model read VREF at DC: 3.5 mV above the circuit at tt. On the
       threshold deck's falling ramp (1.57 mV/us) VREF sits 1.5..1.6 mV
       below its DC value.
     - L
     - The model's VREF deck runs the same ramp and adds the difference
       (doc/failures.md 49).
     - model.vth_err_mv.
     - Met: 0.29, 0.68, 0.09 mV at tt, ss_cold, ff_hot (signoff run).
   * - M3
     - .noise of TAP reads nan at ss_cold: fully-on devices get negative
       thermal noise in this kit (the pin inverters' pull-downs through the
       code MIMs; the native mux at ss -40 C).
     - M
     - The record bounds each such contributor by 4kT R_on k^2 (or 4kT g_ds
       abs(Z)^2), counted twice; an unbounded one stops the record
       (doc/failures.md 50).
     - make model-records.
     - Filtered noise 335, 275, 407 uV rms (tt, ss_cold, ff_hot; lower
       than before the 7 pF VREF capacitor of R11), margin at 2.7 V 183..263
       sigma: 10^-7227 false trips a year or fewer (model estimate from
       .noise, make model-records).
   * - M4
     - RST_N released at VDD = 1.02 V on the 1 ms ramp down at ss_cold
       (held_ratio 1.03, doc/failures.md 48): rst_out's node INB rose above
       VDD in one 1 us step.
     - B as measured
     - An artefact of the deck's 1 us steps: at 0.1 us the same run reads
       0.028. The ramp deck now steps at most 0.1 us.
     - ramp_held at ss_cold, 1 ms.
     - Met: 0.025..0.047 over the six ramp runs (signoff run).
   * - M5
     - vth_fall_mismatch, 105 C: the reference's curvature takes the
       threshold 10..28 mV below its 27 C value at 105 C but only -8..+7 mV
       at -40 C, so a trim aimed at 2.50 V puts the low misses at 105 C
       (3 of 96).
     - L
     - The production trim aims at 2.51 V at 27 C (kudmon/trim.py); the
       trim search's tester level follows (2.5022 V, half the code-16
       step below the aim, on the trim range of -9.4..+10.1 %). A change to the plan,
       which had the trim aim at 2.50 V.
     - vth_fall_mismatch; tests/test_trim.py; the logic bench against
       trim.py.
     - 1 of 96 outside, 2.4487..2.5398 V (signoff run); the one left is
       out of reach of the 5-bit step (doc/failures.md 52).

Review of the corners, layout, model and logic landings, and of the next work (R11 to R14, N1 to N3, N9)
--------------------------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 4 24 18 20

   * - Id
     - Failing case
     - Sev.
     - Fix, or reason for none
     - Test or run
     - Result now (run)
   * - R11
     - 1 ms ramp at ss_cold, extracted core: VREF within 1 % only at
       0.947 ms and REF_OK at 0.920 ms, so RST_N is released about 310 us
       after VDD crosses the rising threshold; the ramp deck went back to
       the corner's 2.7 V after the ramp, so the figure read 126 mV.
     - B
     - The start measured node by node (doc/failures.md 55): two thirds of
       it is the gate line slewing on M_C's 1 nA. M_C as four 50/1.2
       devices, R_C at 4 segments, VREF's hold capacitor at 7 pF (56), no
       start-up device. The ramp deck holds 3.6 V through the release window
       and prints the lag (release_lag_us).
     - ramp_release_1ms, startup_1ms; make ref-start;
       tests/test_measures.py (lag cases).
     - Met: ramp_release_1ms 12.4, 12.7, 11.1 mV, lag 3.4, 3.5, 3.1 us;
       startup_1ms under 1 % at every corner (signoff run). Extracted core
       alone at ss_cold on the 1 ms ramp: REF_OK at 557 us, VREF within 1 %
       at 611 us (was 927, 954; make ref-start).
   * - R12
     - vth_fall_mismatch is set by the spread: sigma(VREF) 5.5 % against
       the trim range's -14.2..+15.1 % and its 23.6 mV step.
     - L
     - Matching from the start's margin costs step sag: mirror units 4/12
       or 4/16 cut the spread by 25 or 40 %, and the wider M_C that pays
       for their start adds 40 to 130 mV of VREF sag on the 3.3 -> 2.3 V
       step (doc/failures.md 56). The nominal curvature narrowed instead:
       a quarter segment of R_G (57). The trim range narrowed with the
       spread, for a reference core with sigma(VREF) about 1.3 % that lands
       separately: -9.4..+10.1 % of VREF at 0.629 % (15.7 mV at 2.50 V) a
       code, 4 of the string's 1325 units (cells/divider.py); LOW_TOP 4
       (N9).
     - vth_fall_mismatch; make ref-mc; block benches divider_dc,
       divider_hys and divider_step at tt, ss_cold and ff_hot; logic_bench.
     - Met: 96 of 96 runs within 2.482..2.518 V (signoff run, spec check,
       on 33b87f8; the core of doc/failures.md 62); make trim-mc, 48 more
       samples at every corner, 288 of 288 within 2.479..2.519 V. The
       divider on the narrowed range: ratios within 56 ppm of the table
       with HYS = 0 (with HYS = 1 the switch's R_on, 1.2..2.1 % of R_HYS,
       adds up to 614 ppm), TAP within 3.5 mV of final 20 ns after the 3.3 -> 2.3 V step
       at every code (was 4.7), a trimmed part's hysteresis 47.5..71.1 mV
       from code 0 to 31 (was 43.1..78.2) (block benches, DR1, DR3).
   * - R13
     - The R_B short leaves no started state, so no figure of the model
       moves.
     - B
     - A second circuit fault that keeps the core started: R_G with 10 of
       its 13 whole segments (tests/faults/rg_segments_short.patch), caught
       by model_vth, a row of the project's own: the model's untrimmed
       threshold at code 16 from its block decks alone (bench modelvth),
       2.30..2.70 V. The R_B short stays, caught by function_tt.
     - The faults check; model_vth.
     - Caught: model_vth 2.220..2.312 V with the fault, 2 of 3 corners
       outside (signoff run, faults 4 of 4).
   * - R14
     - The release after a brown-out that takes REF_OK down is not stated.
     - M
     - benches/brownout.sp (make brownout) and the datasheet's brown-out
       table. The deck found an early release at tt for dips held at 1.4
       to 1.7 V (doc/failures.md 53).
     - make brownout; tests/test_measures.py (brown-out cases).
     - 2.0 V: released 4 us before VDD is back at tt and ss_cold (REF_OK
       stays high), 60.5 us after it at ff_hot. 1.5 V: 154 and 63 us at
       ss_cold and ff_hot; at tt released during the dip: open
       (signoff/pending, brownout). The cause is REF_OK's headroom test;
       a cure with its loads on diodes held a mismatch sample in reset at
       ss -40 C and was withdrawn (doc/failures.md 59).
   * - N1
     - The model measured the comparator's offset at 2.40..2.60 V only: a
       threshold outside stopped it ("offset against VDD: 2.2506 lies
       outside 2.4000..2.6000").
     - B
     - The offset at 2.10, 2.20, 2.30, 2.40, 2.50 and 3.00 V, coarse then
       fine (benches/model/measure_offset.spi).
     - tests/test_model.py (2.12 and 2.98 V given, 2.05 and 3.05 V
       refused); tests/test_model_offset.py; model_agreement.
     - Met: model_agreement and model_vth at every corner (signoff run).
   * - N2
     - One startup row for both ramps could never stand at a release.
     - B
     - The lock splits it into startup_10us (out_of_reach) and startup_1ms.
     - signoff lock; startup_1ms.
     - LOCK PASS; startup_1ms met. signoff cannot open the lock's
       out_of_reach entries as files (signoff/pending).
   * - N3
     - A start target set from VREF alone still releases late: the
       hold-off (104 us at ss_cold) follows REF_OK.
     - L
     - The target worked back from the release: REF_OK by about 615 us on
       the 1 ms ramp at ss_cold; REF_OK's rise and the hold-off recorded
       with every attempt (doc/failures.md 56).
     - ramp_release_1ms and startup_1ms at ss_cold.
     - Met (R11).
   * - N9
     - A narrower trim range breaks the trim search: LOW_TOP = 3 was sized
       for code 0's hysteresis of 2.1 steps; +-10 % makes it 3.4 steps and
       +-8 % 4.1, and answers of 4 and 5 come back wrong.
     - L
     - LOW_TOP from the ratio table: the highest answer a with r_fall(a - 1)
       > r_rise(0) (kudmon.trim.low_top), which cells/divider.py types into
       logic/trim_table_pkg.sv; the bench refuses a package that disagrees
       with the table, and its cases put VDD 0.05 step above each code's
       threshold, where code 0 clears least.
     - logic_bench; tests/test_trim.py, tests/test_logic.py.
     - Met on the narrowed table (-9.4..+10.1 %, 0.629 % a code, code 0's
       hysteresis 3.37 steps): LOW_TOP 4 from cells/divider.py, 0 failures
       and 0 unknown outputs (signoff sim logic); with LOW_TOP held at 3 the
       same bench gives 3 failures. The flow rerun on it: 0 violations
       (make flow). On the earlier range (-14.2..+15.1 %) LOW_TOP was 3; a
       copy of the divider at +8.4..-7.9 % gives LOW_TOP 5, 0 failures, and
       33 failures with LOW_TOP held at 3.

Review of the reference-start landing (R15 to R17)
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 4 24 18 20

   * - Id
     - Failing case
     - Sev.
     - Fix, or reason for none
     - Test or run
     - Result now
   * - R15
     - A brown-out to 1.4..1.7 V releases the reset: REF_OK's headroom
       test passes again below 1.62 V at tt.
     - B
     - None yet: the matching work came first, as the fix asks. The new
       core's units need 0.12 V more headroom, which moves REF_OK's rise at
       105 C up by about 0.12 V (doc/failures.md 62).
     - make brownout; make ref-refok.
     - Open (signoff/pending, brownout).
   * - R16
     - The lock's out-of-reach entries were sentences, not records.
     - B
     - The lock copied again; one record a file, doc/out_of_reach/start_1..4.md
       (change, run, figure; the analysis in start_1.md), from
       doc/failures.md 5, 28, 42, 55 and 56.
     - signoff run (spec).
     - ramp_release_10us and startup_10us reported unmet and recorded as
       out of reach on doc/out_of_reach/start_*.md (signoff run, spec
       check, on 33b87f8; 930..968 mV and 88..99 %).
   * - R17
     - The spread is amplified by the loop: sigma(VREF) 5.5 %.
     - L
     - The shares first (doc/failures.md 61: the mirror is 99 % of the
       variance, a loop gain V_S1 / (V_S1 - V_S2) of 7.1 on units at gm/I
       13.2 /V). Then V_S1 from 0.50 to 0.22 V at the same I_N1 (M5
       0.42/2.8, R_A/R_B 12/4 segments of 151 um: gain 3.4), units 1.5/20
       at the same area (gm/I 5.5 /V), and M_C's and M_C2's gates on R_G's
       tap G4, so that M_C stays saturated at 2.3 V and the sag falls at
       its cause (62, six attempts). The trim range narrowed with the
       spread (R12, N9).
     - make ref-shares; make ref-mc; make ref-forced; tools/ref_start.py
       --ramp 1m and ref_core_step on the extracted core; vth_fall_mismatch;
       make trim-mc.
     - sigma(VREF) 1.31 % over 300 samples (make ref-mc), 1.33 % from the
       shares; t_ok 539 us, t99 567 us (was 557, 611); sag 66/60/72 mV (was
       72/68/79); 30 of 30 samples cross once at ss -40 C (make
       ref-forced). vth_fall_mismatch met: 96 of 96 within 2.482..2.518 V
       (signoff run, spec check, on 33b87f8); make trim-mc 288 of 288
       within 2.479..2.519 V. Every row met before stays met;
       ramp_release_1ms 6.2..7.1 mV (was 11.1..12.7).

Hold-off, REF_OK when hot, the step's time step (R18..R20)
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 4 24 18 20

   * - Id
     - Failing case
     - Sev.
     - Fix, or reason for none
     - Test or run
     - Result now
   * - R18
     - A step or droop to 2.3 V late in the power-up hold-off releases
       RST_N: the detector's trip followed VDD.
     - B
     - CH against an NMOS threshold to VSS.
     - holdoff_held.
     - Met: 0.0042..0.0067 (signoff run on b4e8def).
   * - R19
     - 1 ms ramp released 137..280 mV late at 105 C: the PTAT headroom test
       passed at 2.41..2.51 V.
     - B
     - OK2 clamped by two NMOS diodes, on only when hot.
     - ramp_release_1ms_hot; make ref-refok.
     - Met: 6.9, 7.5 mV (signoff run on b4e8def).
   * - R20
     - The step deck's 20 ns time step read assert_ns about 90 ns short at
       ss_cold.
     - M
     - Steps of 0.5 ns over the edge.
     - step; a copy at 0.25 ns (signoff sim).
     - Halving moves it 0.03 ns at most (tt, ss_cold, ff_hot).

Crossings
---------

Each block's shortest bench once at the crossings that the specification's
ranges allow (``make crossings``, block benches on the schematic): ff at
105 C and 2.7 V (fast27); ss at -40 C with low passives (lowrc); ff at 105 C
and 2.7 V with high passives (highrc). No block stops working or misses its
budget there, so none is kept as a row.

.. list-table::
   :header-rows: 1

   * - block bench
     - fast27
     - lowrc
     - highrc
   * - ref_core_op: line change 2.3..3.6 V
     - 1.46 mV
     - 1.24 mV
     - 0.95 mV
   * - divider_dc: ratio error at code 16
     - -60 ppm
     - -27 ppm
     - -79 ppm
   * - comparator_trip: trip offset, falling
     - -0.85 mV
     - -0.49 mV
     - -1.06 mV
   * - deglitch_set: set at 2.3 V, IB full / half
     - 126 / 139 ns
     - 130 / 138 ns
     - 196 / 222 ns
   * - rst_out_hold: sink at 0.1 V, VDD = 1.0 V (9 uA)
     - 38.9 uA
     - 32.2 uA
     - 38.9 uA
