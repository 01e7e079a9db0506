# Bias: late start at ss, 1.08 V, 100 C

With trim code 7 the first cut's core started only between 30 and 40 us at ss, 1.08 V and 100 C (ramp ending at 5 us). INIT fell at 25 us, so every gate was released near 0 V.

The new core (see the note on Gm tracking) keeps the start-up branch of the first cut: sy lifts vn and vcn and pulls vcp down until the detector sees the core current. We did not isolate what held the old core back at that crossing. The new one starts at 9.5 us after the ramp there, and 4.3 us once the cascode bias lines (vcn, vcp) were given four units of current each. The start-up bench now runs trim codes 0 and 7 with ramps of 5 us and 1 ms.

| Case | settle_us, 5 us ramp, worse code | after a 1 ms ramp |
|---|---|---|
| tt | 3.52 | 0 |
| slow_cold | 5.26 | 0 |
| fast_hot | 0 | 0 |
| ss, 1.08 V, 100 C | 4.26 | 0 |
| ff, 1.08 V, 100 C | 0 | 0 |
| ss, res and cap bcs, 1.2 V, 27 C | 4.02 | 0 |
| ff, res and cap wcs, 1.2 V, 27 C | 2.80 | 0 |

A figure of 0 means that the core current was already within 5% of its final value when the ramp ended.
