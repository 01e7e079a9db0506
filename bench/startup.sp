renpilot_bias start-up from a supply ramp
.include cells/renpilot_bias.spice
.option method=gear reltol=1e-4

* SUPPLY RAMP AND IBIAS FEED
Vdd vdd 0 pwl(0 0 5u {vdd})
Vblk vdd vddb 0
Iib vdd ibias 2u
Rib vdd ibias 20Meg

* TRIM LOW
Rt0 trim0 0 1k
Rt1 trim1 0 1k
Rt2 trim2 0 1k

* LOADS
XLc icore icore vdd vdd sg13_lv_pmos w=2u l=2u
XLb ibuf ibuf vdd vdd sg13_lv_pmos w=2u l=2u

XB vddb 0 ibias trim0 trim1 trim2 vcm vg vpr icore ibuf renpilot_bias

.save v(vdd) v(xb.vr) v(vg) v(vcm)
.tran 20n 60u 0 20n uic

.control
set noaskquit
run

* CORE CURRENT AS THE DROP ACROSS ITS RESISTOR
let drop = v(vdd) - v(xb.vr)
let last = length(drop) - 1
let final = drop[last]
let tend = time[last]
if tend < 59.9u
  echo "startup: the run stopped early at $&tend s"
  quit
end
* a core that never started has no final value to settle to
if final < 20m
  echo "startup: core current did not start, drop = $&final V"
  quit
end

* LAST EXIT FROM THE 5% BAND
let index = last
let found = 0
while index > 0
  if abs(drop[index] / final - 1) > 0.05
    let found = index
    let index = 0
  else
    let index = index - 1
  end
end
let settle = time[found] - 5u
if settle < 0
  let settle = 0
end
let settle_us = 1e6 * settle
let vg_final_v = v(vg)[last]
let vcm_final_v = v(vcm)[last]
print settle_us vg_final_v vcm_final_v
.endc
.end
