# Bias: the whole circuit's operating point failed with vcb's regulator fed from vbp

On commit 3c1bf3f the qfg bench of signoff/renpilotfilter.toml gave no value at slow_cold (extracted core, schematic bias). The settled state is normally an operating point reached from the power-up state. There, dynamic gmin, true gmin and source stepping all failed, and the 1 s DC record that follows left the C2 bank's open switch node still moving by 3.69 mV over its last tenth. Commit 2a9eff1 reached the same operating point by dynamic gmin stepping.

We swapped variants of renpilot_bias into that operating-point deck, all from the same power-up state. The regulated replica of vcn did not matter. The one of vcb did, as long as XMcba's current came from vbp, which itself flows through XMc2 on vcb. Fed from vpm instead, the operating point converged at once, but vpm follows the trim code and moves XMcba's density by up to 38%.

vcb's regulator now has an IBIAS branch of its own: a finger of XMb0 (XMo3) under a finger of XMc1 (XMc3) into a pMOS diode with an in-loop cascode (XMcbr, XMcbs), which XMcbp copies. XMcbk, the trickle that kept vcb and vbp out of their zero state, is no longer needed. The deck converged by dynamic gmin stepping again, and on commit c55fe99 the qfg bench gives its figures at every corner (qfg_corner 1.22 kHz and junction_forward_bias 90.3 mV at slow_cold, against 1.13 kHz and 88.1 mV on commit 2a9eff1).
