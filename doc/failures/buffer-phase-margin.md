# Buffer phase margin

With Rz close to 1/gm2 (an rsil of 2.8 kOhm) and a wide second stage (w = 48 um, l = 1 um, about 150 fF on the first-stage output), the phase margin into 2 pF was 54.6 degrees at tt. The zero sat near infinity, and the second pole was set by gm2 / (CL + C1 (1 + CL / Cc)), where the C1 term alone was worth about 1.3 pF.

We cut the second-stage gate load to about 30 fF (l = 0.5 um) and raised Rz to about 33 kOhm, which moves the zero into the left half plane near the output pole. The margin is now 67 degrees at tt and 61 degrees at fast_hot. Reducing Cc to raise the unity-gain frequency cost 6 to 10 degrees at every corner, so Cc stays at 0.29 pF. Note that the rsil line is 2.4 mm long at 7 Ohm/sq and must be folded in layout.
