# Supply coupling through the drawn core's routing

The first sign-off run on the extracted core (commit 019250a) missed the supply rejection
row of the 1 MHz range: -24.8 dB at tt, -25.6 dB at slow_cold and -24.2 dB at fast_hot
against at most -25 dB, where the schematic core gave -37.5 dB. The 250 kHz range stayed
near -38 dB, 13 dB lower, as a current injected into V1 would be, since its C1 is four
times larger at a quarter of the frequency.

We took the psr deck of that run at tt and printed the AC voltage of the internal nodes
at 1 MHz, with VDD as the only source:

| Node | Schematic core | Extracted core | Extracted, no coupling capacitors |
|---|---|---|---|
| V1 | -40.9 dB | -21.5 dB | -40.6 dB |
| VOUT | -43.8 dB | -24.8 dB | -43.5 dB |
| OTA1 mirror gate d7, against 1 V on VDD | 1.002 | 1.028 | 1.00 |

Removing every extracted capacitor restored the schematic figure, and removing any one
group (those to vdd, to icore, to the cascode bias lines or to vss) did not. The pMOS
mirror gate d7 must follow VDD exactly, and any capacitance from it to a net that does
not follow VDD draws a current out of the mirror's diode that the output device copies
into V1. The channel router sorted its tracks by name, so d7 ran beside d2 (16.4 fF) and
vss (12.6 fF) along the whole mirror row, in both OTAs.

## Fix

Each routing channel now places the nets that follow VDD (icore, vbcp and each OTA's d7,
n7 and n8) beyond a VDD track, away from the nets that follow VSS. d7 then sees 37 fF to
vdd and 20 fF to vbcp, and 5.2 fF to vss. The core stays clean in Magic's DRC and our
rule script, LVS matches and `signoff run signoff/renpilot_core.toml` passes (area
26,388 um2, from 26,166).

psr on the extracted core after the fix (build/psrtest, with the re-centred trim):
-34.2 dB at tt, -34.1 dB at slow_cold and -33.6 dB at fast_hot in the 1 MHz range, and
-39.3, -35.3 and -38.6 dB in the 250 kHz range. The stretch goal of -35 dB at 1 MHz is
still missed by up to 0.9 dB and stays in `signoff/pending`.
