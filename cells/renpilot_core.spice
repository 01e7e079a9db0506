* filter core: both transconductors and their bias mirror
.subckt renpilot_core vdd vss vcm v1 voutf vg vpr init icore
* tail reference, same device as each tail
XMb icore icore vdd vdd sg13_lv_pmos w=6u l=3u ng=2

* cascode gate bias, 1 uA each, long narrow diodes give about VGS + 0.2 V
XMcn vbcn icore vdd vdd sg13_lv_pmos w=2u l=3u ng=1
XMdn vbcn vbcn vss vss sg13_lv_nmos w=0.5u l=4u ng=1
XMsp vbcp vbcn vss vss sg13_lv_nmos w=0.5u l=4u ng=1
XMdp vbcp vbcp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
XCbn vbcn vss cap_cmim w=5u l=5u
XCbp vbcp vdd cap_cmim w=5u l=5u

* integrator onto V1 and the output stage onto VOUTF
Xota1 vdd vss vcm voutf v1 vg vpr init icore vbcn vbcp renpilot_ota
Xota2 vdd vss v1 voutf voutf vg vpr init icore vbcn vbcp renpilot_ota

* wire estimates
Cwv1 v1 vss 10f
Cwvo voutf vss 10f
.ends renpilot_core
