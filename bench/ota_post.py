"""Figures of the ota deck: Gm, DC gain, third-order term and excess phase."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

# OTA2's input peak at 150 mVpp in, and the output's share of the OTA's HD3 at Q = 2;
# the cubic term is given in magnitude, from the third harmonic of a 1 MHz drive
PEAK = 0.15
OUTPUT_SHARE = 0.37


def excess_phase(freq, degrees):
    """Phase lag behind an ideal transconductor, in degrees, at each frequency.

    The gates' high-pass still leads by up to 6.5 degrees at 10 kHz, so the lag is counted
    from the multiple of 180 degrees nearest the phase at 1 MHz, not from the first point.
    """
    phase = np.degrees(np.unwrap(np.radians(degrees)))
    ideal = 180 * round(float(np.interp(6.0, np.log10(freq), phase)) / 180)
    return ideal - phase


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        output = measure.read_table(folder / "ota_out.txt", 2)
        ac = measure.read_table(folder / "ota_ac.txt", 3)
        tran = measure.read_table(folder / "ota_tran.txt", 2)
        window = tran[tran[:, 0] >= 3e-6 - 1e-12]
        fundamental, third = measure.tones(window[:, 0], window[:, 1], [1e6, 3e6])
        transconductance = float(np.interp(5.0, np.log10(ac[:, 0]), ac[:, 1]))
        conductance = abs(measure.slope(output[:, 0], output[:, 1]))
        if conductance == 0:
            raise measure.MeasureError("no output conductance")
        excess = excess_phase(ac[:, 0], ac[:, 2])
        excess_1mhz = float(np.interp(6.0, np.log10(ac[:, 0]), excess))
        excess_10mhz = float(np.interp(7.0, np.log10(ac[:, 0]), excess))
        if not 0 < excess_10mhz < 90:
            raise measure.MeasureError(f"excess phase {excess_10mhz:.1f} deg at 10 MHz")
    except (KeyError, measure.MeasureError) as error:
        print(f"ota post failed: {error}", file=sys.stderr)
        sys.exit(1)
    hd3 = measure.db(third / fundamental)
    print(f"gm_us = {transconductance * 1e6:.6g}")
    print(f"dc_gain = {transconductance / conductance:.6g}")
    print(f"a3_over_a1 = {4 * (third / fundamental) / PEAK ** 2:.6g}")
    print(f"ota_hd3_db = {hd3:.6g}")
    print(f"output_hd3_estimate_db = {hd3 + 20 * math.log10(OUTPUT_SHARE):.6g}")
    print(f"excess_phase_1mhz_deg = {excess_1mhz:.6g}")
    print(f"pole_mhz = {10 / math.tan(math.radians(excess_10mhz)):.6g}")


if __name__ == "__main__":
    main()
