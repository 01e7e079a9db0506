# Pair gate current and pseudo-resistor I-V

The quasi-floating gates are held only by the pseudo-resistors, so the pair's gate
tunnelling current and the pseudo-resistor's I-V set the gate DC, the QFG high-pass
corner and the gate noise. Both were characterised before the pair, its capacitors and
the VPR generator were sized.

The figures below are from the `devices` deck (bench/devices.sp, schematic, kit models
only) run with `make corner BENCH=devices CORNER=...` at the three corners of the lock.

## Pair half

The pair half is sg13_lv_pmos w=4u l=0.5u ng=2 (2 um2 of gate) at 1.5 uA, diode
biased with its source and bulk at 0.6 V and its drain copy at 0.35 V.

| corner | VG (V) | gate current (pA) |
|---|---|---|
| tt | 0.205 | 1.47 |
| slow_cold | 0.133 | 0.20 |
| fast_hot | 0.306 | 4.74 |

W/L = 8 was chosen to keep VG high, because the pseudo-resistor needs its gate below
VG when cold. A 2u x 2u pair would put VG near VSS at slow_cold.

The table was rerun after the pseudo-resistor gained its gate keeper; the gate current is
unchanged. The small gate area keeps
the tunnelling current at a few pA, so a pseudo-resistor of a few GOhm holds the gate
within a few mV of VG.

## Pseudo-resistor

Two sg13_lv_pmos w=0.15u l=0.13u share an n-well at their middle node (renpilot_pres).
The deck holds one end at VG, steps the other end by +-134 mV (OTA2's full-scale gate
swing) and by +-1 mV for the small-signal resistance, with the device gates at a DC level
VPR below VG.

| corner | VG - VPR (mV) | R (GOhm) | I(+134 mV) (pA) | I(-134 mV) (pA) | ratio |
|---|---|---|---|---|---|
| tt | 0 | 76.9 | 18.1 | 0.47 | 38.4 |
| tt | 100 | 4.74 | 298 | 7.1 | 42.1 |
| tt | 200 | 0.29 | 5000 | 114 | 43.7 |
| slow_cold | 0 | about 1000 | 0.03 | 0.05 | (see below) |
| slow_cold | 200 | 111 | 26.6 | 0.25 | 106 |
| slow_cold | 300 | 3.41 | 889 | 8.1 | 110 |
| fast_hot | 0 | 0.142 | 5080 | 296 | 17.2 |
| fast_hot | 100 | 0.017 | 41300 | 2450 | 16.9 |

These DC figures hold the device gates at VPR through the reset switch (INIT high). The
deck adds 1 fS from every node (rshunt), which changes the gate current by 0.2 fA. At
slow_cold the points with VG - VPR of 100 mV or less carry fA and still end on ngspice's
transient fallback, so those rows give an order of magnitude only.

## What the figures set

- A fixed VG - VPR can't serve every corner. The hot corner needs the gates at or above
  VG (at VG the pseudo-resistor is only 0.13 GOhm, a 2.7 kHz corner on 0.45 pF), while the
  cold corner needs them about 250 mV below VG to stay under 50 GOhm, which the 0.2 pA
  gate current turns into 10 mV. VPR therefore comes from a replica in renpilot_bias,
  whose current sets the pseudo-resistor's conduction at every corner.
- With its gates at a fixed DC level the two-device pseudo-resistor is still strongly
  asymmetric at DC (ratio 3 to 110), because the device at the driven end sees the whole
  step. The device gates and the shared n-well are therefore coupled by equal cap_cmim to
  both ends, so at signal frequencies each device sees half the swing and the I-V is odd.
  The `pres` deck measures the ratio at the peaks of a 1 MHz swing and the cycle-averaged
  gate shift.
- The gate noise of the pseudo-resistor rises as R falls (its voltage noise above the
  corner goes as 1/(f^2 R)), so R is kept in the GOhm range at tt for the noise budget.
