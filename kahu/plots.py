"""Datasheet plots from the runs that `make datasheet` leaves under build/datasheet."""

import csv
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kahu import loop, measure  # noqa: E402

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
BOLTZMANN_OVER_Q = 8.617333e-5
SIZE = (5.2, 3.4)
DPI = 110


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"plots: wrote {path}")


def pulse_corners(runs, output):
    fig, axes = figure()
    for corner in CORNERS:
        time, vectors = measure.read_table(runs / "pulse" / "spec" / "pulse" / corner / "pulse.txt", ["v(out)"])
        out = vectors["v(out)"]
        base = out[(time > 2.8e-6) & (time < 2.99e-6)].mean()
        keep = (time > 2.5e-6) & (time < 6.5e-6)
        axes.plot((time[keep] - 3e-6) * 1e6, (out[keep] - base) * 1e3, label=corner)
    axes.set_xlabel("time after the 30 fC pulse (us)")
    axes.set_ylabel("OUT - baseline (mV)")
    axes.legend(fontsize=7)
    save(fig, output / "pulse_corners.png")


def enc_sensor(runs, output):
    points = []
    with open(runs / "noise_cdet" / "spec" / "values.csv") as table:
        for row in csv.DictReader(table):
            if row["row"] != "enc":
                continue
            setting = row["where"].split("cdet=")[1]
            picofarads = float(setting.rstrip("p")) if setting.endswith("p") else float(setting) * 1e12
            points.append((picofarads, float(row["value"])))
    points.sort()
    if [value for value, _ in points] != [0.0, 5.0, 10.0, 15.0, 20.0]:
        raise ValueError(f"the noise sweep holds sensors {[value for value, _ in points]} pF, not 0 to 20 in 5 pF steps")
    fig, axes = figure()
    axes.plot(*zip(*points), "o-")
    axes.axhline(450, color="red", linestyle="--", linewidth=1, label="specification at 10 pF")
    axes.set_xlabel("sensor capacitance (pF)")
    axes.set_ylabel("ENC (e rms), 1 us CR-RC")
    axes.legend(fontsize=7)
    save(fig, output / "enc_sensor.png")
    return points


def leakage(field, output, temperature=27.0):
    data = field["leakage"]
    current = np.array(data["leakage_a"])
    shift = np.array(data["shift_v"])
    isat = data["law"]["isat"]
    thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
    below = current < 0.995 * isat
    fig, axes = figure()
    axes.plot(current * 1e9, shift * 1e3, "o", markersize=3, label="transistors")
    axes.plot(current[below] * 1e9, -thermal * np.log(1 - current[below] / isat) * 1e3,
              label=f"-Ut ln(1 - I/Isat), Ut = kT/q, Isat = {isat * 1e9:.3f} nA")
    axes.set_ylim(0, 200)
    axes.set_xlabel("sensor leakage (nA)")
    axes.set_ylabel("baseline shift (mV)")
    axes.legend(fontsize=7)
    save(fig, output / "leakage.png")


def loop_curves(runs, output):
    fig, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), dpi=DPI, sharex=True)
    for condition, label in (("typical_atb_0_cdet_10p", "10 pF"), ("typical_atb_0_cdet_0.0", "no sensor")):
        frequency, gain = loop.read_probe(runs / "loop" / "spec" / "loop" / condition)
        gain_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        phase_axes.semilogx(frequency, np.angle(gain, deg=True), label=label)
    gain_axes.axhline(0, color="black", linewidth=0.8)
    phase_axes.axhline(-180, color="black", linewidth=0.8)
    phase_axes.axhline(180, color="black", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    save(fig, output / "loop.png")


def injected_steps(runs, output):
    time, vectors = measure.read_table(runs / "inject" / "spec" / "inject" / "typical" / "inject.txt", ["v(out)"])
    fig, axes = figure()
    axes.plot(time * 1e6, vectors["v(out)"] * 1e3)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("OUT (mV)")
    axes.set_title("codes 1 to 7 injected, then sensor pulses of the same charge", fontsize=8)
    save(fig, output / "injected_steps.png")


def histogram(runs, output):
    data = json.loads((runs / "histogram" / "spec" / "histogram" / "typical" / "histogram.json").read_text())
    electron = 1.602176634e-19
    deviations = []
    for code in range(1, 8):
        steps = np.array([step for each, step in data["steps"] if each == code])
        gain = steps.mean() / (code * data["unit_charge_c"])
        deviations.extend((steps - steps.mean()) / gain / electron)
    deviations = np.array(deviations)
    fig, axes = figure()
    axes.hist(deviations, bins=30, density=True, alpha=0.6, label=f"{deviations.size} reads, all codes")
    grid = np.linspace(deviations.min(), deviations.max(), 200)
    sigma = data["enc_e"]
    axes.plot(grid, np.exp(-grid ** 2 / (2 * sigma ** 2)) / (sigma * math.sqrt(2 * math.pi)),
              label=f"Gaussian of ENC = {sigma:.0f} e")
    axes.set_xlabel("read step from its code's mean (e)")
    axes.set_ylabel("density")
    axes.legend(fontsize=7)
    save(fig, output / "histogram.png")
    return data


def rate_and_overload(field, output):
    rate = field["rate"]
    fig, axes = figure()
    for period, heights in zip(rate["period_s"], rate["heights_v"]):
        mean = rate["charge_c"] / period
        axes.plot(range(1, len(heights) + 1), np.array(heights) * 1e3, ".-",
                  label=f"every {period * 1e6:.0f} us, {mean * 1e9:.2f} nA")
    axes.set_xlabel("pulse number (60 fC each)")
    axes.set_ylabel("step (mV)")
    axes.legend(fontsize=6)
    save(fig, output / "pulse_rate.png")

    overload = field["overload"]
    fig, axes = figure()
    charge = np.array(overload["charge_c"])
    axes.plot(charge * 1e12, np.array(overload["recovery_s"]) * 1e6, "o-", label="transistors")
    isat = field["leakage"]["law"]["isat"]
    axes.plot(charge * 1e12, charge / isat * 1e6, "--", label="Q / Isat")
    axes.set_xlabel("charge (pC)")
    axes.set_ylabel("back within 2 mV (us)")
    axes.legend(fontsize=7)
    save(fig, output / "overload.png")


def main(runs="build/datasheet", output="doc/plots"):
    runs, output = Path(runs), Path(output)
    output.mkdir(parents=True, exist_ok=True)
    field = json.loads((runs / "field" / "spec" / "field" / "typical" / "field.json").read_text())
    pulse_corners(runs, output)
    enc_sensor(runs, output)
    leakage(field, output)
    loop_curves(runs, output)
    injected_steps(runs, output)
    histogram(runs, output)
    rate_and_overload(field, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
