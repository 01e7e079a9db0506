* VCM lowpass ahead of OTA1's reference input
.subckt renpilot_vcmfilter vcm vcmf init vss
* LOWPASS
* VCM reaches VOUTF with gain 1 at low frequency and Q at f0, so the bias
* mirror noise is filtered before OTA1's reference input.
XRf vcm vcmf vss rppd w=0.5u l=3800u b=0               $ 2 MOhm, 15 kHz with XCf
XCf vcmf vss cap_cmim w=60u l=60u                      $ 5.4 pF, 15 kHz with XRf

* INIT BYPASS
* A transmission gate, so the 11 us time constant does not outlast INIT. The nMOS
* alone is nearly off at ss and -20 C, where VCM sits 0.4 V under INIT with body
* effect. The cell has no vdd, so the inverter runs from vcm itself, which turns
* the pMOS fully off once INIT falls.
XMf vcm init vcmf vss sg13_lv_nmos w=1u l=0.5u ng=1    $ half the width of XMfp for a similar conductance
XMfp vcm initb vcmf vcm sg13_lv_pmos w=2u l=0.5u ng=1  $ VSG = VCM when on
XMip initb init vcm vcm sg13_lv_pmos w=0.3u l=0.5u     $ small, drives only the gate of XMfp
XMin initb init vss vss sg13_lv_nmos w=0.3u l=2u       $ long, its hot leakage loads vcm once INIT is low

* N-WELL JUNCTION
* ddnwpsub capacitance of a 6 x 4 um well at 0.6 V, as in renpilot_bias
Cnwf vcm vss 13.4f                                     $ XMfp and XMip

* PARASITIC ESTIMATES
Cwf vcmf vss 10f                                       $ wire on a net leaving the block
Cwi initb vss 2f                                       $ local net
.ends renpilot_vcmfilter
