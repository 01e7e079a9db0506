# Output noise over the limit

The first whole-circuit .noise run gave 561 uV at tt and 818 uV at fast_hot against
400 uV. Per-device contributions (noise with a summary point) showed three groups:

- the VCM mirror chain in the bias, whose reference ran at 0.24 uA and was mirrored 8:1,
  so its flicker noise reached VCM multiplied by eight, and VCM reaches VOUTF with unity
  gain at low frequency;
- the pseudo-resistors of OTA1, whose voltage noise above the QFG corner falls as 1/R, at
  0.43 GOhm;
- the output mirrors and the pair of OTA1.

Fixes: the VCM mirror runs 1:1 at 2 uA; OTA1's reference input takes VCM through a 2 MOhm,
5.4 pF filter in the core; the VPR replica current was cut twentyfold, which puts the
pseudo-resistors near 10 GOhm at tt. The output noise fell to 377 uV at tt and 340 uV at
slow_cold, and is still 433 uV at fast_hot, where the mirrors and pair of OTA1 dominate.

A second pass lowered the W/L of OTA's mirrors (pMOS 8 to 2, nMOS 4 to 2), which also
lifted the non-dominant pole from 37 to 52 MHz: 370 uV at tt, 336 uV at slow_cold and
419 uV at fast_hot (noise bench, schematic). The pair of OTA1 (flicker and thermal) now
dominates; at fast_hot the figure is still 5% over the limit.

On the extracted core the figure was 404 uV at fast_hot, where the buffer held 22% of the
output noise power. The buffer's pair now has four halves a side (note "Buffer input noise"), and
the output noise is 345 uV at tt, 306 uV at slow_cold and 380 uV at fast_hot (noise bench,
extracted core). The pair and pMOS mirror of OTA1 hold over half of the power at fast_hot.
