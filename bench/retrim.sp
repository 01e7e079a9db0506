* trim load after INIT: quasi-floating gates against the new VG

* SUPPLY RAMP AND REFERENCE
Vdd vdd 0 pwl(0 0 5u {vdd})
Ib1 vdd ibias1 2u
Rb1 vdd ibias1 20meg
Ib2 vdd ibias2 2u
Rb2 vdd ibias2 20meg

* TRIM LOAD, CODE 0 TO CODE 6 AT 60 US
Vhi hi 0 pwl(0 0 60u 0 60.001u {vdd})
Rt0 0 trim0 1k
Rt1 hi trim1 1k
Rt2 hi trim2 1k
Rrg 0 range 1k

* INIT AT POWER-UP ONLY, AND AGAIN AFTER THE TRIM LOAD
Vinit1 initd1 0 pwl(0 0 5u {vdd} 45u {vdd} 45.001u 0)
Vinit2 initd2 0 pwl(0 0 5u {vdd} 45u {vdd} 45.001u 0 61u 0 61.001u {vdd} 101u {vdd} 101.001u 0)
Rinit1 initd1 init1 1k
Rinit2 initd2 init2 1k

* SOURCES AND LOADS
Vsrc src 0 dc 0.6
Rsrc1 src vin1 1k
Rsrc2 src vin2 1k
Cload1 vout1 0 2p
Cload2 vout2 0 2p

Xdut1 vin1 vout1 ibias1 range trim0 trim1 trim2 init1 vdd 0 renpilot_analog
Xdut2 vin2 vout2 ibias2 range trim0 trim1 trim2 init2 vdd 0 renpilot_analog

.control
set wr_singlescale
tran 20n 130u 0 20n
linearize
wrdata once.txt v(xdut1.xcore.xota1.x1.g)-v(xdut1.vg) v(xdut1.xcore.xota1.x2.g)-v(xdut1.vg) v(xdut1.xcore.xota2.x1.g)-v(xdut1.vg) v(xdut1.xcore.xota2.x2.g)-v(xdut1.vg) v(xdut1.xbuf.xinp1.g)-v(xdut1.vg) v(xdut1.xbuf.xinp2.g)-v(xdut1.vg) v(xdut1.xbuf.xinn1.g)-v(xdut1.vg) v(xdut1.xbuf.xinn2.g)-v(xdut1.vg) v(xdut1.xbuf.xinp3.g)-v(xdut1.vg) v(xdut1.xbuf.xinp4.g)-v(xdut1.vg) v(xdut1.xbuf.xinn3.g)-v(xdut1.vg) v(xdut1.xbuf.xinn4.g)-v(xdut1.vg)
wrdata again.txt v(xdut2.xcore.xota1.x1.g)-v(xdut2.vg) v(xdut2.xcore.xota1.x2.g)-v(xdut2.vg) v(xdut2.xcore.xota2.x1.g)-v(xdut2.vg) v(xdut2.xcore.xota2.x2.g)-v(xdut2.vg) v(xdut2.xbuf.xinp1.g)-v(xdut2.vg) v(xdut2.xbuf.xinp2.g)-v(xdut2.vg) v(xdut2.xbuf.xinn1.g)-v(xdut2.vg) v(xdut2.xbuf.xinn2.g)-v(xdut2.vg) v(xdut2.xbuf.xinp3.g)-v(xdut2.vg) v(xdut2.xbuf.xinp4.g)-v(xdut2.vg) v(xdut2.xbuf.xinn3.g)-v(xdut2.vg) v(xdut2.xbuf.xinn4.g)-v(xdut2.vg)
.endc
.end
