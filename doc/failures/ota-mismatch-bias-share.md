# Share of the bias in the centre frequency spread

The f0 spread of the extracted core was 2.23% at tt against the 1.5% goal, and the plan
put it on the 2 um2 mirror devices of the transconductors. We measured the shares
instead of sizing for them.

The ota bench with 20 mismatch samples at tt gives the spread of one transconductor's
Gm with every device drawn. We reran the same 20 samples with chosen devices held at
their means (the kit's mm_ok=0 on those instances), so the difference is the share of
the devices held. f0 goes as the square root of Gm1 Gm2, so a share that is common to
both transconductors goes into f0 whole, and one that belongs to each goes in divided by
the square root of 2.

| Devices drawn with mismatch | sigma/mean of Gm, commit d6e21ff sizes |
|---|---|
| all | 2.00% |
| all but renpilot_bias | 0.66% |
| renpilot_ota only | 0.475% |

So renpilot_bias (the constant-gm core and its mirrors) gives about 1.9% of Gm, and it
is common to both transconductors and to every range, so it gives about 1.9% of f0 on
its own. The core mirror renpilot_mirror (XMb and the cascode replicas, also common)
gives about 0.45%. The transconductors' own devices give 0.475% each, 0.34% of f0.
Larger OTA mirrors at the same density cannot bring f0 to 1.5% while the bias share
stays near 1.9%.

After the headroom change (see the note on the transconductor stack) the OTA's own
share rose to 1.17% to 1.36% of Gm, so 0.83% to 0.96% of f0. The spread of Gm with
every device drawn was 1.85% at 20 tt samples (ota bench, sigma 0.36 uS).

These runs are schematic and at tt only. The same 20 seeds were used throughout, and a
sigma from 20 samples is itself uncertain by about 16%.

## Transconductor share after the cascode resizing

The resizing for the cascode rule kept the gate area of every mirror device. XM3 to XM6
are unchanged, and XM7 and XM8 went from 8 um / 0.5 um (4 um2) to 9 um / 0.45 um
(4.05 um2). We checked the transconductor's own share on the
same 20 tt samples, with renpilot_bias, renpilot_mirror and the bench's buffer load held
at their means (mm_ok=0), so that only renpilot_ota's devices are drawn.

| Devices drawn with mismatch | sigma/mean of Gm, 2a9eff1 | sigma/mean of Gm, resized |
|---|---|---|
| renpilot_ota only | 0.856% | 0.873% |

The two agree within what 20 samples can resolve. With XM7 and XM8 kept at 8 um / 0.5 um
and the other changes made, the same samples gave 0.913%, because the deeper triode of
the pMOS mirror turns its cascodes' mismatch into current. The lower density of the new
pMOS mirror takes most of that back (0.862% at W/L 24, 0.873% at the chosen W/L 20,
which is quieter).
