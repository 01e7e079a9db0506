* BDQFG current-mirror transconductor, Gm about 12.6 uS at mid trim
.subckt renpilot_ota vdd vss inp inn out vg vpr init vbt vbcn vbcp
* tail, 4/3 of the core reference so Gm meets f0 at mid trim with the bank parasitics,
* long for common-mode rejection
XMt s vbt vdd vdd sg13_lv_pmos w=8u l=3u ng=2

* input pair, separate n-wells
X1 d1 s inp vg vpr init vss renpilot_qfg
X2 d2 s inn vg vpr init vss renpilot_qfg

* nMOS mirrors, W/L 2: low enough gm for noise, VGS low enough for the pair's VSD
* when slow and cold
XM3 d1 d1 vss vss sg13_lv_nmos w=2u l=1u ng=1
XM5 n5 d1 vss vss sg13_lv_nmos w=2u l=1u ng=1
XM4 d2 d2 vss vss sg13_lv_nmos w=2u l=1u ng=1
XM6 n6 d2 vss vss sg13_lv_nmos w=2u l=1u ng=1

* cascodes, for Gm/go above 100 and a matched mirror
XM5c out vbcn n5 vss sg13_lv_nmos w=4u l=1u ng=2
XM6c d7 vbcn n6 vss sg13_lv_nmos w=4u l=1u ng=2
XM8c out vbcp n8 vdd sg13_lv_pmos w=8u l=1u ng=2

* pMOS mirror to the output, W/L 2: a wide one in weak inversion was OTA1's
* largest noise source
XM7 d7 d7 vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XM8 n8 d7 vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* wire estimates
.ends renpilot_ota
