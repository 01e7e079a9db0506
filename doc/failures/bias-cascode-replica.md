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

The figures after the change are in doc/temperature_drift.md with their run.

The branch that feeds the replica source (XMr0, XMr0c into vrs at VCM + 0.1 V) keeps only vdd - vrs for both devices, 0.32 V at ss, 1.08 V. It cannot keep its cascode saturated there until VCM comes down.
