.subckt renpilot_buffer vdd vss inp inn out vg vpr init ibuf

* BIAS MIRROR
* 1 uA a finger, L = 1 um for output resistance at 0.3 V of headroom
XMref ibuf ibuf vdd vdd sg13_lv_pmos w=4u l=1u ng=2       $ 1 uA a finger
XMtail tail ibuf vdd vdd sg13_lv_pmos w=12u l=1u ng=6     $ 6 uA, 1.5 uA for each pair half
XMsrc out ibuf vdd vdd sg13_lv_pmos w=32u l=1u ng=16      $ 16 uA into the 2 pF load

* INPUT PAIR
* Two halves a side, each at its 1.5 uA design current so that the shared vg holds.
* inn is on the diode side, which makes inp the non-inverting input.
Xinn1 diode tail inn vg vpr init vss renpilot_qfg
Xinn2 diode tail inn vg vpr init vss renpilot_qfg
Xinp1 first tail inp vg vpr init vss renpilot_qfg
Xinp2 first tail inp vg vpr init vss renpilot_qfg

* MIRROR LOAD
* L = 3 um for DC gain, because short nMOS in this kit have an Early voltage near 1 V.
* The width puts the diode at the gate voltage XMgain needs for 16 uA at VDS = 0.6 V,
* which nulls the systematic offset at tt.
XMdiode diode diode vss vss sg13_lv_nmos w=6u l=3u ng=3   $ VGS matched to XMgain at 16 uA
XMmirror first diode vss vss sg13_lv_nmos w=6u l=3u ng=3  $ equal to the diode

* SECOND STAGE
* gm2 near 0.35 mS, L = 0.5 um keeps the load on first near 30 fF
XMgain out first vss vss sg13_lv_nmos w=16u l=0.5u ng=16  $ gm2 near 0.35 mS

* COMPENSATION
* 0.29 pF puts the unity-gain frequency near 15 MHz with the pair's 26 uS
XCc comp out cap_cmim w=14u l=14u                         $ 0.29 pF, unity gain near 15 MHz
* Rz near 33 kOhm moves the zero into the left half plane onto the output pole.
* At 7 Ohm/sq this is a 2.4 mm line, so it must be folded in layout.
XRz first comp vss rsil w=0.5u l=2400u b=0                $ 33 kOhm, zero onto the output pole

* PARASITIC ESTIMATES
Cplate out vss 6f                                         $ 2% of XCc at its bottom plate
Ctail tail vss 2f                                         $ local net, as the three below
Cdiode diode vss 2f
Cfirst first vss 2f
Ccomp comp vss 2f
Cinp inp vss 10f                                          $ net leaving the block
Cinn inn vss 10f                                          $ net leaving the block
* The pair halves are cells of the drawn core, which carry no estimates, so their
* coupling-plate and n-well loads stand here, two halves a side (2.4 fF and 7 fF each).
* The pseudo-resistor wells inside the halves have no estimate in this schematic.
Chalfp inp vss 18.8f                                      $ two halves on inp
Chalfn inn vss 18.8f                                      $ two halves on inn
Cout out vss 10f                                          $ net leaving the block, as the four below
Cvg vg vss 10f
Cvpr vpr vss 10f
Cinit init vss 10f
Cibuf ibuf vss 10f
.ends renpilot_buffer
