# Bias: trim taps in equal ratios

TRIM[2:0] now selects one of eight taps on R1 and the matching tap on R2 through a 3-to-8 decoder of static NAND3 gates, and one wide pMOS switch on each string carries the loop current. Every R2 segment is its R1 segment times 2.125 k / (1 - k), so k holds at every code, and k is the one parameter ktap (0.25 for now).

The first string had taps in equal ratios of 8.5% of R, chosen from the expected law of f0 as R^-0.73. The extracted core gave steps from 6.55% at the lowest code to 7.38% at the highest (tt). We fitted the tap lengths to that run for equal steps of 6.8%.

f0 of the 1 MHz range at 27 C and 1.2 V from the trim search of the tune bench (`signoff sim signoff/renpilotfilter.toml tune --corner tt,slow_cold,fast_hot --samples 0 -j 2`, commit 4fcaac0, extracted core), in kHz:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 794.6 | 848.5 | 905.6 | 967.0 | 1033.5 | 1104.8 | 1180.5 | |
| slow_cold | 668.2 | 714.1 | 762.6 | 814.5 | 870.3 | 929.7 | 992.5 | |
| fast_hot | 958.0 | 1022.8 | 1092.0 | | | | | |

The search visits only the codes near its choice, which leaves the blanks. The steps run from 6.73% to 6.90% at tt and from 6.76% to 6.88% at slow_cold. The search chose code 3 at tt (3.3% low), 6 at slow_cold (1.4% low) and 1 at fast_hot (3.2% high).

Steps of 5.9% would not reach the corners with codes 1 to 6. At a fixed code, tt lies 1.19 times above slow_cold and fast_hot 1.21 times above tt, so with typical at code 3.5 each end needs 2.5 steps of at least 7.1% and 7.7%. With the 6.8% steps both ends sit just inside, and the half step is 3.4% against the budget's 3%.
