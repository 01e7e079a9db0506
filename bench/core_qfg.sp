* renpilot_core alone: bulk-to-gate high-pass corner of every quasi-floating gate
.include $ROOT/cells/renpilot_bias.spice
.include $ROOT/cells/renpilot_vcmfilter.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Ib vdd ibias 2u
Rb vdd ibias 20meg

* TRIM CODE 4, INIT LOW FOR THE ANALYSES
Rt0 0 trim0 1k
Rt1 0 trim1 1k
Rt2 vdd trim2 1k
Vinit initd 0 dc 0
Rinit initd init 1k

* BIAS, AS IN THE FILTER
Xbias vdd 0 ibias trim0 trim1 trim2 vcm vg vpr icore ibuf renpilot_bias
XLb ibuf ibuf vdd vdd sg13_lv_pmos w=2u l=2u
Xfilt vcm vcmf init 0 renpilot_vcmfilter

* C1 AND C2 OF THE 1 MHZ RANGE, VIN FROM 1 KOHM
Vsrc src 0 dc 0.6
Rsrc src vin 1k
XC1a v1 vin cap_cmim w=18.26u l=18.26u
XC1b v1 vin cap_cmim w=18.26u l=18.26u
XC2a voutf 0 cap_cmim w=36.52u l=36.52u
XC2b voutf 0 cap_cmim w=36.52u l=36.52u

Xdut vdd 0 vcmf v1 voutf vg vpr init icore renpilot_core

* AC PROBES INTO EVERY QUASI-FLOATING GATE
Ip0 0 xdut.xota1.x1.g dc 0 ac 0
Ip1 0 xdut.xota1.x2.g dc 0 ac 0
Ip2 0 xdut.xota2.x1.g dc 0 ac 0
Ip3 0 xdut.xota2.x2.g dc 0 ac 0

* AC DRIVES OF THE PAIR INPUTS, FOR THE COUPLING RATIO
* Each input hangs on its own source through a capacitor that is raised to 1 F for the
* coupling runs alone, so the inputs not driven are held at AC ground there while the
* DC state and the other analyses see no load.
Vk0 k0 0 dc 0 ac 0
Vk1 k1 0 dc 0 ac 0
Vk2 k2 0 dc 0 ac 0
Ck0 vcmf k0 1e-18
Ck1 v1 k1 1e-18
Ck2 voutf k2 1e-18

.control
set wr_singlescale

* OPERATING POINT FROM THE SETTLED POWER-UP STATE
op
let vg = v(vg)
wrdata op_gates.txt v(xdut.xota1.x1.g)-vg v(xdut.xota1.x2.g)-vg v(xdut.xota2.x1.g)-vg v(xdut.xota2.x2.g)-vg

* COUPLING RATIO OF EACH PAIR HALF
* Each input is driven alone at 100 kHz, well above the gates' corner, with the other
* two held. A current into the closed filter moved the other inputs as well, and the
* tails' movement put the second halves' ratios 13% apart at fast_hot.
alter Ck0 = 1
alter Ck1 = 1
alter Ck2 = 1
alter Vk0 ac = 1
ac lin 1 100k 100k
wrdata coupling_0.txt mag(v(xdut.xota1.x1.g)) mag(v(xdut.xota1.x2.g)) mag(v(xdut.xota2.x1.g)) mag(v(xdut.xota2.x2.g)) mag(v(vcmf)) mag(v(v1)) mag(v(voutf))
alter Vk0 ac = 0
alter Vk1 ac = 1
ac lin 1 100k 100k
wrdata coupling_1.txt mag(v(xdut.xota1.x1.g)) mag(v(xdut.xota1.x2.g)) mag(v(xdut.xota2.x1.g)) mag(v(xdut.xota2.x2.g)) mag(v(vcmf)) mag(v(v1)) mag(v(voutf))
alter Vk1 ac = 0
alter Vk2 ac = 1
ac lin 1 100k 100k
wrdata coupling_2.txt mag(v(xdut.xota1.x1.g)) mag(v(xdut.xota1.x2.g)) mag(v(xdut.xota2.x1.g)) mag(v(xdut.xota2.x2.g)) mag(v(vcmf)) mag(v(v1)) mag(v(voutf))
alter Vk2 ac = 0
alter Ck0 = 1e-18
alter Ck1 = 1e-18
alter Ck2 = 1e-18

* PHASE OF EACH GATE AGAINST ITS INJECTED CURRENT
alter Ip0 ac = 1
ac dec 20 1 10meg
wrdata ac_0.txt 180/pi*cph(v(xdut.xota1.x1.g))
alter Ip0 ac = 0
alter Ip1 ac = 1
ac dec 20 1 10meg
wrdata ac_1.txt 180/pi*cph(v(xdut.xota1.x2.g))
alter Ip1 ac = 0
alter Ip2 ac = 1
ac dec 20 1 10meg
wrdata ac_2.txt 180/pi*cph(v(xdut.xota2.x1.g))
alter Ip2 ac = 0
alter Ip3 ac = 1
ac dec 20 1 10meg
wrdata ac_3.txt 180/pi*cph(v(xdut.xota2.x2.g))
alter Ip3 ac = 0
.endc
.end
