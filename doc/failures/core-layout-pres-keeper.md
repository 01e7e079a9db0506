# nMOS keeper of the pseudo-resistors in the drawn core

The redesigned pseudo-resistor holds its gate node p with two nMOS in series to VPR,
0.15/0.3 um gated at m and 0.3/0.3 um gated at VG, each in its own substrate ring from
the kit's generator. Its pass devices grew to 1/0.5 um. The keepers now take the room
that was left beside each pseudo-resistor, and the core grew from 148.4 x 175.3 um to
148.4 x 176.32 um (26,166 um2), mostly because the keeper's gates at m and VG add a
gate track over each pseudo-resistor row.

The first build gave 40 Magic DRC errors at the keepers.

- M1.d (24 tiles). At w = 0.3 um the generator draws a plain 0.3 x 0.21 um source and
  drain pad, under the 0.09 um2 minimum. At w = 0.15 um it draws a dog-bone with a
  0.32 x 0.3 um pad, which is why the old test on l < 0.3 um happened to catch every
  narrow device until now.
- M2.b (16 tiles). At w = 0.15 um and l = 0.3 um the 0.3 um Metal2 pad of the gate via
  sits 0.12 um to the side of and 0.135 um above the ends of the source and drain wires.

Fix, in the layout script:

- Source and drain pads are grown to 0.32 x 0.3 um on every MOS whose finger is
  narrower than 0.4 um, whatever its length.
- The 0.15/0.3 um keeper is generated with `gate_to_polycont 0.46` instead of 0.36 um,
  which lifts its gate via clear of the wires.

Magic DRC is back at 0 errors and the rules at 0 violations.

## Core qfg row

With the new pseudo-resistor on the extracted core, the row now gives a value at every
corner, slow_cold included. The drift of the cold DC record that stopped it before is
gone with the pMOS keeper.

| Corner | High-pass corner (kHz) | Lowest of the four (kHz) | Gate error (mV) |
|---|---|---|---|
| tt | 0.419 | 0.182 | 0.84 |
| slow_cold | 0.244 | 0.101 | 0.42 |
| fast_hot | 0.360 | 0.168 | 4.17 |

The limit is 2.5 kHz. LVS matches 91 devices and 9 ports, and pex gives 1685 fF of
wiring.
