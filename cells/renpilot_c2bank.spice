* C2 bank, 6 Cu and a fraction fixed, 24 Cu and a fraction switched in by range
.subckt renpilot_c2bank voutf range init vss
* FIXED PART
* Bottom plates (minus, Metal5) sit on vss.
XCf1 voutf vss cap_cmim w=20.09u l=20.09u             $ Cu = 0.605 pF for the OTA Gm of 16.5 uS
XCf2 voutf vss cap_cmim w=20.09u l=20.09u
XCf3 voutf vss cap_cmim w=20.09u l=20.09u
XCf4 voutf vss cap_cmim w=20.09u l=20.09u
XCf5 voutf vss cap_cmim w=20.09u l=20.09u
XCf6 voutf vss cap_cmim w=20.09u l=20.09u
* XCq also gives back the 0.2 pF that the buffer's third and fourth pair halves add on voutf.
XCq voutf vss cap_cmim w=14.92u l=14.92u              $ 8 Cu less 0.675 pF for Q and 0.2 pF

* SWITCHED PART
* Bottom plates face sw, which the switch grounds in the 250 kHz range.
XCs1 voutf sw cap_cmim w=20.09u l=20.09u              $ one Cu, as the 23 below
XCs2 voutf sw cap_cmim w=20.09u l=20.09u
XCs3 voutf sw cap_cmim w=20.09u l=20.09u
XCs4 voutf sw cap_cmim w=20.09u l=20.09u
XCs5 voutf sw cap_cmim w=20.09u l=20.09u
XCs6 voutf sw cap_cmim w=20.09u l=20.09u
XCs7 voutf sw cap_cmim w=20.09u l=20.09u
XCs8 voutf sw cap_cmim w=20.09u l=20.09u
XCs9 voutf sw cap_cmim w=20.09u l=20.09u
XCs10 voutf sw cap_cmim w=20.09u l=20.09u
XCs11 voutf sw cap_cmim w=20.09u l=20.09u
XCs12 voutf sw cap_cmim w=20.09u l=20.09u
XCs13 voutf sw cap_cmim w=20.09u l=20.09u
XCs14 voutf sw cap_cmim w=20.09u l=20.09u
XCs15 voutf sw cap_cmim w=20.09u l=20.09u
XCs16 voutf sw cap_cmim w=20.09u l=20.09u
XCs17 voutf sw cap_cmim w=20.09u l=20.09u
XCs18 voutf sw cap_cmim w=20.09u l=20.09u
XCs19 voutf sw cap_cmim w=20.09u l=20.09u
XCs20 voutf sw cap_cmim w=20.09u l=20.09u
XCs21 voutf sw cap_cmim w=20.09u l=20.09u
XCs22 voutf sw cap_cmim w=20.09u l=20.09u
XCs23 voutf sw cap_cmim w=20.09u l=20.09u
XCs24 voutf sw cap_cmim w=20.09u l=20.09u
* Fraction covers 3 Cp2 plus four times the floating plate load on voutf
* in the 1 MHz range. Raised from 37.39 um by the range ratio of the extracted core, by
* the 0.675 pF taken from the fixed part, and by 0.33 pF for the range ratio of the
* rerouted core (f0_high / 4 f0_low was 0.7% low at tt).
XCfr voutf sw cap_cmim w=49.78u l=49.78u              $ fraction that keeps the range ratio at 4

* RANGE SWITCH
* Ron near 200 Ohm keeps Ron C2 at a few ns against 318 ns at 250 kHz. Minimum
* L and small W keep the hot off leakage, which loads voutf in the 1 MHz range, low.
XMs sw range vss vss sg13_lv_nmos w=4u l=0.13u ng=2   $ minimum L, Ron near 200 Ohm

* OPEN NODE TIE
* In the 1 MHz range a pMOS, on while the switch is off, ties sw to voutf, as in the C1
* bank. Leakage alone left sw settling for seconds when cold. sw follows voutf through
* the switched part anyway, so the tie carries no signal current. Its well sits on
* voutf, because sw is at VSS in the 250 kHz range.
XMt voutf range sw voutf sg13_lv_pmos w=0.15u l=2u ng=1  $ narrow and long, a weak tie

* PARASITIC ESTIMATES
* Scaled by the kit's cap_cpara like extracted parasitics.
Cbs sw vss {334e-15*cap_cpara}                        $ switched bottom plates, 2%
Cwo voutf vss {10e-15*cap_cpara}                      $ wires, 10 fF on the nets leaving the block
Cwr range vss {10e-15*cap_cpara}
Cwsw sw vss {2e-15*cap_cpara}                         $ local net
Cwt voutf vss {4e-15*cap_cpara}                       $ n-well of the tie
.ends renpilot_c2bank
