# Range kick into VIN

The first cut drove the gate of the C1 switch (w = 44 um, l = 1 um, about 0.45 pF in inversion) straight from RANGE. With the 1 kOhm RANGE source and a 1 ns edge, the gate current flows into VIN through its own 1 kOhm source, and VIN has little capacitance to ground because V1 floats on the OTA1 output. The switch bench showed a 214 mV spike on VIN at tt, most of it on the falling edge.

We added a 50 kOhm rppd (w = 0.5 um, l = 96 um) in series with the gate inside renpilot_c1bank. The gate now moves with a time constant of about 25 ns, which is still far inside the 25 us that READY waits after a range change. The spike is 16 to 26 mV over the three corners. The resistor must be folded in layout.
