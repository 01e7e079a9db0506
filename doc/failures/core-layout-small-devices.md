# Minimum devices in their own guard rings

The pseudo-resistor, keeper and switch devices of the core are 0.15 um wide. With
`guard 1`, the kit's Magic generator drew them with Metal1 pads below the 0.09 um2
minimum area (M1.d) and, at w = 0.15 um and l = 0.5 um, a gate pad 0.15 um from the
source and drain pads (M1.b). With `botc 0` the ring came too close to the gate end
(pSD.i, pSD.j). The vias it puts on the gate contacts of every device also left 0.2 um of
Metal2 beside our source and drain wires (M2.b).

Fix, in the layout script: every MOS is generated with `viagate 0` and
`gate_to_polycont 0.36` (the default is 0.22 um), which moves both gate contacts out.
The script then grows each gate pad to 0.5 x 0.21 um, grows the source and drain pads of
the 0.15 um devices to 0.32 x 0.3 um, and puts its own via on the top gate contact only.
Magic DRC went from 471 errors to none from these devices.

A second slip of the same script: the generator's w is the width of one finger, while
the cells give the total width. The cascodes (nf 2) came out twice as wide, which LVS
reported, and the script now divides w by nf.
