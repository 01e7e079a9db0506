# Transconductor mirrors at unequal VDS

In the first cut each mirror's input device was a plain diode and its output device sat
under a cascode, so the two ran at different VDS (0.142 V against 0.372 V for the nMOS
pair and 0.19 V against 0.535 V for the pMOS pair at slow_cold). With the kit's short
devices that made the mirror gain 0.89 at tt and moved it by about 10% over the corners,
and Gm with it. The pMOS mirror also sat at 0.19 V, which left the output cascode XM8c
55 mV of VSD at the V1 peak (VCM + 168 mV) at ss, 1.08 V, -20 C, in triode.

## Fix

- Every mirror input now has its own cascode (XM3c, XM4c, XM7c) on the same gate line as
  the output cascodes, with the mirror gates taken from the cascode drain (wide-swing
  cascode mirror). Both devices of a mirror then see the same VDS.
- vbcn comes from a replica of the cascodes at their current density over an rppd, so the
  mirror VDS follows the core current and the resistor corner. A long narrow diode in its
  place tracked neither and put the input cascodes into triode at fast_hot.
- vbcp sits one small VSD above the pMOS cascode gate, so the pMOS mirror runs at about
  0.11 V when slow and cold and the output cascode keeps its saturation at the V1 peak.
- The mirror gain is now 1, so Gm at tt rose from 13.6 to 16.0 uS. The capacitor unit was
  raised to 0.605 pF to keep f0, which also lowers the output noise.

## Result

ota bench, schematic. The cascode margin is the least VDS - VDSsat of the six cascodes with
the output held at VCM + 168 mV and VCM - 168 mV.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Largest mirror VDS difference | 9.9 mV | 6.8 mV | 19.0 mV |
| Least cascode margin | 93 mV | 29 mV | -32 mV |
| Gm | 16.0 uS | 14.1 uS | 19.2 uS |
| Gm/go | 234 | 190 | 215 |
| Non-dominant pole | 42.6 MHz | 41.9 MHz | 40.4 MHz |

At fast_hot the failing devices are the input cascodes XM3c and XM4c, not the output
cascodes (those keep 6 mV and more at the V1 low peak). A wide-swing input cascode needs
VGS of the mirror device above its own VDSsat plus the cascode's, and the kit's nMOS
threshold falls to 0.16 V at ff and 100 C, where VGS is only 0.30 V. Lowering the mirror
VDS to make room drove the mirror devices into triode, which took the pole below 35 MHz and
Gm/go below 150 (tried with a 290 um and a 250 um bias resistor). A lower mirror W/L
raises VGS but costs the pair's VSD at slow_cold and the pole. The mirror devices
themselves sit 20 to 35 mV below their VDSsat at every corner, matched on both sides.
