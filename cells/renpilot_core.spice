* filter core: both transconductors and their bias mirror
* vcm is the filtered common-mode reference (renpilot_vcmfilter)
.subckt renpilot_core vdd vss vcm v1 voutf vg vpr init icore
* BIAS MIRROR
Xmirror vdd vss icore vbcn vbcp renpilot_mirror

* INTEGRATOR AND OUTPUT STAGE
Xota1 vdd vss vcm voutf v1 vg vpr init icore vbcn vbcp renpilot_ota
Xota2 vdd vss v1 voutf voutf vg vpr init icore vbcn vbcp renpilot_ota

.ends renpilot_core
