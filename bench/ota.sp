* transconductor: Gm above the QFG corner, output conductance, third-order term and excess phase
.option method=gear reltol=1e-4

* BIAS, TRIM CODE 3
Vdd vdd 0 {vdd}
Ib vdd ibias 2u
Rb vdd ibias 20meg
Rt0 vdd trim0 1k
Rt1 vdd trim1 1k
Rt2 0 trim2 1k
Xbias vdd 0 ibias trim0 trim1 trim2 vcm vg vpr icore ibuf renpilot_bias
XMf ibuf ibuf vdd vdd sg13_lv_pmos w=4u l=1u ng=2
Xmirror vdd 0 icore vbcn vbcp renpilot_mirror
Vinit initd 0 0
Rinit initd init 1k

* DIFFERENTIAL DRIVE ABOUT VCM, OUTPUT HELD AT VCM
Evp inp 0 vcm 0 1
Vd inpd inp dc 0 ac 1 sin(0 0.15 1meg)
Evn inn 0 vcm 0 1
Eo outd 0 vcm 0 1
Vo out outd dc 0
Xota vdd 0 inpd inn out vg vpr init icore vbcn vbcp renpilot_ota

.control
set wr_singlescale
dc Vo -0.05 0.05 0.005
wrdata ota_out.txt i(Vo)
ac dec 20 10k 100meg
wrdata ota_ac.txt mag(i(Vo)) 180/pi*cph(i(Vo))

* 150 mV peak at 1 MHz, OTA2's input at full scale; gates take it through their capacitors
tran 2n 6u 0 2n
linearize i(Vo)
wrdata ota_tran.txt i(Vo)
.endc
.end
