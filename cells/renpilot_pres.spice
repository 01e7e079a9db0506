* back-to-back pseudo-resistor between the bias and a quasi-floating gate
.subckt renpilot_pres a b vpr init vss
* PASS DEVICES
* L = 0.5 um against the minimum: without the halo the pair is 6 times stronger when
* slow and cold for the same VSG and 3 times weaker when hot. W = 1 um then brings
* the gate error of the pair's gate current under 10 mV at tt and fast_hot, with the
* high-pass corner still well below 2.5 kHz when hot.
XMa a p m m sg13_lv_pmos w=1u l=0.5u ng=1             $ L avoids the halo, W for the hot gate error
XMb b p m m sg13_lv_pmos w=1u l=0.5u ng=1             $ matches XMa, so the I-V stays odd
* Both pass devices are drawn in one n-well with one tap, sharing their source at m.

* HALF-SWING COUPLERS
* The couplers hold the shared n-well near the midpoint and the gates follow it, so
* the I-V stays odd at 1 MHz and the swing is not rectified. The drawn well's junction
* to the substrate (12.5 um2, 14.2 um of edge) hangs on m beside XCa, so XCb is larger
* by about that junction, 11.2 fF at VG when slow and cold and 12.5 fF when hot. The
* MIM corner moves the couplers' difference the other way, so the balanced XCb is
* 5.72 um at slow_cold and about 6.0 um at fast_hot. Hot, the well also leaks 4.4 pA,
* which shifts the gate by 6 mV with no swing at all. XCb = 5.8 um is the largest that
* keeps slow_cold within 5 mV, and fast_hot is left above it.
XCa m a cap_cmim w=5u l=5u                            $ 38 fF
XCb m b cap_cmim w=5.8u l=5.8u                        $ 51 fF, XCa plus the junction, sized for slow_cold
XCp p m cap_cmim w=6u l=6u                            $ holds p against the switch release charge

* GATE BIAS AND KEEPER
* The gate bias is set during INIT and held by a keeper.
* Minimum switch on four times the coupling cap: a longer one put 3 fC on p at
* release, which pulled the n-well below the ends and forward-biased them.
XMr p init vpr vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, for little charge at release
* The keeper is two nMOS in series from p to VPR. Their VGS is VG - VPR, about
* 0.19 V when slow and cold and below zero when hot, so p is held well above the
* junction leakage and gmin when cold without loading it at 1 MHz when hot. A
* device gated at VG alone rectifies p's swing, and one gated at m rectifies it the
* other way. In series, with the VG-gated device twice as wide, p moves by under
* 3 mV at full scale.
XMk1 p m k vss sg13_lv_nmos w=0.15u l=0.3u ng=1       $ L = 0.3 um, about 2 GOhm cold and above 0.3 GOhm hot
XMk2 k a vpr vss sg13_lv_nmos w=0.3u l=0.3u ng=1      $ VG-gated, twice as wide as XMk1

.ends renpilot_pres
