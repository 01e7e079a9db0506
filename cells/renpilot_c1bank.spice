* C1 bank, 2 Cu and a fraction fixed, 6 Cu and a fraction switched in by range
.subckt renpilot_c1bank v1 vin range vss
* FIXED PART
* Bottom plates (minus, Metal5) face vin, which the source drives.
XCf1 v1 vin cap_cmim w=20.09u l=20.09u            $ Cu = 0.605 pF for the OTA Gm of 16.5 uS
XCf2 v1 vin cap_cmim w=20.09u l=20.09u
* The OTA's excess phase on the extracted core raises Q of the 1 MHz range from 2 to
* 2.35 (tt) and 2.43 (fast_hot). XCq and the smaller C2 fixed part set C2/C1 to 2.9 in that
* range, with C1 C2 unchanged, and the switched parts bring the 250 kHz range back to 4.
XCq v1 vin cap_cmim w=11.7u l=11.7u               $ 0.205 pF, 14% of the 1 MHz node

* SWITCHED PART
* Bottom plates face sw, which the switch ties to vin in the 250 kHz range.
XCs1 v1 sw cap_cmim w=20.09u l=20.09u             $ one Cu, as the five below
XCs2 v1 sw cap_cmim w=20.09u l=20.09u
XCs3 v1 sw cap_cmim w=20.09u l=20.09u
XCs4 v1 sw cap_cmim w=20.09u l=20.09u
XCs5 v1 sw cap_cmim w=20.09u l=20.09u
XCs6 v1 sw cap_cmim w=20.09u l=20.09u
* Fraction covers 3 Cp1 plus four times the floating plate load. The open
* switched part still hangs its bottom plate on v1 through 3.6 pF, so that
* load counts as v1 parasitic in the 1 MHz range. Raised from 22 um by the range ratio
* of the extracted core (3.3% at tt), which carries more wiring on v1 than the estimates,
* then less the 0.205 pF that XCq adds to the fixed part.
XCfr v1 sw cap_cmim w=21.42u l=21.42u             $ fraction that keeps the range ratio at 4

* RANGE SWITCH
* Source sits at vin near 0.6 V, so VGS is only 0.38 V when slow and cold.
* L = 1 um avoids the halo Vth rise, W gives 3.8 kOhm there and 0.45 pF of gate.
XMs sw gate vin vss sg13_lv_nmos w=44u l=1u ng=8  $ 3.8 kOhm when slow and cold
* Slow the gate to about 20 ns to avoid a 0.2 V spike on vin at each range edge.
XRg range gate vss rppd w=0.5u l=96u b=0          $ 50 kOhm into the 0.45 pF gate

* TIE
* In the 1 MHz range a pMOS, on while the switch is off, ties sw to v1. Gate
* tunnelling of the open switch (0.6 pA when slow and cold, 35 pA when hot) then
* drops microvolts, and sw follows v1 through the switched part anyway, so the tie
* carries no signal current. Its 0.4 to 6 MOhm is far above the 40 kOhm of the
* switched part at 1 MHz, so it adds under 3 nS to v1. In the 250 kHz range its
* gate is at VDD and it is off.
XMt v1 gate sw sw sg13_lv_pmos w=0.15u l=2u ng=1  $ narrow and long, a weak tie

* PARASITIC ESTIMATES
* Scaled by the kit's cap_cpara like extracted parasitics, so the range ratio
* is not skewed by a MIM corner that the estimates would otherwise miss.
Cbf vin vss {24e-15*cap_cpara}                    $ fixed bottom plates, 2%
Cbs sw vss {87e-15*cap_cpara}                     $ switched bottom plates, 2%
Cwv1 v1 vss {10e-15*cap_cpara}                    $ wires, 10 fF on the nets leaving the block
Cwin vin vss {10e-15*cap_cpara}
Cwr range vss {10e-15*cap_cpara}
Cwsw sw vss {2e-15*cap_cpara}                     $ local net
Cwt sw vss {4e-15*cap_cpara}                      $ n-well of the tie
Cwg gate vss {2e-15*cap_cpara}                    $ local net
.ends renpilot_c1bank
