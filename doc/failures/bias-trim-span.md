# Bias: trim on resistor segments and its span

The first cut trimmed the core's output current and shorted one rppd segment. Gm goes as about I^0.74 there, so the span around code 4 was only 0.80 to 1.17, and slow_cold and fast_hot sat on codes 7 and 0.

TRIM[2:0] now shorts one segment of R1 and one of R2 for each bit, so every step is a resistor ratio and the tap ratio k does not move with the code. Binary segments give equal steps in R, not equal ratios, so their lengths were fitted for near-equal ratios. The loop holds Gm as about R^-0.89 in moderate inversion, which the segment lengths allow for.

First layout of the segments (span 1.55 in f0) at 27 C and 1.2 V, schematic core, from the tune bench's search:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt, kHz | 805 | 843 | 892 | 939 | 1016 | 1078 | 1161 | 1243 |
| ss, res and cap wcs, kHz | 655 | 684 | 723 | 760 | 822 | 869 | 935 | 996 |
| ff, res and cap bcs, kHz | 1034 | 1081 | 1143 | 1202 | 1298 | 1376 | 1482 | 1585 |

The process corners spread f0 by 1.60 at 27 C, against 1.46 for rppd and cap_cmim alone, because the transconductor's mirror gain also moves with the MOS corner (review finding F8). A wider span (1.64) made the steps uneven (5.2% to 9.4%), because binary segments add in R. The segments were then fitted to the measured law, f0 going as (R + 0.06 R0)^-0.95 with the switch resistance in the offset, for a span of 1.56:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt, kHz | 821 | 865 | 913 | 969 | 1029 | 1102 | 1182 | 1279 |
| ss, res and cap wcs, kHz | 660 | 695 | 734 | 779 | 828 | 885 | 949 | 1026 |
| ff, res and cap bcs, kHz | 1040 | 1098 | 1158 | 1231 | 1306 | 1400 | 1504 | 1633 |

The steps run from 5.4% to 8.2% and typical falls between codes 3 and 4. The trim search chooses code 3 at tt, 6 at slow_cold and 0 at fast_hot. Equal ratios need a segment for each code and a 3-to-8 decoder, which we have not built. Code 0 at fast_hot leaves f0 4% high at 27 C and 14.5% high at 100 C, where the transconductor's mirror adds most of its drift.
