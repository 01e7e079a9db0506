# Output cascode margin at the slow hot crossing

At ss, 1.08 V, 100 C the output cascode XM8c kept only 35.9 mV over its VDSsat with the
output at the V1 high peak (ota bench, trim code 4, schematic, commit 2a9eff1), against
the 50 mV of the cascode rule. VCM is 0.645 V there, so the high peak sits at 0.813 V and
XM8 and XM8c share 0.267 V. XM8c's VDSsat is 0.138 V near weak inversion and drops by only
5 mV when its W/L is doubled, so XM8's VSD had to fall from 94 mV to below 80 mV.

## What did not work

- Raising vbcp alone (XMdp at 6.5 um in place of 5 um) gave 52.9 mV, but XM7 and XM8 then
  sat deeper in triode. The d7 pole moved down and Gm/go at the crossing fell from 129 to
  92, with the non-dominant pole at 39.3 MHz.
- Narrower pMOS cascodes (8 um / 0.5 um) raise their VSG and have the same effect, with
  Gm/go at 74.
- Shorter pMOS cascodes (12.8 um / 0.4 um) gave less output resistance for the same
  margin.

## Fix

- XMdp at W/L 1.75 on half the replica current (3.5 um / 2 um), the density of 7 um at
  the old current, which puts XM8 at 77 mV of VSD at the crossing.
- XM7 and XM8 at 9 um / 0.45 um, 4.05 um2 at W/L 20. In triode their gm holds up better
  at the lower density, which brings the pole back. W/L 24 gave 0.9 MHz more but added
  1.7 uV of output noise at fast_hot through the mirror's flicker noise, and W/L 32 added
  6 uV.
- XM7c and XM8c at 22.4 um / 0.7 um. The longer cascodes restore the output resistance
  over the triode mirror devices and hold XM7 and XM8 within 2 mV of each other.

## Result

ota bench at trim code 4, schematic, commit 5f21267 against 2a9eff1.

| Figure at ss, 1.08 V, 100 C | Before | After |
|---|---|---|
| Copies' cascode margin | 35.9 mV (XM8c) | 53.1 mV (XM8c) |
| Non-dominant pole | 41.9 MHz | 41.0 MHz |
| Gm/go | 129 | 101 |
| pMOS mirror VSD difference | 0.2 mV | 0.2 mV |

## Cost

The wider cascode XM8c carries more drain junction and overlap capacitance to VDD on the
output, and the other changes of this branch each add a little. The OTA's output current
per volt of VDD at 1 MHz rose from 0.122 to 0.146 uA (ota bench, tt, schematic). The VDD
to VOUT gain at 1 MHz in the high range went from -37.7 to -35.9 dB at tt and from -37.5
to -35.5 dB at fast_hot (psr bench, schematic core, commits 2a9eff1 and 5f21267). At
slow_cold it went from -37.3 to -35.6 dB, with the trim search at code 6 before and 5
after. With XM8c back at 16 um the ota bench figure comes back to 0.134 uA per volt, but
Gm/go at the crossing then falls to 95.
