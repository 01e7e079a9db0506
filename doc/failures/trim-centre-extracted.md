# Trim centre after extraction

The first sign-off run on the extracted core (commit 019250a) missed the centre-frequency
rows at slow_cold. The search chose code 6 at tt, 7 at slow_cold and 2 at fast_hot, and
slow_cold ended 13.8% low at 1 MHz and 13.5% low at 250 kHz against at most 12%. The
layout's capacitance on V1 and VOUTF, the Q pre-distortion capacitors and the keeper in
the pseudo-resistor had moved f0 down by about two steps since the trim string was fitted
on the schematic core, so typical sat near the top of the code range and slow_cold ran
out of it.

The trim search's f0 of the 1 MHz range at 27 C on the extracted core, in kHz:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt, before | 745 | 776 | 809 | 847 | 888 | 938 | 993 | 1061 |
| ss, res and cap wcs, before | 623 | 648 | 676 | 708 | 743 | 783 | 829 | 883 |
| ff, res and cap bcs, before | 905 | 944 | 985 | 1032 | 1082 | 1145 | 1215 | 1303 |

## Fix

The loop resistors R1 and R2 are shortened and their segments lengthened, in the same
ratio for both, so the tap ratio k holds. The string now runs from about 0.99 of its old
code-0 length to 0.46 at code 7, where it ran to 0.60. Binary segments add in R, so the
steps are not equal ratios:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt, after | 751 | 792 | 844 | 899 | 984 | 1068 | 1188 | 1319 |
| ss, res and cap wcs, after | 628 | 662 | 706 | 751 | 821 | 890 | 987 | 1091 |
| ff, res and cap bcs, after | 913 | 963 | 1027 | 1097 | 1201 | 1311 | 1461 | 1624 |

The steps grow from 5.4% to 11%. The search then chose code 4 at tt, 6 at slow_cold and 1
at fast_hot, for a 1 MHz error of 1.6%, 3.9% and 2.0% (tune, extracted core, three
corners, in build/trimtest, before the routing fix of the supply-coupling note). The
core current at code 7 is higher than before, so the bias block's start-up and settling
benches were run again at the crossings (README, Crossings).
