* pseudo-resistor at full-scale swing: current ratio and cycle-averaged gate shift
.option method=gear reltol=1e-4

* BIAS, TRIM CODE 4, THE TYPICAL CHOICE
Vdd vdd 0 {vdd}
Ib vdd ibias 2u
Rb vdd ibias 20meg
Rt0 0 trim0 1k
Rt1 0 trim1 1k
Rt2 vdd trim2 1k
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

* MIDDLE NODE'S N-WELL JUNCTION
* The drawn well (12.5 um2, 14.2 um of edge) from the kit's diode models, which the
* corner header loads. The cell carries none, since signoff takes no ddnwpsub in a cell.
XDm xp.m 0 ddnwpsub ab=12.5060p pb=14.1600u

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

* 1 MHz swing, read once the middle node and the device gates have settled
* Their DC drifts for a few hundred us at tt and fast_hot after the swing starts,
* because the 5 um couplers hang on gigaohm devices, so the last 5 us of a 600 us
* record are compared with 5 us taken 100 us earlier.
save i(Vb)
tran 5n 600u 0 5n

* Means are taken from the integral over whole periods on the 5 ns grid, because
* meas avg is off by one sample of the 17 nA capacitive current, about 17 pA.
linearize i(Vb)
let charge = integ(i(Vb))
let imean = (charge[120000] - charge[119000]) / 5u
let iearly = (charge[100000] - charge[99000]) / 5u
let iplus = i(Vb)[119850]
let iminus = i(Vb)[119950]
let ratio = abs(iplus / iminus)
let both = vector(2)
let both[0] = ratio
let both[1] = 1 / ratio
let ratio_worst = vecmax(both)
let shift = abs(imean) * $rdc * 1e9 * 1e3
let drift = abs(imean - iearly) * $rdc * 1e9 * 1e3
let grid = abs(time[120000] - 600u)
if grid > 1n
  echo "pseudo-resistor: the record is not on the 5 ns grid, so no figure is given"
else
if drift < 0.25 * shift + 0.5
  let pres_ratio = ratio_worst
  let pres_shift_mv = shift
  let pres_drift_mv = drift
  print pres_ratio pres_shift_mv pres_drift_mv
else
  echo "pseudo-resistor: the gate current still drifts, so no figure is given"
  print drift shift
end
end
.endc
.end
