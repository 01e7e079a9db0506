# Output HD3 estimate when cold or with slow resistors

The review budget asks for an output HD3 estimate of -43 dBc at every corner. The ota bench
gives -39.9 dBc at slow_cold and -42.5 dBc at ff with res and cap wcs, 27 C (trim code 4,
schematic, commit 2a9eff1), and the same within 0.1 dB after commit 5f21267.

We split the third harmonic by branch in a transient of the ota deck. At slow_cold each
pair half's current already carries -31.4 dB of third harmonic, and the output carries
-31.3 dB, so the mirrors add none and the pair sets it. The pair runs near weak
inversion, where its HD3 at a given input goes as (Gm / I_T) squared. The constant-gm
core sets Gm, and cold it gets there with less current. I_T/Gm is 0.245 V at tt
(4.80 uA for 19.6 uS) and 0.206 V at slow_cold (3.63 uA for 17.7 uS). With slow
resistors the core current is also low, so ff with res wcs lands at -42.5 dBc even at
27 C.

Reaching -43 dBc at slow_cold needs I_T/Gm near 0.29 V, 40% more tail current at the same
Gm, or a pair at a lower W/L with the same 40% more current to hold Gm. Either costs about
9 uW at tt against the 7.3 uW left under 90 uW, and adds pair noise at fast_hot, where the
margin is 20 uV. A lower pair W/L would also move the pair off its bias replica. We left
the pair as it is.

At tt the mirrors do add distortion once the copies sit at their diode's VDS (see the
note on the cascodes' drain voltage). The tail at 1.27 times XMb keeps tt at -43.10 dBc.

| Corner | Output HD3 estimate, 2a9eff1 | Output HD3 estimate, 5f21267 |
|---|---|---|
| tt | -43.31 dBc | -43.10 dBc |
| slow_cold | -39.89 dBc | -39.82 dBc |
| fast_hot | -46.54 dBc | -46.12 dBc |
| ss, 1.08 V, 100 C | -45.08 dBc | -45.05 dBc |
| ff, 1.08 V, 100 C | -46.18 dBc | -45.88 dBc |
| ss, res and cap bcs, 27 C | -43.98 dBc | -43.81 dBc |
| ff, res and cap wcs, 27 C | -42.49 dBc | -42.55 dBc |

The filter's own THD row is met with margin (-47.0 dBc at tt against -46.7 dBc before, thd
bench, schematic core, commit 489d3b4).
