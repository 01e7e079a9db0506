# Buffer operating point at slow_cold

With INIT held low, the slow_cold .op puts every QFG gate of the buffer pair near 0.9 V instead of vg. The pair is then cut off, the tail node sits at VDD, and the loop gain crosses 0 dB at 56 kHz with an apparent phase margin of 87 degrees, which would pass the 50 degree limit without the buffer working. The .op is unique (a .nodeset at vg does not change it) and shows the state the gates drift to, not the one INIT leaves. At -20 C the gate node of each renpilot_pres floats up to about 0.63 V on leakage, which cuts the pseudo-resistor off, and the pair's gate current then charges the QFG gate.

The buffer bench now measures the largest distance of the four pair gates from vg at the operating point and stops with an error above 50 mV, so this case fails instead of printing a figure. The fix belongs to renpilot_qfg and renpilot_pres (the gate bias of the pseudo-resistor must hold at DC when cold) and is not part of this block.

To check the buffer itself at slow_cold, we ran a copy of the bench with INIT held at 0.5 V (ideal VG and VPR) or 0.55 V (renpilot_bias), where the reset switch leaks enough to keep the gates within 5 mV of vg. That copy gives 70 to 73 degrees and 16 MHz. The margin rises with the INIT level, because the switch loads the gates, so the lower figure is the closer one. Its noise figures are not valid, because the half-on switch adds noise. This copy is not part of the project.
