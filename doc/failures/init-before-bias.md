# INIT released before the bias had settled

The first benches held INIT for 10 us after a 5 us supply ramp. At ss the constant-gm
bias needs about 13 us after the ramp, so at release VG was still rising (0.09 V against
0.19 V settled) and VOUTF was still 0.2 V away from VCM. The gates kept the stale VG and
then followed the settling bulks through their coupling capacitors, ending 0.15 V below
VG.

Fix: INIT is held until 25 us, 20 us after the ramp, in the pilot, ranges and retrim
benches and in the power-up state of every other bench. The control logic must hold INIT
for at least the bias settling time (startup row, at most 20 us) plus margin.
