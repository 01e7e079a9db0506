# INIT spine beside a gate spine

The crossing run of the qfg bench at ff with res and cap wcs, 27 C, on the compact core
(layout of commit 57f19f3, `signoff sim bench/crossings.toml qfg --corner ff_res_wcs
--samples 0`) gave init_release_mv = 6.58 against the 5 mV goal, where the schematic
core gives 3.39 mV. The buffer's gates, which are schematic in both runs, were 6.0 mV
from VG at the release instant, so VG itself had moved by about 2.6 mV. OTA1's gates were
2.76 and 2.00 mV from VG, about 4 mV below the rest.

The spine router placed INIT's Metal4 vertical at the least spacing (0.6 um centre to
centre) beside the spine of OTA1's second gate, over two channels. The extracted netlist
held 1.72 fF from INIT to that gate and 3.44 fF to OTA2's r6. A 1.2 V fall of INIT on
1.72 fF steps a gate of about 0.44 pF by 4.7 mV.

## Fix

The spine router keeps INIT's spine at least 3 um from the Metal4 verticals of the gates
and the pseudo-resistor nodes. INIT's largest coupling to a core net other than VSS is
then 1.34 fF (to the mirror's rsp), and at most 0.41 fF to any gate, VG or pseudo-resistor
node. The core widens from 59.02 to 59.44 um (7,740 um2), Magic's DRC, our rule script
and signoff's drc, lvs and pex stay clean, and the coupling ratios do not move (within
0.02%).

| Run (ff_res_wcs crossing, qfg) | init_release_mv | gate_op_mv |
|---|---|---|
| schematic core | 3.39 | 20.00 |
| drawn core, INIT spine at 0.6 um | 6.58 | 16.16 |
| drawn core, INIT spine kept 3 um away | 3.52 | 16.15 |

The gate error at the operating point at this crossing is listed in signoff/pending
(crossing-pres-ff-wcs) and belongs to the pseudo-resistor.
