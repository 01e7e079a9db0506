# C2's open node took seconds to settle when cold

In the 1 MHz range the switched part of C2 ends on node sw, which the open range switch
leaves floating. INIT grounded it, and after INIT only junction leakage and gmin set it. At
slow_cold sw still moved 3.7 mV over the last tenth of the 1 s DC record, so the whole-circuit
benches refused the state (tune, CI run of commit 517d6e7 before it was stopped, and a sign-off
run of the same cells). A continued record passed in the second second, at about four
minutes of simulation a second, which made every slow_cold run of tune, drift, thd and model
several times longer.

## Fix

As in the C1 bank, a weak pMOS ties sw to voutf while the range switch is off. sw follows
voutf through the switched part anyway, so the tie carries no signal current. Its well sits on
voutf, because sw is at VSS in the 250 kHz range and a well on sw would forward-bias the
source there. The INIT reset of sw is gone.

Switch bench, schematic, before and after:

| Figure | slow_cold | fast_hot |
|---|---|---|
| sw DC in the 1 MHz range | 0 / 600 mV | 0 / 597 mV |
| C2 ratio | 4.988 / 4.983 | 4.953 / 4.946 |
| voutf conductance of the switched part, 1 MHz range | 0.008 / 0.61 nS | 100.7 / 10.1 nS |
