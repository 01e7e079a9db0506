* core bias mirror: tail reference and cascode gate bias
.subckt renpilot_mirror vdd vss icore vbcn vbcp
* TAIL REFERENCE
XMb icore icore vdd vdd sg13_lv_pmos w=6u l=3u ng=2  $ tails' L and fingers, 3/4 of their width

* NMOS CASCODE BIAS
* A replica of the cascodes at their current density over an rppd puts the mirror
* node (VDS plus the degeneration drop) at Ib Rdn, so it follows the core current and
* the resistor corner. A long diode here tracked neither and put the input cascodes
* 170 mV into triode when hot. Rdn is set low for the V1 low peak at fast_hot, which
* leaves the input cascodes about 45 mV into triode there (they sit in their diode's
* loop) and the mirror devices below their VDSsat when slow and hot.
* The replica runs at a sixth of XMb, half its earlier current, to pay for the wider
* tails, and its resistors are longer to keep the same drop.
XMcn vbcn icore vdd vdd sg13_lv_pmos w=1u l=3u ng=1  $ about a sixth of XMb for the replica current
XMdn vbcn vbcn rdn vss sg13_lv_nmos w=1.5u l=1u ng=1 $ cascode replica near the cascodes' current density
XRdn rdn vss vss rppd w=0.5u l=292u b=0              $ 155 kOhm, sets the mirror node

* PMOS CASCODE BIAS
* The VSG of XMdp over that of the cascodes sets the pMOS mirror's VSD, about 77 mV
* at ss, 1.08 V and 100 C.
XMsp vbcp vbcn rsp vss sg13_lv_nmos w=1.5u l=1u ng=1 $ matches XMdn, copies its current
XRsp rsp vss vss rppd w=0.5u l=292u b=0              $ matches XRdn
XMdp vbcp vbcp vdd vdd sg13_lv_pmos w=3.5u l=2u ng=1 $ W/L 1.75 at half the current; narrower leaves XM8c under 50 mV at the slow hot crossing

* DECOUPLING
XCbn vbcn vss cap_cmim w=5u l=5u                     $ small, holds vbcn at high frequency
XCbp vbcp vdd cap_cmim w=5u l=5u                     $ small, holds vbcp to vdd at high frequency

.ends renpilot_mirror
