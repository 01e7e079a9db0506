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
* Each copy against its own diode; the largest difference is printed with its copy.
op
let mirror_vds_mismatch_mv = 0
set mirror_device = none
let difference = 1e3 * abs(abs(@n.xota.xm3.nsg13_lv_nmos[vds]) - abs(@n.xota.xm5.nsg13_lv_nmos[vds]))
if difference >= mirror_vds_mismatch_mv
  let mirror_vds_mismatch_mv = difference
  set mirror_device = xm5
end
let difference = 1e3 * abs(abs(@n.xota.xm4.nsg13_lv_nmos[vds]) - abs(@n.xota.xm6.nsg13_lv_nmos[vds]))
if difference >= mirror_vds_mismatch_mv
  let mirror_vds_mismatch_mv = difference
  set mirror_device = xm6
end
let difference = 1e3 * abs(abs(@n.xota.xm7.nsg13_lv_pmos[vds]) - abs(@n.xota.xm8.nsg13_lv_pmos[vds]))
if difference >= mirror_vds_mismatch_mv
  let mirror_vds_mismatch_mv = difference
  set mirror_device = xm8
end
print mirror_vds_mismatch_mv
echo "mirror VDS difference largest on $mirror_device"

* CASCODE MARGIN AT THE V1 PEAKS
* V1 swings 168 mV from VCM at 150 mVpp in; the output is held at each peak in turn.
* The copies' cascodes must stay saturated. The input cascodes sit inside their diode's
* loop and may enter triode, which the mirror VDS difference then shows, so their
* margin is printed apart.
set copies = 1e9
set inputs = 1e9
set cascode_device = none
set loop_device = none
alter Vo dc = 0.168
op
let margin = 1e3 * (abs(@n.xota.xm5c.nsg13_lv_nmos[vds]) - @n.xota.xm5c.nsg13_lv_nmos[vdss])
if margin < $copies
  set copies = $&margin
  set cascode_device = "xm5c at the high peak"
end
let margin = 1e3 * (abs(@n.xota.xm6c.nsg13_lv_nmos[vds]) - @n.xota.xm6c.nsg13_lv_nmos[vdss])
if margin < $copies
  set copies = $&margin
  set cascode_device = "xm6c at the high peak"
end
let margin = 1e3 * (abs(@n.xota.xm8c.nsg13_lv_pmos[vds]) - @n.xota.xm8c.nsg13_lv_pmos[vdss])
if margin < $copies
  set copies = $&margin
  set cascode_device = "xm8c at the high peak"
end
let margin = 1e3 * (abs(@n.xota.xm3c.nsg13_lv_nmos[vds]) - @n.xota.xm3c.nsg13_lv_nmos[vdss])
if margin < $inputs
  set inputs = $&margin
  set loop_device = "xm3c at the high peak"
end
let margin = 1e3 * (abs(@n.xota.xm4c.nsg13_lv_nmos[vds]) - @n.xota.xm4c.nsg13_lv_nmos[vdss])
if margin < $inputs
  set inputs = $&margin
  set loop_device = "xm4c at the high peak"
end
let margin = 1e3 * (abs(@n.xota.xm7c.nsg13_lv_pmos[vds]) - @n.xota.xm7c.nsg13_lv_pmos[vdss])
if margin < $inputs
  set inputs = $&margin
  set loop_device = "xm7c at the high peak"
end
alter Vo dc = -0.168
op
let margin = 1e3 * (abs(@n.xota.xm5c.nsg13_lv_nmos[vds]) - @n.xota.xm5c.nsg13_lv_nmos[vdss])
if margin < $copies
  set copies = $&margin
  set cascode_device = "xm5c at the low peak"
end
let margin = 1e3 * (abs(@n.xota.xm6c.nsg13_lv_nmos[vds]) - @n.xota.xm6c.nsg13_lv_nmos[vdss])
if margin < $copies
  set copies = $&margin
  set cascode_device = "xm6c at the low peak"
end
let margin = 1e3 * (abs(@n.xota.xm8c.nsg13_lv_pmos[vds]) - @n.xota.xm8c.nsg13_lv_pmos[vdss])
if margin < $copies
  set copies = $&margin
  set cascode_device = "xm8c at the low peak"
end
let margin = 1e3 * (abs(@n.xota.xm3c.nsg13_lv_nmos[vds]) - @n.xota.xm3c.nsg13_lv_nmos[vdss])
if margin < $inputs
  set inputs = $&margin
  set loop_device = "xm3c at the low peak"
end
let margin = 1e3 * (abs(@n.xota.xm4c.nsg13_lv_nmos[vds]) - @n.xota.xm4c.nsg13_lv_nmos[vdss])
if margin < $inputs
  set inputs = $&margin
  set loop_device = "xm4c at the low peak"
end
let margin = 1e3 * (abs(@n.xota.xm7c.nsg13_lv_pmos[vds]) - @n.xota.xm7c.nsg13_lv_pmos[vdss])
if margin < $inputs
  set inputs = $&margin
  set loop_device = "xm7c at the low peak"
end
alter Vo dc = 0
let cascode_margin_mv = $copies
let loop_margin_mv = $inputs
print cascode_margin_mv loop_margin_mv
echo "cascode margin least on $cascode_device"
echo "input cascode margin least on $loop_device"
.endc
.end
