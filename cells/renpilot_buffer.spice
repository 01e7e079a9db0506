.subckt renpilot_buffer vdd vss inp inn out vg vpr init ibuf

* BIAS MIRROR
* 1 uA a finger, L = 1 um for output resistance at 0.3 V of headroom
XMref ibuf ibuf vdd vdd sg13_lv_pmos w=4u l=1u ng=2       $ 1 uA a finger
XMtail tail ibuf vdd vdd sg13_lv_pmos w=24u l=1u ng=12    $ 12 uA, 1.5 uA for each pair half
XMsrc out ibuf vdd vdd sg13_lv_pmos w=20u l=1u ng=10      $ 10 uA into the 2 pF load

* INPUT PAIR
* Four halves a side, each at its 1.5 uA design current so that the shared vg holds.
* inn is on the diode side, which makes inp the non-inverting input.
* Every half adds about 0.1 pF to the filter's C2 node through its coupling capacitors,
* which the C2 bank's XCq gives back.
Xinn1 diode tail inn vg vpr init vss renpilot_qfg
Xinn2 diode tail inn vg vpr init vss renpilot_qfg
Xinn3 diode tail inn vg vpr init vss renpilot_qfg     $ four a side halve the pair's noise power
Xinn4 diode tail inn vg vpr init vss renpilot_qfg     $ fourth half, as Xinn3
Xinp1 first tail inp vg vpr init vss renpilot_qfg
Xinp2 first tail inp vg vpr init vss renpilot_qfg
Xinp3 first tail inp vg vpr init vss renpilot_qfg     $ matches Xinn3
Xinp4 first tail inp vg vpr init vss renpilot_qfg     $ matches Xinn4

* MIRROR LOAD
* L = 3 um for DC gain, because short nMOS in this kit have an Early voltage near 1 V.
* The width puts the diode at the gate voltage XMgain needs for 10 uA at VDS = 0.6 V,
* which nulls the systematic offset at tt.
* A narrower or longer mirror saves under 1 nV/rtHz and costs offset.
XMdiode diode diode vss vss sg13_lv_nmos w=12u l=3u ng=6 $ 1 uA a finger, VGS matched to XMgain
XMmirror first diode vss vss sg13_lv_nmos w=12u l=3u ng=6 $ equal to the diode

* SECOND STAGE
* gm2 near 0.22 mS, L = 0.5 um keeps the load on first near 20 fF
XMgain out first vss vss sg13_lv_nmos w=10u l=0.5u ng=10  $ 1 uA a finger, gm2 near 0.22 mS

* COMPENSATION
* 0.6 pF puts the unity-gain frequency near 15 MHz with the pair's 54 uS
XCc comp out cap_cmim w=20u l=20u                         $ 0.6 pF, unity gain near 15 MHz
* Rz near 33 kOhm puts the zero in the left half plane near 9 MHz, below the
* output pole at about 16 MHz, which holds the margin near 65 degrees at tt.
* At 7 Ohm/sq this is a 2.4 mm line, so it must be folded in layout.
XRz first comp vss rsil w=0.5u l=2400u b=0                $ 33 kOhm, zero near 9 MHz

* PARASITIC ESTIMATES
Cplate out vss 12f                                        $ 2% of XCc at its bottom plate
Ctail tail vss 2f                                         $ local net, as the three below
Cdiode diode vss 2f
Cfirst first vss 2f
Ccomp comp vss 2f
Cinp inp vss 10f                                          $ net leaving the block
Cinn inn vss 10f                                          $ net leaving the block
* The pair halves are cells of the drawn core, which carry no estimates, so their
* coupling-plate and n-well loads stand here, four halves a side (2.4 fF and 7 fF each).
* The pseudo-resistor wells inside the halves have no estimate in this schematic.
Chalfp inp vss 37.6f                                      $ four halves on inp
Chalfn inn vss 37.6f                                      $ four halves on inn
Cout out vss 10f                                          $ net leaving the block, as the four below
Cvg vg vss 10f
Cvpr vpr vss 10f
Cinit init vss 10f
Cibuf ibuf vss 10f
.ends renpilot_buffer
