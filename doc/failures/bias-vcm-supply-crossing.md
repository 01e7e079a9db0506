# Bias: VDD-to-VCM gain at low supply and hot

The pMOS cascode gate vcp came from a long narrow diode (w=0.15u l=12u) at high current density. Its VSG grows with the ss corner and with temperature, so at ss, 1.08 V and 100 C vcp sat at 0.19 V, the VCM cascode (XMq1) kept 37 mV and VCM followed the supply at -27.2 dB (ff, 1.08 V, 100 C: -32.2 dB). The first cut's bias bench did not converge at that crossing, so it has no figure there.

vcp now comes from a diode at the cascodes' current density with an rppd drop below it (0.26 V at 0.5 uA), so the mirror devices under the cascodes keep about 0.25 V wherever the threshold goes.

| Case | long narrow diode | diode and 0.26 V drop |
|---|---|---|
| tt | -41.15 dB | -41.05 dB |
| slow_cold | -40.22 dB | -39.90 dB |
| fast_hot | -39.83 dB | -39.86 dB |
| ss, 1.08 V, 100 C | -27.2 dB | -35.3 dB |
| ff, 1.08 V, 100 C | -32.2 dB | -37.1 dB |

The worst gain is at 10 kHz in every case, so it is a DC path. The first cut gave -42.2, -43.2 and -41.5 dB at the three corners. The new core's current moves by about 9% per volt at slow_cold against 3% in the first cut, and the cascode bias lines derived from it carry that into the VCM mirror. None of these attempts brought every corner under -40 dB (tt, slow_cold, fast_hot, then the two crossings):

| Attempt | tt | slow_cold | fast_hot | ss, 1.08 V, 100 C | ff, 1.08 V, 100 C |
|---|---|---|---|---|---|
| drop of 0.13 V | -38.7 | -32.9 | -39.8 | -33.7 | -37.0 |
| drop of 0.2 V | -40.9 | -38.8 | -40.1 | -35.9 | -37.5 |
| drop of 0.26 V (kept) | -41.0 | -39.9 | -39.9 | -35.3 | -37.1 |
| drop of 0.34 V | -41.0 | -40.0 | -39.5 | -30.8 | -34.6 |
| 0.26 V, trim switches 1.5 times wider | -41.0 | -39.5 | -40.1 | -35.3 | -37.5 |
| narrow diode, trim switches 4 times wider | -41.1 | -39.2 | -40.6 | | |
| narrow diode, cascode on the vcn source | -41.1 | -39.7 | -40.6 | | -32.5 |

With the narrow diode we also tried the VCM mirror back at 1:1 into 300 kOhm, a longer or wider XMc2 and a wider or longer XMq1. Each moved the corners by less than 0.5 dB or made them worse. Wider trim switches halve the core's supply dependence, yet make slow_cold worse, so a second path of the opposite sign is present.

In a copy of the cell (narrow diode, slow_cold), holding vcn at its operating point with an ideal source made the gain worse (-37.8 dB), and holding vcp a fixed 0.78 V under vdd gave -39.9 dB, so neither line alone carries it. The review row stays missed by 0.1 dB at slow_cold and fast_hot.
