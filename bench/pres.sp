* pseudo-resistor at full-scale swing: current ratio and cycle-averaged gate shift
.option method=gear reltol=1e-4

* BIAS
Vdd vdd 0 {vdd}
Ib vdd ibias 2u
Rb vdd ibias 20meg
Rt0 vdd trim0 1k
Rt1 vdd trim1 1k
Rt2 0 trim2 1k
Xbias vdd 0 ibias trim0 trim1 trim2 vcm vg vpr icore ibuf renpilot_bias
XMc icore icore vdd vdd sg13_lv_pmos w=6u l=3u ng=2
XMf ibuf ibuf vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* PSEUDO-RESISTOR
* The gate end swings 134 mV peak about VG, OTA2's in+ gate at 150 mVpp input.
Va vg a 0
Esw b0 0 vg 0 1
Vb b b0 dc 0 sin(0 0.134 1meg)
Vinit initd 0 0
Rinit initd init 1k
Xp a b vpr init 0 renpilot_pres

.control
* small-signal resistance with the gate side 1 mV either way
op
let r0 = v(vg)
alter Vb dc = 0.001
op
let iup = i(Vb)
set iu = $&iup
alter Vb dc = -0.001
op
let idown = i(Vb)
let pres_gohm = abs(0.002 / ($iu - idown)) / 1e9
set rdc = $&pres_gohm
print pres_gohm
alter Vb dc = 0

* 1 MHz swing: channel current at the two peaks, where the capacitive current is zero
tran 2n 8u 0 2n
meas tran iplus find i(Vb) at=7.25u
meas tran iminus find i(Vb) at=7.75u
meas tran imean avg i(Vb) from=6u to=8u
let ratio = abs(iplus / iminus)
let both = vector(2)
let both[0] = ratio
let both[1] = 1 / ratio
let pres_ratio = vecmax(both)
let pres_shift_mv = abs(imean) * $rdc * 1e9 * 1e3
print pres_ratio pres_shift_mv
.endc
.end
