# Bias: the core current's mismatch, and what the mirror units give of it

The OTA tails copy icore, so the spread of icore goes into every Gm and into f0. We enlarged the vn units that set it (XM3, XM4, XMc0, XMcqn and the replica units XMcna and XMcnb). Each unit is now two 1u by 8u fingers in series with two more, which keeps the W/L and, within 1.8 mV, the VGS of the first cut's unit at four times its area. XMg0 and XMpn stay single units, because XMr0 must match XMg0 and a mismatch of 1% between them moves the replica source, and so VG, by about 24 mV.

The bias bench over 20 mismatch samples at tt (`signoff sim signoff/renpilotfilter.toml bias --corner tt --samples 20 -j 2`, schematic) gives:

| Cell | icore at code 4, mean and sigma | sigma over mean |
|---|---|---|
| commit 2a9eff1 | 4.049 uA, 0.210 uA | 5.19% |
| commit c55fe99 | 4.016 uA, 0.191 uA | 4.76% |

The total hardly moves because the mirror units were not the largest share. Holding chosen devices at their means (mm_ok=0) over 60 seeds of our own, at tt and code 4, gives these shares of icore's sigma over mean:

| Devices drawn | commit 2a9eff1 | commit 3c1bf3f |
|---|---|---|
| all | 4.79% | 4.65% |
| the vn units XM3, XM4, XMc0, XMcqn | 1.58% | 1.11% |
| the loop's pair halves XM1 and XM2 | 4.51% | 4.55% |

The vn units give 0.58 to 0.69 of their former share rather than half of it. XM1 (1 um2) and XM2 (4 um2) are held to the pair's L and current density, so they cannot grow without more current, and they set most of the spread. An offset of 1 mV between them is 2% of the loop's voltage, which is about 47 mV at tt.
