# Buffer DC gain and offset

The first cut used L = 0.5 um for the nMOS mirror and the second stage. Short nMOS in this kit have an Early voltage near 1 V (gds about 1.3 uS per uA), so the first stage gained only about 6 and the DC loop gain was 36 dB at tt, with a 6 mV systematic offset. Making only the mirror long (L = 2 um) and the second stage wide at L = 1 um raised tt to 43 dB, but the two no longer had the same gate voltage at their currents. At fast_hot the second stage pulled the first-stage output to 0.14 V against a 0.25 V diode, the mirror output device sat at the edge of triode, and the DC gain fell to 32 dB with a -37 mV offset.

We fixed it by sizing the mirror (L = 3 um) so that its diode voltage at 1 uA a finger equals the gate voltage the second stage needs for 16 uA at VDS = 0.6 V. The first-stage output then sits at the diode voltage at every corner. The DC loop gain is now 41 dB at tt and 40 dB at fast_hot, and the offset stays within 8 mV.

The DC gain is still at the edge of the 1% unity-gain error target at fast_hot. At DC the QFG gates are held by the pseudo-resistors, so only the bulk transconductance (about 11 uS for two halves) drives the first stage. Above the QFG corner the loop gain is about 7 dB higher.
