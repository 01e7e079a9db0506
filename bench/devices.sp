* pair-half gate current and pseudo-resistor I-V
.option method=gear reltol=1e-4
* 1 fS from every node, not the benches' 1 pS: that would add 0.2 pA to the measured
* gate current, while 1 fS adds 0.2 fA and still lets the cold points converge
.option rshunt=1e15

* PAIR HALF AT 1.5 UA
* The replica sets VG for the pair current; the measured device copies it with its drain at 0.35 V.
Vs s 0 0.6
Ir g 0 1.5u
XMr g g s s sg13_lv_pmos w=4u l=0.5u ng=2
Vgm g gm 0
Vd d 0 0.35
XMp d gm s s sg13_lv_pmos w=4u l=0.5u ng=2

* PSEUDO-RESISTOR ABOUT VG
Vva va 0 0.2
Vvb vb 0 0.2
Vpr pr 0 0.2
* INIT high ties the device gates to VPR through the reset switch, so the DC sweep
* holds them exactly there instead of at a node set by leakage
Vini ini 0 1.2
XP va vb pr ini 0 renpilot_pres

.control
op
let ig_pa = abs(i(Vgm)) * 1e12
let vg_v = v(g)
print vg_v ig_pa
set vg = $&vg_v

* VPR below VG by 0, 100, 200 and 300 mV
foreach shift 0 100 200 300
  alter Vva dc = $vg
  alter Vpr dc = $vg - $shift / 1000
  alter Vvb dc = $vg + 0.134
  op
  let iplus = abs(i(Vvb))
  set ip = $&iplus
  alter Vvb dc = $vg - 0.134
  op
  let iminus = abs(i(Vvb))
  set im = $&iminus
  alter Vvb dc = $vg + 0.001
  op
  let iup = i(Vvb)
  set iu = $&iup
  alter Vvb dc = $vg - 0.001
  op
  let idown = i(Vvb)
  let r_gohm = abs(0.002 / ($iu - idown)) / 1e9
  let ratio = $ip / $im
  let ip_pa = $ip * 1e12
  let im_pa = $im * 1e12
  echo "pres_plus_pa_$shift = $&ip_pa"
  echo "pres_minus_pa_$shift = $&im_pa"
  echo "pres_ratio_$shift = $&ratio"
  echo "pres_gohm_$shift = $&r_gohm"
end
.endc
.end
