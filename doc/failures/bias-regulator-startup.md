# Bias: VCM settled late after the cascode regulators went in

With the first version of the regulated replicas (doc/failures/bias-copy-cascode-drain.md) VCM left its 1 mV band only 22.5 us after the ramp at slow_cold, against 16.8 us before and the 20 us goal. The startup bench gave, at slow_cold, code 0 (schematic, cell between commits 2a9eff1 and 71d5569, never committed):

| Cell | settle_us | vg_settle_us | vcm_settle_us |
|---|---|---|---|
| commit 2a9eff1 | 6.78 | 10.58 | 16.76 |
| first regulated replicas | 9.34 | 16.84 | 22.5 |
| commit c55fe99 | 6.32 | 11.22 | 17.08 |

Three things slowed it, found from the node records of the same ramp:
- The vpm mirror had been made denser at 2.3 times the gate area. vn, vcn and vpm start as one loop through XMpnc and XMcnp, and its current is small at first, so the larger gates on vpm held the core back by about 2.5 us. The mirror is now dense at the first cut's area.
- While vn was still low, the regulator XMcna saw vcn through XMcnd and pulled against the start-up's lift of vcn. sy now also holds ncn and ncb low (XMstr, XMsts), so both regulators stay off until the core runs.
- vcp came from four vn units, so it stayed high until the core current was up. The VCM cascode XMpc could not pass XMc2's current, vbp fell to 0.10 V and VCM overshot to 0.71 V. vcp is now fed from a finger of XMb0, which conducts as soon as IBIAS does.

At the crossings, commit c55fe99 gives vcm_settle_us of 17.7 us at ss, 1.08 V, 100 C and 17.4 us at ff, 1.08 V, 100 C (bench/crossings.toml, schematic). INIT lasts 40 us, still twice the worst of these.
