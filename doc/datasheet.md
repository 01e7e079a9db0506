# renpilotfilter datasheet

renpilotfilter is a second-order Gm-C bandpass hard macro on IHP SG13G2 that recovers the
pilot tone of an optical transceiver's monitor-photodiode signal. It is centred at 1 MHz or
250 kHz (RANGE), with Q = 2 and 0 dB at the centre, and drives a 2 pF ADC input. It runs from
one supply of 1.08 to 1.32 V over -20 to 100 C and takes 83 uW at typical. Two bulk-driven
quasi-floating-gate (BDQFG) transconductors and switched cap_cmim banks form the filter, a
unity-gain Miller buffer drives the output, and a small synchronous block (renpilot_ctrl)
holds the range and trim registers and times INIT and READY.

The filter core is drawn and extracted, and every whole-circuit figure below is simulated on
its extracted netlist. The other analog blocks are simulated from their schematics with
estimated wire and plate loads. A real-number SystemVerilog model (renpilot_model) takes its
parameters from the transistors at each corner, for system simulation.

## Block diagram

```
                 renpilot_c1bank (1 pF / 4 pF)
  VIN ----+----||----+ V1                       renpilot_c2bank (4 pF / 16 pF)
          |          |                          VOUTF ---||--- VSS
          |   +------+------------+               |
          |   |  OTA1             |  OTA2         |       renpilot_buffer
  VCM --RC--->+ in+   out--> V1 --+-> in+  out ---+---->+ in+  out --+--> VOUT (2 pF)
          |   +-< in-             +-< in-         |   +-< in-        |
          |        ^                   ^          |   |              |
          |        +-------------------+----------+   +--------------+
          |
  IBIAS --> renpilot_bias (constant-gm loop, TRIM on rppd segments, VCM, VG, VPR)
                 ^ TRIM[2:0]     ^ INIT     ^ RANGE (bank switches)
                 |               |          |
  CLK, RST_N --> renpilot_ctrl (RANGE and TRIM registers, INIT and READY timing) --> READY
  RANGE_REQ, TRIM_CODE[2:0], TRIM_LOAD
```

VOUTF/VIN = s (Gm2/C2) / (s^2 + s Gm2/C2 + Gm1 Gm2 / (C1 C2)), so f0 = sqrt(Gm1 Gm2 / (C1 C2)) / 2 pi
and Q = sqrt(Gm1 C2 / (Gm2 C1)). Gm follows 1/R of an rppd resistor, so the trim absorbs the
resistor and capacitor corners, and both ranges share one trim code.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply |
| VIN | input | 0.6 V DC, source of at most 1 kOhm | signal with the pilot tone, capacitive input |
| VOUT | output | VCM +- 0.2 V | bandpass output into 2 pF |
| IBIAS | input | 2 uA into the pin | reference current |
| CLK | input | 10 MHz, CMOS | clock of renpilot_ctrl |
| RST_N | input | CMOS | power-on reset, low until VDD has reached 1.08 V |
| RANGE_REQ | input | CMOS | 0: 1 MHz, 1: 250 kHz |
| TRIM_CODE[2:0] | input | CMOS | the process corner's trim code, loaded once |
| TRIM_LOAD | input | CMOS | a rising edge loads TRIM_CODE |
| READY | output | CMOS | output valid: not in INIT and settled after a range or trim change |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -20 to 100 C |
| Input source | at most 1 kOhm, 0.6 V DC |
| Input at f0 | up to 150 mVpp for THD of at most -32 dBc |
| Output load | 2 pF |
| IBIAS | 2 uA |
| Trim | one code per process corner, chosen at 27 C and 1.2 V, held over supply and temperature |

## Start-up and control sequence

RST_N must stay low until VDD has reached 1.08 V, because the logic cannot see the supply.
While RST_N is low, INIT is high, READY is low, RANGE is 0 and TRIM is 4. INIT holds every
quasi-floating gate at VG while the bias starts and VG and VCM settle.

| Step | Time at 10 MHz |
|---|---|
| INIT high after RST_N rises | 400 cycles plus 2 for the reset synchroniser (40.2 us) |
| READY low after INIT falls | 256 cycles (25.6 us) |
| A TRIM load reaches TRIM | 3 cycles after TRIM_LOAD rises, then INIT for 400 cycles and settling for 256 |
| A RANGE_REQ change reaches RANGE | 3 cycles, then settling for 256 cycles, INIT stays low |

INIT lasts twice the worst settling of VG and VCM to 1 mV after the supply ramp (18.4 us at
ss, 1.08 V, 100 C), and it is asserted again after every TRIM load, because VG moves with the
code while the released gates keep the old value for milliseconds. A load without INIT leaves
the gates 9.6 to 45.9 mV from VG (retrim bench), against 0.7 to 1.5 mV with it. Settling
covers ten time constants 2Q/w0 of the 250 kHz range. A request that arrives during INIT or
settling waits until that interval ends and is never lost. TRIM_CODE must be held for 4 CLK
periods from the rise of TRIM_LOAD, and TRIM_LOAD must stay high for at least 2 periods.

![VOUT from the start of the supply ramp with a 1 MHz pilot](plots/startup.png)

The dotted line is the end of the 5 us ramp and the dashed one the end of INIT.

## Specification

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, res and cap wcs) and
fast_hot (ff, 1.32 V, 100 C, res and cap bcs). Every figure of the table comes from run S,
the sign-off run of commit ae59898 (`signoff run signoff/renpilotfilter.toml`), and its
source is one of these:

- extracted: the whole circuit with the extracted renpilot_core, the other blocks from their
  schematics with estimated loads;
- schematic: a block bench on the block's schematic, at trim code 4 at every corner;
- model: renpilot_model with the parameters that the model bench took from the extracted
  circuit at the same corner;
- RTL and flow: the logic bench in Icarus and the stock OpenROAD flow.

A figure in bold misses its limit, and every miss is listed in the project's pending list.

| Figure | Limit | tt | slow_cold | fast_hot | Source, run |
|---|---|---|---|---|---|
| Trim code | | 4 | 6 | 2 | extracted, S |
| f0 error, 1 MHz range | at most 12% | 1.94% | 4.14% | 8.56% | extracted, S |
| f0 error, 250 kHz range | at most 12% | 1.92% | 4.40% | 8.93% | extracted, S |
| f0 error, 1 MHz range, 20 mismatch samples | at most 12% | 0.22 to 6.28% | | | extracted, S |
| Q, 1 MHz range | 1.6 to 2.4 | 1.98 | 1.95 | 2.05 | extracted, S |
| Q, 250 kHz range | 1.6 to 2.4 | 1.99 | 1.97 | 2.01 | extracted, S |
| Q, 1 MHz range, 20 mismatch samples | 1.6 to 2.4 | 1.95 to 2.00 | | | extracted, S |
| Largest VDD-to-output gain, 10 kHz to 2 MHz, 1 MHz range | at most -25 dB | -34.1 dB | -33.9 dB | -33.4 dB | extracted, S |
| Largest VDD-to-output gain, 250 kHz range | at most -25 dB | -39.3 dB | -35.3 dB | -38.6 dB | extracted, S |
| VDD-to-output gain at 1 MHz (stretch) | at most -35 dB | **-34.2 dB** | **-33.9 dB** | -35.0 dB | extracted, S |
| Output noise, 10 kHz to 5 MHz | at most 400 uV rms | 345 uV | 306 uV | 380 uV | extracted, S |
| THD, 150 mVpp at f0 | at most -32 dBc (-40 stretch) | -48.3 dBc | -48.5 dBc | -46.0 dBc | extracted, S |
| Pilot gain at 1 MHz, from power-up | -3 to 1 dB | -0.30 dB | -0.58 dB | -0.37 dB | extracted, S |
| 125 kHz interferer against the pilot | at most -18 dB | -23.5 dB | -23.0 dB | -24.4 dB | extracted, S |
| Gain at 250 kHz after a RANGE change | -3 to 1 dB | -0.13 dB | | | extracted, S |
| Supply power, IBIAS counted | at most 90 uW at typical | 82.7 uW | 74.2 uW | 98.9 uW | extracted, S |
| Highest QFG high-pass corner | at most 2.5 kHz | 0.70 kHz | 0.26 kHz | 0.62 kHz | extracted, S |
| Largest bulk-source forward bias | at most 200 mV | 69.8 mV | 43.2 mV | 104.5 mV | extracted, S |
| Bias settling after a 5 us ramp | at most 20 us | 3.52 us | 5.24 us | 0 us | schematic, S |
| Buffer phase margin into 2 pF | at least 50 deg | 65.1 deg | 65.1 deg | 61.8 deg | schematic, S |
| Model f0 against the transistors, both ranges, Icarus | at most 3% | 0.05% | 0.19% | 0.09% | model, S |
| The same in Verilator | at most 3% | 0.05% | 0.19% | 0.09% | model, S |
| Model Q, 1 MHz / 250 kHz range | 1.6 to 2.4 | 2.01 / 2.02 | 1.97 / 2.00 | 2.07 / 2.04 | model, S |
| Control logic, failed checks / unknown outputs after reset | 0 / 0 | 0 / 0 | | | RTL, S |
| Control logic, worst setup / hold slack, slow and fast | at least 0 ns | 68.66 / 0.13 ns | | | flow, S |
| Control logic, route and DRC violations | 0 | 0 | | | flow, S |

Supply power is judged at typical. The hot figure is given for the integrator's budget.

## Curves

![Response of both ranges at three corners](plots/response.png)

![Output noise density, 1 MHz range](plots/noise.png)

The noise density is from .noise on the extracted core. The analog part has no clocked
circuit, so no sampled noise adds to it.

![THD and SNR against input amplitude at f0, model at tt](plots/dynamic_range.png)

The response, noise and start-up curves are from run S on the extracted core, and the THD
and SNR curve from the model's dynamic-range record. tools/plots.py draws them (`make plots`).

## Model records

Three long records ran on renpilot_model at tt in Icarus at commit ae59898 (`make
model-switch`, `make model-aggressor`, `make model-range` with PARAMS=model/params/tt.svh,
the parameters of run S), outside CI. Their figures come from the model alone.

Range switching under renpilot_ctrl, 50 mVpp pilot at the range's own frequency. Times count
from the request. The power-up row counts from the end of the 5 us ramp.

| Change | READY rose | Output within 1% of final | Settled at READY | Gain at the pilot |
|---|---|---|---|---|
| power-up, 1 MHz | 105.7 us | 83 us | yes | -0.15 dB |
| 1 MHz to 250 kHz (three times) | 25.9 us | 12 us | yes | 0.06 dB |
| 250 kHz to 1 MHz (three times) | 25.9 us | 3 us | yes | -0.15 dB |

Pilot under a digital supply aggressor. VDD droops 20 mV at every edge of a 10 MHz clock and
10 mV more at every change of a PRBS7 data stream, each decaying with 5 ns. This waveform is
an assumption, not a measurement of a retimer. It reaches the filter through the supply path
of the model, which is taken from the transistors at the filter's nodes.

| Figure | Value |
|---|---|
| Pilot gain, without / with the aggressor | -0.145 / -0.145 dB |
| Largest output error line, 0.5 to 2 MHz | 0.88 uV at 1024 kHz |
| Output error, 0.5 to 2 MHz | 1.9 uV rms |
| Spur at the pilot | -153 dBc |

Dynamic range, 1 MHz range, input at the model's f0, seeded input noise on.

| Figure | Value |
|---|---|
| Input at SNR = 0 dB (10 kHz to 5 MHz) | 0.67 mVpp |
| Input at THD = -32 dBc | 303 mVpp |
| THD at 150 mVpp | -46.6 dBc |
| Dynamic range | 53.1 dB |

The model's input noise is white, at the density that .noise gives at f0, so its output
noise (about 260 uV rms) is below the transistors' 345 uV and its dynamic range is an upper
estimate by about 2.5 dB.

## Layout

![renpilot_core, drawn in Magic from the kit's generators](layout.png)

![renpilot_ctrl after the stock OpenROAD flow](ctrl_layout.png)

The core is 60.75 um x 123.84 um, 7,489 um2 as signoff measures it (commit 7bb9dc5), against
a goal of 8,000 um2. Each transconductor takes three rows. The pMOS mirror lies beside the
stacked degeneration resistors, the nMOS mirrors above it have each cascode beside its
mirror device, and the input pair sits between the two halves' pseudo-resistors and
switches, with the gate caps over it and the couplers over the nMOS row. The tails and the
reference, interleaved on one centroid, and the cascode bias sit on top. Every quasi-floating
gate and INIT track has a VSS track on each side, the nets that follow VDD lie between VDD
tracks, and no VDD-side or INIT vertical runs under a cap on a gate or pseudo-resistor node.

The coupling ratios of the pair halves, each input driven alone with the others held (core
qfg bench, extracted core, commit 7bb9dc5):

| Corner | OTA1 x1 | OTA1 x2 | OTA2 x1 | OTA2 x2 | Spread |
|---|---|---|---|---|---|
| tt | 0.2626 | 0.2626 | 0.2637 | 0.2636 | 0.45% |
| slow_cold | 0.2640 | 0.2639 | 0.2650 | 0.2649 | 0.40% |
| fast_hot | 0.2613 | 0.2610 | 0.2624 | 0.2621 | 0.53% |

In design runs of the psr bench on this layout (extracted core, commit 7bb9dc5) the
VDD-to-output gain at 1 MHz is -36.30 dB at tt, -36.30 dB at slow_cold and -36.36 dB at
fast_hot.

renpilot_ctrl is 104.6 um x 104.6 um with 139 cells.

## Known limits

- The VDD-to-output gain at 1 MHz misses the -35 dB stretch row at tt and slow_cold by about
  1 dB, from coupling in the drawn core's routing.
- The spread of f0 over mismatch (sigma/mean 2.23% at tt) and its drift with the code held
  (+3.61% at 100 C) exceed their design goals but stay within the 12% rows.
- The OTA's output cascode leaves saturation at the V1 peak when hot (-69 mV margin at
  fast_hot), and VDD reaches VCM at -38.1 dB at slow_cold against a -40 dB goal.
