# Buffer input noise

The buffer's input pair has four renpilot_qfg halves a side at 1.5 uA each, and the output source runs at 10 uA. The supply current at tt is 24.8 uA, as before. The input-referred noise at 1 MHz is 54.7 nV/rtHz at tt and 59.9 nV/rtHz at fast_hot, and the whole-circuit output noise at fast_hot is 380 uV against the 400 uV limit.

## Cause

The first cut had two halves a side and a 16 uA output source. Its noise at 1 MHz was 77 nV/rtHz at tt and 85 nV/rtHz at fast_hot. The .noise breakdown of the buffer bench showed each of the four pair devices contributing about 33 nV/rtHz at the output, half of it flicker noise, since the 2 um2 gate of the pair device puts its flicker corner above 1 MHz. The pair alone set about 66 nV/rtHz, and the nMOS mirror added most of the rest. Moving the mirror to L = 3 um lowered its gm and flicker noise but left the miss open.

In the filter the buffer's noise reaches VOUT unfiltered over the whole 10 kHz to 5 MHz band. We ran the noise deck of the noise bench at fast_hot (code 2) again with one summary point a frequency (`noise v(vout) Vsrc dec 20 10k 5meg 1`) and integrated each device's spectrum over the band. These are the shares of the output noise power before the fix, with the schematic buffer and the extracted core:

| Group | Share of power | rms |
|---|---|---|
| OTA1 pair (four fingers) | 29.7% | 221 uV |
| OTA1 pMOS mirror (XM7, XM8) | 18.0% | 172 uV |
| Buffer pair | 15.6% | 160 uV |
| OTA1 nMOS mirrors | 6.8% | 106 uV |
| OTA2 pair | 6.6% | 104 uV |
| renpilot_bias | 5.0% | 91 uV |
| Buffer nMOS mirror | 5.0% | 90 uV |
| OTA1 degeneration resistors | 4.2% | 84 uV |
| OTA2 pMOS mirror | 3.8% | 79 uV |
| Buffer pseudo-resistors and reset switches | 1.6% | 52 uV |

The buffer as a whole held 22.4% of the power (192 uV of 406 uV by this integration, 404 uV by ngspice's). Note that the integrated per-device entries of ngspice's noise2 plot cannot be used with the OSDI PSP models. They do not add up to onoise_total, and some exceed it. The per-generator spectra of the noise1 plot add up to the total spectrum exactly.

## Fix

- Four halves a side instead of two. At the same current a half, the pair's input noise power falls by half and the shared VG replica still holds.
- The tail mirror doubles to 12 uA. The output source drops from 16 to 10 uA to pay for it, so the supply current does not grow.
- The nMOS mirror doubles in width (12u x 3u, 1 uA a finger) and XMgain drops to 10 fingers (1 uA a finger). Both keep their current densities, so offset and DC gain are unchanged. A half-width mirror (6u x 3u) gave 53.7 nV/rtHz at tt but moved the fast_hot offset to -9 mV or beyond, and longer ones cost margin and unity-gain frequency, so neither is used.
- Cc grows from 0.29 to 0.6 pF for the pair's doubled Gm (about 54 uS). gm2 is now about 0.22 mS, which puts the output pole near 16 MHz. Rz stays at 33 kOhm, which puts the zero near 9 MHz. With Cc at 0.6 pF, a 21 kOhm Rz gave 68 deg but 10.8 MHz at fast_hot, and 41 kOhm gave 53 deg at tt.
- Cplate follows XCc to 12 fF. Chalfp and Chalfn cover four halves (37.6 fF each).
- The gate checks of the buffer, qfg and retrim benches and the rectify record now include the new halves.

Each half also loads VOUTF, the filter's C2 node, with about 0.1 pF through its coupling capacitors. The input capacitance of the buffer at 1 MHz, taken from the AC current of an input source on the buffer bench's circuit with the loop closed, rose from 213 to 414 fF at tt, from 195 to 380 fF at fast_hot and from 230 to 449 fF at slow_cold, with the new estimates included. XCq in renpilot_c2bank shrinks from 18.89 um to 14.92 um (538 fF to 336 fF at typical), which gives back 202 fF at tt, 182 fF with cap bcs and 222 fF with cap wcs. At every corner that is within 3 fF of the added load. XCfr is unchanged.

## Results

Every figure below is from the schematic buffer. The whole-circuit benches use the extracted core (`make setup layout` first). The buffer figures come from `signoff sim signoff/renpilotfilter.toml buffer --corner CORNER --samples 0 -j 1`. The first-cut figures come from the same bench at commit 74a1fd6.

| Buffer bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| Noise at 1 MHz, first cut | 77.3 nV/rtHz | 70.1 nV/rtHz | 84.6 nV/rtHz |
| Noise at 1 MHz | 54.7 nV/rtHz | 49.6 nV/rtHz | 59.9 nV/rtHz |
| Noise at 250 kHz | 72.1 nV/rtHz | 65.8 nV/rtHz | 77.0 nV/rtHz |
| Supply current, first cut | 24.87 uA | 24.24 uA | 27.17 uA |
| Supply current | 24.85 uA | 24.18 uA | 27.15 uA |
| Phase margin into 2 pF, first cut | 66.8 deg | 70.2 deg | 61.2 deg |
| Phase margin into 2 pF | 65.1 deg | 65.1 deg | 62.1 deg |
| Unity-gain frequency, first cut | 14.1 MHz | 16.0 MHz | 12.9 MHz |
| Unity-gain frequency | 15.4 MHz | 18.1 MHz | 13.6 MHz |
| Offset | 0.01 mV | 4.9 mV | -7.0 mV |
| DC loop gain | 42.8 dB | 43.3 dB | 40.6 dB |

The crossings come from `signoff sim bench/crossings.toml buffer --corner CORNER [--at ...] --samples 0 -j 1`.

| Buffer bench at the crossings | ss, 1.08 V, 100 C | ff, 1.08 V, 100 C | ss, res and cap bcs | ff, res and cap wcs |
|---|---|---|---|---|
| Phase margin into 2 pF | 60.0 deg | 62.6 deg | 65.1 deg | 61.1 deg |
| Unity-gain frequency | 14.7 MHz | 13.2 MHz | 13.8 MHz | 17.5 MHz |
| Offset | -0.3 mV | -7.1 mV | 2.9 mV | -4.7 mV |
| Noise at 1 MHz | 62.6 nV/rtHz | 60.4 nV/rtHz | 56.1 nV/rtHz | 53.2 nV/rtHz |
| Supply current | 24.74 uA | 26.61 uA | 24.70 uA | 25.03 uA |

The whole-circuit figures come from `signoff sim signoff/renpilotfilter.toml noise tune thd pilot --corner CORNER --samples 0`. The first-cut output noise is that of the sign-off run of 4f6d844, and the noise bench at fast_hot at 74a1fd6 gave the same 404.2 uV. The trim code is 4 at tt and 2 at fast_hot in both.

| Whole circuit, 1 MHz range | tt | fast_hot |
|---|---|---|
| Output noise, first cut | 368.5 uV | 404.2 uV |
| Output noise | 345.1 uV | 379.9 uV |
| Centre frequency error | 1.85% | 8.67% |
| Q | 1.98 | 2.05 |
| THD, 150 mVpp at f0 | -48.3 dBc | -46.0 dBc |
| Pilot gain | -0.32 dB | -0.41 dB |
| Supply power | 82.7 uW | 98.9 uW |

The centre frequency error and Q were 1.85% and 1.98 at tt and 8.70% and 2.05 at fast_hot before the fix. The output noise at slow_cold fell from 325.9 to 305.5 uV. After the fix the buffer holds 12.6% of the output noise power at fast_hot (135 uV), and the pair and pMOS mirror of OTA1 hold 53.7% between them. The range ratio error (R5) at fast_hot moved from 1.04% to 1.06%, still over its 1% goal.

Two figures moved the other way:

- The gate error 0.5 us after INIT release (R1, qfg bench) rose from 1.60 to 2.96 mV at tt, from 3.15 to 4.29 mV at slow_cold and from 1.57 to 3.07 mV at fast_hot, against the 5 mV goal (first-cut figures from the sign-off run of 4f6d844). The shift is common to all twelve gates, core and buffer, so it comes from the transient of the shared VG after release, which now carries four more reset switches and pseudo-resistors. The gate errors at the operating point (R3) are unchanged.
- The largest VDD-to-output gain in the 1 MHz range (psr bench) is 0.1 to 0.2 dB higher at every corner (-34.1 dB at tt, -33.9 dB at slow_cold, -33.5 dB at fast_hot).
