renpilot_bias start-up from a supply ramp, trim codes 0 and 7, ramps of 5 us and 1 ms
.include cells/renpilot_bias.spice
.include cells/renpilot_vcmfilter.spice
.option method=gear reltol=1e-4
.param ramp=5u high=1e12 low=1k

* SUPPLY RAMP AND IBIAS FEED
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vblk vdd vddb 0
Iib vdd ibias 2u
Rib vdd ibias 20Meg

* TRIM DRIVERS, CODE 0 FIRST
Rt0h trim0 vdd {high}
Rt0l trim0 0 {low}
Rt1h trim1 vdd {high}
Rt1l trim1 0 {low}
Rt2h trim2 vdd {high}
Rt2l trim2 0 {low}

* INIT HIGH THROUGHOUT, AS BEFORE ITS RELEASE
Rinit init vdd 1k

* LOADS
XLc icore icore vdd vdd sg13_lv_pmos w=2u l=2u
XLb ibuf ibuf vdd vdd sg13_lv_pmos w=2u l=2u
Cvcm vcm 0 1p       $ n-wells of OTA1's pair and the wiring to the core

XB vddb 0 ibias trim0 trim1 trim2 vcm vg vpr icore ibuf renpilot_bias
XF vcm vcmf init 0 renpilot_vcmfilter

.control
set noaskquit
let settle_worst = 0
let settle_slow_worst = 0
let vg_worst = 0
let vcm_worst = 0

foreach ramp 5u 1m
  foreach code 0 7
    if $code = 7
      alterparam high = 1k
      alterparam low = 1e12
    else
      alterparam high = 1e12
      alterparam low = 1k
    end
    alterparam ramp = $ramp
    reset
    let ramp_s = $ramp
    let stop = ramp_s + 200u
    let step = 20n
    if ramp_s > 100u
      let step = 100n
    end
    save v(vdd) v(xb.vr) v(vg) v(vcm) v(vcmf)
    tran $&step $&stop 0 $&step uic
    linearize v(vdd) v(xb.vr) v(vg) v(vcm) v(vcmf)

    * RECORD CHECKS
    let last = length(time) - 1
    if time[last] < stop * 0.9999
      echo "startup: the run stopped early at $&time[last] s"
      quit
    end
    * the final value is the mean of the last 20 us; the 20 us before must agree
    * within 0.1 mV, or the record is too short to show it
    let window = floor(20u / step)
    let drop = v(vdd) - v(xb.vr)
    let final = mean(drop[last - window, last])
    if final < 20m
      echo "startup: core current did not start at code $code, drop = $&final V"
      quit
    end
    let vg_final = mean(v(vg)[last - window, last])
    let vcm_final = mean(v(vcm)[last - window, last])
    let vcmf_final = mean(v(vcmf)[last - window, last])
    let vg_drift = abs(vg_final - mean(v(vg)[last - 2 * window, last - window]))
    let vcm_drift = abs(vcm_final - mean(v(vcm)[last - 2 * window, last - window]))
    let vcmf_drift = abs(vcmf_final - mean(v(vcmf)[last - 2 * window, last - window]))
    if vg_drift > 0.1m
      echo "startup: VG still drifts $&vg_drift V at the end of the record"
      quit
    end
    if vcm_drift > 0.1m
      echo "startup: VCM still drifts $&vcm_drift V at the end of the record"
      quit
    end
    if vcmf_drift > 0.1m
      echo "startup: the filtered VCM still drifts $&vcmf_drift V at the end of the record"
      quit
    end

    * LAST EXIT FROM EACH BAND, AFTER THE RAMP
    let outside = abs(drop / final - 1) gt 0.05
    let settle = vecmax(time * outside) - ramp_s
    let outside = abs(v(vg) - vg_final) gt 1m
    let vg_settle = vecmax(time * outside) - ramp_s
    let outside = abs(v(vcm) - vcm_final) gt 1m
    let vcm_settle = vecmax(time * outside) - ramp_s
    let outside = abs(v(vcmf) - vcmf_final) gt 1m
    let vcmf_settle = vecmax(time * outside) - ramp_s
    if vcmf_settle > vcm_settle
      let vcm_settle = vcmf_settle
    end
    let settle = 1e6 * settle * (settle gt 0) + 0
    let vg_settle = 1e6 * vg_settle * (vg_settle gt 0) + 0
    let vcm_settle = 1e6 * vcm_settle * (vcm_settle gt 0) + 0

    set case = "k{$code}_{$ramp}"
    echo "settle_$case = $&settle"
    echo "vg_settle_$case = $&vg_settle"
    echo "vcm_settle_$case = $&vcm_settle"
    echo "vg_final_$case = $&vg_final"
    echo "vcm_final_$case = $&vcm_final"
    if ramp_s < 100u
      if settle > settle_worst
        let settle_worst = settle
      end
    else
      if settle > settle_slow_worst
        let settle_slow_worst = settle
      end
    end
    if vg_settle > vg_worst
      let vg_worst = vg_settle
    end
    if vcm_settle > vcm_worst
      let vcm_worst = vcm_settle
    end
    destroy all
  end
end

* WORST CASES
echo "settle_us = $&settle_worst"
echo "settle_1ms_us = $&settle_slow_worst"
echo "vg_settle_us = $&vg_worst"
echo "vcm_settle_us = $&vcm_worst"
.endc
.end
