* BDQFG current-mirror transconductor, Gm about 19.7 uS at tt on trim code 4
.subckt renpilot_ota vdd vss inp inn out vg vpr init vbt vbcn vbcp
* TAIL
* 1.27 times the core reference, long for common-mode rejection
XMt s vbt vdd vdd sg13_lv_pmos w=7.65u l=3u ng=2  $ L of XMb; 1.27 times its width restores Gm once the copies run at their diode's VDS

* INPUT PAIR
* The two halves have separate n-wells.
X1 d1 s inp vg vpr init vss renpilot_qfg
X2 d2 s inn vg vpr init vss renpilot_qfg

* NMOS MIRRORS
* Wide-swing cascodes on both sides hold the input and output devices at the VDS
* set by vbcn, so the mirror gain stays at 1 over the corners. The 7.4 kOhm rppd
* degeneration (about 20 mV) is 40% of the earlier one: the mirror node, VDS plus the
* resistor drop, sits under the output cascode at the V1 low peak, and at fast_hot
* that peak sets how low VCM may go.
* The kit's nMOS at L = 1 um has a gm/gds of only 20 to 45, so a cascode's VGS falls
* by about 25 mV per volt on its drain. The copies' cascodes see VCM and d7 where the
* input cascodes see d1, so the input cascodes are sized apart to hold each copy
* within 10 mV of its diode. XM4c is wider because d7 follows VDD and sits up to
* 0.75 V above d2, and a width ratio tracks temperature as that drop does. XM3c and
* XM5c differ in L, since VCM stays within 0.3 V of d1.
XM3c d1 vbcn n3 vss sg13_lv_nmos w=8.4u l=1.05u ng=4  $ W/L 8, L above XM5c's for XM5c's lower drain
XM3 n3 d1 r3 vss sg13_lv_nmos w=3u l=1.5u ng=2    $ twice the old area at W/L 2, more is below a 40 MHz pole
XR3 r3 vss vss rppd w=0.5u l=14u b=0              $ 7.4 kOhm degeneration
XM5 n5 d1 r5 vss sg13_lv_nmos w=3u l=1.5u ng=2    $ matches XM3, mirror gain 1
XR5 r5 vss vss rppd w=0.5u l=14u b=0              $ matches XR3
XM5c out vbcn n5 vss sg13_lv_nmos w=7.2u l=0.9u ng=4  $ W/L 8, short for 50 mV at the V1 low peak at fast_hot

XM4c d2 vbcn n4 vss sg13_lv_nmos w=11.4u l=1u ng=4   $ 1.43 times XM6c, offsets XM6c's higher drain
XM4 n4 d2 r4 vss sg13_lv_nmos w=3u l=1.5u ng=2    $ as XM3
XR4 r4 vss vss rppd w=0.5u l=14u b=0              $ as XR3
XM6 n6 d2 r6 vss sg13_lv_nmos w=3u l=1.5u ng=2    $ matches XM4, mirror gain 1
XR6 r6 vss vss rppd w=0.5u l=14u b=0              $ matches XR4
XM6c d7 vbcn n6 vss sg13_lv_nmos w=8u l=1u ng=4    $ W/L 8, low VDSsat

* PMOS MIRROR
* At ss, 1.08 V and 100 C VCM is 0.645 V, so XM8 and XM8c share 0.27 V at the V1 high
* peak. vbcp puts XM7 and XM8 at about 77 mV of VSD there, 67 mV below their VDSsat,
* which leaves XM8c 53 mV of margin. Both sides sit in triode alike, and the long
* pMOS cascodes hold their VSD within 2 mV.
XM7c d7 vbcp n7 vdd sg13_lv_pmos w=22.4u l=0.7u ng=4  $ W/L 32 for low VDSsat, L for the output resistance over a triode XM8
XM7 n7 d7 vdd vdd sg13_lv_pmos w=9u l=0.45u ng=4     $ 4 um2 as before; W/L 20 holds the d7 pole in triode, higher adds noise
XM8 n8 d7 vdd vdd sg13_lv_pmos w=9u l=0.45u ng=4     $ matches XM7, mirror gain 1
XM8c out vbcp n8 vdd sg13_lv_pmos w=22.4u l=0.7u ng=4 $ matches XM7c, equal mirror VDS

.ends renpilot_ota
