# Buffer input noise

The input-referred noise at 1 MHz is 77 nV/rtHz at tt and 85 nV/rtHz at fast_hot, against a target of 40 nV/rtHz. The .noise breakdown of the first cut shows that each of the four pair devices contributes about 33 nV/rtHz at the output, half of it flicker noise, since the 2 um2 gate of the pair device puts its flicker corner above 1 MHz. The pair alone sets about 66 nV/rtHz, and the nMOS mirror adds most of the rest.

This cannot be fixed inside the block as specified. With two renpilot_qfg halves a side at 1.5 uA each, 40 nV/rtHz would need about four halves a side or a larger pair device, which means more current and a change to the shared cell. We moved the mirror to L = 3 um, which lowers its gm and flicker noise, and left the miss open.

With the bench's fixed VPR = VG - 0.15 V, the pseudo-resistors at fast_hot are about 1 MOhm, the QFG corner moves to about 150 kHz, and the noise at 1 MHz rises to 112 nV/rtHz. The VPR from renpilot_bias removes this, so the bench takes VG and VPR from that block.
