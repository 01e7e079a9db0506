# Bias: the vcp drop followed the trim code, then starved the pMOS mirrors at fast_hot

vcp is the cascode gate of every pMOS mirror, and the drop from vdd to vcp less a cascode's VSG is what the mirror devices keep. Once the cascodes were matched, two limits met on that drop. At ss, 1.08 V and 100 C, VCM is 0.64 V and the replica source 0.68 V, so XMq2 and XMr0c keep their 50 mV of margin only while the mirror devices take 0.2 V or less. At fast_hot the mirror devices need about 0.17 V, or VCM follows vdd through their output conductance.

The drop was a cascode-density diode over 640 um of rppd, fed by four vn units. The vn current moves by -35% and +38% from code 4 to codes 0 and 7, and the drop moved with it, so a slow corner that chooses code 6 or 7 would lose the margin that code 4 showed.

We fed the drop from a finger of XMb0 instead, with 720 um of rppd (cell between commits 2a9eff1 and 71d5569, never committed). At fast_hot XMcpc's source then sat at 80 mV, XMcpn ran out of saturation, the drop fell and XMpd kept 0.12 V. The bias bench gave VDD to VCM of -33.6 dB at fast_hot (peak near 350 kHz), -32.9 dB at ff, 1.08 V, 100 C and -38.9 dB at tt, 1.2 V, 100 C. A longer rppd cured fast_hot but took XMcpc's margin at slow_cold, because the drop from IBIAS grows with rppd's corner.

| XMcpd, XRcp | VSD of XMpd, slow_cold / fast_hot / ss 1.08 V 100 C, mV | XMcpc margin at slow_cold, mV | XMr0c margin at ss 1.08 V 100 C, mV | VDD to VCM at fast_hot, dB |
|---|---|---|---|---|
| 2u/1u, 720u | 170 / 123 / 167 | 60 | 84 | -33.7 |
| 2u/1u, 900u | 212 / 154 / 208 | 12 | 43 | -38.5 |
| 1u/2u, 500u | 182 / 159 / 199 | 47 | 53 | -41.1 |
| 1u/4u, 200u | 162 / 166 / 193 | 70 | 59 | -44.0 |

The figures come from operating points and AC runs of the bias cell alone with the bench's loads, at code 4. The last row is kept. The diode at eight times the cascodes' density gives a drop that grows with temperature and does not follow rppd, and the short rppd gives the rest. The bias bench on commit c55fe99 gives -43.4 dB at fast_hot and -42.0 dB at ff, 1.08 V, 100 C (doc/failures/bias-copy-cascode-drain.md).
