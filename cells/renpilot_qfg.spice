* bulk-driven quasi-floating-gate pMOS, one pair half
.subckt renpilot_qfg d s in vg vpr init vss
* pair half, W/L 8 keeps VG high enough for the pseudo-resistor bias
XM d g s in sg13_lv_pmos w=4u l=0.5u ng=2

* gate coupling, k = Cc/(Cc+Cs+Cgg) near 0.25 for Gm = 12.6 uS at 2 uA a half
* bottom plates (minus) on the driven well and on vss, so their parasitic stays off the gate
XCc g in cap_cmim w=9u l=9u
XCs g vss cap_cmim w=14u l=14u
Cpc in vss 2.4f ; estimate, XCc bottom plate, 2%
Cwn in vss 7f ; estimate, n-well of XM, 15 um2 and 15 um of edge on the kit's n-well diode

* DC path and reset
XR vg g vpr init vss renpilot_pres
* short narrow reset switch keeps the release charge near 1 fC, about 2 mV on the gate
XMi g init vg vss sg13_lv_nmos w=0.15u l=0.5u ng=1
.ends renpilot_qfg
