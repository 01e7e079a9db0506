# Transconductor pole read against the gates' high-pass

The ota bench read the non-dominant pole from the phase lag at 10 MHz, counted from the
phase at 10 kHz, the first point of its sweep. At 10 kHz the quasi-floating gates have not
fully coupled yet: the gate share of Gm passes the pseudo-resistor's high-pass, so the
output current still leads the input. The lead was 3.2 degrees at tt, 4.3 degrees at
slow_cold and 6.5 degrees at ss with res and cap bcs, and it fades above 300 kHz. Counted
from that point, the lead was read as lag at 10 MHz, and the bench gave 38.7 MHz at tt
where the lag behind an ideal transconductor puts the pole at 50.1 MHz.

What sets Q is the lag at f0 against an ideal transconductor, and the high-pass adds only
about 0.03 degrees of lead at 1 MHz. The misreading was largest where the pseudo-resistors
are largest, so the pole looked lowest at ss_res and slow_cold for that reason alone.

## Fix

The lag is now counted from the multiple of 180 degrees nearest the phase at 1 MHz, that
is, from the ideal transconductor's phase (bench/ota_post.py, `excess_phase`). A test
(tests/test_ota_post.py) builds a response with a high-pass gate share and one pole at
40 MHz and checks that the pole is found within 1%, with either output sign.

## Result

ota bench at trim code 4, schematic, commit 2a9eff1 cells. The same AC sweep, read both ways.

| Corner | From 10 kHz | From the ideal phase |
|---|---|---|
| tt | 38.7 MHz | 50.1 MHz |
| slow_cold | 34.1 MHz | 46.8 MHz |
| fast_hot | 45.0 MHz | 48.5 MHz |
| ss, 1.08 V, 100 C | 38.7 MHz | 41.9 MHz |
| ff, 1.08 V, 100 C | 44.1 MHz | 47.4 MHz |
| ss, res and cap bcs, 27 C | 32.5 MHz | 53.4 MHz |
| ff, res and cap wcs, 27 C | 46.1 MHz | 47.3 MHz |

The excess phase at 1 MHz printed by the bench falls from 4.3 to 1.1 degrees at tt for
the same reason.
