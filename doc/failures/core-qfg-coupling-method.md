# Coupling ratios read with the filter closed

The core qfg bench printed the coupling ratio k' of the four pair halves 5.9% apart at tt
and 13.2% apart at fast_hot, where the two second halves read 0.2536 and 0.2870 (layout of
commit 2a9eff1, extracted). The bench drove each pair input with an AC current into the
closed filter. A current into VOUTF moved V1 as well, and each tail followed the mean of
its own inputs, so each gate read its input through the couplers and also the tail through
the pair's gate capacitance. The second half of OTA2, whose two inputs then both move,
read high, and that of OTA1, whose other input is the stiff VCM, read low.

On the same layout we drove each input alone from its own source, with the other two held
at AC ground:

| Method (commit 2a9eff1, extracted) | Corner | OTA1 x1 | OTA1 x2 | OTA2 x1 | OTA2 x2 | Spread |
|---|---|---|---|---|---|---|
| current into the closed filter | tt | 0.2686 | 0.2572 | 0.2689 | 0.2725 | 5.95% |
| current into the closed filter | fast_hot | 0.2682 | 0.2536 | 0.2684 | 0.2870 | 13.17% |
| one input driven, the others held | tt | 0.2628 | 0.2643 | 0.2633 | 0.2636 | 0.56% |
| one input driven, the others held | fast_hot | 0.2616 | 0.2630 | 0.2620 | 0.2622 | 0.54% |

The spread was the bench's, and the drawn halves were within 1% of each other.

## Fix

bench/core_qfg.sp hangs VCM, V1 and VOUTF each on its own source through a capacitor that
is 1e-18 F for the operating point and the phase runs and 1 F for the coupling runs. Each
coupling run drives one source and writes the four gates and the three inputs.
`held_coupling()` in bench/qfg_post.py takes each half's ratio from the run of its own
input and fails if an input that should be held moved by more than 1e-3 of the driven one.
tests/test_qfg_post.py checks it on tables with known ratios, and on a held input that
moves, an input not driven, and a missing or short table.

The filter's qfg bench (bench/qfg.sp) still drives currents into the closed filter, and
its kprime lines carry the same error: 7.3% spread at tt on the layout of commit 7bb9dc5,
where the core bench gives 0.45%.
