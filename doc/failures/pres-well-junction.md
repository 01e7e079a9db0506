# Pseudo-resistor with its n-well junction

The kit's MOS model and Magic's extraction give no n-well capacitance, so the shared
n-well of the pseudo-resistor (node m) hung on the couplers alone, and XCa and XCb had
been made equal on that basis. The kit's n-well junction to the substrate (ddnwpsub)
adds about 5.6 fF for its corner term alone, and on one well of 4 um x 2.8 um holding
both pass devices and their tap it comes to 11.0 to 11.7 fF at VG. The junction pulls m
below half of the gate's swing, which rectifies the swing.

## Fix

- Both pass devices share one n-well with one tap, so m carries one junction. The
  drawn layout has it, and the benches on the extracted core add it from the drawn
  wells (tools/spice.py), with every other well's junction.
- XCb is larger than XCa by about the junction. The best XCb differs with the corner,
  so the middle value, 5.8 um, is used.

| XCb | tt | fast_hot | slow_cold |
|---|---|---|---|
| 5.5 um | | 1.70, 12.0 mV | |
| 5.7 um | 1.05, 4.8 mV | 1.32, 7.0 mV | 1.08, 3.0 mV |
| 5.8 um | 1.07, 1.5 mV | 1.15, 4.5 mV | 1.16, 3.2 mV |
| 5.9 um | | 1.00, 2.2 mV | |
| 6.0 um | 1.34, 4.7 mV | 1.15, 0.2 mV | 1.91, 15.2 mV |

Each entry is the current ratio at the gate's swing peaks and the cycle-averaged gate
shift from the pres bench (schematic, gmin 1e-12 S).

## The junction in signoff

signoff's list of kit devices has no ddnwpsub, so a cell that places one fails with
"the schematic of renpilot_qfg has no .subckt ddnwpsub". The figures in this note were
made with the four diodes of the kit's subcircuit (xd = 0) copied into a cell under our
own name; that copy is not kept, since it copies the kit and stands round the sign-off.
The schematic cells carry no junction, so the schematic benches run without it; the
benches on the extracted core carry it. The signoff row is pending (nwell-junctions-signoff).

## gmin

Each junction diode gets the deck's gmin. At slow_cold the pseudo-resistor is about
1.24 GOhm, so gmin of 1e-12 S on four diodes is only about 200 times below its
conductance. With gmin at 1e-15 S the figures are:

| Case | Ratio | Gate shift |
|---|---|---|
| tt | 1.075 | 1.22 mV |
| slow_cold | 1.172 | 3.81 mV |

The shift moves by 0.3 to 0.65 mV between the two gmin values, so the 1e-15 S figures
are the ones to use at those corners.

## Hot capacitor corners

The pres bench at tt and 100 C with cap bcs and with cap wcs (bench/pres_corners.toml):

| Case | Ratio | Gate shift |
|---|---|---|
| 100 C, cap bcs | 1.19 | 5.28 mV |
| 100 C, cap wcs | 1.02 | 1.27 mV |

The couplers move with the cap corner and the junction does not, so cap bcs misses the
5 mV of the review_pres_shift row by 0.28 mV.
