# VCM filter bypass off when slow and cold

The VCM filter (2 MOhm, 5.4 pF) was bypassed during INIT by one nMOS with its gate at INIT. At ss and -20 C its source sits near 0.7 V with the body effect and INIT is only 1.08 V, so it hardly conducted: the filtered VCM was 0.7044 V against 0.7158 V at 20 us and settled only near 100 us.

The bypass is now a transmission gate. The cell has no vdd pin, so the inverter that drives the pMOS gate runs from vcm itself. With INIT high the pMOS sees VSG = VCM, and with INIT low its gate sits at vcm and it is off.

Two slower nodes then showed up in the start-up bench (VG and VCM within 1 mV of the mean of the record's last 20 us):
- With the bypass on, VCM carries its own 7.3 pF and the filter's 5.4 pF. Into 300 kOhm that is a 4 us time constant, and 1 mV of 0.66 V takes six and a half of them. VCM now takes 4.2 uA into 150 kOhm from a 1:2 mirror, which halves the time constant.
- The cascode bias lines vcn and vcp each sit on about 2 pF and were fed with 0.125 uA, which left vcp 117 mV short at 20 us at ss, 1.08 V, 100 C, and VG followed it through the replica feed. Both now take four units (0.5 uA).

| Case | VG settling | VCM settling |
|---|---|---|
| ss, 1.08 V, 100 C, before the two changes | 26.9 us | 35.6 us |
| after the VCM change | 24.1 us | 20.1 us |
| after both | 12.4 us | 18.1 us |

Final cell, worse of codes 0 and 7 and of both ramps:

| Case | vg_settle_us | vcm_settle_us |
|---|---|---|
| tt | 6.42 | 11.64 |
| slow_cold | 9.36 | 15.10 |
| fast_hot | 4.42 | 8.08 |
| ss, 1.08 V, 100 C | 12.64 | 18.40 |
| ff, 1.08 V, 100 C | 4.48 | 8.50 |
| ss, res and cap bcs, 1.2 V, 27 C | 7.80 | 11.68 |
| ff, res and cap wcs, 1.2 V, 27 C | 10.52 | 16.34 |

INIT must therefore stay high for at least 37 us after the end of the ramp, twice the worst case.

The settling times are taken after the end of a 5 us ramp, the worse of trim codes 0 and 7, with INIT held high. A 1 ms ramp settles before the ramp ends. The bias then draws 14.2 uA at tt (IBIAS counted), against 9.2 uA in the first cut, and the whole circuit 72.2 uW at tt (pilot bench).
