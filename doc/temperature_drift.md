# Centre frequency over temperature

The trim code is chosen at 27 C and held, so f0 must follow 1/RC of rppd and cap_cmim as the part warms. On the first drawn core, f0 in the 1 MHz range moved +3.61% from 27 to 100 C and -0.76% to -20 C at tt with code 4 held (extracted core, whole filter). We looked for the causes by measurement before changing anything.

## Method

bench/drift_causes.py runs the whole filter with the extracted core at tt and one trim code, at 27 C and at 100 C. Each further run at 100 C holds one suspect as it was at 27 C:

- Device holds run the named devices 73 K cooler than the circuit through the kit's trise parameter. Every device on a shared gate is held together with the others, so a mirror keeps its ratio. This is a simulator device, not a circuit.
- Node holds put a voltage source across the node and its reference, at the difference read from the 27 C operating point. This is also a simulator device.
- The tap-ratio case is a real circuit change. It sets the loop's k to the drawn pair's coupling ratio (0.2415) and compares its own 27 C and 100 C runs.

The run is `signoff sim bench/drift_causes.toml drift_causes --corner tt --samples 0`, which takes about 3.5 minutes with two simulations at a time. bench/drift_causes.toml is a design run and no row names it.

## Causes on the first drawn core

Cells of commit 024cb1a, k = 0.29, code 4 held, extracted core at tt. f0 is 980.6 kHz at 27 C. The bench was the one committed in 4fcaac0, except that the tap-ratio case then scaled XR2's lengths in place of setting ktap.

| Held at its 27 C state | f0 at 100 C, kHz | Drift, % | Against no hold, % |
|---|---|---|---|
| nothing | 1016.0 | +3.61 | |
| loop resistors XR1, XR2 (rppd's own coefficient) | 1027.9 | +4.82 | +1.21 |
| loop cascodes XM1c, XM2c | 1014.0 | +3.40 | -0.21 |
| units on vn (every copy of the core current) | 1007.4 | +2.73 | -0.88 |
| loop pair devices, replica and OTA pairs | 1014.6 | +3.47 | -0.14 |
| OTA nMOS mirrors | 1013.0 | +3.31 | -0.30 |
| OTA pMOS mirrors | 1015.3 | +3.54 | -0.07 |
| OTA degeneration resistors | 1016.3 | +3.64 | +0.03 |
| OTA tails and core reference | 1014.6 | +3.47 | -0.14 |
| pseudo-resistors | 1026.8 | +4.72 | +1.11 |
| bias cascode gates vcq, vcn, vcp | 1000.1 | +1.99 | -1.62 |
| vcq alone | 1014.4 | +3.45 | -0.16 |
| vcn alone | 1002.8 | +2.26 | -1.35 |
| vcp alone | 1014.7 | +3.48 | -0.14 |
| core cascode gates vbcn, vbcp | 1025.1 | +4.54 | +0.93 |
| VCM | 1027.1 | +4.74 | +1.13 |
| tap ratio k = 0.2415 (27 C: 1132.9 kHz) | 1171.5 | +3.41 | -0.20 |

What each hold showed:
- rppd's own coefficient lowers f0 hot by 1.2%, so without it the tracking error would be near +4.8%. It is the part the trim cannot remove, and it pulls the wrong way only if the rest tracks.
- vcn was the largest cause, at -1.35%. It came from a strong-inversion diode that rose 34 mV while the units' VGS fell 28 mV, so the copies' VDS moved away from their diode's (doc/failures/bias-cascode-replica.md). The units on vn held alone give -0.88% of the same effect.
- The pseudo-resistors, VCM and the core's cascode gates each push f0 down when held, so their own movement hot raises f0 by about 1%. They partly cancel rppd's coefficient.
- The OTA's mirrors, degeneration, the pair devices and the loop's cascodes are each worth 0.3% or less.
- Setting k to k' is worth 0.2% of the drift, and it raises f0 by 15.5% at 27 C.
- The n-well junctions could not be held. The extracted core holds no ddnwpsub instance, and signoff refuses one in a schematic (doc/failures/bias-nwell-junctions.md).

## What was mended

The copies of the vn and IBIAS mirrors now take their cascode gates from replicas of their diode branch, and the diodes XM3 and XMb0 have no in-loop cascode. Each copy then sits at the VDS of its diode at every code and temperature.

The diode-connected replica cascode still left the copies 15 mV above XM3 at tt and 24 mV above at fast_hot, because the kit's threshold falls with drain voltage and the copies' cascodes have far more of it than the replica. The replica cascodes now carry a copy with their drains where the copies' drains sit, and a regulator holds their source at a unit's VGS (doc/failures/bias-copy-cascode-drain.md). The copies stay within 6 mV of their diodes at every corner and crossing.

## Drift after the change

Commit 4fcaac0 with the drift-cause bench's code at 3 (the code chosen at tt), k = 0.25, extracted core at tt. f0 is 967.0 kHz at 27 C.

| Held at its 27 C state | f0 at 100 C, kHz | Drift, % |
|---|---|---|
| nothing | 960.5 | -0.67 |
| loop resistors XR1, XR2 | 970.9 | +0.40 |
| tap switches | 960.6 | -0.66 |
| units on vn | 944.1 | -2.37 |
| OTA nMOS mirrors | 953.9 | -1.36 |
| pseudo-resistors | 973.3 | +0.65 |
| vcn alone | 1005.1 | +3.94 |
| vcb alone | 965.1 | -0.20 |
| tap ratio k = 0.2415 (27 C: 992.4 kHz) | 984.3 | -0.81 |

Holding vcn now breaks the match that the replica keeps, so that row measures the replica's work rather than a cause.

The drift bench (`signoff sim signoff/renpilotfilter.toml drift --corner tt --samples 0`, commit 4fcaac0, extracted core) chooses code 3 and gives:

| Temperature | f0, kHz | Drift from 27 C, % |
|---|---|---|
| -20 C | 973.8 | +0.70 |
| 27 C | 967.0 | |
| 100 C | 960.5 | -0.67 |

This is within the 2% goal each way at tt. The drift at slow_cold and fast_hot was not run.

## Drift with the regulated replicas

The drift bench on commit c55fe99 (extracted core, tt) chooses code 4, where commit 2a9eff1 chose code 3, since the core current no longer carries the copies' excess and sits 0.6 to 1.1% lower.

| Cell | code | f0 at 27 C, kHz | drift to -20 C, % | drift to 100 C, % |
|---|---|---|---|---|
| commit 2a9eff1 | 3 | 971.8 | +0.31 | +0.24 |
| commit c55fe99 | 4 | 1028.7 | +0.45 | -0.03 |

The drift-cause bench was not run on the new cell.

## Drift of the design at the end of this issue

The drift bench of the CI run of commit 863a389 (extracted core, each corner at its own code,
held from 27 C), with the loop at K = 8 and the trim string centred between fast_hot and
slow_cold:

| Corner | Code | f0 at -20 C, kHz | f0 at 27 C, kHz | f0 at 100 C, kHz | to -20 C, % | to 100 C, % |
|---|---|---|---|---|---|---|
| tt | 4 | 1018.3 | 1020.4 | 1027.2 | -0.21 | 0.67 |
| slow_cold | 6 | 989.1 | 992.8 | 994.2 | -0.38 | 0.14 |
| fast_hot | 1 | 987.1 | 993.8 | 1002.1 | -0.67 | 0.83 |

The search's target stays at the nominal f0, because the drift is well inside the 2% goal
each way at every corner and its temperature span is a fraction of a trim step.
