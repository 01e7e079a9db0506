# Q of the 1 MHz range on the extracted core

On the schematic core Q of the 1 MHz range was 2.06. On the extracted core it rose to
2.35 at tt and 2.43 at fast_hot, over the 2.4 limit, while the 250 kHz range stayed near
2.0. The layout adds 10 to 22 fF of wiring to each mirror node (d1, d2, d7), which lowers
the transconductor's non-dominant pole to about 34 MHz. Its excess phase at f0 lowers 1/Q
by about 2 w0/wp, four times more in the 1 MHz range than in the 250 kHz range. The range
ratio also moved from 1.8% to 3.3%, because the extraction puts more capacitance on V1
and VOUTF than the estimates did.

Fix, in the capacitor banks (tune on the extracted core, build/me/tune_q_*):

- C1 gets a fixed fraction XCq of 0.205 pF and C2 loses 0.675 pF of its fixed part, so
  C2/C1 is about 2.9 in the 1 MHz range with C1 C2 unchanged.
- The switched fractions take the difference, so the 250 kHz range keeps C2/C1 = 4 and
  both node capacitances still scale by four.

| Corner | Q, 1 MHz range | Q, 250 kHz range | f0_high / (4 f0_low) error |
|---|---|---|---|
| tt, before | 2.345 | 1.997 | 3.3% |
| tt, after | 2.010 | 1.994 | 0.42% |
| fast_hot, before | 2.432 | 2.002 | 3.6% |
| fast_hot, after | 2.077 | 1.996 | 0.66% |

The excess phase still moves with the corner, so Q of the 1 MHz range follows the mirror
pole; shorter mirror wiring in the layout would take the margin back.
