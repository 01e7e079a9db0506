# Range ratio after the rerouted core

The sign-off run of commit 4f6d844 gave f0_high / (4 f0_low) 0.73% low at tt, 0.43% at
slow_cold and 1.04% at fast_hot on the extracted core, against the 1% goal. The bank
fractions had been taken from the extracted core before the routing changes of the
supply-coupling note, which moved the capacitance on V1 and VOUTF.

The switched fraction XCfr of the C2 bank gains 0.33 pF (47.55 um to 49.78 um a side),
which raises the product C1 C2 of the 250 kHz range by about 1.5% and leaves the 1 MHz
range alone. tune on the extracted core of commit 7ffd3e2 with that change (build/ratiotest):

| Corner | Trim code | Range ratio error | f0 error, 1 MHz | f0 error, 250 kHz |
|---|---|---|---|---|
| tt | 4 | 0.03% | 1.94% | 1.92% |
| slow_cold | 6 | 0.27% | 4.15% | 4.41% |
| fast_hot | 2 | 0.32% | 8.59% | 8.94% |
