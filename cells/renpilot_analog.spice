* renpilotfilter analog top level
.subckt renpilot_analog vin vout ibias range trim0 trim1 trim2 init vdd vss

* BLOCK INSTANCES
Xbias vdd vss ibias trim0 trim1 trim2 vcm vg vpr icore ibuf renpilot_bias
Xfilt vcm vcmf init vss renpilot_vcmfilter
Xcore vdd vss vcmf v1 voutf vg vpr init icore renpilot_core
Xc1 v1 vin range vss renpilot_c1bank
Xc2 voutf range init vss renpilot_c2bank
Xbuf vdd vss voutf vout vout vg vpr init ibuf renpilot_buffer

* PARASITIC ESTIMATES
Cwvin vin vss 10f  $ wire between blocks, 10 fF on every net here
Cwvo vout vss 10f
Cwvcm vcm vss 10f
Cwvg vg vss 10f
Cwvpr vpr vss 10f
.ends renpilot_analog
