# Pseudo-resistor middle node off its midpoint

The back-to-back pseudo-resistor (renpilot_pres) keeps an odd I-V only while its shared
n-well (node m) and the device gates (node p) follow half of the gate swing. In the first
cut m and p hung on 2 um and 4 um couplers, and the n-well's capacitance to the substrate
was missing, because the kit's MOS model has no well junction and Magic does not
extract it. About 3 fF on m cut its swing from 0.50 to about 0.40 of the gate's.

## Estimates

The n-well to substrate capacitance is taken from the kit's n-well diode in its diode
models (70 aF/um2 of area and 471 aF/um of edge at zero bias). A well holding two minimum
pMOS with their tap is about 2.6 um x 1 um, which gives 3.5 fF. The same estimate sits on
the keeper's well (node k), and 2% of each coupler on its bottom plate. The pair half's
own well (about 15 um2 with its ring) adds 7 fF to each QFG input in renpilot_qfg.

## The bench read an unsettled current

The pres deck took the mean current over 2 us, 6 us after the swing started. m and p
settle to their rectified DC with a time constant of about 50 us at tt and fast_hot and
well over 1 ms at slow_cold, so the first-cut figures (4.9, 1.9 and 25 mV) were mostly
the displacement current of that drift. ngspice's meas avg was also off by one sample of
the 17 nA capacitive current, about 17 pA. The deck now runs 300 us on a 5 ns grid, takes
the mean from the integral over whole periods, and gives no figure unless the last 5 us
agree with 5 us taken 100 us earlier.

## Fix

Settled, with the estimates in and equal 5 um couplers, the mean current was -12.6 pA at
fast_hot (16 mV of gate shift), and removing the keeper's well estimate alone brought it
to -8.5 pA, so the keeper's pull on p matters as much as the well on m. The mean current
crosses zero near XCb = 1.2 XCa by area at both tt and fast_hot:

| XCa, XCb, XCp (um, square) | tt | fast_hot |
|---|---|---|
| 5, 5.05, 6 | | 16.3 mV |
| 5, 5.3, 6 | 4.5 mV | 7.6 mV |
| 5, 5.5, 6 | 0.31 mV | 0.34 mV |
| 5, 5.6, 6 | 1.6 mV | 3.1 mV |

XCa = 5 um, XCb = 5.5 um and XCp = 6 um are kept. With them the deck gives:

| Case | Gate shift | Drift over 100 us | Current ratio |
|---|---|---|---|
| tt | 0.31 mV | 0.13 mV | 1.06 |
| fast_hot | 0.34 mV | 0.02 mV | 1.28 |
| slow_cold | 13.3 mV | 2.0 mV | 1.00 |
| ss, 1.08 V, 100 C | 14.2 mV | 0.75 mV | 1.09 |
| ff, 1.08 V, 100 C | 0.14 mV | 0.03 mV | 1.29 |

At slow_cold the current still drifts after 300 us (with XCb at 5.7 um the reading was
3.7 mV with as much drift), so the cold figure is not settled, and the 5 mV goal is
missed there and at the slow hot crossing. The balance between the couplers depends on
the process corner and rests on estimates of the well and plate loads, so it must be
redone with extracted values. A keeper whose middle node is held at half of p's swing by
its own couplers would remove the largest term, but adds devices to the cell.
