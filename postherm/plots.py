"""Datasheet plots"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from postherm.measure import read_wrdata  # noqa: E402
from postherm.post import rising, scale_and_columns  # noqa: E402

USAGE = "usage: python3 -m postherm.plots RUN_FOLDER OUTPUT_FOLDER"

CORNERS = ["tt", "ss_cold", "ff_hot"]


def figure():
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=90)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def corner_curves(runs, bench, name, xlabel, x_scale, order):
    """Differential output of a bench at every corner, against its sweep or time."""
    fig, axis = figure()
    for corner in CORNERS:
        x, data = order(read_wrdata(runs / bench / corner / name))
        axis.plot(x * x_scale, (data["v(outp)"] - data["v(outn)"]) * 1e3, label=corner)
    axis.set_xlabel(xlabel)
    axis.set_ylabel("V(OUTP) - V(OUTN) (mV)")
    axis.legend()
    return fig, axis


def transfer(runs, output):
    fig, axis = corner_curves(runs, "sweep", "sweep.dat", "temperature (C)", 1, rising)
    axis.axvspan(30, 45, color="grey", alpha=0.15)
    save(fig, output / "transfer.png")


def powerup(runs, output):
    fig, axis = corner_curves(runs, "powerup", "powerup.dat", "time from supply ramp (ms)", 1e3,
                              scale_and_columns)
    axis.set_ylim(-150, 150)
    save(fig, output / "powerup.png")


def loop_gain(runs, output):
    fig, axis = figure()
    frequency, data = scale_and_columns(
        read_wrdata(runs / "stability" / "tt" / "loop.dat", complex_columns=True))
    frequency = np.real(frequency)
    for name, label in (("ldm", "differential"), ("lcm", "common mode")):
        axis.semilogx(frequency, 20 * np.log10(np.abs(data[name])), label=label)
    axis.set_ylim(-40, 80)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("loop gain (dB)")
    axis.legend()
    save(fig, output / "loop_gain.png")


def offsets(runs, output):
    fig, axis = figure()
    for position, corner in enumerate(CORNERS):
        values = []
        for folder in sorted((runs / "calibration").glob(f"{corner}_sample_*")):
            for line in (folder / "post.log").read_text().splitlines():
                if line.startswith("offset_signed_mv = "):
                    values.append(float(line.split(" = ")[1]))
        axis.plot(np.full(len(values), position), values, "o", alpha=0.6)
    axis.axhline(0.5, color="red", linewidth=0.8)
    axis.axhline(-0.5, color="red", linewidth=0.8)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("offset after calibration (mV)")
    save(fig, output / "offsets.png")


def model_agreement(runs, output):
    """Model's differential output less the transistors', each corner, from the model bench."""
    fig, axis = figure()
    for corner in CORNERS:
        folder = runs / "model" / corner
        model_temperature, model = rising(read_wrdata(folder / "model_sweep.dat"))
        temperature, transistors = rising(read_wrdata(folder / "transistors.dat"))
        model_vod = np.interp(temperature, model_temperature, model["v(outp)"] - model["v(outn)"])
        difference = model_vod - (transistors["v(outp)"] - transistors["v(outn)"])
        axis.plot(temperature, difference * 1e3, label=corner)
    axis.axvspan(30, 45, color="grey", alpha=0.15)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("model less transistors (mV)")
    axis.legend()
    save(fig, output / "model_agreement.png")


def tracking(runs, output):
    """Sampled differential output's error after the ADC's switch closes, at 45 C."""
    fig, axis = figure()
    for corner in CORNERS:
        names = [f"{corner}_start_0_temp_45", f"{corner}_start_0.0_temp_45.0", f"{corner}_temp_45",
                 f"{corner}_temp_45.0"]
        folders = [runs / "tracking" / name for name in names if (runs / "tracking" / name).is_dir()]
        if not folders:
            raise FileNotFoundError(f"no tracking run at {corner}, 45 C, empty capacitors")
        folder = folders[0]
        temperature, sweep = rising(read_wrdata(folder / "slope.dat"))
        vod = sweep["v(outp)"] - sweep["v(outn)"]
        slope = (np.interp(45, temperature, vod) - np.interp(30, temperature, vod)) / 15
        time, data = scale_and_columns(read_wrdata(folder / "tracking.dat"))
        closed = time[np.nonzero(data["v(track)"] > 0.5)[0][0]]
        settled = np.interp(closed - 1e-6, time, data["v(outp)"] - data["v(outn)"])
        after = (time > closed) & (data["v(track)"] > 0.5)
        error = (data["v(samplep)"] - data["v(samplen)"] - settled) / abs(slope)
        axis.semilogx((time[after] - closed) * 1e6, error[after], label=corner)
    for band in (0.1, -0.1, 0.01, -0.01):
        axis.axhline(band, color="grey", linewidth=0.6)
    axis.set_yscale("symlog", linthresh=0.01)
    axis.set_xlim(0.01, None)
    axis.set_xlabel("time after the sampling switch closes (us)")
    axis.set_ylabel("sampled output error (C)")
    axis.legend()
    save(fig, output / "tracking.png")


def supply_rejection(runs, output):
    """Output shift per mV of supply ripple against frequency, psrr bench at every corner."""
    fig, axis = figure()
    for corner in CORNERS:
        curve = np.loadtxt(runs / "psrr" / corner / "psrr_curve.csv", delimiter=",", skiprows=1,
                           ndmin=2)
        axis.loglog(curve[:, 0], curve[:, 1], label=corner)
    axis.set_xlabel("supply ripple frequency (Hz)")
    axis.set_ylabel("output shift (C per mV)")
    axis.legend()
    save(fig, output / "supply_rejection.png")


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    runs, output = Path(argv[1]), Path(argv[2])
    output.mkdir(parents=True, exist_ok=True)
    transfer(runs, output)
    powerup(runs, output)
    loop_gain(runs, output)
    offsets(runs, output)
    model_agreement(runs, output)
    tracking(runs, output)
    supply_rejection(runs, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
