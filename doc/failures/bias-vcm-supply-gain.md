# Bias: VDD-to-VCM gain above -40 dB

VCM is 2 uA from IBIAS into 300 kOhm. The 20 MOhm that the benches place beside the IBIAS source passes (VDD - Vpin)/20 MOhm, so with the pin at a fixed voltage VCM moves by 0.6 V x 50 nA/V / 2 uA, which is -36.6 dB at any frequency. Cascoded mirrors cannot remove it. We hold the pin a fixed drop below vdd instead: IBIAS enters the source of a common-gate pMOS (XMcg) whose gate is at vcp, so the current through the 20 MOhm no longer follows the supply.

The remaining paths were found one at a time with an AC sweep of the internal nodes:
- vcp was too close to vdd and the pMOS mirror devices had 0.09 V across them at slow_cold (-28 dB). The vcp diode was made smaller and its sink cascoded so that vcp tracks vdd.
- The nMOS cascode above the pMOS reference (XMc2) had L = 1 um, and its source moved 28 mV per volt of vbp (-37.6 dB at tt). It is now 4 um long.
- Between 100 kHz and 300 kHz the cascode drains coupled the supply into vcn (-38.4 dB at fast_hot). vcn, vcp and vbp now carry MIM caps, with the bottom plates of the vdd-side caps on vdd.
- The estimated wire and plate loads cost another 2 dB at fast_hot, which the larger VCM cap (7.3 pF) recovers.

| Corner | vcm_vdd_db | at |
|---|---|---|
| tt | -43.1 | 10 kHz |
| slow_cold | -46.1 | 317 kHz |
| fast_hot | -40.8 | 10 kHz |

The margin at fast_hot is under 1 dB.
