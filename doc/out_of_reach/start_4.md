# Start: M_C as four 50 um devices

One attempt at starting the reference core faster, the start work of
doc/failures.md 56 (rows ramp_release_10us and startup_10us). The analysis is
in start_1.md.

| | |
|---|---|
| change | M_C as four 50/1.2 devices (about four times the escape current), R_C at 4 segments, VREF hold 7 pF |
| runs | `tools/ref_start.py --ramp 1m` on the extracted core alone at ss -40 C; make ref-start (fixed 2.45 V, ss -40 C); `signoff run signoff/kudmon.toml` on commit a304519, every corner |
| figure, 1 ms ramp, ss -40 C | VREF within 1 % at 611 us, REF_OK at 557 us (was 954 and 927 us) |
| figure, fixed 2.45 V, ss -40 C | VREF within 1 % at 351 us (was 837 us) |
| figure, 10 us ramp, whole monitor | VREF 90.2..98.4 % off when VDD first reaches 2.45 V; RST_N released 147, 345 and 79 us after the rising threshold at tt, ss_cold and ff_hot (951..1007 mV late) |
| source | doc/failures.md 56 (attempts 1 and 5), signoff/pending |

Four times the escape current met the 1 ms rows, and leaves the 10 us rows
where they were: the start at ss -40 C is still some 350 us against 7 us.
Eight 50 um devices gained only 18 us more on the 1 ms ramp (543 against
561 us to 1 %, doc/failures.md 56, attempt 1), and each 50 um of M_C adds
about 20 mV of VREF sag on the 3.3 -> 2.3 V step, which the hold capacitor
had to buy back (attempts 3 and 4).
