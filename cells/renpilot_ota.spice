* BDQFG current-mirror transconductor, Gm about 19.5 uS at tt on trim code 4
.subckt renpilot_ota vdd vss inp inn out vg vpr init vbt vbcn vbcp
* TAIL
* 1.2 times the core reference, long for common-mode rejection
XMt s vbt vdd vdd sg13_lv_pmos w=7.2u l=3u ng=2   $ L of XMb; 1.2 times its width keeps Gm with the lighter degeneration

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
XM3c d1 vbcn n3 vss sg13_lv_nmos w=8u l=1u ng=4   $ W/L 8, low VDSsat at the V1 low peak
XM3 n3 d1 r3 vss sg13_lv_nmos w=3u l=1.5u ng=2    $ twice the old area at W/L 2, more is below a 40 MHz pole
XR3 r3 vss vss rppd w=0.5u l=14u b=0              $ 7.4 kOhm degeneration
XM5 n5 d1 r5 vss sg13_lv_nmos w=3u l=1.5u ng=2    $ matches XM3, mirror gain 1
XR5 r5 vss vss rppd w=0.5u l=14u b=0              $ matches XR3
XM5c out vbcn n5 vss sg13_lv_nmos w=8u l=1u ng=4  $ matches XM3c, equal mirror VDS

XM4c d2 vbcn n4 vss sg13_lv_nmos w=8u l=1u ng=4   $ as XM3c
XM4 n4 d2 r4 vss sg13_lv_nmos w=3u l=1.5u ng=2    $ as XM3
XR4 r4 vss vss rppd w=0.5u l=14u b=0              $ as XR3
XM6 n6 d2 r6 vss sg13_lv_nmos w=3u l=1.5u ng=2    $ matches XM4, mirror gain 1
XR6 r6 vss vss rppd w=0.5u l=14u b=0              $ matches XR4
XM6c d7 vbcn n6 vss sg13_lv_nmos w=8u l=1u ng=4   $ matches XM4c, equal mirror VDS

* PMOS MIRROR
* XM7 and XM8 run at W/L 16 near weak inversion, so their VDSsat is about 0.14 V at
* ss and 100 C, and vbcp puts them 50 mV below it, matched on both sides by XM7c.
* That leaves the output cascode saturated at VCM + 168 mV with 1.08 V once VCM is
* near 0.55 V. A larger area at this density drops the d7 pole below 35 MHz.
XM7c d7 vbcp n7 vdd sg13_lv_pmos w=16u l=0.5u ng=4  $ W/L 32, low VDSsat and little gate area
XM7 n7 d7 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4     $ W/L 16 for headroom, 4 um2
XM8 n8 d7 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4     $ matches XM7, mirror gain 1
XM8c out vbcp n8 vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ matches XM7c, equal mirror VDS

.ends renpilot_ota
