renpilot_buffer loop gain into 2 pF
.include $ROOT/cells/renpilot_bias.spice
.include $ROOT/cells/renpilot_buffer.spice
.option method=gear reltol=1e-4

* SUPPLY
Vdd vdd 0 {vdd}
Vddbuf vddbuf vdd 0

* BIAS BLOCK
Iibias vdd ibias 2u
Ribias vdd ibias 20Meg
* trim code 4, the typical choice
Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 vdd trim2 1k
Xbias vdd 0 ibias trim0 trim1 trim2 vcm vg vpr icore ibuf renpilot_bias
XMcore icore icore vdd vdd sg13_lv_pmos w=2u l=2u
Cvcm vcm 0 10f

* CONTROL
Vinit initsrc 0 0
Rinit initsrc init 1k

* BUFFER AND LOAD
Vinp inp 0 dc 0.6 ac 0
Xbuf vddbuf 0 inp inn out vg vpr init ibuf renpilot_buffer
Cload out 0 2p

* TIAN PROBE
* Both sources are zero at DC, so the unity-gain loop is closed for the operating point.
Vprobe inn out dc 0 ac 1
Iprobe 0 out dc 0 ac 0

.control
save inp inn out vg vprobe#branch @vddbuf[i] xbuf.xinp1.g xbuf.xinp2.g xbuf.xinp3.g xbuf.xinp4.g xbuf.xinn1.g xbuf.xinn2.g xbuf.xinn3.g xbuf.xinn4.g

* OPERATING POINT
op
let supply_ua = -@vddbuf[i]*1e6
let offset_mv = (v(out) - v(inp))*1e3
let gates = vector(8)
let gates[0] = v(xbuf.xinp1.g)
let gates[1] = v(xbuf.xinp2.g)
let gates[2] = v(xbuf.xinp3.g)
let gates[3] = v(xbuf.xinp4.g)
let gates[4] = v(xbuf.xinn1.g)
let gates[5] = v(xbuf.xinn2.g)
let gates[6] = v(xbuf.xinn3.g)
let gates[7] = v(xbuf.xinn4.g)
let gate_error_mv = 1e3*vecmax(abs(gates - v(vg)))
print supply_ua offset_mv gate_error_mv

* The cold .op can leave the QFG gates far from vg, with the pair cut off,
* so a loop gain taken there would not be the buffer's own. Stop instead.
if gate_error_mv > 50
  echo ERROR: QFG gates are not at vg in the operating point
  quit 1
end

* LOOP GAIN
ac dec 40 1 1g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1 1g

* Middlebrook double injection, so the load of inn on out is kept
let tv = -ac1.v(out)/ac1.v(inn)
let ti = -(1 + ac2.vprobe#branch)/ac2.vprobe#branch
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

let ugb = 0
meas ac ugb when loop_db=0 fall=1
if ugb <= 0
  echo ERROR: loop gain never crosses 0 dB
  quit 1
end
meas ac phase_at_ugb find loop_deg at=ugb
* 10 Hz is below the QFG corner, so this is the bulk-driven DC gain
meas ac dc_gain_db find loop_db at=10
let phase_margin_deg = 180 + phase_at_ugb
let ugb_mhz = ugb/1e6
print phase_margin_deg ugb_mhz

* CLOSED-LOOP NOISE
alter @iprobe[acmag]=0
* The save list would also strip the noise spectra, so drop it first.
delete all
noise v(out) vinp lin 2 250k 1meg
setplot previous
let noise_250k_nv = inoise_spectrum[0]*1e9
let noise_nv = inoise_spectrum[1]*1e9
print noise_250k_nv noise_nv
.endc
.end
