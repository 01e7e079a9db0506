* quasi-floating gates: reset, quiescent junction bias and high-pass corner
.option method=gear reltol=1e-4
.include $ROOT/cells/renpilot_analog.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Ib vdd ibias 2u
Rb vdd ibias 20meg

* CONTROL DRIVERS, TRIM CODE 4, 1 MHZ RANGE
Rt0 0 trim0 1k
Rt1 0 trim1 1k
Rt2 vdd trim2 1k
Rrg 0 range 1k
Vinit initd 0 pwl(0 0 1u 0 1.001u {vdd} 11u {vdd} 11.001u 0)
Rinit initd init 1k

* SOURCE AND LOAD
Vsrc src 0 dc 0.6
Rsrc src vin 1k
Cload vout 0 2p

Xdut vin vout ibias range trim0 trim1 trim2 init vdd 0 renpilot_analog

* AC PROBES INTO EVERY QUASI-FLOATING GATE
Ip0 0 xdut.xcore.xota1.x1.g dc 0 ac 0
Ip1 0 xdut.xcore.xota1.x2.g dc 0 ac 0
Ip2 0 xdut.xcore.xota2.x1.g dc 0 ac 0
Ip3 0 xdut.xcore.xota2.x2.g dc 0 ac 0
Ip4 0 xdut.xbuf.xinp1.g dc 0 ac 0
Ip5 0 xdut.xbuf.xinp2.g dc 0 ac 0
Ip6 0 xdut.xbuf.xinn1.g dc 0 ac 0
Ip7 0 xdut.xbuf.xinn2.g dc 0 ac 0
Ip8 0 xdut.xbuf.xinp3.g dc 0 ac 0
Ip9 0 xdut.xbuf.xinp4.g dc 0 ac 0
Ip10 0 xdut.xbuf.xinn3.g dc 0 ac 0
Ip11 0 xdut.xbuf.xinn4.g dc 0 ac 0

.control
set wr_singlescale

* OPERATING POINT
op
let vg = v(xdut.vg)
wrdata op_gates.txt v(xdut.xcore.xota1.x1.g)-vg v(xdut.xcore.xota1.x2.g)-vg v(xdut.xcore.xota2.x1.g)-vg v(xdut.xcore.xota2.x2.g)-vg v(xdut.xbuf.xinp1.g)-vg v(xdut.xbuf.xinp2.g)-vg v(xdut.xbuf.xinn1.g)-vg v(xdut.xbuf.xinn2.g)-vg v(xdut.xbuf.xinp3.g)-vg v(xdut.xbuf.xinp4.g)-vg v(xdut.xbuf.xinn3.g)-vg v(xdut.xbuf.xinn4.g)-vg

* RESET, RELEASE AND SETTLED BIAS
tran 10n 30u 0 10n
linearize
let vg = v(xdut.vg)
wrdata tran_gates.txt v(xdut.xcore.xota1.x1.g)-vg v(xdut.xcore.xota1.x2.g)-vg v(xdut.xcore.xota2.x1.g)-vg v(xdut.xcore.xota2.x2.g)-vg v(xdut.xbuf.xinp1.g)-vg v(xdut.xbuf.xinp2.g)-vg v(xdut.xbuf.xinn1.g)-vg v(xdut.xbuf.xinn2.g)-vg v(xdut.xbuf.xinp3.g)-vg v(xdut.xbuf.xinp4.g)-vg v(xdut.xbuf.xinn3.g)-vg v(xdut.xbuf.xinn4.g)-vg
let s1 = v(xdut.xcore.xota1.s)
let s2 = v(xdut.xcore.xota2.s)
let s3 = v(xdut.xbuf.tail)
wrdata tran_junctions.txt s1-v(xdut.vcmf) s1-v(xdut.voutf) s2-v(xdut.v1) s2-v(xdut.voutf) s3-v(xdut.voutf) s3-v(vout)

* HIGH-PASS CORNER OF EACH GATE
alter Ip0 ac = 1
ac dec 20 1 10meg
wrdata ac_0.txt 180/pi*cph(v(xdut.xcore.xota1.x1.g))
alter Ip0 ac = 0
alter Ip1 ac = 1
ac dec 20 1 10meg
wrdata ac_1.txt 180/pi*cph(v(xdut.xcore.xota1.x2.g))
alter Ip1 ac = 0
alter Ip2 ac = 1
ac dec 20 1 10meg
wrdata ac_2.txt 180/pi*cph(v(xdut.xcore.xota2.x1.g))
alter Ip2 ac = 0
alter Ip3 ac = 1
ac dec 20 1 10meg
wrdata ac_3.txt 180/pi*cph(v(xdut.xcore.xota2.x2.g))
alter Ip3 ac = 0
alter Ip4 ac = 1
ac dec 20 1 10meg
wrdata ac_4.txt 180/pi*cph(v(xdut.xbuf.xinp1.g))
alter Ip4 ac = 0
alter Ip5 ac = 1
ac dec 20 1 10meg
wrdata ac_5.txt 180/pi*cph(v(xdut.xbuf.xinp2.g))
alter Ip5 ac = 0
alter Ip6 ac = 1
ac dec 20 1 10meg
wrdata ac_6.txt 180/pi*cph(v(xdut.xbuf.xinn1.g))
alter Ip6 ac = 0
alter Ip7 ac = 1
ac dec 20 1 10meg
wrdata ac_7.txt 180/pi*cph(v(xdut.xbuf.xinn2.g))
alter Ip7 ac = 0
alter Ip8 ac = 1
ac dec 20 1 10meg
wrdata ac_8.txt 180/pi*cph(v(xdut.xbuf.xinp3.g))
alter Ip8 ac = 0
alter Ip9 ac = 1
ac dec 20 1 10meg
wrdata ac_9.txt 180/pi*cph(v(xdut.xbuf.xinp4.g))
alter Ip9 ac = 0
alter Ip10 ac = 1
ac dec 20 1 10meg
wrdata ac_10.txt 180/pi*cph(v(xdut.xbuf.xinn3.g))
alter Ip10 ac = 0
alter Ip11 ac = 1
ac dec 20 1 10meg
wrdata ac_11.txt 180/pi*cph(v(xdut.xbuf.xinn4.g))
alter Ip11 ac = 0
.endc
.end
