* VCM lowpass ahead of OTA1's reference input
.subckt renpilot_vcmfilter vcm vcmf init vss
* 2 MOhm and 5.4 pF, 15 kHz
* VCM reaches VOUTF with gain 1 at low frequency and Q at f0, so the bias
* mirror noise is filtered before OTA1's reference input.
XRf vcm vcmf vss rppd w=0.5u l=3800u b=0
XCf vcmf vss cap_cmim w=60u l=60u

* INIT bypasses the filter, so its 11 us time constant does not outlast INIT
XMf vcm init vcmf vss sg13_lv_nmos w=1u l=0.5u ng=1

* wire estimates
Cwf vcmf vss 10f
.ends renpilot_vcmfilter
