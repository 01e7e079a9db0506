* core bias mirror: tail reference and cascode gate bias
.subckt renpilot_mirror vdd vss icore vbcn vbcp
* TAIL REFERENCE
XMb icore icore vdd vdd sg13_lv_pmos w=6u l=3u ng=2  $ tails' L and fingers, 3/4 of their width

* NMOS CASCODE BIAS
* A replica of the cascodes at their current density over an rppd puts the mirror
* VDS at Ib Rdn - I R3, 0.10 to 0.16 V from slow_cold to fast_hot, so it follows the
* core current and the resistor corner. A long diode here tracked neither and put
* the input cascodes 170 mV into triode when hot.
XMcn vbcn icore vdd vdd sg13_lv_pmos w=2u l=3u ng=1  $ a third of XMb for the replica current
XMdn vbcn vbcn rdn vss sg13_lv_nmos w=1u l=1u ng=1   $ cascode replica at the cascodes' current density
XRdn rdn vss vss rppd w=0.5u l=310u b=0              $ 161 kOhm, sets the mirror VDS

* PMOS CASCODE BIAS
* XMdp sits about 0.11 V above the cascode VSG when slow and cold, which leaves the
* output cascode saturated at VCM + 168 mV with 1.08 V.
XMsp vbcp vbcn rsp vss sg13_lv_nmos w=1u l=1u ng=1   $ matches XMdn, copies its current
XRsp rsp vss vss rppd w=0.5u l=310u b=0              $ matches XRdn
XMdp vbcp vbcp vdd vdd sg13_lv_pmos w=2u l=4u ng=1   $ long, for a VSG above the cascodes

* DECOUPLING
XCbn vbcn vss cap_cmim w=5u l=5u                     $ small, holds vbcn at high frequency
XCbp vbcp vdd cap_cmim w=5u l=5u                     $ small, holds vbcp to vdd at high frequency

.ends renpilot_mirror
