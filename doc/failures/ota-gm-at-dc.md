# Transconductor linearity measured at DC

The first OTA deck took Gm and the third-order term from a DC sweep of the differential
input. At DC the quasi-floating gates are held by the pseudo-resistors, so only the bulk
drives the pair and the sweep gave 4.4 uS instead of 13.6 uS. Gm is now taken from AC at
100 kHz, and the third-order term from the third harmonic of a 150 mV, 1 MHz drive, both
above the QFG corner.
