# Bias: start-up stalled on the self-biased cascodes

The core biases its own cascodes, so in the zero-current state vcn sits at vss and vcp at vdd, and both cascode pairs are off. The first start-up device connected vp to vn. It pulled both to about 0.1 V, but with the cascodes off no current could flow, and the core stayed off at tt and slow_cold. Moving the injector to vdd-to-vn lifted vn but still left vcn at zero.

We added two more injectors on the same gate (sy), one lifting vcn and one pulling vcp down. A later change made the sy pull-up weaker to cut its idle current, and sy then fell as soon as vn rose, before vcn had charged its 2 pF. Slow_cold failed again. The detector now senses vn through a cascode on vcn, so sy is released only when both are up.

| Corner | settle_us |
|---|---|
| tt | 9.35 |
| slow_cold | 13.3 |
| fast_hot | 7.97 |

The three-device pull-up still draws a small current while the core runs (38 nA at tt, 44 nA at fast_hot, from the operating point), and the injectors themselves draw nothing.
