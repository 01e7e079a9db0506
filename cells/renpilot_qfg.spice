* bulk-driven quasi-floating-gate pMOS, one pair half
.subckt renpilot_qfg d s in vg vpr init vss
* PAIR HALF
XM d g s in sg13_lv_pmos w=4u l=0.5u ng=2           $ W/L 8 keeps VG high enough for the pseudo-resistor bias

* GATE COUPLING
* k = Cc/(Cc+Cs+Cgg) is 0.29 measured at the gate, the ratio the bias loop's replica
* assumes. Bottom plates (minus) are on the driven well and on vss, so their
* parasitic stays off the gate.
XCc g in cap_cmim w=9u l=9u                         $ sets k with XCs
XCs g vss cap_cmim w=14u l=14u                      $ gate node near 0.44 pF against the reset charge

* DC PATH AND RESET
XR vg g vpr init vss renpilot_pres
XMi g init vg vss sg13_lv_nmos w=0.15u l=0.5u ng=1  $ short and narrow, about 1 fC at release
.ends renpilot_qfg
