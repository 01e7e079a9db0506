# Centre frequency spread from the transconductor mirrors

Twenty mismatch samples of the first cut at tt gave a spread of f0 of 3.6% (0.2% to 12.3%
error). Each OTA's output current is the difference of two mirrored half currents, so
every mirror's current error goes straight into Gm. The 2 um2 mirror devices ran at a
gm/ID of 18 (nMOS) and 12 (pMOS), and with the kit's mismatch figures (3.9 mV um and
2.2 mV um of threshold) that is about 5% and 2% of current for each device.

Larger devices at the same W/L were not an option on their own. The mirror pole is gm
over the gate capacitance, and at fixed current and gm/ID the capacitance grows with the
area that the matching needs, so four times the area would have put the non-dominant pole
near 15 MHz against 40 MHz.

## Fix

- The nMOS mirror devices are W/L 1 (1.5 um x 1.5 um) on about 19 kOhm of rppd each,
  which lowers their current error from about 5% to about 2%. A larger resistance lowers
  the pole and takes VSD from the pair at the signal peak (at 50 kOhm the OTA's third
  harmonic rose by 15 dB).
- The wide-swing cascodes (see the mirror headroom note) also remove the systematic
  mirror error of 11% that followed the corner.

## Result

tune, schematic core, tt, 20 samples with the corner's trim code (code 5), run on the
sizes of commit 12bcefd (pseudo-resistor XCb still 5 um, no n-well estimate on the pair):

| Figure | First cut | Now |
|---|---|---|
| sigma/mean of f0, 1 MHz range | 3.6% | 2.78% |
| f0 error, 1 MHz range, worst sample | 12.3% | 6.15% |
| Q, 1 MHz range, over the samples | 1.95 to 2.13 | 2.04 to 2.08 |

The 1.5% goal is still missed. An estimate from the device figures puts the OTA mirrors'
share near 1.3%, so a part of the rest is likely common to both OTAs (the constant-gm core
and the tail reference of the bias, which is being redesigned); this was not separated by
a run. The next steps on the OTA side are the pMOS mirror (2 um2 at gm/ID 11) and Gm and C
scaled together, which enlarges every mirror device at the same pole.
