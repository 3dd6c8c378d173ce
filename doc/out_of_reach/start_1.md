# Start: a wider M_C

This record and the others in doc/out_of_reach/ stand behind the rows
ramp_release_10us and startup_10us, which the locked limits mark out of
reach. Each record is one attempt at starting the reference core in time for
the 10 us ramp: its change, the run that measured it and the figure. This
first one also gives the analysis that holds for all of them.

## Why the 10 us rows are out of reach

The core has no start-up circuit. It leaves its zero state only on the
zero-VGS current of the native M_C (through M1 and R_A), and that current
must slew the mirror's gate line (PG and PC) down by about 1 V before the
loop gains. The extracted core alone at ss -40 C, VDD stepped to a fixed
2.45 V (`python3 tools/ref_start.py --corner ss_cold`, on the core before
doc/failures.md 56; figures from doc/failures.md 55):

| quantity, ss -40 C | value |
|---|---|
| escape current, VREF and VG held at 0 V | 0.39 nA (tt 7.4 nA, ff 105 C 22.6 nA) |
| current while the gate line slews | 1.06 to 1.28 nA |
| gate line PG + PC | 1.40 pF 30 us in, 1.52 pF at 10 % of VREF |
| its swing, 30 us in to 10 % of VREF | 0.94 V (2.254 to 1.312 V), 0.96 pC |
| gate line slewed | about 570 us after the step |
| VREF within 1 % | 837 us after the step |

The 10 us ramp (0 to 3.6 V) reaches 2.45 V 6.8 us in and the rising
threshold about 7 us in. Moving 0.96 pC in 7 us takes about 140 nA: over
100 times the escape current at ss -40 C, and some 20 times that at tt. You
cannot buy that from the core's own devices:

- the escape current grows with M_C's width, but M_C couples the supply
  step into VREF, about 20 mV more sag on the 3.3 -> 2.3 V step for each
  50 um (doc/failures.md 56);
- the gate line is mostly the mirror's gate area, which matching needs
  (doc/failures.md 42, start_2.md);
- PC's bootstrap is what the falling step needs (doc/failures.md 28,
  start_3.md);
- a capacitive kick from the gate line to VSS would start the core, but it
  is a start-up circuit by another name and undoes that bootstrap
  (doc/failures.md 5).

RST_N then also waits for REF_OK and the hold-off of about 100 us that
follows it, so on the 10 us ramp it is released 79..345 us after VDD crosses
the rising threshold, at 3.6 V: 951..1007 mV late, against the row's
-25..180 mV. VREF is 90.2..98.4 % off when VDD first reaches 2.45 V,
against the row's 1 % (signoff run of a304519, every corner).

## The attempt: M_C from 10 to 50 um

| | |
|---|---|
| change | M_C widened from W = 10 to 50 um, on a copy of the cell |
| run | block bench benches/blocks/ref_core_ramp.sp at tt (tools/blocksim.py), 10 us ramp |
| figure | VREF 4 mV when VDD first reaches 2.45 V (6.8 us in); the core starts at about 8.5 us and settles near 17 us |
| source | doc/failures.md 5 |

Five times the escape current still starts the core after VDD has passed
2.45 V, and that at tt, where the current is about 20 times what it is at
ss -40 C.
