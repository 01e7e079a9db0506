* transconductor: Gm above the QFG corner, output conductance, third-order term and excess phase
.option method=gear reltol=1e-4

* BIAS, TRIM CODE 4, THE TYPICAL CHOICE
Vdd vdd 0 {vdd}
Ib vdd ibias 2u
Rb vdd ibias 20meg
Rt0 0 trim0 1k
Rt1 0 trim1 1k
Rt2 vdd trim2 1k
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

* MIRROR VDS AT THE OPERATING POINT
op
let mirror = vector(3)
let mirror[0] = abs(@n.xota.xm3.nsg13_lv_nmos[vds] - @n.xota.xm5.nsg13_lv_nmos[vds])
let mirror[1] = abs(@n.xota.xm4.nsg13_lv_nmos[vds] - @n.xota.xm6.nsg13_lv_nmos[vds])
let mirror[2] = abs(@n.xota.xm7.nsg13_lv_pmos[vds] - @n.xota.xm8.nsg13_lv_pmos[vds])
let mirror_vds_mismatch_mv = 1e3 * vecmax(mirror)
print mirror_vds_mismatch_mv

* CASCODE MARGIN AT THE V1 PEAK
* V1 swings 168 mV from VCM at 150 mVpp in; the output is held at each peak in turn.
alter Vo dc = 0.168
op
let margin = vector(6)
let margin[0] = abs(@n.xota.xm3c.nsg13_lv_nmos[vds]) - @n.xota.xm3c.nsg13_lv_nmos[vdss]
let margin[1] = abs(@n.xota.xm4c.nsg13_lv_nmos[vds]) - @n.xota.xm4c.nsg13_lv_nmos[vdss]
let margin[2] = abs(@n.xota.xm5c.nsg13_lv_nmos[vds]) - @n.xota.xm5c.nsg13_lv_nmos[vdss]
let margin[3] = abs(@n.xota.xm6c.nsg13_lv_nmos[vds]) - @n.xota.xm6c.nsg13_lv_nmos[vdss]
let margin[4] = abs(@n.xota.xm7c.nsg13_lv_pmos[vds]) - @n.xota.xm7c.nsg13_lv_pmos[vdss]
let margin[5] = abs(@n.xota.xm8c.nsg13_lv_pmos[vds]) - @n.xota.xm8c.nsg13_lv_pmos[vdss]
let least = vecmin(margin)
set high = $&least

alter Vo dc = -0.168
op
let margin = vector(6)
let margin[0] = abs(@n.xota.xm3c.nsg13_lv_nmos[vds]) - @n.xota.xm3c.nsg13_lv_nmos[vdss]
let margin[1] = abs(@n.xota.xm4c.nsg13_lv_nmos[vds]) - @n.xota.xm4c.nsg13_lv_nmos[vdss]
let margin[2] = abs(@n.xota.xm5c.nsg13_lv_nmos[vds]) - @n.xota.xm5c.nsg13_lv_nmos[vdss]
let margin[3] = abs(@n.xota.xm6c.nsg13_lv_nmos[vds]) - @n.xota.xm6c.nsg13_lv_nmos[vdss]
let margin[4] = abs(@n.xota.xm7c.nsg13_lv_pmos[vds]) - @n.xota.xm7c.nsg13_lv_pmos[vdss]
let margin[5] = abs(@n.xota.xm8c.nsg13_lv_pmos[vds]) - @n.xota.xm8c.nsg13_lv_pmos[vdss]
let least = vecmin(margin)
set low = $&least

alter Vo dc = 0
let both = vector(2)
let both[0] = $high
let both[1] = $low
let cascode_margin_mv = 1e3 * vecmin(both)
print cascode_margin_mv
.endc
.end
