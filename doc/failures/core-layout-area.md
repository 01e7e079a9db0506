# Drawn core over its area goal

After the transconductor grew (nMOS mirrors at 3u/1.5u ng 2 with 8u/1u ng 4 cascodes, the
pMOS mirror at 8u/0.5u ng 4 with 16u/0.5u ng 4 cascodes, the tail at 7.2u/3u), the layout
script of commit 2a9eff1 drew the core at 83.38 x 125.27 um. `signoff run
signoff/renpilot_core.toml` gave 10,387 um2 against the goal of 8,000 um2, with every other
check passing. Each transconductor's mirror row held all twelve mirror and cascode devices
and was 83.4 um wide, while the other rows and the cap blocks stayed under 59 um. The
channel under that row held 15 tracks, because every cascode stood four devices away from
its mirror device.

## Fix

The floorplan in layout/renpilot_core.tcl now has three rows for each transconductor and
two bias rows on top.
- The nMOS mirrors and their cascodes form one row (57.5 um), each cascode beside its
  mirror device and each mirror pair adjacent.
- The pMOS mirror and its cascodes sit beside the stacked degeneration resistors, in a row
  under the nMOS one. The resistors are mirrored and turned upside down, so their starts
  reach up into the nMOS mirror's channel.
- The couplers lie over the nMOS row and drop into its channel, and the gate caps lie over
  the pair row as before, so each gate's spine crosses the nMOS row alone.
- The cascode bias resistors, the tails and the reference go on top, where the second
  transconductor's gate caps reach over them instead of past the last channel.
- Tracks come within 0.2 um of a row, and the last track of one channel and the first of
  the next are 0.8 um apart instead of 1.5 um. The generated cells carry no Metal3, and the
  Metal2 stub ends of the two channels stay 0.5 um apart.

| Layout | Drawn size | Area (signoff) |
|---|---|---|
| commit 2a9eff1 | 83.38 x 125.27 um | 10,387 um2 |
| commit e51c2f7, first cut | 58.75 x 123.84 um | 7,241 um2 |
| commit 7bb9dc5 | 60.75 x 123.84 um | 7,489 um2 |

The last 2 um of width come from the spine rules that keep the VDD side away from the
gates (note "Supply coupling of the re-laid core"). Magic's DRC and layout/rules.py report
no violation, and signoff's drc, lvs, pex, spec and fault checks pass at commit 7bb9dc5.
