Design review of the kudmon plan
================================

The plan of kudmon's blocks, ports and budgets was reviewed
before any design work, by hand and without simulation. This table keeps each
finding, its fix, the test or run that covers it, and that run's result now.
Later findings, met in simulation while building the first cut (K1..K3), and
the cases of a second reading of the plan (C1, C2) follow in the same form.

Severity: B blocks a locked row as planned; L likely misses a row; M margin.
"Schematic, tt" means the transistor circuit without layout at the typical
corner; "block bench" a deck of benches/blocks/ run by tools/blocksim.py;
"signoff sim B" the sign-off command's single-bench run of bench B.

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
     - R_HYS = 2.12 % of R_total (26 of 1225 units); the generator computes
       the table with (1-k)/(1-k/r).
     - tests/test_divider_ratios.py (k = 0.0212, r = 0.48: 60 +- 1 mV at
       VREF = 1.2 V); function.hyst_mv.
     - pytest passes; hyst_mv 64.0 mV (signoff run, schematic, tt).
   * - DR2
     - Start-up at tramp = 10 us: R_G of 22 Mohm without M6 has a
       distributed tau of about 30 us.
     - B
     - Figure 3 with M6: K1 = 3, K2 = 12, M = 2; R_G 2.42 Mohm at minimum
       width.
     - startup.vref_err_pct (10 us, 1 ms); ramp rows.
     - Not met: the core settles about 17 us into the 10 us ramp at tt
       (vref_err_pct 98 %, signoff run, schematic, tt). R_G's RC is
       no longer the limit; the zero-VGS start current of the positive-Vth
       native is (doc/failures.md, 5). Pending.
   * - DR3
     - Step at ss_cold: a transmission-gate mux is off near the trip.
     - L
     - Binary tree of native nfet_05v0_nvt pass devices (62, W/L 4/0.9),
       gates from each TRIM bit and its local inverter.
     - step.assert_ns; divider alone on the step at ss_cold, codes 0, 16, 31
       (make dr-runs).
     - assert_ns 449.9 ns at tt, 657.7 ns at ss_cold (signoff run, step
       with the trimmed code). Divider alone at ss_cold: TAP within 5 mV of
       final 11.4, 9.9 and 12.9 ns after the edge for codes 0, 16, 31 (make
       dr-runs, block bench divider_step, 0.15 pF on TAP). The divider-plus-
       comparator run at ss_cold is not run yet.
   * - DR4
     - Step at ss_cold: the uncompensated divider alone takes 80..100 ns.
     - L
     - Compensated divider: MIM pairs hold taps 0, 16 and 31 (6, 3, 6 pF),
       15.1 pF in all, corrected by the generator for device strays.
     - step and droop rows.
     - assert_ns 449.9 ns (limit 500), rst_min_v 2.86 V (limit 2.07) at tt
       (signoff run, schematic); droop met at all three corners.
   * - DR5
     - Release on the 10 us ramp about 230 mV late at ss_cold.
     - L
     - Asymmetric deglitch: starved charge (plus a resistor path that tracks
       VDD) for assertion, 3 ns clear.
     - ramp.release_mv at 10 us; droop.
     - Not met at tt: release at 3.6 V, 1022 mV late, because the reference
       starts late (DR2). Release on the 1 ms ramp: 5.8 mV late (tt). Pending.
   * - DR6
     - Comparator headroom at ss -40 C with the pair's VGS magnitude 1.12 V.
     - L
     - PMOS pair W/L 80/0.8 in its own well, weak inversion; default BAD
       without bias.
     - Comparator alone at ss, -40 C, INP = 1.25 V, VDD 2.30..2.60 V (make
       dr-runs); function at ss_cold.
     - Comparator alone at ss_cold (make dr-runs, block bench
       comparator_lowvdd): trip -1.22, -1.34, -1.44, -2.84 mV at 2.60, 2.45,
       2.40, 2.30 V, so it moves 0.12 mV from 2.60 to 2.45 V; OUT is high with
       INM = 1.18 V at 2.45 and 2.30 V. function.vfall_v 2.351 V at ss_cold
       (signoff run).
   * - DR7
     - A 1 V / 10 ns step starves the mirror's gate line and every leg.
     - L
     - MIM bootstraps from the gate lines PG (0.2 pF) and PC (50 fF) to VDD;
       an RC filter on VREF (2.05 Mohm, 1.8 pF).
     - ref_core alone on the step, VREF and IBC recorded (make dr-runs);
       step.assert_ns.
     - Partly (make dr-runs, block bench ref_core_step): the core's VREF
       sags 344 mV (tt) and 339 mV (ss_cold) for about 1 us, the filtered
       output 87 and 84 mV; IBC falls to 48 % (tt) and 34 % (ss_cold) of its
       value. This slows the comparator: BAD 240 ns after the step at tt.
   * - DR8
     - A lagging or starved reference reads as a good supply.
     - L
     - Comparator and deglitch default to BAD and RST without bias; rst_out's
       native hold below the logic's range.
     - ramp.held_ratio (10 us, 1 ms, up and down); the reference held at
       zero by the bench on a copy of the netlist (make ref-dead).
     - Reference held at zero: RST_N/VDD at most 0.024 (tt), 0.028 (ss_cold),
       0.022 (ff_hot) from 1.0 to 3.6 V (make ref-dead). held_ratio 0.058 on
       the 10 us ramp up (0.103 on the way down) but 1.09 on the 1 ms ramp
       at tt (signoff run): a live reference
       without headroom (see K3). Pending.
   * - DR9
     - A single 27 C trim leaves a PTAT-shaped error from mirror and R_A/R_B
       mismatch.
     - L
     - K1 = 3; R_A, R_B 1.41 um wide from one unit; the model carries
       (T - T0)/T0.
     - vth_fall_mismatch (16 samples); 300-sample ref_core run at -40, 27,
       105 C.
     - The 300-sample run is not run yet. vth_fall without mismatch at tt:
       2.488, 2.496, 2.478 V at -40, 27, 105 C (signoff run, schematic, tt);
       met at ss_cold and ff_hot too.
   * - DR10
     - The model reads VREF at the corner's supply; the circuit trips at
       2.5 V.
     - L
     - The model solves V_th = (VREF(V_th) + Vos) / r(c).
     - model.vth_err_mv.
     - Not built yet: the model and its bench come later. Pending.
   * - K1
     - Forced-VREF sweep at ss -40 C: a second stable point near
       VREF = 0.03..0.3 V (the kit's native has a positive Vth).
     - B
     - M_C2: native cascode on M2's drain, 12 units of M_C, gate on VREF.
     - Forced-VREF sweep at tt, ss_cold, ff_hot (run while designing).
     - One crossing at each corner after the fix (doc/failures.md, 1).
   * - K2
     - Native card at L = 1.0 um fails its parameter check at ff, 105 C.
     - B
     - M_C, M_C2 at L = 1.2 um.
     - function at ff_hot.
     - vfall_v 2.539 V, hyst_mv 64.2 mV (signoff run, function at ff_hot).
   * - K3
     - 1 ms ramp at tt: between VDD 1.0 and about 1.7 V the reference has
       no headroom while the comparator and deglitch have bias, so TAP >
       VREF reads as good; the native hold ends at the sum of the PMOS and NMOS thresholds (1.26 V tt).
     - B
     - None yet: needs a reference-valid signal (a replica of ref_core's
       headroom) gating the reset, which changes ref_core's ports and is
       reviewed before it is built.
     - ramp.held_ratio at 1 ms.
     - held_ratio 1.09 at tt (signoff run, 1 ms ramp). Pending.
   * - C1
     - TRIM pins read 0 before the trim source loads; code 0 at an end of the
       range can hold the chip in reset at 2.7 V or release it at 2.29 V.
     - B
     - Bit 4 is inverted inside the divider: all-zero pins select code 16.
       From VDD = 1.0 V the trim source must present all zeros or its final
       code and must load without RST_N released (README, cells/kudmon.spice).
     - tests/test_trim.py (pins of code 16 are 00000); every bench drives
       the pins as code XOR 16 (benches/harness.spi).
     - Fixed; function at tt with all-zero pins gives 2.514 V (signoff run,
       schematic, tt).
   * - C2
     - Step and droop at the untrimmed code see another overdrive than the
       shipped, trimmed part.
     - L
     - Step and droop run with the code that kudmon.trim returns for the
       corner's own 27 C reading (benches/trimmed.py).
     - step.assert_ns, droop.rst_min_v.
     - Fixed; tt: reading 2.513 V, code 15, assert_ns 449.9 ns (signoff run,
       schematic).
