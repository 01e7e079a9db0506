# Bias: copies' cascodes ran below their diode-connected replica

The copies of vn and of IBIAS took their cascode gates from a replica of a cascode over a mirror unit, both diode-connected. The copies' cascodes have their drains 0.4 to 0.8 V above their sources, where the replica cascode had only its own VGS. The kit's devices lower their threshold with drain voltage, most in weak inversion and hot, so at fast_hot XM4c (VDS 0.58 V) needed 17 mV less VGS than the replica cascode XMcnd (VDS 0.17 V), and every copy sat that much above its diode. An L = 8u unit carries about 0.4% more current for 10 mV more VDS. Doubling the cascodes' L did not help, and an offset in the replica's density could not hold slow_cold and fast_hot together.

Two more causes showed up at fast_hot. XMpm's VSG was only 0.29 V, so its in-loop cascode XMpmc sat 98 mV into triode with a higher VSG than XMr0c, and XMr0 ran 19.5 mV off XMpm. XMic had 3 um fingers against the 1 um fingers of the replica, which put XMc0 another 6 to 8 mV up.

Bias bench at code 4 on commit 2a9eff1, schematic (crossings from bench/crossings.toml):

| Case | least cascode margin, mV | largest copy VDS difference, mV |
|---|---|---|
| tt | 213.3 (XMr0c) | 15.2 (XMc0 against XM3) |
| slow_cold | 70.6 (XMic) | 8.5 (XMc0 against XM3) |
| fast_hot | 352.5 (XMr0c) | 27.9 (XMo1 against XMb0) |
| ss, 1.08 V, 100 C | -6.3 (XMr0c) | 13.2 (XMo1 against XMb0) |
| ff, 1.08 V, 100 C | 125.2 (XMr0c) | 22.3 (XMo1 against XMb0) |
| ss, res and cap bcs | 131.6 (XMic) | 12.3 (XMc0 against XM3) |
| ff, res and cap wcs | 227.7 (XMr0c) | 16.7 (XMo1 against XMb0) |

## Fix

- The replica cascodes XMcnd and XMcbd now carry a copy (XMcnb, XMcbb) with their drains on a pMOS diode at the density of the load that the copies drive, so they sit where the copies' drains sit and move with the supply as they do. XMcna and XMcba hold the replica's source at a unit's VGS by driving vcn and vcb, and a diode-connected cascode twice as wide keeps their own VDS at their VGS. The feeds into vcn and vcb are cascoded on vcp, so the regulators run at their diode's density. vcb's feed has an IBIAS branch of its own (doc/failures/bias-vcb-feed-op.md).
- XMpm and XMpd are four times denser at the same area, so their in-loop cascodes stay saturated hot. XMpmc and XMr0c run at XMpc's density, so XMpm sits at the VSD of XMpd.
- XMic has 1 um fingers, and XMc2 has the geometry of XMc1, so one replica serves both.
- vcp sits a dense diode and a short rppd drop below vdd, fed from IBIAS (doc/failures/bias-vcp-drop.md).
- The bench reads each copy's VDS from its drain node and checks the new copies (XMcnb, XMcnp, XMcbb, XMo3, XMcbp) and cascodes (XMcnd, XMcbd, XMc3, XMcnq, XMcbq).

## Results

The same cases on commit c55fe99, schematic:

| Case | least cascode margin, mV | largest copy VDS difference, mV | VDD to VCM, dB |
|---|---|---|---|
| tt | 256.6 (XMic) | 3.4 (XMpn against XM3) | -48.2 |
| slow_cold | 70.0 (XMcpc) | 3.4 (XMpn against XM3) | -49.0 |
| fast_hot | 436.0 (XMic) | 3.8 (XMpn against XM3) | -43.4 |
| ss, 1.08 V, 100 C | 56.8 (XMr0c) | 5.4 (XMpn against XM3) | -46.9 |
| ff, 1.08 V, 100 C | 195.7 (XMic) | 4.7 (XMpn against XM3) | -42.0 |
| ss, res and cap bcs | 142.1 (XMic) | 4.4 (XMpn against XM3) | -47.0 |
| ff, res and cap wcs | 276.0 (XMr0c) | 2.6 (XMpn against XM3) | -49.3 |

VDD to VCM at 1.2 V and 100 C is -46.6, -48.4 and -42.8 dB from the three corners' runs. XMpn is left as the largest because XMpnc drains into vpm, which sits lower than the replica's drain.

The copies no longer run high, so the core current falls by 0.2 to 1.9% against commit 2a9eff1, most at fast_hot and code 0 (3.593 to 3.524 uA). The bias draws 1.4 uA more for the replica branches and vcb's feed (supply_ua 16.07 to 17.51 uA at tt). VG falls by 6 mV at tt and 17 mV at fast_hot and rises by 1.5 mV at slow_cold, because XMr0 no longer runs above XMg0. The extracted core's qfg bench (signoff/renpilot_core.toml) gives 0.75, 1.15 and 0.21 kHz at tt, slow_cold and fast_hot, against 0.79, 1.07 and 0.20 kHz before.
