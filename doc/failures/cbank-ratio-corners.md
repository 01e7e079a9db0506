# Range ratio over corners

Both banks end the switched part on a node that floats in the 1 MHz range, and with the bottom plates on that node (the low-impedance side in the 250 kHz range) the bottom-plate parasitic loads V1 or VOUTF through the open part. We therefore sized each fraction for 3 Cp plus four times this floating load, which gives 0.6 pF on C1 and 1.73 pF on C2 instead of the 0.18 pF and 0.45 to 0.9 pF of 3 Cp alone. The measured 1 MHz range node capacitance is 1.17 pF on V1 and 4.51 pF on VOUTF at tt, so the parasitic on V1 in that range is about 17% of C1 against the 6% that the Q budget assumes.

The first version carried the bottom-plate and wire estimates as fixed capacitors. The MIM capacitors move 10% with the cap corner and the estimates did not, which moved c1_ratio by about 1.1% at slow_cold and fast_hot. The kit scales its extracted parasitic capacitors by cap_cpara, so we now scale the estimates by the same parameter. The residual error comes from the bench's own Cp1 and Cp2 (fixed 60 fF and 200 fF) and from the switch junctions.

| Corner | c1_ratio | c2_ratio |
|---|---|---|
| tt | 4.0012 | 4.0015 |
| slow_cold | 4.0196 | 4.0137 |
| fast_hot | 3.9793 | 3.9868 |

c1_ratio misses the 0.5% target at fast_hot by 0.02%, and the spread between the two outer corners (1.0%) is as wide as the window, so no fraction meets it at both. The f0 ratio error, about half the sum of the two cap ratio errors, stays within 0.5%. The fractions must be taken again from extraction once the core exists.
