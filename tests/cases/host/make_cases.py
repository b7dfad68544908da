"""Synthetic runs of the tracking and reference benches"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
SLOPE = 2.5e-3
COMMON = 0.19


def write(path, header, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    print(f"wrote {path.relative_to(HERE)}")


def sweep(path, offset):
    temperature = np.arange(0, 71, 1.0)
    vod = SLOPE * (temperature - 37) + offset
    write(path, ["temp-sweep", "v(outp)", "v(outn)", "v(vref)"],
          [temperature, COMMON + vod / 2, COMMON - vod / 2, np.full_like(vod, COMMON)])


def tracking(folder):
    """At 45 C: the switch closes at 20 us and opens at 120 us; the output kicks by -10 mV and
    settles with 10 us, then droops by 0.05 mV/ms once the switch opens."""
    folder.mkdir(exist_ok=True)
    sweep(folder / "slope.dat", 0.0)
    settled = SLOPE * 8
    time = np.concatenate([np.arange(0, 130e-6, 0.2e-6), np.arange(130e-6, 1.15e-3, 5e-6)])
    closed, opened = 20e-6, 120e-6
    after = np.clip(time - closed, 0, None)
    vod = settled - 10e-3 * np.exp(-after / 10e-6) * (time > closed)
    vod = vod + 0.05 * np.clip(time - opened, 0, None)
    sampled = np.where(time <= closed, 0.0, vod)
    sampled = np.where(time >= opened, np.interp(opened, time, vod), sampled)
    track = np.interp(time, [0, closed - 0.1e-6, closed + 0.1e-6, opened - 0.1e-6,
                             opened + 0.1e-6, time[-1]], [0, 0, 1, 1, 0, 0])
    write(folder / "tracking.dat",
          ["time", "v(outp)", "v(outn)", "v(samplep)", "v(samplen)", "v(track)"],
          [time, COMMON + vod / 2, COMMON - vod / 2, COMMON + sampled / 2,
           COMMON - sampled / 2, track])
    (folder / "run.log").write_text("No. of Data Rows : 71\n")


def held(path, code, residual):
    write(path, ["xanalog.xcore.presetb", "v(outp)", "v(outn)", "v(vref)", "code"],
          [[0.8], [COMMON + residual / 2], [COMMON - residual / 2], [COMMON], [float(code)]])


def reference(folder):
    """At 37 C: calibration ends on code 13 against an ideal 15, three output steps of 3 mV
    away; DONE rises at 0.9805 ms with the output 0.1 mV off its value at code 13, and a
    reference error moves the residual at code 15 by 0.25 mV."""
    folder.mkdir(exist_ok=True)
    step, ideal_target = 3e-3, 1e-3
    sweep(folder / "ideal.dat", ideal_target)
    sweep(folder / "found.dat", ideal_target - 2 * step)
    time = np.arange(0, 1.3e-3 + 0.5e-6, 1e-6)
    vod = np.where(time < 0.9e-3, -50e-3, ideal_target - 2 * step + 0.1e-3)
    done = np.where(time > 0.9805e-3, 0.8, 0.0)
    cal = np.where((time > 0.2e-3) & (time < 0.675e-3), 0.8, 0.0)
    write(folder / "arrival.dat", ["time", "v(outp)", "v(outn)", "v(done)", "v(vref)", "v(cal)"],
          [time, COMMON + vod / 2, COMMON - vod / 2, done, np.full_like(time, COMMON), cal])

    # run-mode residuals, output-referred: 0.5 mV at code 15, 3 mV a code
    def residual(code):
        return 0.5e-3 + step * (code - 15)

    held(folder / "held_mid.dat", 16, residual(16))
    held(folder / "held_below_mid.dat", 15, residual(15))
    held(folder / "held_ideal.dat", 15, residual(15))
    held(folder / "held_below.dat", 14, residual(14))
    held(folder / "held_above.dat", 16, residual(16))
    held(folder / "held_error.dat", 15, residual(15) + 0.25e-3)
    (folder / "run.log").write_text("No. of Data Rows : 1301\ncode = 13\n")

if __name__ == "__main__":
    tracking(HERE / "tracking")
    reference(HERE / "reference")
