# Core copy cascode short of margin at ss and 1.08 V

XM4c, the cascode of the core's vn copy, had its drain on vp, which is XM1's gate and so
sits one VSG of XM1 below vs1. With vs1 fixed by the loop and XM1's size fixed by the pair,
the room left above n4 was 141 mV at slow_cold and 186 mV at ss, 1.08 V, 100 C. At the
units' cascode density XM4c's VDSsat was 95 and 138 mV, which left margins of 45.8 and
48.5 mV against the 50 mV of the cascode rule (bias bench, schematic, commit d586691).

Widening XM4c did not help. Its VDSsat fell by only 2 to 3 mV, because it already runs in
weak inversion, while its lower VGS lifted n4 by 18 to 25 mV and took the margin to 24 mV.
A lower vn for every unit would have moved XMg0 off VG at fast_hot.

## Fix

XM4c is now 14u by 0.8u in 14 fingers, against 16u by 1u for XMcnd, whose density sets
vcn. The narrower width alone puts n4 below vn by an amount that grows with temperature,
and the shorter length alone by one that falls with it, so together they keep n4 2.6 to
6.7 mV below vn at every corner and crossing, inside the 10 mV of the copy rule.

## Result

bias bench, schematic, trim code 4, before (commit d586691) and after (commit 8059c83). The
margin is the least of the bench's cascodes, XM4c unless named.

| Run | Least margin before | Least margin after |
|---|---|---|
| tt | 228.2 mV | 233.3 mV |
| slow_cold | 45.8 mV | 53.3 mV |
| fast_hot | 412.5 mV | 415.3 mV |
| slow_cold at 100 C | 48.5 mV | 55.1 mV |
| fast_hot at 1.08 V | 175.1 mV | 178.4 mV |
| ss_res_bcs | 120.5 mV | 127.5 mV |
| ff_res_wcs | 250.8 mV (XMr0c) | 250.8 mV (XMr0c) |

In the bench's deck at code 4, n4 sits 2.6 to 6.7 mV below vn over these runs. The core
current moved by 0.11% or less at every code, VG and VPR by under 0.3 mV and the cell's
supply current by 0.06%.
