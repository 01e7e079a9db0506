# f0 mismatch set by the bias loop

With the trim string re-centred, the tune bench over 20 mismatch samples at tt gave
sigma/mean of f0 at 2.64% against the 1.5% goal (extracted core, commit 292509b, 1 MHz range).
The core current follows the constant-gm loop, so every offset inside the loop goes straight
into both transconductors' Gm.

## Where it came from

We ran the same 20 samples with the kit's per-instance mismatch switch (mm_ok=0) set on
groups of the bias cell's MOS devices, in a scratch copy of the cells. The rppd and MIM
mismatch and every device of the core stayed on. The shares are taken in quadrature against
the case with every bias MOS device held.

| Bias MOS devices with mismatch | sigma/mean of f0 | Share |
|---|---|---|
| none | 1.01% | the core and the passives |
| loop pair XM1, XM2 | 2.29% | 2.06% |
| loop mirror XM3, XM4 and the core copy XMc0 | 1.19% | 0.64% |
| all | 2.64% | 1.15% left for the rest |

The loop pair was the cause. XM1 was 1 um2 and XM2 4 um2 at K = 4, so their offset of about
2.5 mV stood against a loop voltage of only n Ut ln 4. A sensitivity run then showed that
the replica feed moves f0 too. XMr0 fed the replica's 1.5 uA into vrs, whose resistor carried
only 0.5 uA, so a 2% error of XMr0 moved vrs and VG, and f0 by 0.8%.

## Fix

- K is 8, and XM1 and XM2 carry 2 uA each at the pair half's width and density. XM3 and XM4
  are sixteen units, so the unit density holds, and R1 and R2 are scaled to keep the core
  current at every code within 0.5%. The loop alone gave 1.67% in the same 20 samples
  (scratch run, schematic bias, extracted core).
- XMp2 and XMq2 carry the reference's full current into XRc, four times the old, so the feed's
  error moves vrs a quarter as much.

The loop costs about 2.2 uA and the feed 1.5 uA more than before. Over the same 20 samples
at tt, with both changes and before the bias cell's regulated replicas were merged,
sigma/mean of f0 was 1.44% (tune bench, commit fece97b, extracted core).

## Cost

The loop voltage grows with ln K, so R1's drop is 1.5 times the old one and vp sits lower.
The copy cascode XM4c keeps 45.8 mV of margin at slow_cold and 48.5 mV at ss, 1.08 V, 100 C,
against the 50 mV of the cascode rule (bias bench, commit 6c6a0ff and the crossings run of
the same commit, schematic). Both are listed as unmet.
