# Output noise of the transconductor mirrors

After the three attempts in the earlier output-noise note the binding row read 370 uV (tt),
338 uV (slow_cold) and 419 uV (fast_hot) against 400 uV. A per-device breakdown of the
noise deck (spectral contributions integrated from 10 kHz to 5 MHz, tt) showed OTA1 at 64%
of the output noise power: its pair 23% and its six mirror devices 39%, each of them about
40% flicker. OTA2 gave 11%, the buffer 20% and the bias 5%.

The summary that ngspice prints with a points-per-summary count mixes each device's total
with its flicker, channel and gate components, and does not add up to the total. The
breakdown above was integrated from the spectral vectors instead.

## Fix

- The nMOS mirrors carry about 19 kOhm of rppd degeneration each, which takes roughly a
  third of their thermal noise and most of their flicker noise off the output.
- The wide-swing mirrors have unity gain, so Gm at mid trim rose from 13.6 to 16 uS. The
  capacitor unit went from 0.5 to 0.605 pF to hold f0, and the output noise scales with
  the capacitance like kT/C.

## Result

noise bench, schematic, 1 MHz range, 10 kHz to 5 MHz:

| Corner | First cut | Now | Trim code |
|---|---|---|---|
| tt | 370 uV | 337 uV | 5 |
| slow_cold | 338 uV | 307 uV | 7 |
| fast_hot | 419 uV | 384 uV | 1 |

The limit of 400 uV is met at every corner, but the 360 uV aim is missed at fast_hot. There
the pair of OTA1 gives 28% of the noise power, its pMOS mirror 14%, its nMOS mirror and
degeneration 11% and the buffer 24%. Scaling Gm and C together by 1.25 (pair half w=5u,
tail and mirrors 1.25 times, capacitor unit 0.756 pF) should take fast_hot to about
360 uV for about 5 uW more. It was not done in this pass, because renpilot_qfg is shared
with the buffer and every bench would have to be run again.
