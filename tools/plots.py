"""Datasheet curves from a sign-off run's bench outputs and the model's dynamic-range record."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import measure  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
SIZE = (6, 3.4)
DPI = 90


def figure():
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.grid(True, which="both", alpha=0.3)
    return fig, axis


def save(fig, path, note):
    fig.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def responses(run, out, note):
    fig, axis = figure()
    for rng, style in ((0, "-"), (1, "--")):
        for corner in CORNERS:
            table = measure.read_table(run / "tune" / corner / f"ac_{rng}_1k" / "response.txt", 2)
            label = f"{'1 MHz' if rng == 0 else '250 kHz'}, {corner}"
            axis.semilogx(table[:, 0], 20 * measure.np.log10(table[:, 1]), style, label=label)
    axis.set_xlim(1e4, 1e7)
    axis.set_ylim(-40, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT / VIN (dB)")
    axis.legend(fontsize=6, ncol=2)
    save(fig, out / "response.png", note)


def noise(run, out, note):
    fig, axis = figure()
    for corner in CORNERS:
        table = measure.read_table(run / "noise" / corner / "noise" / "spectrum.txt", 2)
        axis.loglog(table[:, 0], table[:, 1] * 1e9, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.legend(fontsize=7)
    save(fig, out / "noise.png", note)


def startup(run, out, note):
    fig, axis = figure()
    for corner in CORNERS:
        table = measure.read_table(run / "pilot" / corner / "pilot" / "wave.txt", 2)
        axis.plot(table[:, 0] * 1e6, table[:, 1], linewidth=0.6, label=corner)
    axis.axvline(bench.RAMP * 1e6, color="0.5", linestyle=":")
    axis.axvline(bench.INIT_END * 1e6, color="0.5", linestyle="--")
    axis.set_xlabel("time from the start of the supply ramp (us)")
    axis.set_ylabel("VOUT (V)")
    axis.legend(fontsize=7)
    save(fig, out / "startup.png", note)


def dynamic_range(record, out, note):
    with open(record) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise measure.MeasureError(f"{record}: no rows")
    try:
        amplitude = [float(row["input_mvpp"]) for row in rows]
        thd = [float(row["thd_dbc"]) for row in rows]
        snr = [float(row["snr_db"]) for row in rows]
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"{record}: {error}") from error
    fig, axis = figure()
    axis.semilogx(amplitude, thd, "o-", markersize=3, label="THD (dBc)")
    axis.semilogx(amplitude, snr, "s-", markersize=3, label="SNR (dB)")
    axis.axhline(-32, color="0.5", linestyle="--")
    axis.set_xlabel("input amplitude at f0 (mVpp)")
    axis.set_ylabel("dB")
    axis.legend(fontsize=7)
    save(fig, out / "dynamic_range.png", note)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/renpilotfilter/spec", help="a sign-off run's spec folder")
    parser.add_argument("--label", required=True, help="the run's name, printed on every transistor curve")
    parser.add_argument("--record", default="build/records/range_icarus.csv", help="the dynamic-range record")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    run, out = Path(args.run), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        transistors = f"extracted core, {args.label}"
        responses(run, out, transistors)
        noise(run, out, transistors)
        startup(run, out, transistors)
        dynamic_range(Path(args.record), out, f"real-number model at tt, {args.label}")
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
