Range switches and capacitor bank scaling
.include $ROOT/cells/renpilot_c1bank.spice
.include $ROOT/cells/renpilot_c2bank.spice
.option method=gear reltol=1e-4
* Raise the pivot threshold because the 55 mOhm plate resistors inside the MIM
* model and the pS paths of the open banks make the matrix ill-conditioned, and
* the kick transient then stops on a tiny timestep at fast_hot.
.option pivrel=0.1

* SOURCES
Vhigh high 0 {vdd}
Vlow low 0 0
Vcm cm 0 0.6
Vsrc src 0 0.6

* C1 BANK, RANGE HIGH
* The test current goes straight into the bank's internal node (xon1.sw), so
* the drop across the switch alone is read. The same bank gives the range 1 C.
* Cp1 stands for the OTA2 n-well and QFG input and the OTA1 drains (estimate).
Vsweep sweep 0 0.6
Rin1 sweep on1in 1k
Rrange1 high on1range 1k
Von1v1 on1v1 0 dc 0.6 ac 1
Cp1on on1v1 0 60f
Xon1 on1v1 on1in on1range 0 renpilot_c1bank
Ion1 0 xon1.sw 1u

* C1 BANK, RANGE LOW
Rin0 src off1in 1k
Rrange0 low off1range 1k
Voff1v1 off1v1 0 dc 0.6 ac 1
Cp1off off1v1 0 60f
Xoff1 off1v1 off1in off1range 0 renpilot_c1bank

* C2 BANK, RANGE HIGH
* Cp2 stands for three n-wells with their QFG inputs and the OTA2 drains (estimate).
Rrange2 high on2range 1k
Von2out on2out 0 dc 0.6 ac 1
Cp2on on2out 0 200f
Xon2 on2out on2range 0 0 renpilot_c2bank
Ion2 0 xon2.sw 10u

* C2 BANK, RANGE LOW
Rrange20 low off2range 1k
Voff2out off2out 0 dc 0.6 ac 1
Cp2off off2out 0 200f
Xoff2 off2out off2range 0 0 renpilot_c2bank

* RANGE KICK
* OTA1 output is modelled by 8 MOhm to VCM, its Gm/go of 100 at 12.6 uS.
Vtoggle toggle 0 pulse(0 {vdd} 100n 1n 1n 1u 4u)
Rrangek toggle kickrange 1k
Rink src kickin 1k
Xkick kickv1 kickin kickrange 0 renpilot_c1bank
Cp1k kickv1 0 60f
Rv1k kickv1 cm 8meg

.control
save v(sweep) v(on1in) v(xon1.sw) v(xon2.sw) i(Von1v1) i(Voff1v1) i(Von2out) i(Voff2out)
save v(off1in) v(xoff1.sw) v(xoff2.sw) v(kickin) v(kickv1)

* OPEN SWITCHED NODES AT DC
op
let sw1_offset_mv = 1000*(v(xoff1.sw) - v(off1in))
let sw2_dc_mv = 1000*v(xoff2.sw)
print sw1_offset_mv sw2_dc_mv

* RON
* The 1 uA test current is about the signal current of the switched part, so
* the drop is only a few mV. Tighten reltol for the sweep to resolve it.
option reltol=1e-6
dc Vsweep 0.5 0.7 0.025
option reltol=1e-4
let ron1 = (v(xon1.sw) - v(on1in))/1u/1k
let ron_max_kohm = vecmax(ron1)
meas dc ron_at_0675_kohm find ron1 at=0.675
let ron2_ohm = v(xon2.sw)[0]/10u
print ron_max_kohm ron2_ohm

* CAPACITANCE RATIOS
* Range 1 is read at 250 kHz and range 0 at 1 MHz.
ac lin 4 250k 1meg
let c1_range1 = -imag(i(Von1v1))/(2*pi*frequency)
let c1_range0 = -imag(i(Voff1v1))/(2*pi*frequency)
let c2_range1 = -imag(i(Von2out))/(2*pi*frequency)
let c2_range0 = -imag(i(Voff2out))/(2*pi*frequency)
let c1_ratio = real(c1_range1[0])/real(c1_range0[3])
let c2_ratio = real(c2_range1[0])/real(c2_range0[3])
let c1_range0_pf = 1e12*real(c1_range0[3])
let c2_range0_pf = 1e12*real(c2_range0[3])
let g1_range0_ns = -1e9*real(i(Voff1v1))[3]
let g2_range0_ns = -1e9*real(i(Voff2out))[3]
print c1_ratio c2_ratio c1_range0_pf c2_range0_pf g1_range0_ns g2_range0_ns

* KICK
tran 0.1n 2.2u 0 0.1n
meas tran vin_top max v(kickin)
meas tran vin_bottom min v(kickin)
meas tran vin_rest find v(kickin) at=90n
meas tran v1_rest find v(kickv1) at=90n
meas tran v1_on find v(kickv1) at=1u
meas tran v1_off find v(kickv1) at=2.2u
let kick_mv = 1000*max(vin_top - vin_rest, vin_rest - vin_bottom)
let v1_step_on_mv = 1000*(v1_on - v1_rest)
let v1_step_off_mv = 1000*(v1_off - v1_on)
print kick_mv v1_step_on_mv v1_step_off_mv
.endc
.end
