* BDQFG current-mirror transconductor, Gm about 20 uS at tt on trim code 4
.subckt renpilot_ota vdd vss inp inn out vg vpr init vbt vbcn vbcp
* TAIL
* 4/3 of the core reference, long for common-mode rejection
XMt s vbt vdd vdd sg13_lv_pmos w=8u l=3u ng=2     $ L of XMb, so the 4/3 ratio holds

* INPUT PAIR
* The two halves have separate n-wells.
X1 d1 s inp vg vpr init vss renpilot_qfg
X2 d2 s inn vg vpr init vss renpilot_qfg

* NMOS MIRRORS
* Wide-swing cascodes on both sides hold the input and output devices at the VDS
* set by vbcn, so the mirror gain stays at 1 over the corners. The 19 kOhm rppd
* degeneration (0.035 V at 1.9 uA) takes a third of the current mismatch and of the
* thermal noise off the devices. More puts the diode pole below 40 MHz and takes
* VSD from the pair at the signal peak.
XM3c d1 vbcn n3 vss sg13_lv_nmos w=2u l=1u ng=2   $ at the current density of the XMdn replica
XM3 n3 d1 r3 vss sg13_lv_nmos w=1.5u l=1.5u ng=1  $ W/L 1 raises VGS for the input cascode when hot
XR3 r3 vss vss rppd w=0.5u l=36u b=0              $ 19 kOhm degeneration
XM5 n5 d1 r5 vss sg13_lv_nmos w=1.5u l=1.5u ng=1  $ matches XM3, mirror gain 1
XR5 r5 vss vss rppd w=0.5u l=36u b=0              $ matches XR3
XM5c out vbcn n5 vss sg13_lv_nmos w=2u l=1u ng=2  $ matches XM3c, equal mirror VDS

XM4c d2 vbcn n4 vss sg13_lv_nmos w=2u l=1u ng=2   $ as XM3c
XM4 n4 d2 r4 vss sg13_lv_nmos w=1.5u l=1.5u ng=1  $ as XM3
XR4 r4 vss vss rppd w=0.5u l=36u b=0              $ as XR3
XM6 n6 d2 r6 vss sg13_lv_nmos w=1.5u l=1.5u ng=1  $ matches XM4, mirror gain 1
XR6 r6 vss vss rppd w=0.5u l=36u b=0              $ matches XR4
XM6c d7 vbcn n6 vss sg13_lv_nmos w=2u l=1u ng=2   $ matches XM4c, equal mirror VDS

* PMOS MIRROR
* The output cascode must stay saturated at VCM + 168 mV with 1.08 V, so the mirror
* runs at about 0.11 V VSD when slow and cold, matched on both sides by XM7c.
XM7c d7 vbcp n7 vdd sg13_lv_pmos w=8u l=1u ng=2   $ wide, for a low VDSsat
XM7 n7 d7 vdd vdd sg13_lv_pmos w=2u l=1u ng=1     $ W/L 2 for low noise and a high mirror pole
XM8 n8 d7 vdd vdd sg13_lv_pmos w=2u l=1u ng=1     $ matches XM7, mirror gain 1
XM8c out vbcp n8 vdd sg13_lv_pmos w=8u l=1u ng=2  $ matches XM7c, equal mirror VDS

.ends renpilot_ota
