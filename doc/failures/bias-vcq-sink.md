# vcq sink below its diode's VDS

XMcqn, the sink of the pMOS diode XMcq that makes vcq, is two vn units with no cascode, so
its VDS is vcq itself. The bias bench reads it 75 to 216 mV off the VDS of XM3 at every
run but fast_hot (schematic, commits d586691 and 8059c83). A cascode on vcn, as on the other vn copies, was the intended
fix. It cannot fit, because vcq sits below vn rather than above it.

We took the operating point of the bias bench's circuit at code 4 (schematic, commit
8059c83) and then put an exact eighth of XM3's current in place of the sink.

| Run | vn | vcq | Sink against I/8 | vcq at I/8 | icore at I/8 |
|---|---|---|---|---|---|
| tt | 274.6 mV | 199.8 mV | -1.8% | 195.2 mV | -0.07% |
| slow_cold | 323.6 mV | 136.7 mV | -5.1% | 126.6 mV | -0.25% |
| fast_hot | 219.5 mV | 217.1 mV | -0.1% | 216.9 mV | 0.00% |
| slow_cold at 100 C | 276.3 mV | 60.7 mV | -34.7% | -56.3 mV | -1.14% |
| fast_hot at 1.08 V | 219.3 mV | 77.9 mV | -25.5% | -19.2 mV | -0.47% |
| ss_res_bcs | 321.2 mV | 115.4 mV | -7.9% | 93.4 mV | -0.34% |
| ff_res_wcs | 230.4 mV | 293.0 mV | +1.5% | 296.5 mV | +0.05% |

A cascode would need vcq at vn plus its VDSsat plus 50 mV, 0.39 to 0.48 V at 1.08 V. vcq is
referred to vs1 and must stay about 0.5 V (XM1c's VSG) plus XM1's VDSsat below it, which
caps it near 0.23 V at ss, 1.08 V, 100 C. On the other side XM2c, the cascode of the K copy,
needs vcq above about 0.06 V there and 0.09 V at fast_hot and 1.08 V, where its margin is
now 49 and 41 mV (the bench does not read XM2c).

The table also shows that XMcq is too dense for its current at low supply when hot. At ss,
1.08 V, 100 C and at fast_hot, 1.08 V vcq stays above vss only because the sink runs 35%
and 25% under its current. Any sink that matches its diode restores that current and pulls
vcq below vss.

We also tried a sink mirror of its own, whose diode is held at vcq by an in-loop cascode
biased from a level shift above vcq and fed from the pMOS mirror. It matched within 1 to
3 mV at tt, slow_cold and ss_res_bcs. At the two hot crossings at 1.08 V vcq was 61 and
83 mV, and the diode and sink ran in triode with their gates at 0.98 and 0.92 V, 12 and
14 mV apart. With XMcq at 0.3u by 8u, vcq rose by 30 to 120 mV but the pair still sat
12 mV apart at ss, 1.08 V, 100 C. At 0.3u by 6u the diode's VGS came within 4 mV of vcq at
ff_res_wcs and the pair sat 24 mV apart there. vcq follows vs1 with the supply, and no
single lv device covers that range as both a diode above vcq and a saturated sink at it.

## Status

Open. XMcqn stays off its diode at every run but fast_hot. A fix needs XMcq resized for
its full current together with a sink that follows vcq over the supply, or vcq taken from
a reference that does not follow vs1. Both change XM1's VSD and so icore at every code.
