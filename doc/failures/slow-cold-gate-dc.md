# Gate DC at slow_cold set by gmin

At slow_cold VG sits near 0.21 V and VPR near the rail, so the pass devices of every
pseudo-resistor conduct little and the pseudo-resistor is near 1e12 Ohm at small bias.
Its gate node p is held only by the keeper's VSG = 0 leakage and its well m only by
junction leakage. A DC record from the settled power-up state showed:

| gmin | OTA gate against VG after 200 ms | p against VPR |
|---|---|---|
| 1e-12 S (default) | -52.6 mV, settling to -53.8 mV by 0.5 s | -27 mV |
| 1e-15 S | +171 mV and still rising | +263 mV |

At tt the two gmin values give the same +6.2 mV (Newton converges). So at slow_cold the
gate DC comes from gmin, not from the design: the pass devices' own gate current charges
p, which turns them further off. The figures that depend on it (qfg.gate_op_mv and the
cold core_qfg_corner record) are reported as set by the simulator aid until the
pseudo-resistor has a DC path for p and m that holds against the leakage when cold.
