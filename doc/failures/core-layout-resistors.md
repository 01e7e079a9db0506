# rppd resistors in the drawn core

The redesigned transconductor brought eight 36 um degeneration resistors and the two
310 um resistors of the cascode bias replicas into the core. They are drawn by the kit's
rppd generator with `bar 0` and a guard ring, turned to lie along their row. The four
degeneration resistors of each OTA are stacked beside their mirror devices, and rdn and
rsp are stacked beside the replicas in the bottom row. The 310 um resistors are folded
into eight straight segments of 38.75 um, which Metal1 straps join in series at the
heads. LVS merges the segments into one device, so it compares l = 310 um.

Note that the extracted netlist keeps the eight segments, and each extra pair of contact
heads adds 2 x 70 Ohm (rz of 35 Ohm um at w = 0.5 um). That is 0.98 kOhm on 161 kOhm
(0.6%) in the simulated replica. The 36 um resistors are a single segment each.

## Metal2 area of the joined heads

The generator puts a via and a 0.36 x 0.37 um Metal2 pad on every contact head. Where a
head was joined by a Metal1 strap only, the pad stayed below the 0.144 um2 minimum area,
and Magic reported 28 M2.d errors.

Fix: the head straps and the strap from the far end of each resistor to its guard ring
also run on Metal2.

## EXTBlock

Magic writes rppd without EXTBlock (111/0), which the kit's deck needs to see a
resistor. layout/extblock.py adds it to the GDS after Magic has written it, grown 0.18 um
around the resistor poly (Rppd.d) and closed across the 0.48 um gap between segments
(EXTB.b). Magic draws the contact heads on GatPoly and the body only on PolyRes (128/0).
A first version that grew the block from GatPoly alone covered the heads only. The
block is now grown from both layers.

## Height of the rows

With the resistors standing upright, every 36 um resistor set the height of its mirror
row, and the core came out 133.7 x 252.5 um (33,755 um2). Turned and stacked, it is
148.4 x 175.3 um (26,017 um2), and the mirror gate stubs are shorter.

## Core qfg row at slow_cold

On the extracted core the row passes at tt and fast_hot but gives no value at
slow_cold. Newton fails there, and the 1 s DC record does not settle.

| Run | Largest drift over the last 0.1 s | QFG gates | VG |
|---|---|---|---|
| Extracted core | 0.146 mV on VOUTF (0.091 mV on V1) | 163.1 to 163.3 mV, still falling | 232.0 mV |
| Schematic core, `signoff sim --schematic` | 0.0085 mV | 190.5 to 190.6 mV | 232.0 mV |

The limit on the drift is 0.1 mV. The schematic core settles, but its gate phase never
falls through -45 degrees above 1 Hz, the bottom of the AC sweep, so its post-processing
fails as well. Both come from the slow gate and pseudo-resistor nodes when slow and
cold. This is a matter for the circuit, and nothing was changed in the layout for it.
