# Supply coupling of the re-laid core

The first cut of the smaller core (commit e51c2f7) raised the VDD-to-output gain at 1 MHz
in the 1 MHz range from -36.0 dB to -31.3 dB at tt (psr bench of signoff/renpilotfilter.toml,
extracted core; the first figure is the layout of commit 2a9eff1). The VDD-side nets (VDD,
icore, vbcp and each transconductor's d7, n7 and n8) had reached the gates and V1 through
new routes.

We took the AC deck of the psr run, removed the extracted capacitors of one VDD-side net to
one other net at a time, and read the complex change of the output at 1 MHz as that pair's
share. The largest shares and their causes were these:
- The VDD spine ran under OTA1's second Cs. Magic couples a Metal4 vertical under a MIM cap
  to the cap's top plate, and that gave 0.42 fF into the gate, the largest single share.
- OTA2's d7 spine ran 0.9 um beside the VPR spine and 1.5 um beside VG's over both lower
  rows, 2.9 fF in all.
- The VDD shield tracks ran across their whole channels, so every gate vertical crossed
  them (0.31 fF into OTA1's second gate).
- The pMOS gates that follow VDD reached their tracks across six VSS-side tracks above the
  pMOS row.
- The output cascode had V1 (or VOUTF) on its outer drain stripes, 0.28 um from the Metal1
  of its VDD guard ring, 2.2 fF from VDD to V1 in all, and the d7 cascode had d7 beside its
  VSS ring.

The layout of commit 2a9eff1 carried the last two as well. There, OTA2's second half took
VDD and vbcp into its gate and pseudo-resistor nodes in the opposite phase, which hid about
2 dB of them.

## Fix

In layout/renpilot_core.tcl:
- The gates and pseudo-resistor nodes choose their spines first, in mirrored places, then
  the VDD followers. VDD and its followers keep 3 um from those spines, as INIT does, and
  the followers keep 2 um from every spine on the VSS side.
- INIT and the VDD side keep out from under every cap on a quiet net.
- Over a row whose gates follow VDD, the VDD band lies next to the row.
- A VDD track ends at the nets it shields, and a channel that needs a VSS shield without a
  VSS terminal is tied to the VSS spine.
- XM6c and XM8c are drawn with their sources on the outer stripes.

| Layout (psr, tt, extracted core) | Gain at 1 MHz |
|---|---|
| commit 2a9eff1 | -36.01 dB |
| commit e51c2f7 | -31.28 dB |
| spine order and clearances | -33.82 dB |
| and the VDD band next to the pMOS gates | -34.23 dB |
| commit 7f686da (keep-out, VDD tracks shortened) | -34.57 dB |
| commit 7bb9dc5 (cascode sources outside) | -36.30 dB |

At commit 7bb9dc5 the same bench gives -36.30 dB at slow_cold and -36.36 dB at fast_hot.
Drawing the two pMOS cascodes upside down, so that d7 needs no spine across the pMOS row,
gave -34.07 dB at tt, since d7's coupling to VSS lies mostly in the devices, and was not
kept.
