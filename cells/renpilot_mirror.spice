* core bias mirror: tail reference and cascode gate bias
.subckt renpilot_mirror vdd vss icore vbcn vbcp
* TAIL REFERENCE
* same device as each tail
XMb icore icore vdd vdd sg13_lv_pmos w=6u l=3u ng=2

* NMOS CASCODE BIAS
* A replica of the cascodes at their current density over an rppd puts the mirror
* VDS at Ib Rdn - I R3, 0.10 to 0.16 V from slow_cold to fast_hot, so it follows the
* core current and the resistor corner. A long diode here tracked neither and put
* the input cascodes 170 mV into triode when hot.
XMcn vbcn icore vdd vdd sg13_lv_pmos w=2u l=3u ng=1
XMdn vbcn vbcn rdn vss sg13_lv_nmos w=1u l=1u ng=1
XRdn rdn vss vss rppd w=0.5u l=310u b=0

* PMOS CASCODE BIAS
* XMdp sits about 0.11 V above the cascode VSG when slow and cold, which leaves the
* output cascode saturated at VCM + 168 mV with 1.08 V.
XMsp vbcp vbcn rsp vss sg13_lv_nmos w=1u l=1u ng=1
XRsp rsp vss vss rppd w=0.5u l=310u b=0
XMdp vbcp vbcp vdd vdd sg13_lv_pmos w=2u l=4u ng=1

* DECOUPLING
XCbn vbcn vss cap_cmim w=5u l=5u
XCbp vbcp vdd cap_cmim w=5u l=5u

.ends renpilot_mirror
