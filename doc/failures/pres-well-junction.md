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

## The drawn well

The drawn well of the pass devices is 12.5 um2 with 14.2 um of edge, larger than the
4 um x 2.8 um first used, and bench/pres.sp now carries that junction. With XCb still at
5.8 um the pres bench (schematic, commit d586691) gave:

| Corner | Ratio | Gate shift |
|---|---|---|
| tt | 1.10 | 1.25 mV |
| slow_cold | 1.21 | 4.16 mV |
| fast_hot | 1.68 | 12.4 mV |

An AC run of the junction and the couplers at each corner's bias on m gives these
capacitances:

| Corner | Junction at VG | XCb - XCa |
|---|---|---|
| tt | 11.9 fF | 13.1 fF |
| slow_cold | 11.2 fF | 14.4 fF |
| fast_hot | 12.5 fF | 11.8 fF |

The MIM corner (cap wcs when slow and cold, cap bcs when hot) moves the couplers'
difference against the junction. When hot the well also leaks 4.4 pA at VG, of which
the diodes' gmin is about 0.9 pA. Half of it is drawn through each end, which shifts
the gate by 6.1 mV before any swing is applied.

We swept XCb with XCa at 5 um on the decks of those runs:

| XCb | slow_cold | fast_hot |
|---|---|---|
| 5.7 um | 1.00, 1.24 mV | |
| 5.8 um | 1.21, 4.16 mV | 1.68, 12.4 mV |
| 5.9 um | 1.48, 9.44 mV | |
| 6.0 um | | 1.23, 6.84 mV |
| 6.2 um | | 1.01, 1.42 mV |

The cycle-averaged gate current is close to linear in the area of XCb, 5.2 pA per um2
at slow_cold and 0.84 pA per um2 at fast_hot. Slow_cold stays within 5 mV for XCb from
5.63 to 5.82 um, and fast_hot needs at least 6.07 um, so no size of XCb serves both.
Fast_hot only meets the row when the rectified current cancels the leakage, which holds
at full swing alone.

Larger couplers do not close the gap. The spread of the balanced difference over the
corners is about 2 fF and does not shrink with the couplers, while the shift per fF
falls only as the total on m grows. With the leakage included the couplers would have
to grow about six times. With XCa at 6 um and XCb at 6.68 um (the same difference in
area as 5 um and 5.8 um) slow_cold fell to 1.17 and 1.98 mV, but fast_hot stayed at
1.26 and 12.2 mV.

We also tried pass devices twice as wide (W = 2 um, well 16.2 um2 with 16.2 um of edge,
XCb 5.9 um). The leakage's share of the hot shift falls from 6.1 to 2.8 mV, but the hot
ratio became 3.9 and the shifts were 6.9 mV at slow_cold and 6.6 mV at fast_hot, so
this was not kept.

XCb stays at 5.8 um, the largest size that keeps slow_cold within 5 mV. Fast_hot misses
both rows, and the cause is a junction that the MIM couplers cannot track. A coupler
difference that follows the junction over the corners, or less leakage on m, is needed.

### Runs at commit 2f76db7

| Bench | Corner | Figures |
|---|---|---|
| pres (schematic) | slow_cold at 100 C | ratio 1.17, shift 2.43 mV |
| pres (schematic) | ff_res_wcs | ratio 1.02, shift 2.14 mV |
| qfg (extracted core) | tt | gate 1.00 mV, corner 0.443 kHz |
| qfg (extracted core) | slow_cold | gate 0.36 mV, corner 0.353 kHz |
| qfg (extracted core) | fast_hot | gate 8.44 mV, corner 0.238 kHz |
| qfg (extracted core) | slow_cold at 100 C | gate 2.70 mV |
| qfg (extracted core) | ff_res_wcs | gate 10.55 mV |

At ff_res_wcs the pres bench now settles and gives a figure, and the gate error fell
from 16.2 to 10.55 mV, still above the 10 mV of review_gate_op. The pseudo-resistor is
4.0 GOhm there, so the pair's gate current sets most of that error.
