# Bias: copies left their diode when hot

vcn came from a long narrow diode (1.2/20) in strong inversion, so it rose by 34 mV from 27 to 100 C while the mirror units' VGS fell by 28 mV. The diodes XM3 and XMb0 sat under in-loop cascodes, whose VDS is whatever the diode's VGS leaves, so the copies' VDS grew against their diode's as the part warmed. At fast_hot the IBIAS copies ran 10% high (ibuf 2.24 uA), and the copy XMr0 sat 170 mV of VSD from its diode XMpm. Holding vcn at its 27 C voltage in the drift table cut the f0 drift from +3.61% to +2.26% (doc/temperature_drift.md).

## Fix

- XM3 and XMb0 are plain diodes. An in-loop cascode runs in triode by the amount the diode's VGS allows, which moves the diode off its copies by a drop that changes with code and temperature (42 to 78 mV on XM3c at tt).
- vcn is now a stack of two diodes, four mirror units under five cascode units, fed from vpm. Each copy then sits at a unit's VGS, which is the diode's own VDS at every code and temperature. The fifth cascode unit makes up for the copies' cascodes, whose VDS is larger and whose VGS is lowered by it.
- The IBIAS copies (XMo1, XMo2) get their own replica (vcb: one finger of XMb0 under one and a half fingers of XMc1). It is fed from vbp, a copy of IBIAS, because a feed from the core follows the trim code and moved the replica's density by 45% between codes. vbp conducts only once vcb is up, so a 20 nA copy from vpm (XMcbk) starts it.
- vcp sat too low at ss, 1.08 V for a cascode on the raised vcn (XMcpc at -80 mV of margin), so XMcpc takes vcb and runs four times denser. Dropping XMcpc altogether cost 2 to 4 dB of VDD-to-VCM gain.
- XMr0c runs at twice the density of XMpmc, which puts XMr0 on XMpm's VSD at tt.

## Results

Bias bench at code 4 before the change (commit 024cb1a) and after, schematic:

| Corner | ibuf, uA | least cascode margin, mV | largest copy VDS difference, mV |
|---|---|---|---|
| tt, before | 2.046 | 84.5 (XMr0c) | 47.4 (XMo2 against XMb0) |
| slow_cold, before | 2.026 | 10.7 (XMr0c) | 45.3 (XMo2 against XMb0) |
| fast_hot, before | 2.238 | 42.9 (XMr0c) | 170.0 (XMr0 against XMpm) |
| tt, after | 2.008 | 77.5 (XMr0c) | 12.0 (XMr0 against XMpm) |
| slow_cold, after | 1.991 | -40.3 (XMr0c) | 26.6 (XMr0 against XMpm) |
| fast_hot, after | 2.028 | 249.1 (XMq2) | 41.2 (XMr0 against XMpm) |

The runs are `signoff sim signoff/renpilotfilter.toml bias --corner tt,slow_cold,fast_hot --samples 0 -j 2`, on commit 0a60413 for the rows after. The bench prints the device names in its log. The vn and IBIAS copies now sit within 10 mV of their diodes at every corner. The largest difference left is on the pMOS copy XMr0, whose diode XMpm still has an in-loop cascode, because a plain pMOS diode would take the headroom that the VCM branch needs at ss, 1.08 V.

VDD to VCM from the same runs (largest from 10 kHz to 2 MHz, dB):

| Corner | At the corner, before | After | At 1.2 V and 100 C, before | After |
|---|---|---|---|---|
| tt | -40.50 | -41.78 | -36.70 | -40.34 |
| slow_cold | -38.11 | -38.50 | -36.23 | -39.48 |
| fast_hot | -39.03 | -40.18 | -37.57 | -39.02 |

The branch that feeds the replica source (XMr0, XMr0c into vrs at VCM + 0.1 V) keeps only vdd - vrs for both devices, 0.32 V at ss, 1.08 V. It cannot keep its cascode saturated there until VCM comes down.
