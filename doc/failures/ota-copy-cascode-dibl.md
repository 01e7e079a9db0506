# Mirror copies off their diodes through the cascodes' drain voltage

The plan's cascode rule asks every mirror copy to sit within 10 mV of its diode's VDS.
With all four nMOS cascodes at 8 um / 1 um the ota bench gave 14.0 mV at tt, 25.3 mV at
fast_hot and 19.2 mV at ff, 1.08 V, 100 C, always on a copy sitting above its diode
(trim code 4, schematic, commit 2a9eff1).

The cascodes share vbcn, so each copy's VDS follows its cascode's VGS. The kit's
sg13_lv_nmos has a gm/gds of only 20 to 45 at these densities, and L barely helps (31 at
L = 3 um against 22 at 1 um, both at VDS = 0.2 V). Its VGS at a fixed current therefore
falls by about 25 mV for each volt on its drain. The input cascodes XM3c and XM4c sit on
d1 and d2 (0.27 to 0.39 V), while XM5c sits on VCM and XM6c on d7, which follows VDD and
reaches 1.04 V at fast_hot. At fast_hot XM4c is also 37 mV into triode inside its loop,
which raises its VGS further.

## What did not work

- Narrower copy cascodes (XM6c at 5.6 um, XM5c at 6.8 um) met the 10 mV rule at every
  corner, but the copies then sat lower in triode, and their cascodes' larger swing
  compressed the copied current. Gm fell 3.9% at tt, the output HD3 estimate went from
  -43.3 to -42.6 dBc and the output HD2 from -75 to -46 dB.
- Short, wide copy cascodes (XM6c at 6 um / 0.6 um) kept the gain but their VGS offset
  is a threshold shift of the short device, which does not follow temperature. The
  difference reached 19.8 mV at fast_hot and 10.7 mV at slow_cold.
- Longer input cascodes (10 um / 1.25 um) gave the best HD3 (-43.25 dBc at tt) for the
  same reason, and 18.8 mV at fast_hot.

## Fix

The input cascodes are sized apart from the copies'. The drop that XM6c sees above XM4c
grows with VDD and temperature, and a width ratio gives a VGS offset that grows with
temperature, so XM4c is 1.43 times as wide as XM6c (11.4 um / 1 um). VCM stays within
0.3 V of d1, so XM3c and XM5c differ in L only (8.4 um / 1.05 um and 7.2 um / 0.9 um),
which also lowers n5 for XM5c's margin at the V1 low peak. The copies keep W/L 8.

## Result

ota bench at trim code 4, schematic, commit 5f21267 against 2a9eff1 (both read with the
corrected pole measurement). The device named is the copy that sets the figure.

| Corner | VDS difference before | VDS difference after |
|---|---|---|
| tt | 14.0 mV (XM6) | 2.0 mV (XM5) |
| slow_cold | 6.7 mV (XM5) | 7.4 mV (XM6) |
| fast_hot | 25.3 mV (XM6) | 8.2 mV (XM6) |
| ss, 1.08 V, 100 C | 12.8 mV (XM6) | 5.3 mV (XM6) |
| ff, 1.08 V, 100 C | 19.2 mV (XM6) | 6.1 mV (XM5) |
| ss, res and cap bcs, 27 C | 11.0 mV (XM6) | 5.2 mV (XM6) |
| ff, res and cap wcs, 27 C | 16.7 mV (XM6) | 6.5 mV (XM5) |

## Cost

- The copies no longer run above their diodes, which had added about 2.4% of mirror gain
  at tt. The tail is 1.27 times XMb in place of 1.2 to restore Gm (19.71 uS at tt against
  19.63 uS), and the cascode replica runs at half current to pay for it.
- That lost gain had also fallen with the core current. Gm now rises 7.45% per trim code
  at ss, 27 C, 1.2 V, where it rose 6.44% (codes 4 to 6, ota bench, 7.42% on commit
  5f21267). The XM3c to XM5c
  change alone gives the new step. With the present taps the slow_cold trim search
  picks code 5 in place of 6, and the schematic f0 error there rises from 2.3% and 0.4%
  to 3.3% and 5.1% (tune bench, schematic core, high and low range). The tap lengths in renpilot_bias
  were fitted to the old steps and need refitting.
- Gm/go at tt falls from 177 to 142 because the copies' mirror devices now sit 10 mV
  deeper in triode. The least is 101 at ss, 1.08 V, 100 C.
