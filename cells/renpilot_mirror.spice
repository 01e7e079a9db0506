* core bias mirror: tail reference and cascode gate bias
.subckt renpilot_mirror vdd vss icore vbcn vbcp
* tail reference, same device as each tail
XMb icore icore vdd vdd sg13_lv_pmos w=6u l=3u ng=2

* cascode gate bias, 1 uA each, long narrow diodes give about VGS + 0.2 V
XMcn vbcn icore vdd vdd sg13_lv_pmos w=2u l=3u ng=1
XMdn vbcn vbcn vss vss sg13_lv_nmos w=0.5u l=4u ng=1
XMsp vbcp vbcn vss vss sg13_lv_nmos w=0.5u l=4u ng=1
XMdp vbcp vbcp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
XCbn vbcn vss cap_cmim w=5u l=5u
XCbp vbcp vdd cap_cmim w=5u l=5u

* wire estimates
.ends renpilot_mirror
