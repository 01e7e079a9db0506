# Bias: Gm did not track 1/R over temperature

With the trim code held at tt, the first cut's f0 moved from 892 kHz at -20 C to 1077 kHz at 100 C. Its constant-gm core held the gm of a gate-driven pMOS at L = 2 um and 0.125 uA per square, with the source on its well, while the filter's Gm is k gm + gmb of the bulk-driven pair half at L = 0.5 um and 0.25 uA per square.

## Fix

The core now holds the pair half's own transconductance:
- XM1 is half a pair half (w=2u l=0.5u, one 2 um finger) at the pair's current density, 1 uA, with its source on its own well.
- XM2 is K = 4 such devices with its well at vdd and its source behind R2 = k R from vs1. R1 from vdd to vs1 carries both branches and the cascode bias (2.125 I) and drops (1 - k) I R.
- Against XM1, XM2's well then sits (1 - k) I R higher and its gate, shared with XM1, k I R higher after the common shift of all four terminals. This is the filter's condition, where the gate follows the well at k, so the loop holds (k gm + gmb) R = ln K in weak inversion.
- The DC tap ratio is k = 0.29, the coupling ratio measured at the pair half's gate (0.291 at -20, 27 and 100 C).

The pMOS copies that the old core fed from its reference gate now come from a separate pMOS diode (XMpm) fed from the nMOS side, because XM1's source is no longer at vdd.

## Results

Design runs on the schematic core at tt, with the code chosen at 27 C held (bench drift; code 4 in the first cut, code 3 now):

| | -20 C | 27 C | 100 C |
|---|---|---|---|
| f0, first cut | 892 kHz | about 960 kHz | 1077 kHz |
| f0, this core | 926.7 kHz (-4.4%) | 969.0 kHz | 1043.8 kHz (+7.7%) |

An exploration deck (not a bench, code 4, an earlier segment layout) measured the pair half's own AC transconductance with its source held at AC ground. Against the 1/R of rppd (TC1 170 ppm/K) it is -0.8% off at -20 C and +3.3% off at 100 C, so the half's Gm itself moves +0.2% and +2.1% from 27 C. The rest of the drift comes from the transconductor's nMOS mirror, whose output device runs at a lower VDS than its diode. Its gain (OTA Gm over the half's transconductance) is 0.77 at -20 C, 0.81 at 27 C and 0.86 at 100 C. That is finding F8 of the review, which belongs to the transconductor. The drift row stays missed until the mirror is matched.

We also tried K = 2 and K = 8. Both gave the same residual within 0.3%, so K stays at 4.
