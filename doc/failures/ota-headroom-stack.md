# Transconductor stack at ss, 1.08 V and 100 C

With V1 at its full-scale peak the output cascode XM8c left saturation at the slow hot
crossing. At trim code 4 the ota bench gave a least cascode margin of -93 mV at ss,
1.08 V, 100 C and -38 mV at ff, 1.08 V, 100 C. The pMOS mirror ran at W/L 2 with a VSD
of about 0.135 V, and XM8c needed its own VDSsat of 0.15 V above that, while VCM sat at
0.68 V at that corner (VCM follows rppd, which is at its high corner there).

VCM alone could not fix it. The copies' nMOS cascodes XM5c and XM6c hold the other end
of the swing at VCM - 168 mV, and the mirror node under them (mirror VDS plus the
degeneration drop) was set to 0.20 V at fast_hot by the vbcn replica. The two peaks
together needed more than the supply left at 1.08 V once VCM moved 15% between the
slow hot and the fast corners.

## Fix

- XM7 and XM8 at W/L 16 (8 um / 0.5 um), near weak inversion, and XM7c and XM8c at
  W/L 32. The pMOS mirror's VDSsat falls to about 0.14 V at ss and 100 C.
- XMdp at 5 um / 2 um, so vbcp puts the pMOS mirror at about 0.09 V VSD at ss and
  100 C, 50 mV below its VDSsat and matched on both sides.
- XRdn and XRsp at 168 um (89 kOhm) in place of 310 um, which lowers the nMOS mirror
  node by about 70 mV at fast_hot.
- The nMOS degeneration at 14 um (7.4 kOhm) in place of 36 um (19 kOhm). It takes
  VDS from the mirror devices for the same mirror node.
- The lighter degeneration raised Gm by about 8%, so the tail XMt is 1.2 times XMb in
  place of 4/3 and Gm stays near its old value at every corner.

## Result

ota bench at trim code 4, schematic, the same bias cell (commit d6e21ff against this
change). The cascode margin is the least of XM5c, XM6c and XM8c at either V1 peak.

| Figure | Corner | Before | After |
|---|---|---|---|
| Cascode margin | tt | 74 mV | 182 mV |
| Cascode margin | slow_cold | 28 mV | 102 mV |
| Cascode margin | fast_hot | -40 mV | 102 mV |
| Cascode margin | ss, 1.08 V, 100 C | -93 mV | 1.1 mV |
| Cascode margin | ff, 1.08 V, 100 C | -38 mV | 76 mV |
| Gm | tt | 19.79 uS | 19.59 uS |
| Gm | slow_cold | 17.71 uS | 17.37 uS |
| Gm | fast_hot | 23.30 uS | 23.17 uS |
| Gm/go | tt | 341 | 180 |
| Gm/go | ss, 1.08 V, 100 C | 184 | 133 |
| Non-dominant pole | tt | 45.7 MHz | 40.2 MHz |
| Non-dominant pole | slow_cold | 50.8 MHz | 43.0 MHz |
| Non-dominant pole | fast_hot | 45.1 MHz | 41.6 MHz |
| Non-dominant pole | ss, 1.08 V, 100 C | 44.3 MHz | 37.9 MHz |
| Largest mirror VDS difference | fast_hot | 22.6 mV | 25.7 mV |

The margin at ss, 1.08 V and 100 C still reads 1.1 mV because VCM is 0.68 V there.
The stack now fits once VCM comes down. Every VCM of the bias scales with its rppd, so
a nominal VCM lowered by a fraction x lowers VCM at each corner by the same fraction.
At code 4 XM8c at the slow hot crossing needs x of at least 7.2%, and XM5c at the low
peak at fast_hot and at ff, 1.08 V, 100 C allows at most 8.8%. The middle, 8.0%, is a
nominal VCM of 0.551 V (0.598 V now), which leaves about 55 mV on both ends. At the
corners' own trim codes the window moves down: with code 6 at the slow hot crossing
XM8c reads -22 mV at VCM 0.693 V (x at least 10.4%), and with code 1 at fast_hot XM5c
keeps 138 mV (x up to 15%). The pair keeps more than 0.15 V of VSD over its VDSsat
throughout, so the pair is not the lower limit.

## Cost

- The mirrors matter more for matching. With the bias cell and the core mirror held at
  their means, Gm of one transconductor spreads by 0.475% over 20 tt samples before and
  1.17% to 1.36% after (the lower figure with 18 um degeneration), about equal parts
  nMOS and pMOS mirror. See the note on the share of the bias in the f0 spread.
- The output noise at fast_hot rose from 341.5 to 368.2 uV (noise bench, schematic core,
  code 0). The pMOS mirror at HEAD sizes brings it back to 350.9 uV, so about 17 uV
  comes from the pMOS mirror's higher gm/ID.
- The pole at the slow hot crossing is below 40 MHz. A larger pMOS mirror area at this
  density (12 um / 0.75 um) took the tt pole to 33.5 MHz, and a larger nMOS mirror
  (4.2 um / 2.1 um) to 28.8 MHz.

## Figures after the bias cell's VCM change

The bias cell now puts VCM at about 0.58 V at tt, 0.63 V at slow_cold and 0.53 V at
fast_hot. With it the stack above left XM8c 35.9 mV at ss, 1.08 V, 100 C and XM5c 49.0 mV
at fast_hot, against the 50 mV of the cascode rule. The copies' cascodes were resized for
the VDS rule, and vbcp and the pMOS mirror for XM8c (see the notes on the cascodes' drain
voltage and on the slow hot crossing).

ota bench at trim code 4, schematic, commit 5f21267. The margin is the least of XM5c, XM6c
and XM8c at either V1 peak, and the pole is read against the ideal transconductor's phase.

| Corner | Cascode margin | Device | Non-dominant pole | Gm | Gm/go |
|---|---|---|---|---|---|
| tt | 166.6 mV | XM5c, low peak | 49.1 MHz | 19.71 uS | 142 |
| slow_cold | 139.4 mV | XM8c, high peak | 45.9 MHz | 17.61 uS | 143 |
| fast_hot | 55.6 mV | XM5c, low peak | 47.6 MHz | 22.28 uS | 122 |
| ss, 1.08 V, 100 C | 53.1 mV | XM8c, high peak | 41.0 MHz | 17.56 uS | 101 |
| ff, 1.08 V, 100 C | 55.4 mV | XM5c, low peak | 46.4 MHz | 21.79 uS | 110 |
| ss, res and cap bcs, 27 C | 111.8 mV | XM5c, low peak | 52.3 MHz | 21.13 uS | 110 |
| ff, res and cap wcs, 27 C | 220.7 mV | XM5c, low peak | 46.7 MHz | 18.34 uS | 189 |

The output noise at fast_hot is 361.9 uV against 364.3 uV before on the schematic core and
368.5 uV against 369.2 uV on the extracted core of a layout rebuilt from each commit's
cells (noise bench, trim code 0 before and 1 after on the extracted core, because the trim
steps changed).
The supply power at tt is 76.08 uW against 76.47 uW (pilot bench, same extracted cores).
The rebuilt layout is 84.38 um by 130.02 um against 83.38 um by 125.27 um, mostly for the
longer replica resistors XRdn and XRsp.
