# Pseudo-resistor gate node held by gmin when cold

In renpilot_pres the pass devices' gates (node p) took their DC from VPR through a keeper of two back-to-back pMOS with gate and n-well at their middle node. That keeper's current saturates at the VSG = 0 leakage of one device, a few fA at slow_cold, so it could not hold p against the pass devices' own leakage. At slow_cold the DC of p was set by ngspice's gmin: in the pres bench p sat 40 mV below VPR with the default gmin of 1e-12 S and 107 mV above it with 1e-15 S, and the OTA gates followed (-54 mV against +170 mV and still rising). The middle node m has no path of its own but the pass channels, so once p ran up and the pass devices turned off, m floated too.

## Fix

The keeper is now two nMOS in series from p to VPR, one gated by m and one by VG (node a). Their VGS is VG - VPR, which is 0.19 V at slow_cold, 0.07 V at tt and -0.11 V at fast_hot, so the keeper is strong exactly when cold (about 2 GOhm, against 1 TOhm for gmin) and weak when hot (about 1 GOhm). A single device gated by VG rectifies p's 67 mV swing, because its source swaps to p on the low half. A device gated by m rectifies it the other way. With the VG-gated device twice as wide, a subthreshold model gives under 3 mV of shift of p at full scale and every corner.

With p held at VPR, the minimum pass devices gave 147 GOhm at slow_cold, which would put the 0.2 pA gate current 30 mV off. The pass devices are therefore 1 um wide and 0.5 um long. Without the halo of the minimum length, a device is six times stronger when slow and cold for the same VSG and three times weaker when hot. The width then brings the hot gate error under 10 mV (qfg gate_op_mv 11.3 mV at 0.5 um, 7.7 mV at 1 um) while the hot high-pass corner stays near 0.3 kHz.

The couplers were balanced earlier against n-well, plate and keeper estimates that the drawn cell no longer carries. Without them m swung 0.56 of the gate with XCb at 5.5 um, and the baseline cell missed the current ratio at tt (1.82) and the shift at tt (9.8 mV) and fast_hot (12.3 mV). XCa and XCb are now equal. The n-well's own capacitance to the substrate is neither in the MOS model nor in the extraction, so the balance must be checked again once it is modelled.

## Attempts

| Change | Result |
|---|---|
| nMOS keeper gated by VG alone, minimum pass devices | DC of p and m set by the design (p 0.3 mV from VPR), but 147 GOhm at slow_cold and a rectified drift of p: ratio 3.99, shift 93 mV unsettled |
| Back-to-back pMOS keeper 2 um / 0.5 um | Holds p to 5 mV with gmin = 1e-15, but gmin = 1e-12 still pulls p 35 mV below VPR |
| Series nMOS keeper (m and VG gates), pass 0.15 um / 0.5 um | DC independent of gmin. pres_gohm 23.5 (1e-12) and 23.7 (1e-15) at slow_cold, but 9.2 at tt and 3.9 at fast_hot, and qfg gate_op_mv 11.6 at tt and 16.5 at fast_hot |
| Pass devices 0.5 um / 0.5 um | pres_gohm 3.6 at slow_cold, 2.8 at tt, 2.4 at fast_hot; shift 13 mV at fast_hot with XCb at 5.5 um |
| XCb equal to XCa | Shift 2.7 mV at tt, 1.2 mV at fast_hot and 4.5 mV at slow_cold, read from a 600 us record; qfg gate_op_mv 11.3 at fast_hot |
| Pass devices 1 um / 0.5 um (kept) | pres_gohm 1.76, 1.54 and 1.46 at slow_cold, tt and fast_hot; qfg gate_op_mv 2.2 at tt and 7.7 at fast_hot |

The pres deck now records 600 us, because the 300 us record still drifted by about as much as it read at tt and fast_hot.

## Open

At slow_cold the whole-circuit qfg bench gives no figure. Newton, gmin and source stepping fail on the DC circuit, and the 1 s DC record then stops at its first point with "timestep too small" (trouble with node ibias, every node NaN). Before these changes the same bench stopped one step earlier, in the transient operating point. The pres bench's DC state at slow_cold is found by Newton and is the same with gmin at 1e-12 and 1e-15 (p within 0.02 mV of VPR, m within 0.02 mV of VG), but the gate error of the whole circuit at slow_cold is not shown yet.
