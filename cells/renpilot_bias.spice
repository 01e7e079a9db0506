* constant-gm bias with trim, VCM, QFG gate bias and pseudo-resistor gate bias
.subckt renpilot_bias vdd vss ibias trim0 trim1 trim2 vcm vg vpr icore ibuf

* CONSTANT-GM CORE
* XM1 is a pair half at the pair's L and current density, with its source on its
* own well. XM2 has its well at vdd and its source k I R below XM1's. Shifted by
* k I R, XM2 sees XM1's source with its well I R higher and its gate k I R higher,
* as a pair half whose gate follows its well at k. The loop therefore holds
* (k gm + gmb) R, exactly ln(K) in weak inversion. k = 0.29 is the coupling ratio
* measured at the pair half's gate.
XM1 p1 vp vs1 vs1 sg13_lv_pmos w=2u l=0.5u               $ half a pair half, 1 uA
XM1c vp vcq p1 vs1 sg13_lv_pmos w=2u l=0.5u              $ cascodes keep the VSD of XM1 and XM2 apart by k I R only
XM2 p2 vp vr vdd sg13_lv_pmos w=8u l=0.5u ng=4           $ K = 4, own well at vdd
XM2c vn vcq p2 vs1 sg13_lv_pmos w=8u l=0.5u ng=4         $ matches XM2, as XM1c matches XM1
XM3c vn vcn n3 vss sg13_lv_nmos w=8u l=1u ng=8           $ cascodes match the mirror VDS across the core
XM3 n3 vn vss vss sg13_lv_nmos w=8u l=8u ng=8            $ eight mirror units of 0.125 uA
XM4c vp vcn n4 vss sg13_lv_nmos w=8u l=1u ng=8           $ matches XM3c
XM4 n4 vn vss vss sg13_lv_nmos w=8u l=8u ng=8            $ matches XM3, so both branches carry 1 uA

* CORE PMOS CASCODE BIAS
* The bias is referred to vs1, so XM1 keeps its VSD whatever the drop.
* XMcq's current flows in XR1, which is sized for it.
XMcq vcq vcq vs1 vs1 sg13_lv_pmos w=0.15u l=12u          $ high density, 0.26 V on XM1 at slow_cold
XMcqc vcq vcn ncq vss sg13_lv_nmos w=1u l=1u             $ cascode for the one-unit sink
XMcqn ncq vn vss vss sg13_lv_nmos w=1u l=8u              $ one unit

* LOOP RESISTORS AND TRIM
* R1 (vdd to vs1) and R2 (vs1 to vr) in the ratio (1 - k) / 2.125 to k, trimmed
* together. A set bit shorts one segment of each, so the code raises Gm. The
* segments are binary in length, so the steps grow from 5% to 11% up the code.
* Typical process lands at code 4, and code 7 still reaches slow_cold.
* The six segment switches are equal.
XR1 vdd r1a vss rppd w=1u l=92.8u b=0                    $ fixed part, all that is left at code 7
XR1a r1a r1b vss rppd w=1u l=15.4u b=0                   $ bit 0, length fitted to the measured f0 law
XR1b r1b r1c vss rppd w=1u l=30.7u b=0                   $ bit 1, fitted as XR1a
XR1c r1c vs1 vss rppd w=1u l=61.4u b=0                   $ bit 2, fitted as XR1a
XMs1a r1a t0b r1b vdd sg13_lv_pmos w=4u l=0.13u ng=2     $ on, small against the shortest segment
XMs1b r1b t1b r1c vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMs1c r1c t2b vs1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XR2 vs1 r2a vss rppd w=1u l=80.5u b=0                    $ XR1 scaled to the tap ratio k
XR2a r2a r2b vss rppd w=1u l=13.4u b=0                   $ XR1a scaled alike, so k holds at every code
XR2b r2b r2c vss rppd w=1u l=26.6u b=0                   $ XR1b scaled alike
XR2c r2c vr vss rppd w=1u l=53.3u b=0                    $ XR1c scaled alike
XMs2a r2a t0b r2b vdd sg13_lv_pmos w=4u l=0.13u ng=2     $ as XMs1a
XMs2b r2b t1b r2c vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMs2c r2c t2b vr vdd sg13_lv_pmos w=4u l=0.13u ng=2

* PMOS MIRROR FROM THE CORE
XMpn npm vn vss vss sg13_lv_nmos w=4u l=8u ng=4          $ four units, 0.5 uA
XMpnc vpm vcn npm vss sg13_lv_nmos w=4u l=1u ng=4        $ cascode at the width of XMpn
XMpm pp vpm vdd vdd sg13_lv_pmos w=8u l=2u ng=4          $ the first cut's reference size, so its copies keep their sizes
XMpmc vpm vcp pp vdd sg13_lv_pmos w=8u l=1u ng=4         $ cascode at the width of XMpm

* START-UP
* The core biases its own cascodes, so sy lifts vn and vcn and pulls vcp down
* together. The detector senses vn through a cascode on vcn, so sy falls only
* when both are up. Once the core runs only the weak pull-up conducts.
XMst vdd sy vn vss sg13_lv_nmos w=0.5u l=1u              $ small, only has to leave the zero-current state
XMstn vdd sy vcn vss sg13_lv_nmos w=0.3u l=1u            $ small, lifts vcn along with vn
XMstp vcp sy vss vss sg13_lv_nmos w=0.3u l=1u            $ small, pulls vcp down along with vn
XMsu1 su1 vss vdd vdd sg13_lv_pmos w=0.15u l=50u         $ three long devices keep the idle pull-up current small
XMsu2 su2 vss su1 vdd sg13_lv_pmos w=0.15u l=50u
XMsu3 sy vss su2 vdd sg13_lv_pmos w=0.15u l=50u
XMsc sy vcn sn vss sg13_lv_nmos w=4u l=1u ng=4           $ detector cascode at the width of XMsn
XMsn sn vn vss vss sg13_lv_nmos w=4u l=8u ng=4           $ one core current, well above the pull-up

* TRIM INVERTERS
XMi0p t0b trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u      $ twice XMi0n, static switch gate drive only
XMi0n t0b trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u     $ minimum, the trim inputs are static
XMi1p t1b trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMi1n t1b trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMi2p t2b trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMi2n t2b trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u

* CASCODE BIAS
XMcnp vcn vpm vdd vdd sg13_lv_pmos w=8u l=2u ng=4        $ 0.5 uA, so vcn settles in a few us on its 2 pF
XMcnd vcn vcn vss vss sg13_lv_nmos w=1.2u l=20u ng=4     $ high density, puts the cascode sources near 0.12 V
XCcn vcn vss cap_cmim w=36u l=36u                        $ holds vcn against the drains of the cascodes it drives
XMcpn ncp vn vss vss sg13_lv_nmos w=4u l=8u ng=4         $ four units, as XMcnp
XMcpc vcp vcn ncp vss sg13_lv_nmos w=4u l=1u ng=4        $ so vcp tracks vdd
* A cascode-density diode and an rppd drop, so the pMOS mirror devices keep about
* 0.25 V at every corner. A long narrow diode alone put vcp at 0.19 V at ss, 1.08 V
* and 100 C, and the VCM cascode went into triode.
XMcpd cpd cpd vdd vdd sg13_lv_pmos w=2u l=1u             $ 0.25 uA per square, as the cascodes
XRcp cpd vcp vss rppd w=0.5u l=1000u b=0                 $ 0.26 V at 0.5 uA
XCcp vcp vdd cap_cmim w=36u l=36u                        $ as XCcn, holds vcp to vdd

* IBIAS INPUT
* The pin is held a fixed drop below vdd, so the current of any resistance from
* vdd to the pin does not follow the supply.
XMcg nbt vcp ibias ibias sg13_lv_pmos w=16u l=0.5u ng=4  $ pin about 0.4 V below vdd
XMbc nbt vcn nbm vss sg13_lv_nmos w=8u l=1u ng=4         $ cascode at the width of XMb0
XMb0 nbm nbt vss vss sg13_lv_nmos w=8u l=2u ng=4         $ 2 uA reference, 2u fingers throughout

* BUFFER REFERENCE
XMo1 nb1 nbt vss vss sg13_lv_nmos w=8u l=2u ng=4         $ matches XMb0, 2 uA to the buffer
XMc1 ibuf vcn nb1 vss sg13_lv_nmos w=8u l=1u ng=4        $ cascode at the width of XMo1

* PMOS MIRROR REFERENCE
XMo2 nb2 nbt vss vss sg13_lv_nmos w=8u l=2u ng=4         $ 1.9 uA, 1:1, so the VCM mirror does not multiply its flicker noise
XMc2 vbp vcn nb2 vss sg13_lv_nmos w=32u l=4u ng=16       $ long, its source must not follow vbp, wide for 1.9 uA
XMpd pm0 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=8         $ reference of the 1:2 VCM mirror
XMpc pm0 vcp vbp vdd sg13_lv_pmos w=8u l=1u ng=8         $ cascode at the width of XMpd
* pMOS mirror gate held to vdd, so VCM does not see the supply at high frequency.
* Bottom plates of XCbp and XCcp go to vdd, so their parasitic does not load the gates.
XCbp vbp vdd cap_cmim w=18u l=18u                        $ holds vbp to vdd at high frequency

* VCM
XMp1 pm1 vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=16       $ twice the reference
XMq1 vcm vcp pm1 vdd sg13_lv_pmos w=16u l=1u ng=16       $ cascode at the width of XMp1
XRv vcm vss vss rppd w=1u l=557u b=0                     $ 0.6 V at 4.2 uA, halves the VCM settling time
XCv vcm vss cap_cmim w=70u l=70u                         $ 7.3 pF, holds the supply gain under -40 dB near 100 kHz

* VCM COPY FOR THE REPLICA SOURCE
XMp2 pm2 vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2         $ a quarter of the reference
XMq2 vrs vcp pm2 vdd sg13_lv_pmos w=2u l=1u ng=2         $ cascode at the width of XMp2
XRc vrs vss vss rppd w=0.5u l=2668u b=0                  $ VCM + 0.1 V at a quarter of the VCM current
XCc vrs vss cap_cmim w=10u l=10u                         $ small, filters the copy only

* REPLICA FEED
* XMr0 feeds the replica's current into the copy, so the replica does not load it.
XMr0 prc vpm vdd vdd sg13_lv_pmos w=24u l=2u ng=12       $ 12 units of a quarter of XMpm's current, as XMg0
XMr0c vrs vcp prc vdd sg13_lv_pmos w=24u l=1u ng=12      $ cascode at the width of XMr0

* QFG GATE REPLICA
XMrep vg vg vrs vcm sg13_lv_pmos w=4u l=0.5u ng=2        $ one pair half
XMg0 vg vn vss vss sg13_lv_nmos w=12u l=8u ng=12         $ 12 units, half of XMc0, no cascode at VG

* CORE TAIL REFERENCE
XMc0 icm vn vss vss sg13_lv_nmos w=24u l=8u ng=24        $ 24 units, 3 uA
XMic icore vcn icm vss sg13_lv_nmos w=24u l=1u ng=8      $ cascode at the width of XMc0

* PSEUDO-RESISTOR GATE BIAS
* The stack source vq sits about 0.2 V above VG, so a diode stack can still put
* VPR above VG where the pseudo-resistor leaks (fast_hot). VPR then sets the
* pseudo-resistor current by the stack current rather than by a fixed offset.
* The stack current is kept small because the pseudo-resistor noise falls as its
* resistance rises.
XMw vq vq vcm vcm sg13_lv_pmos w=40u l=0.5u ng=20        $ ten pair devices at about 6 nA, the stack current
XMpr vpr vpr vq vq sg13_lv_pmos w=0.6u l=0.13u ng=4      $ four pseudo-resistor devices
XMps vpr vn vss vss sg13_lv_nmos w=0.15u l=24u           $ a twentieth of a unit, about 1 nA per stack device

* PARASITIC ESTIMATES
* Nets leaving the block carry 10 fF and local nets 2 fF. Each MIM adds 2% of its
* value at its bottom plate.
Cpib ibias vss 10f                                       $ net leaving the block, as the five below
Cpcm vcm vss 10f
Cpvg vg vss 10f
Cpvp vpr vss 10f
Cpic icore vss 10f
Cpbf ibuf vss 10f
Cpvp2 vp vss 2f                                          $ local net, as those below
Cpvs vs1 vss 2f
Cppm vpm vss 2f
Cpcq vcq vss 2f
Cpcd cpd vss 2f
Cpvn vn vss 2f
Cpvr vr vss 2f
Cpsy sy vss 2f
Cpnb nbt vss 2f
Cprs vrs vss 2f
Cpvq vq vss 2f
Cpcn vcn vss 2f
Cpcp vcp vss 2f
Cpbp vbp vss 2f
Cpbd vdd vss 60f                                         $ bottom plates of XCbp and XCcp

.ends renpilot_bias
