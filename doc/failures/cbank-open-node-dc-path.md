# Open C1 switch node without a DC path

In the 1 MHz range the switched part of C1 ends on node sw, which the open range switch leaves floating. The first keeper was two back-to-back minimum pMOS from sw to VIN with gate and n-well at their middle node. Its current saturates at the VSG = 0 leakage of one device, a few fA when slow and cold, while the open switch's gate tunnelling draws 0.6 pA (slow_cold), 4 pA (tt) and 35 pA (fast_hot) from sw. sw therefore had no DC level of its own. The power-up state left it at 0.81 to 1.14 V, and at slow_cold it still moved 10.6 mV over the last 50 ms of a 500 ms DC record, so the whole-circuit benches could not take a DC state.

## Attempts

- A diode-connected minimum nMOS from VIN to sw. The tunnelling current now has a return path, and sw sits below VIN by the diode's drop (204 mV at slow_cold, 103 mV at tt, 26 mV at fast_hot in the switch bench). The node still charges its 4 pF through pA, so its time constant is about 0.2 s when cold, and the qfg bench at slow_cold failed with sw moving 16.2 mV over the last tenth of the 1 s DC record. The power-up leaves sw near 1.06 V, and no keeper from sw to VIN that stays below a few nS when hot can pull 4 pF down by 0.5 V within the record when cold.
- A pMOS tie from v1 to sw, gated by the range switch's gate node (kept). In the 1 MHz range the gate sits at VSS and the tie conducts 0.4 to 6 MOhm. sw follows v1 through the switched part anyway, so the tie carries no signal current and its power-up state is already its DC state. In the 250 kHz range its gate is at VDD and it is off. Its n-well sits on sw, so its capacitance (4 fF estimate) counts only in the 1 MHz range.

## Result

Switch bench, default gmin, old keeper against the tie:

| Figure | slow_cold | tt | fast_hot |
|---|---|---|---|
| sw1_offset_mv, old | -396 | -248 | -4.9 |
| sw1_offset_mv, tie | -0.0004 | -0.0019 | -0.014 |
| v1_step_on_mv, old | 301 | 188 | 3.7 |
| v1_step_on_mv, tie | 0.04 | 0.10 | 0.37 |
| ron_max_kohm, both | 3.83 | 0.365 | 0.231 |
| c1_ratio, old | 4.065 | 4.049 | 4.030 |
| c1_ratio, tie | 4.052 | 4.033 | 4.011 |

The on-resistance is unchanged. Because sw now sits at the v1 DC, which is the VIN DC, closing the switch no longer steps V1, which closes the open item of the note on the DC level of the open C1 switched node. The tie's contribution to the 1 MHz conductance of v1 is about (1/R)(Cp/Cs)^2 with Cp about 0.12 pF on sw and Cs the 4 pF switched part, under 3 nS at every corner. The switch bench's g1_range0_ns is dominated by the 1 kOhm source in series with C1 and changes by -5 to +2 nS.
