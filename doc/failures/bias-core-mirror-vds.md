# Bias: core mirror currents differed by 25%

The first constant-gm core had no cascodes. The nMOS diode sat at VDS = 0.25 V and its mirror at 0.8 V, and the kit's sg13_lv_nmos at L = 4 um still moved 25% over that range. The pMOS reference (XM1) therefore carried 0.84 uA against 0.67 uA in the nMOS diode. The replica current was sourced from the pMOS side and sunk on the nMOS side, so the difference flowed into the VCM copy resistor and lifted the replica source to 0.92 V, which forward-biased the replica's bulk junction.

We cascoded both branches of the core (vcn, vcp generated from the core) and the pMOS trim units that feed the VCM copy, and moved the nMOS units to L = 8 um. Finger width also mattered: 1 um, 2 um and 4 um fingers of the same total width gave currents 5 to 8% apart, so every mirror now uses 2 um pMOS and 1 um nMOS fingers. The two replica currents now agree within about 2%, and the copy sits within 10 mV of VCM at tt and fast_hot.
