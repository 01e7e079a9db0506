# QFG gates pulled below VG after INIT release

The first pseudo-resistor had its device gates on a node p, coupled to the middle node
and reset to VPR by an sg13_lv_nmos of L = 2 um, and the gate reset switch was w=0.3u
l=2u. At INIT release the long p switch dumped about 3 fC onto p (6 fF), which pulled
the shared n-well below both ends of the pseudo-resistor. Its p+ ends then conducted
into the well and dragged the QFG gates down by up to 0.3 V (ss, 27 C, code 0). The gate
switch alone added 13 to 17 mV of release error (qfg deck, init_release_mv).

Fix: minimum-length p switch on a 24 fF coupling capacitor, and a w=0.15u l=0.5u gate
switch. init_release_mv fell to 0.1 to 2.4 mV at tt and fast_hot.

The p node then had only switch leakage for its DC. When hot it drifted, and the
pseudo-resistor fell to 30 MOhm (QFG corner 13 kHz at fast_hot). A single keeper device
clamped p from one side and rectified its swing (ratio 1.69, shift 35 mV hot). The
keeper is now two devices with gate and n-well at their middle node, which conduct their
VSG = 0 leakage either way: QFG corner 0.73 kHz at fast_hot, ratio 1.18.
