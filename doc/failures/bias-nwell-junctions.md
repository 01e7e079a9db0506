# Bias: signoff refuses the kit's n-well junction in a schematic

Every n-well of renpilot_bias and renpilot_vcmfilter was to get an instance of the kit's ddnwpsub, for example `XDnwvs1 vs1 vss ddnwpsub w=14u l=10u`. The benches' header already loads the kit's diode models (cornerDIO.lib includes diodes.lib). signoff stops before any simulation with

    bias tt: the schematic of renpilot_bias has no .subckt ddnwpsub, which renpilot_bias uses

and the same happens with the kit's diodes.lib included at the top of the cell file. signoff takes the kit's MOS, resistor and MIM subcircuits from a cell, but not this one.

## Stand-in

Each well is a fixed capacitor at its ddnwpsub capacitance, taken from the kit's model in a plain ngspice run at tt, 27 C, at the well's typical bias:

| Net | Well, um | Bias, V | C, fF |
|---|---|---|---|
| vs1 | 14 x 10 | 1.1 | 26.6 |
| ibias | 10 x 6 | 0.8 | 18.8 |
| vcm (bias) | 26 x 8 | 0.6 | 40.8 |
| vq | 4 x 4 | 0.4 | 12.1 |
| vdd | 70 x 24, 40 x 8, 24 x 8 | 1.2 | 218 |
| vcm (VCM filter) | 6 x 4 | 0.6 | 13.4 |

The capacitors carry no junction leakage and do not follow the corner or the bias. The largest leakage here would be a few pA at 100 C into vcm and vq, which carry microamperes and nanoamperes. The instances replace the capacitors once signoff accepts ddnwpsub, which is listed in signoff/pending.
