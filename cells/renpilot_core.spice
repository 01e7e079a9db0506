* filter core: both transconductors and their bias mirror
.subckt renpilot_core vdd vss vcm v1 voutf vg vpr init icore
Xmirror vdd vss icore vbcn vbcp renpilot_mirror

* VCM filter, 2 MOhm and 5.4 pF, 15 kHz
* VCM reaches VOUTF with gain 1 at low frequency and Q at f0, so the bias
* mirror noise is filtered before OTA1's reference input.
XRf vcm vcmf vss rppd w=0.5u l=3800u b=0
XCf vcmf vss cap_cmim w=60u l=60u
* INIT bypasses the filter, so its 11 us time constant does not outlast INIT
XMf vcm init vcmf vss sg13_lv_nmos w=1u l=0.5u ng=1

* integrator onto V1 and the output stage onto VOUTF
Xota1 vdd vss vcmf voutf v1 vg vpr init icore vbcn vbcp renpilot_ota
Xota2 vdd vss v1 voutf voutf vg vpr init icore vbcn vbcp renpilot_ota

* wire estimates
Cwv1 v1 vss 10f
Cwvo voutf vss 10f
.ends renpilot_core
