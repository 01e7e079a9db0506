* back-to-back pseudo-resistor between the bias and a quasi-floating gate
.subckt renpilot_pres a b vpr init vss
* pass devices, minimum size keeps the hot leakage low
XMa a p m m sg13_lv_pmos w=0.15u l=0.13u ng=1
XMb b p m m sg13_lv_pmos w=0.15u l=0.13u ng=1

* middle node and gates carry half the swing
* The couplers hold the shared n-well near the midpoint and the gates follow it, so
* the I-V stays odd at 1 MHz and the swing is not rectified. XCb is 10% larger than
* XCa because the well, the plates and the keeper pull m towards VSS; at 5 um the
* cycle-averaged current is then near zero at tt and fast_hot.
XCa m a cap_cmim w=5u l=5u
XCb m b cap_cmim w=5.5u l=5.5u
XCp p m cap_cmim w=6u l=6u

* gate bias, set during INIT and held by a keeper
* Minimum switch on four times the coupling cap: a longer one put 3 fC on p at
* release, which pulled the n-well below the ends and forward-biased them.
XMr p init vpr vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* The switch leakage alone let p drift when hot, which took the pseudo-resistor
* down to 30 MOhm. The keeper, two devices with gate and n-well at their middle
* node, holds p at VPR with its VSG = 0 leakage either way, so it does not rectify
* p's swing, and p still follows m above about 100 kHz when hot.
XMk1 p k k k sg13_lv_pmos w=0.15u l=0.13u ng=1
XMk2 vpr k k k sg13_lv_pmos w=0.15u l=0.13u ng=1

.ends renpilot_pres
