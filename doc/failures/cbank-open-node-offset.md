# DC level of the open C1 switched node

In the 1 MHz range the switched part of C1 ends on an internal node (sw) held only by the open switch. We added two back-to-back minimum pMOS from sw to VIN as a DC path, so that the .op is defined and sw sits at the VIN DC. The switch bench shows that this holds only when hot. The open switch has its gate at VSS and its drain at about 0.6 V, and its gate-drain tunnelling current (about 4 pA at tt, 0.6 pA at slow_cold) is larger than the off current of the keeper. The .op puts sw 248 mV below VIN at tt, 396 mV below at slow_cold and 5 mV below at fast_hot. In silicon the node reaches this level after about a second in the 1 MHz range.

The keeper cannot simply be made stronger. Its conductance appears from V1 to VIN in the 1 MHz range and is already about 7 nS at fast_hot, against 126 nS for the whole OTA output conductance budget. The offset costs nothing in steady state, because even at slow_cold sw only swings down to about 0.03 V and the switch stays off. But when the switch closes the charge on the switched part is shared with VIN and V1 steps up by 186 mV at tt and 299 mV at slow_cold. The OTA loop then restores V1 within the settling time that READY covers. This is left open, and the ranges bench at the core level must show that the filter recovers without clipping. An extracted gate tunnelling figure for the switch would confirm the size of the step.
