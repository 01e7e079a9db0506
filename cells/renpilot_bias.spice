* constant-gm bias with trim, VCM, QFG gate bias and pseudo-resistor gate bias
.subckt renpilot_bias vdd vss ibias trim0 trim1 trim2 vcm vg vpr icore ibuf

* CONSTANT-GM CORE
* XM1 is a pair half at the pair's L and current density, with its source on its
* own well. XM2 has its well at vdd and its source k I R below XM1's. Shifted by
* k I R, XM2 sees XM1's source with its well I R higher and its gate k I R higher,
* as a pair half whose gate follows its well at k. The loop therefore holds
* (k gm + gmb) R, which is ln(K) in weak inversion.
XM1 p1 vp vs1 vs1 sg13_lv_pmos w=4u l=0.5u ng=2          $ a pair half's width and density, 2 uA
XM1c vp vcq p1 vs1 sg13_lv_pmos w=4u l=0.5u ng=2         $ cascodes keep the VSD of XM1 and XM2 apart by k I R only
XM2 p2 vp vr vdd sg13_lv_pmos w=32u l=0.5u ng=16         $ K = 8, own well at vdd
XM2c vn vcq p2 vs1 sg13_lv_pmos w=32u l=0.5u ng=16       $ matches XM2, as XM1c matches XM1
* A vn unit is two 1u by 8u fingers in series with two more, so it keeps the
* first cut's W/L and VGS at four times its area.
XM3 vn vn m3 vss sg13_lv_nmos w=32u l=8u ng=32           $ sixteen mirror units of 0.125 uA, a plain diode
XM3s m3 vn vss vss sg13_lv_nmos w=32u l=8u ng=32         $ lower half of each unit
* XM4c is narrower and shorter than the units' cascodes, so n4 sits 3 to 7 mV
* below vn. Its drain is XM1's gate, a VSG below vs1, and at ss and 1.08 V a
* cascode at the units' size kept only 46 mV of margin.
XM4c vp vcn n4 vss sg13_lv_nmos w=14u l=0.8u ng=14       $ narrower and shorter than XMcnd, see above
XM4 n4 vn m4 vss sg13_lv_nmos w=32u l=8u ng=32           $ matches XM3, so both branches carry 2 uA
XM4s m4 vn vss vss sg13_lv_nmos w=32u l=8u ng=32         $ as XM3s

* CORE PMOS CASCODE BIAS
* The bias is referred to vs1, so XM1 keeps its VSD whatever the drop.
* XMcq's current flows in R1, which is sized for it. Its sink has no cascode and
* has no room for one, because vcq sits up to 215 mV below vn (ss, 1.08 V, 100 C).
* There the sink runs 35% under its eighth of I and moves icore by about 1%. At its
* full current XMcq would pull vcq below vss, so XMcq must be resized before the
* sink can match its diode.
XMcq vcq vcq vs1 vs1 sg13_lv_pmos w=0.3u l=12u           $ high density, 0.26 V on XM1 at slow_cold
XMcqn vcq vn mcq vss sg13_lv_nmos w=4u l=8u ng=4         $ two units
XMcqns mcq vn vss vss sg13_lv_nmos w=4u l=8u ng=4        $ as XM3s

* LOOP RESISTORS AND TRIM TAPS
* R1 (vdd to vs1) and R2 (vs1 to vr) carry 2.125 I and I, so the tap ratio is
* k = R2 / (2.125 R1 + R2). Every R2 segment is its R1 segment times r2scale.
* The decoder closes one switch on each string. R1 runs from 156.2u of rppd at
* code 0 to 81.0u at code 7 in equal ratios of 9.8%, which give f0 steps of 8.1 to
* 8.8%. The string is centred between the codes that fast_hot and slow_cold need,
* measured on the extracted core with all eight codes.
.param ktap=0.263                                        $ loop tap ratio, set to the extracted k' of the pair
.param r2scale={2.125 * ktap / (1 - ktap)}
XR1 vdd a7 vss rppd w=1u l=81.03u b=0                   $ all that is left at code 7
XR1f a7 a6 vss rppd w=1u l=7.96u b=0                    $ each step 9.8% of R1
XR1e a6 a5 vss rppd w=1u l=8.75u b=0
XR1d a5 a4 vss rppd w=1u l=9.61u b=0
XR1c a4 a3 vss rppd w=1u l=10.55u b=0
XR1b a3 a2 vss rppd w=1u l=11.59u b=0
XR1a a2 a1 vss rppd w=1u l=12.73u b=0
XR10 a1 a0 vss rppd w=1u l=13.98u b=0
XR2 vs1 b7 vss rppd w=1u l={81.03u * r2scale} b=0
XR2f b7 b6 vss rppd w=1u l={7.96u * r2scale} b=0
XR2e b6 b5 vss rppd w=1u l={8.75u * r2scale} b=0
XR2d b5 b4 vss rppd w=1u l={9.61u * r2scale} b=0
XR2c b4 b3 vss rppd w=1u l={10.55u * r2scale} b=0
XR2b b3 b2 vss rppd w=1u l={11.59u * r2scale} b=0
XR2a b2 b1 vss rppd w=1u l={12.73u * r2scale} b=0
XR20 b1 b0 vss rppd w=1u l={13.98u * r2scale} b=0

* TAP SWITCHES
* About 1% of R1 when on. The switches stay in the loop, so they are wide to keep
* their own temperature coefficient out of f0.
XMa0 a0 s0b vs1 vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMa1 a1 s1b vs1 vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMa2 a2 s2b vs1 vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMa3 a3 s3b vs1 vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMa4 a4 s4b vs1 vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMa5 a5 s5b vs1 vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMa6 a6 s6b vs1 vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMa7 a7 s7b vs1 vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMb0s b0 s0b vr vdd sg13_lv_pmos w=8u l=0.13u ng=2       $ as XMa0, on the R2 string
XMb1s b1 s1b vr vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMb2s b2 s2b vr vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMb3s b3 s3b vr vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMb4s b4 s4b vr vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMb5s b5 s5b vr vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMb6s b6 s6b vr vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMb7s b7 s7b vr vdd sg13_lv_pmos w=8u l=0.13u ng=2

* PMOS MIRROR FROM THE CORE
XMpn npm vn vss vss sg13_lv_nmos w=4u l=8u ng=4          $ four single units, as XMg0, whose current XMr0 must match
XMpnc vpm vcn npm vss sg13_lv_nmos w=4u l=1u ng=4        $ cascode at the width of XMpn
XMpm pp vpm vdd vdd sg13_lv_pmos w=4u l=4u ng=2          $ dense, so XMpmc stays saturated hot
XMpmc vpm vcp pp vdd sg13_lv_pmos w=6u l=2u ng=3         $ at the density of XMpc, so XMpm keeps the VSD of XMpd

* START-UP
* The core biases its own cascodes, so sy lifts vn, vcn and vcb and pulls vcp
* down together. It also holds the regulators of vcn and vcb off. The detector
* senses vn through a cascode on vcn, XMsc on XMsn, so sy falls only
* when both are up. Once the core runs only the weak pull-up conducts.
XMst vdd sy vn vss sg13_lv_nmos w=0.5u l=1u              $ small, only has to leave the zero-current state
XMstn vdd sy vcn vss sg13_lv_nmos w=0.3u l=1u            $ small, lifts vcn along with vn
XMstp vcp sy vss vss sg13_lv_nmos w=0.3u l=1u            $ small, pulls vcp down along with vn
XMstb vdd sy vcb vss sg13_lv_nmos w=0.3u l=1u            $ small, lifts vcb
XMstr ncn sy vss vss sg13_lv_nmos w=0.3u l=1u            $ small, XMcna only has to stay off
XMsts ncb sy vss vss sg13_lv_nmos w=0.3u l=1u            $ as XMstr, for XMcba
XMsu1 su1 vss vdd vdd sg13_lv_pmos w=0.15u l=50u         $ three long devices keep the idle pull-up current small
XMsu2 su2 vss su1 vdd sg13_lv_pmos w=0.15u l=50u
XMsu3 sy vss su2 vdd sg13_lv_pmos w=0.15u l=50u
XMsc sy vcn sn vss sg13_lv_nmos w=4u l=1u ng=4           $ detector cascode at the width of XMsn
XMsn sn vn vss vss sg13_lv_nmos w=4u l=8u ng=4           $ one core current, well above the pull-up

* TRIM DECODER
* The TRIM inputs are static, so the decoder uses minimum devices.
XMi0p t0b trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u      $ twice XMi0n
XMi0n t0b trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMj0p t0 t0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMj0n t0 t0b vss vss sg13_lv_nmos w=0.15u l=0.13u
XMi1p t1b trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMi1n t1b trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMj1p t1 t1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMj1n t1 t1b vss vss sg13_lv_nmos w=0.15u l=0.13u
XMi2p t2b trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMi2n t2b trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMj2p t2 t2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMj2n t2 t2b vss vss sg13_lv_nmos w=0.15u l=0.13u

* one NAND3 a tap, low on the selected code
XMd0p0 s0b t0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd0p1 s0b t1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd0p2 s0b t2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd0n2 s0b t2b d0m vss sg13_lv_nmos w=0.45u l=0.13u      $ three in series, so three times the inverter's width
XMd0n1 d0m t1b d0l vss sg13_lv_nmos w=0.45u l=0.13u
XMd0n0 d0l t0b vss vss sg13_lv_nmos w=0.45u l=0.13u
XMd1p0 s1b t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd1p1 s1b t1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd1p2 s1b t2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd1n2 s1b t2b d1m vss sg13_lv_nmos w=0.45u l=0.13u
XMd1n1 d1m t1b d1l vss sg13_lv_nmos w=0.45u l=0.13u
XMd1n0 d1l t0 vss vss sg13_lv_nmos w=0.45u l=0.13u
XMd2p0 s2b t0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd2p1 s2b t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd2p2 s2b t2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd2n2 s2b t2b d2m vss sg13_lv_nmos w=0.45u l=0.13u
XMd2n1 d2m t1 d2l vss sg13_lv_nmos w=0.45u l=0.13u
XMd2n0 d2l t0b vss vss sg13_lv_nmos w=0.45u l=0.13u
XMd3p0 s3b t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd3p1 s3b t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd3p2 s3b t2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd3n2 s3b t2b d3m vss sg13_lv_nmos w=0.45u l=0.13u
XMd3n1 d3m t1 d3l vss sg13_lv_nmos w=0.45u l=0.13u
XMd3n0 d3l t0 vss vss sg13_lv_nmos w=0.45u l=0.13u
XMd4p0 s4b t0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd4p1 s4b t1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd4p2 s4b t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd4n2 s4b t2 d4m vss sg13_lv_nmos w=0.45u l=0.13u
XMd4n1 d4m t1b d4l vss sg13_lv_nmos w=0.45u l=0.13u
XMd4n0 d4l t0b vss vss sg13_lv_nmos w=0.45u l=0.13u
XMd5p0 s5b t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd5p1 s5b t1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd5p2 s5b t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd5n2 s5b t2 d5m vss sg13_lv_nmos w=0.45u l=0.13u
XMd5n1 d5m t1b d5l vss sg13_lv_nmos w=0.45u l=0.13u
XMd5n0 d5l t0 vss vss sg13_lv_nmos w=0.45u l=0.13u
XMd6p0 s6b t0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd6p1 s6b t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd6p2 s6b t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd6n2 s6b t2 d6m vss sg13_lv_nmos w=0.45u l=0.13u
XMd6n1 d6m t1 d6l vss sg13_lv_nmos w=0.45u l=0.13u
XMd6n0 d6l t0b vss vss sg13_lv_nmos w=0.45u l=0.13u
XMd7p0 s7b t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd7p1 s7b t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd7p2 s7b t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMd7n2 s7b t2 d7m vss sg13_lv_nmos w=0.45u l=0.13u
XMd7n1 d7m t1 d7l vss sg13_lv_nmos w=0.45u l=0.13u
XMd7n0 d7l t0 vss vss sg13_lv_nmos w=0.45u l=0.13u

* CASCODE BIAS OF THE VN MIRRORS
* The copies' cascodes drop 15 to 28 mV less VGS than a diode-connected cascode
* when their drains sit 0.4 to 0.8 V up (the kit's drain-induced threshold shift,
* largest hot). So the replica cascode XMcnd carries a unit copy with its drain
* on a pMOS diode, where the copies' drains sit, and XMcna holds its source at a
* unit's VGS by driving vcn. Every copy then sits at the VDS of XM3, and vcn
* moves with the supply as the copies' drains do.
XMcnp ncp0 vpm vdd vdd sg13_lv_pmos w=4u l=4u ng=2       $ as XMpm, so vcn settles in a few us on its 2 pF
XMcnq vcn vcp ncp0 vdd sg13_lv_pmos w=6u l=2u ng=3       $ as XMpmc, so XMcna runs at the density of XM3
XMcnc vcn vcn ncc vss sg13_lv_nmos w=8u l=1u ng=8        $ twice XMcnd, so the VDS of XMcna stays at its VGS or above
XMcna ncc ncn mca vss sg13_lv_nmos w=8u l=8u ng=8        $ four mirror units, its VGS is the diode's
XMcnas mca ncn vss vss sg13_lv_nmos w=8u l=8u ng=8       $ as XM3s
XMcnd dcn vcn ncn vss sg13_lv_nmos w=4u l=1u ng=4        $ four cascode units, at the copies' cascode density
XMcnb ncn vn mcb vss sg13_lv_nmos w=8u l=8u ng=8         $ four mirror units, a copy like the others
XMcnbs mcb vn vss vss sg13_lv_nmos w=8u l=8u ng=8        $ as XM3s
XMcnl dcn dcn vdd vdd sg13_lv_pmos w=2u l=6u             $ at the density of the core's tail reference, as on icore
XCcn vcn vss cap_cmim w=36u l=36u                        $ holds vcn against the drains of the cascodes it drives

* CASCODE BIAS OF THE IBIAS MIRRORS
* The same regulated replica for the copies of XMb0, fed from IBIAS so that its
* density does not follow the trim code. It has a pMOS mirror of its own, because
* with a copy of vbp the whole circuit's operating point failed at slow_cold.
XMo3 nb3 nbt vss vss sg13_lv_nmos w=4u l=4u              $ one finger of XMb0
XMc3 vbr vcb nb3 vss sg13_lv_nmos w=4u l=2u              $ one finger of XMc1
XMcbr pr0 vbr vdd vdd sg13_lv_pmos w=4u l=8u ng=2        $ as XMcbp
XMcbs pr0 vcp vbr vdd sg13_lv_pmos w=4u l=2u ng=2        $ as XMcbq, so XMcbr keeps the VSD of XMcbp
XMcbp ncb0 vbr vdd vdd sg13_lv_pmos w=4u l=8u ng=2       $ 0.5 uA, a finger of XMb0
XMcbq vcb vcp ncb0 vdd sg13_lv_pmos w=4u l=2u ng=2       $ a quarter of XMpc
XMcbc vcb vcb ncd vss sg13_lv_nmos w=8u l=2u ng=2        $ twice XMcbd, so the VDS of XMcba stays at its VGS or above
XMcba ncd ncb vss vss sg13_lv_nmos w=4u l=4u             $ one finger of XMb0
XMcbd dcb vcb ncb vss sg13_lv_nmos w=4u l=2u             $ one finger of XMc1
XMcbb ncb nbt vss vss sg13_lv_nmos w=4u l=4u             $ one finger of XMb0, a copy
XMcbl dcb dcb vdd vdd sg13_lv_pmos w=2u l=2u             $ at the density of the buffer's reference, as on ibuf
XCcb vcb vss cap_cmim w=18u l=18u                        $ holds vcb against the drains of XMc1 and XMc2

* CASCODE BIAS OF THE PMOS MIRRORS
* vcp sits a dense diode and a short rppd drop below vdd, fed from IBIAS so that
* the drop does not follow the trim code. The pMOS mirror devices then keep 0.16
* to 0.2 V at every corner. Below about 0.15 V at fast_hot, VCM peaked near 300 kHz
* at -34 dB from vdd, and above 0.2 V at ss, 1.08 V and 100 C, XMq2 and XMr0c lost
* their margin. vcp sits too low at ss, 1.08 V for a cascode on vcn, so XMcpc takes
* vcb and runs dense. XMcpn then runs below the VDS of its diode, which only sets
* the drop.
XMcpn ncp nbt vss vss sg13_lv_nmos w=4u l=4u             $ a finger of XMb0
XMcpc vcp vcb ncp vss sg13_lv_nmos w=2u l=4u             $ dense, so vcp keeps its room above ncp at ss, 1.08 V
XMcpd cpd cpd vdd vdd sg13_lv_pmos w=1u l=4u             $ eight times the cascodes' density, a drop that follows the temperature
XRcp cpd vcp vss rppd w=0.5u l=200u b=0                  $ about 50 mV at 0.5 uA, the part of the drop that follows rppd
XCcp vcp vdd cap_cmim w=36u l=36u                        $ as XCcn, holds vcp to vdd

* IBIAS INPUT
* The pin is held a fixed drop below vdd, so the current of any resistance from
* vdd to the pin does not follow the supply.
XMcg nbt vcp ibias ibias sg13_lv_pmos w=16u l=0.5u ng=4  $ pin about 0.4 V below vdd
XMb0 nbt nbt vss vss sg13_lv_nmos w=16u l=4u ng=4        $ 2 uA reference, 4u fingers throughout for matching

* BUFFER REFERENCE
XMo1 nb1 nbt vss vss sg13_lv_nmos w=16u l=4u ng=4        $ matches XMb0, 2 uA to the buffer
XMc1 ibuf vcb nb1 vss sg13_lv_nmos w=16u l=2u ng=4       $ cascode at the density of XMcbd's fingers

* PMOS MIRROR REFERENCE
XMo2 nb2 nbt vss vss sg13_lv_nmos w=16u l=4u ng=4        $ 1:1, so the VCM mirror does not multiply its flicker noise
XMc2 vbp vcb nb2 vss sg13_lv_nmos w=16u l=2u ng=4        $ as XMc1, so the replica serves both
XMpd pm0 vbp vdd vdd sg13_lv_pmos w=16u l=8u ng=8        $ reference of the 1:2 VCM mirror, dense so XMpc stays saturated hot
XMpc pm0 vcp vbp vdd sg13_lv_pmos w=16u l=2u ng=8        $ 0.25 uA per square, as every cascode on vcp
* pMOS mirror gate held to vdd, so VCM does not see the supply at high frequency.
* Bottom plates of XCbp and XCcp go to vdd, so their parasitic does not load the gates.
XCbp vbp vdd cap_cmim w=18u l=18u                        $ holds vbp to vdd at high frequency

* VCM
XMp1 pm1 vbp vdd vdd sg13_lv_pmos w=32u l=8u ng=16       $ twice the reference
XMq1 vcm vcp pm1 vdd sg13_lv_pmos w=32u l=2u ng=16       $ twice XMpc
.param lvcm=557u                                         $ XRv length, sets VCM (0.6 V at 4.2 uA)
XRv vcm vss vss rppd w=1u l={lvcm} b=0                   $ low value halves the VCM settling time
XCv vcm vss cap_cmim w=70u l=70u                         $ 7.3 pF, holds the supply gain under -40 dB near 100 kHz

* VCM COPY FOR THE REPLICA SOURCE
XMp2 pm2 vbp vdd vdd sg13_lv_pmos w=16u l=8u ng=8        $ the reference's current, so the replica feed's error moves vrs little
XMq2 vrs vcp pm2 vdd sg13_lv_pmos w=16u l=2u ng=8        $ as XMpc
XRc vrs vss vss rppd w=1u l={2.1 * lvcm} b=0             $ VCM + 5%, follows XRv; sets VG and so the pseudo-resistor bias
XCc vrs vss cap_cmim w=10u l=10u                         $ small, filters the copy only

* REPLICA FEED
* XMr0 feeds the replica's current into the copy, so the replica does not load it.
XMr0 prc vpm vdd vdd sg13_lv_pmos w=12u l=4u ng=6        $ three times XMpm, 12 units as XMg0
XMr0c vrs vcp prc vdd sg13_lv_pmos w=18u l=2u ng=9       $ three times XMpmc

* QFG GATE REPLICA
XMrep vg vg vrs vcm sg13_lv_pmos w=4u l=0.5u ng=2        $ one pair half
XMg0 vg vn vss vss sg13_lv_nmos w=12u l=8u ng=12         $ 12 units, half of XMc0, no cascode at VG

* CORE TAIL REFERENCE
XMc0 icm vn mc0 vss sg13_lv_nmos w=48u l=8u ng=48        $ 24 units, 3 uA
XMc0s mc0 vn vss vss sg13_lv_nmos w=48u l=8u ng=48       $ as XM3s
XMic icore vcn icm vss sg13_lv_nmos w=24u l=1u ng=24     $ cascode units, as on every copy of vn

* PSEUDO-RESISTOR GATE BIAS
* The stack source vq sits about 0.2 V above VG, so a diode stack can still put
* VPR above VG where the pseudo-resistor leaks (fast_hot). VPR then sets the
* pseudo-resistor current by the stack current rather than by a fixed offset.
* The stack current is kept small because the pseudo-resistor noise falls as its
* resistance rises.
XMw vq vq vcm vcm sg13_lv_pmos w=40u l=0.5u ng=20        $ ten pair devices at about 6 nA, the stack current
XMpr vpr vpr vq vq sg13_lv_pmos w=0.6u l=0.13u ng=4      $ four pseudo-resistor devices
XMps vpr vn vss vss sg13_lv_nmos w=0.15u l=24u           $ a twentieth of a unit, about 1 nA per stack device

* N-WELL JUNCTIONS
* The kit's pMOS model has no well capacitance. signoff refuses an instance of
* the kit's ddnwpsub in a schematic (no .subckt ddnwpsub), so each well is its
* ddnwpsub capacitance at its typical bias, from the kit's model on its own.
* Well sizes are estimates with 1 um of enclosure round the devices.
Cnwvs1 vs1 vss 26.6f                                     $ 14 x 10 um at 1.1 V, XM1, XM1c, XM2c and XMcq
Cnwib ibias vss 18.8f                                    $ 10 x 6 um at 0.8 V, XMcg
Cnwcm vcm vss 40.8f                                      $ 26 x 8 um at 0.6 V, XMrep and XMw
Cnwvq vq vss 12.1f                                       $ 4 x 4 um at 0.4 V, XMpr
Cnwdd vdd vss 218f                                       $ 70 x 24, 40 x 8 and 24 x 8 um at 1.2 V, the pMOS at vdd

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
Cpcb vcb vss 2f
Cpcp vcp vss 2f
Cpbp vbp vss 2f
Cpbr vbr vss 2f
Cpcn3 dcn vss 2f
Cpcn2 ncn vss 2f
Cpcb3 dcb vss 2f
Cpcb2 ncb vss 2f
Cpbd vdd vss 60f                                         $ bottom plates of XCbp and XCcp

.ends renpilot_bias
