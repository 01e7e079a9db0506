# Bias: pseudo-resistor bias at the corners

A single renpilot_pres probe at VG, with its gate at a fixed VPR = VG - x, gave (operating point, 10 mV step):

| x (V) | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0 | 7e10 | 7e11 | 1.4e8 |
| 0.15 | 1.2e9 | 6e11 | 5.8e6 |
| 0.25 | 7e7 | 1.9e10 | 8e5 |
| 0.30 | 1.7e7 | 3.4e9 | 3.6e5 |

Fast_hot is below 200 MOhm even at x = 0, so VPR must sit above VG there. A diode-connected replica with its source at VG cannot do that. The replica stack therefore has its source at vq, about 0.2 V above VG, set by a wide pMOS (XMw) from VCM that carries the stack current. VPR then follows the stack current at tt and fast_hot.

At slow_cold the same scheme asks for VPR about 0.13 V below vss. VPR stops at the rail and the pseudo-resistor is set by VG alone. VG is 0.14 V there, while x must reach about 0.27 V for 1e10 Ohm.

| Corner | vg_v | vpr_v | pres_gohm |
|---|---|---|---|
| tt | 0.196 | 0.079 | 2.9 |
| slow_cold | 0.141 | 0.003 | 870 |
| fast_hot | 0.305 | 0.374 | 0.60 |

This is an open miss at slow_cold, and the 1 pA gate current will not flow there with under 10 mV of drop. Raising the replica source by the allowed 0.1 V would give x of about 0.24 V and roughly 3e10 Ohm (read off the table above, not simulated). Meeting 1e10 Ohm needs about 0.13 V of raise, which is 0.13 V of bulk-source forward bias on the pairs at slow_cold. No raise is built yet.

Later change: the replica source copy was raised by 0.1 V (XRc), and the VPR stack current
was cut twentyfold for the noise budget. The bias deck then gives 9.8 GOhm at tt,
18 GOhm at slow_cold and 1.3 GOhm at fast_hot, with the pair junctions at most about
0.1 V forward.
