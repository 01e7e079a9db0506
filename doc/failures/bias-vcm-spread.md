# Bias: VCM spread under mismatch

Over 20 mismatch samples at tt, VCM ran from 0.563 to 0.626 V (sigma 17.2 mV, 2.9%). VCM is IBIAS copied twice, through XMb0 to XMo2 and through XMpd to XMp1, into XRv. The mirror devices had 16 to 32 um2 of gate each at about 0.5 uA per square, near moderate inversion, where a millivolt of threshold offset moves the current by 2 to 3%.

We scaled the width and the length of XMb0, XMo1, XMo2, XMpd, XMp1 and XMp2 by two, and their cascodes alike, so every current density is kept and each gate area grows four times. XRv already had 557 um2 and was left alone. Over the same 20 samples VCM now runs from 0.555 to 0.582 V (sigma 7.3 mV, 1.3%).

Both figures come from `signoff sim signoff/renpilotfilter.toml bias --corner tt --samples 20`, on the cells of commit 024cb1a before and of commit 4fcaac0 after. The core current at code 4 spreads by 4.6% (sigma over mean) before and 5.2% after, which the VCM path does not set. The whole filter's f0 spread was not run on this design.
