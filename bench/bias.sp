renpilot_bias block bench
.include cells/renpilot_bias.spice
.option method=gear reltol=1e-4

* SUPPLY AND IBIAS FEED
Vdd vdd 0 {vdd} ac 1
Vblk vdd vddb 0
Iib vdd ibias 2u
Rib vdd ibias 20Meg

* TRIM DRIVERS
Rt0h trim0 vdd 1e12
Rt0l trim0 0 1k
Rt1h trim1 vdd 1e12
Rt1l trim1 0 1k
Rt2h trim2 vdd 1e12
Rt2l trim2 0 1k

* LOADS
* The diodes that take these currents in the filter, XMb of renpilot_mirror and XMref
* of renpilot_buffer, so the cascodes above them see their drains' real voltage.
Vic vdd icl 0
XLc icore icore icl icl sg13_lv_pmos w=6u l=3u ng=2
Vib vdd ibl 0
XLb ibuf ibuf ibl ibl sg13_lv_pmos w=4u l=1u ng=2

XB vddb 0 ibias trim0 trim1 trim2 vcm vg vpr icore ibuf renpilot_bias

* PSEUDO-RESISTOR PROBE
* INIT stays high so the probe's gate sits at vpr, as it does when INIT is released.
Vstep pb vg 0
Rinit pinit vdd 1k
XP vg pb vpr pinit 0 renpilot_pres


.control
set noaskquit

* TRIM SWEEP
set prev = 0
set step = 0
let code = 0
while code < 8
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4)
  if b0 > 0.5
    alter rt0h = 1k
    alter rt0l = 1e12
  else
    alter rt0h = 1e12
    alter rt0l = 1k
  end
  if b1 > 0.5
    alter rt1h = 1k
    alter rt1l = 1e12
  else
    alter rt1h = 1e12
    alter rt1l = 1k
  end
  if b2 > 0.5
    alter rt2h = 1k
    alter rt2l = 1e12
  else
    alter rt2h = 1e12
    alter rt2l = 1k
  end
  op
  set k = $&code
  let ic = 1e6 * i(vic)
  echo "icore_ua_k$k = $&ic"
  if code > 0.5
    let ratio = ic / $prev
    if ratio > $step
      set step = "$&ratio"
    end
  end
  set prev = "$&ic"
  let code = code + 1
end
echo "trim_ratio_max_step = $step"

* OPERATING POINT AT CODE 4, THE TYPICAL CHOICE
alter rt0h = 1e12
alter rt0l = 1k
alter rt1h = 1e12
alter rt1l = 1k
alter rt2h = 1k
alter rt2l = 1e12
alter vstep dc = 1m
op
let vcm_v = v(vcm)
let vg_v = v(vg)
let vpr_v = v(vpr)
let ibuf_ua = 1e6 * i(vib)
let supply_ua = 1e6 * (i(vblk) + 2u + (v(vdd) - v(ibias)) / 20e6)
print vcm_v vg_v vpr_v ibuf_ua supply_ua
* The probe steps 1 mV each way (5 mV left no operating point at slow_cold) and
* carries femtoamperes there, so the current tolerance is
* tightened for these two points only.
option abstol=1e-15
op
set iup = "$&i(vstep)"
alter vstep dc = -1m
op
let pres_gohm = abs(2m / ($iup - i(vstep))) / 1e9
print pres_gohm
option abstol=1e-12

* CASCODE MARGINS AND COPY VDS AT CODE 4
alter vstep dc = 0
op
let least = 1
set least_dev = none
foreach dev xm4c xmpnc xmcpc xmic xmcnd xmc1 xmc2 xmc3 xmcbd
  let margin = abs(@n.xb.{$dev}.nsg13_lv_nmos[vds]) - @n.xb.{$dev}.nsg13_lv_nmos[vdss]
  if margin < least
    let least = margin
    set least_dev = $dev
  end
end
foreach dev xmq1 xmq2 xmr0c xmcnq xmcbq
  let margin = abs(@n.xb.{$dev}.nsg13_lv_pmos[vds]) - @n.xb.{$dev}.nsg13_lv_pmos[vdss]
  if margin < least
    let least = margin
    set least_dev = $dev
  end
end
let cascode_margin_mv = 1e3 * least
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "cascode_margin_device = $least_dev"

* COPIES AGAINST THEIR DIODE
* From the drain nodes, since each vn unit is two devices in series. Every
* device named is the upper one of its unit, or the copy itself.
let worst = 0
set worst_dev = none
let diff = abs(v(xb.n4) - v(xb.vn))
if diff > worst
  let worst = diff
  set worst_dev = "xm4 against xm3"
end
let diff = abs(v(xb.npm) - v(xb.vn))
if diff > worst
  let worst = diff
  set worst_dev = "xmpn against xm3"
end
let diff = abs(v(xb.icm) - v(xb.vn))
if diff > worst
  let worst = diff
  set worst_dev = "xmc0 against xm3"
end
let diff = abs(v(vg) - v(xb.vn))
if diff > worst
  let worst = diff
  set worst_dev = "xmg0 against xm3"
end
let diff = abs(v(xb.vcq) - v(xb.vn))
if diff > worst
  let worst = diff
  set worst_dev = "xmcqn against xm3"
end
let diff = abs(v(xb.ncn) - v(xb.vn))
if diff > worst
  let worst = diff
  set worst_dev = "xmcnb against xm3"
end
let diff = abs(v(xb.nb1) - v(xb.nbt))
if diff > worst
  let worst = diff
  set worst_dev = "xmo1 against xmb0"
end
let diff = abs(v(xb.nb2) - v(xb.nbt))
if diff > worst
  let worst = diff
  set worst_dev = "xmo2 against xmb0"
end
let diff = abs(v(xb.ncb) - v(xb.nbt))
if diff > worst
  let worst = diff
  set worst_dev = "xmcbb against xmb0"
end
let diff = abs(v(xb.nb3) - v(xb.nbt))
if diff > worst
  let worst = diff
  set worst_dev = "xmo3 against xmb0"
end
let diff = abs(v(xb.prc) - v(xb.pp))
if diff > worst
  let worst = diff
  set worst_dev = "xmr0 against xmpm"
end
let diff = abs(v(xb.ncp0) - v(xb.pp))
if diff > worst
  let worst = diff
  set worst_dev = "xmcnp against xmpm"
end
let diff = abs(v(xb.pm1) - v(xb.pm0))
if diff > worst
  let worst = diff
  set worst_dev = "xmp1 against xmpd"
end
let diff = abs(v(xb.pm2) - v(xb.pm0))
if diff > worst
  let worst = diff
  set worst_dev = "xmp2 against xmpd"
end
let diff = abs(v(xb.ncb0) - v(xb.pr0))
if diff > worst
  let worst = diff
  set worst_dev = "xmcbp against xmcbr"
end
let copy_vds_mv = 1e3 * worst
echo "copy_vds_mv = $&copy_vds_mv"
echo "copy_vds_device = $worst_dev"

* SUPPLY TO VCM
alter vstep dc = 0
ac dec 20 10k 2meg
let gain = vdb(vcm)
meas ac vcm_vdd_db max gain

* SUPPLY TO VCM AT 1.2 V AND 100 C
alter vdd dc = 1.2
option temp = 100
op
ac dec 20 10k 2meg
let gain = vdb(vcm)
meas ac vcm_vdd_hot_db max gain
.endc
.end
