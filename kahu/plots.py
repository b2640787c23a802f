"""Datasheet plots from the runs that `make datasheet` leaves under build/datasheet."""

import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kahu import loop, measure  # noqa: E402
from kahu.runs import (CORNERS, ELECTRON, ENC_LIMIT, GAIN, RunError, capacitance_at, corner_of,  # noqa: E402
                       loop_worst, picofarads, setting, slowest, source_line, values, worst_enc)

BOLTZMANN_OVER_Q = 8.617333e-5
SIZE = (5.2, 3.4)
DPI = 110


def figure(size=SIZE):
    fig, axes = plt.subplots(figsize=size, dpi=DPI)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path, source):
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.text(0.01, 0.008, source, fontsize=5.5, color="0.35")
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
    save(fig, output / "pulse_corners.png", source_line(runs, "pulse"))


def enc_sensor(runs, output):
    curves = {}
    for row in values(runs, "noise_cdet"):
        if row["row"] != "enc":
            continue
        curves.setdefault(corner_of(row["where"]), []).append((picofarads(setting(row["where"], "cdet")),
                                                              float(row["value"])))
    for corner, points in curves.items():
        points.sort()
        if [value for value, _ in points] != [0.0, 5.0, 10.0, 15.0, 20.0]:
            raise RunError(f"the noise sweep at {corner} holds sensors {[value for value, _ in points]} pF, "
                           f"not 0 to 20 in 5 pF steps")
    if "typical" not in curves:
        raise RunError("the noise sweep has no typical corner")
    worst = worst_enc({corner: dict(points) for corner, points in curves.items()})
    fig, axes = figure()
    for corner in dict.fromkeys(["typical", worst]):
        axes.plot(*zip(*curves[corner]), "o-", label=corner)
    axes.axhline(450, color="red", linestyle="--", linewidth=1, label="specification at 10 pF")
    axes.set_xlabel("sensor capacitance (pF)")
    axes.set_ylabel("ENC (e rms), 1 us CR-RC")
    axes.legend(fontsize=7)
    save(fig, output / "enc_sensor.png", source_line(runs, "noise_cdet"))
    return {corner: dict(points) for corner, points in curves.items()}, worst


def leakage(runs, field, output, temperature=27.0):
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
    save(fig, output / "leakage.png", source_line(runs, "field"))


def decay_ramp(runs, field, output):
    """The decay after 60 fC under leakage, against the ramp (Isat - I)/Cf with
    Cf read as the charge over the step."""
    ramp = field["ramp"]
    isat = ramp["law"]["isat"]
    folder = Path(runs) / "field" / "spec" / "field" / "typical"
    fig, axes = figure()
    rows = []
    for leak, slope, step, name in zip(ramp["leakage_a"], ramp["slope_v_s"], ramp["step_v"], ramp["folders"]):
        time, vectors = measure.read_table(folder / name / "ramp.txt", ["v(out)"])
        out = vectors["v(out)"]
        base = out[(time > 4e-6) & (time < 5e-6)].mean()
        ideal = (isat - leak) * step / ramp["charge_c"]
        line = axes.plot((time - 5e-6) * 1e6, (out - base) * 1e3, label=f"{leak * 1e12:.0f} pA, "
                         f"{slope * 1e-3:.3f} mV/us against {ideal * 1e-3:.3f}")[0]
        high = ramp["span_v"][0]
        start = time[np.nonzero((time > 5e-6) & (out - base <= high))[0][0]]
        guide = np.linspace(start, start + 0.9 * high / ideal, 20)
        axes.plot((guide - 5e-6) * 1e6, (high - ideal * (guide - start)) * 1e3, "--", color=line.get_color(),
                  linewidth=0.9)
        rows.append((leak, slope, ideal, step))
    axes.set_xlim(-5, None)
    axes.set_xlabel("time after 60 fC (us)")
    axes.set_ylabel("OUT - settled baseline (mV)")
    axes.legend(fontsize=6, title=f"measured slope against (Isat - I)/Cf, dashed, Isat = {isat * 1e9:.3f} nA",
                title_fontsize=6)
    save(fig, output / "decay_ramp.png", source_line(runs, "field"))
    return rows


def loop_curves(runs, output):
    worst = loop_worst(runs)
    cases = [("typical_atb_0.0_cdet_10p", "typical, 10 pF, bus off"),
             (worst["phase_margin"][0], worst["phase_margin"][1] + " (worst, RST low)"),
             (worst["phase_margin_reset"][0], worst["phase_margin_reset"][1] + " (worst)")]
    fig, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(SIZE[0] * 1.15, SIZE[1] * 1.6), dpi=DPI,
                                                sharex=True)
    marked = []
    for folder, label in cases:
        frequency, gain = loop.read_probe(Path(runs) / "loop" / "spec" / "loop" / folder)
        result = loop.margins(frequency, gain)
        phase = np.degrees(np.unwrap(np.angle(gain)))
        line = gain_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)[0]
        phase_axes.semilogx(frequency, phase, color=line.get_color())
        crossover = result.crossover
        gain_axes.plot(crossover.frequency, 0, "o", color=line.get_color(), markersize=4)
        phase_axes.plot(crossover.frequency, crossover.phase, "o", color=line.get_color(), markersize=4)
        phase_axes.annotate(f"{result.phase_margin:.1f} deg at {crossover.frequency / 1e6:.2g} MHz",
                            (crossover.frequency, crossover.phase), textcoords="offset points",
                            xytext=(-110, -14 - 9 * len(marked)), fontsize=6, color=line.get_color())
        marked.append((label, crossover.frequency, result.phase_margin, result.gain_margin_db))
    gain_axes.axhline(0, color="black", linewidth=0.8)
    phase_axes.axhline(-180, color="black", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase, unwrapped (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.legend(fontsize=6)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, alpha=0.3)
    save(fig, output / "loop.png", source_line(runs, "loop"))
    return marked


def startup(runs, output):
    folder = Path(runs) / "startup" / "spec" / "startup" / "typical"
    time, vectors = measure.read_table(folder / "startup.txt", ["v(out)", "v(xdut.irep)"])
    settle = [float(row["value"]) for row in values(runs, "startup") if row["row"] == "startup"]
    keep = time < 80e-6
    fig, axes = figure()
    axes.plot(time[keep] * 1e6, vectors["v(out)"][keep], label="OUT")
    axes.plot(time[keep] * 1e6, vectors["v(xdut.irep)"][keep], label="replica gate (IREP)")
    axes.axvline(10, color="0.5", linestyle=":", linewidth=1)
    axes.axvline(30, color="0.5", linestyle="--", linewidth=1)
    if settle:
        axes.axvline(settle[0], color="green", linestyle="-", linewidth=0.8, label=f"settled, {settle[0]:.1f} us")
    axes.text(10.5, 0.05, "VDD, IBIAS up", fontsize=6, rotation=90)
    axes.text(30.5, 0.05, "RST released", fontsize=6, rotation=90)
    axes.set_xlabel("time from power-up (us)")
    axes.set_ylabel("volts")
    axes.legend(fontsize=7)
    save(fig, output / "startup.png", source_line(runs, "startup"))
    return settle[0] if settle else None


def recovery(runs, output):
    results = {}
    for corner in CORNERS:
        path = Path(runs) / "recovery" / "spec" / "recovery" / corner / "recovery.json"
        if path.is_file():
            results[corner] = json.loads(path.read_text())["recovery"]
    if "typical" not in results:
        raise RunError("the recovery run has no typical corner")
    worst = slowest(results)
    fig, axes = figure()
    for corner in dict.fromkeys(["typical", worst]):
        data = results[corner]
        folder = Path(runs) / "recovery" / "spec" / "recovery" / corner
        time, vectors = measure.read_table(folder / "clipped.txt", ["v(out)", "drift"])
        line = axes.plot(time * 1e6, vectors["v(out)"], label=f"{corner}, back within 2 mV "
                         f"{data['recovery_s'] * 1e6:.0f} us after the last pulse")[0]
        axes.axvline((data["last_s"] + data["recovery_s"]) * 1e6, color=line.get_color(), linestyle=":",
                     linewidth=1)
    axes.set_xlabel("time (us), 60 fC every 10 us from 5 us, 20 pulses")
    axes.set_ylabel("OUT (V)")
    axes.legend(fontsize=6)
    save(fig, output / "recovery.png", source_line(runs, "recovery"))
    return results, worst


def injected_steps(runs, output):
    time, vectors = measure.read_table(runs / "inject" / "spec" / "inject" / "typical" / "inject.txt", ["v(out)"])
    fig, axes = figure()
    axes.plot(time * 1e6, vectors["v(out)"] * 1e3)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("OUT (mV)")
    axes.set_title("codes 1 to 7 injected, then sensor pulses of the same charge", fontsize=8)
    save(fig, output / "injected_steps.png", source_line(runs, "inject"))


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
    save(fig, output / "histogram.png", source_line(runs, "histogram"))
    return data


def rate_and_overload(runs, field, output):
    rate = field["rate"]
    fig, axes = figure()
    for period, heights in zip(rate["period_s"], rate["heights_v"]):
        mean = rate["charge_c"] / period
        axes.plot(range(1, len(heights) + 1), np.array(heights) * 1e3, ".-",
                  label=f"every {period * 1e6:.0f} us, {mean * 1e9:.2f} nA")
    axes.set_xlabel("pulse number (60 fC each)")
    axes.set_ylabel("step (mV)")
    axes.legend(fontsize=6)
    save(fig, output / "pulse_rate.png", source_line(runs, "field"))

    overload = field["overload"]
    fig, axes = figure()
    charge = np.array(overload["charge_c"])
    axes.plot(charge * 1e12, np.array(overload["recovery_s"]) * 1e6, "o-", label="transistors")
    isat = field["leakage"]["law"]["isat"]
    axes.plot(charge * 1e12, charge / isat * 1e6, "--", label="Q / Isat")
    axes.set_xlabel("charge (pC)")
    axes.set_ylabel("back within 2 mV (us)")
    axes.legend(fontsize=7)
    save(fig, output / "overload.png", source_line(runs, "field"))


# Figures for the datasheet's tables

def pin_table(runs):
    rows = {}
    for corner in CORNERS:
        path = Path(runs) / "pins" / "spec" / "pins" / corner / "pins.json"
        if path.is_file():
            rows[corner] = json.loads(path.read_text())
    if "typical" not in rows:
        raise RunError("the pins run has no typical corner")
    return rows


def supply_table(runs):
    found = [(float(row["value"]), corner_of(row["where"])) for row in values(runs, "supply")
             if row["row"] == "supply_rejection"]
    if not found:
        raise RunError("the supply run printed no rejection")
    return max(found), dict((corner, value) for value, corner in found)


def figures_page(runs, enc, loop_marks, settle, ramp, recovered, pins, supply):
    """Markdown of the figures that the datasheet's tables quote, with their runs."""
    lines = ["# Figures of the datasheet runs", ""]

    def section(title, names, header, rows):
        lines.extend([f"## {title}", "", f"Runs: {source_line(runs, *names)}", "",
                      "| " + " | ".join(header) + " |", "|" + "---|" * len(header)])
        lines.extend("| " + " | ".join(str(cell) for cell in row) + " |" for row in rows)
        lines.append("")

    curves, worst = enc

    def sensor_at_limit(points):
        # a corner whose ENC stays under the limit over the whole sweep says so
        if max(points.values()) < ENC_LIMIT:
            return f"beyond {max(points):g}"
        return f"{capacitance_at(points, ENC_LIMIT):.1f}"

    section("ENC", ["noise_cdet"], ["Corner", "ENC at 10 pF (e)", "e/pF from 10 to 15 pF", "Sensor at 450 e (pF)"],
            [(corner, f"{points[10.0]:.0f}", f"{(points[15.0] - points[10.0]) / 5:.1f}",
              sensor_at_limit(points)) for corner, points in curves.items()]
            + [("worst at 10 pF", worst, "", "")])
    section("Loop", ["loop"], ["Case", "Crossover (MHz)", "Phase margin (deg)", "Gain margin (dB)"],
            [(label, f"{frequency / 1e6:.3g}", f"{margin:.1f}", "" if gain is None else f"{gain:.1f}")
             for label, frequency, margin, gain in loop_marks])
    section("Start-up", ["startup"], ["Figure", "Value"], [("settle_us, typical", f"{settle:.1f}")])
    section("Decay ramp", ["field"], ["Leakage (pA)", "Slope (mV/us)", "(Isat - I)/Cf (mV/us)", "Step (mV)"],
            [(f"{leak * 1e12:.0f}", f"{slope * 1e-3:.3f}", f"{ideal * 1e-3:.3f}", f"{step * 1e3:.1f}")
             for leak, slope, ideal, step in ramp])
    results, slowest = recovered
    section("Recovery after 20 pulses of 60 fC every 10 us", ["recovery"],
            ["Corner", "First clipped pulse", "Highest OUT (V)", "Lowest IN - VREF (mV)", "Back within 2 mV (us)"],
            [(corner, data["first_clipped"], f"{data['highest_out_v']:.3f}", f"{data['lowest_in_v'] * 1e3:.1f}",
              f"{data['recovery_s'] * 1e6:.0f}") for corner, data in results.items()] + [("slowest", slowest)])
    (largest, where), by_corner = supply
    per_millivolt = largest * 1e-3 / GAIN / ELECTRON
    margin = math.sqrt(ENC_LIMIT ** 2 - curves[worst][10.0] ** 2)
    section("Supply rejection", ["supply", "noise_cdet"], ["Corner", "rejection_vv"],
            [(corner, f"{value:.3f}") for corner, value in by_corner.items()]
            + [("largest", f"{largest:.3f} at {where}"),
               ("e per mV of VDD ripple at the largest", f"{per_millivolt:.0f}"),
               (f"VDD noise that takes {worst} to {ENC_LIMIT} e (mV rms)", f"{margin / per_millivolt:.2f}")])
    pin_rows = []
    for corner, data in pins.items():
        capacitance = data["capacitance"]["capacitance_f"]
        inject = data["inject"][0]
        pin_rows.append((corner, f"{min(capacitance.values()) * 1e15:.2f} to {max(capacitance.values()) * 1e15:.2f}",
                         " / ".join(f"{level:.3f}" for level in data["capacitance"]["ibias_pin_v"]),
                         f"{data['reset']['reset_settle_s'] * 1e6:.2f}",
                         f"{inject['plate_fall_s'] * 1e9:.2f} / {inject['plate_rise_s'] * 1e9:.2f}",
                         f"{inject['delay_fall_s'] * 1e9:.2f}",
                         f"{(data['inject'][1]['step_v'] / inject['step_v'] - 1) * 100:.3f}",
                         f"{data['bus']['on_resistance_max_ohm']:.0f}",
                         f"{data['bus']['enable_settle_s'] * 1e9:.0f}", f"{data['bus']['step_settle_s'] * 1e9:.0f}"))
    section("Pins", ["pins"], ["Corner", "Digital pin C (fF)", "IBIAS pin at 9.5 / 10 / 10.5 uA (V)",
                               "RST to OUT within 2 mV (us)", "Plate fall / rise (ns)", "INJ to plate (ns)",
                               "Code 7 step, VTEST behind 10 kohm against 100 ohm (%)", "Bus on resistance (ohm)",
                               "ATB within 1 mV after enable (ns)", "ATB within 0.3 mV after 60 fC (ns)"], pin_rows)
    mode_rows = []
    for corner, data in pins.items():
        for case, mode in data["test_mode"].items():
            mode_rows.append((corner, case, f"{mode['entry_v'] * 1e3:.0f}", f"{mode['entry_s'] * 1e6:.1f}",
                              f"{mode['exit_v'] * 1e3:.0f}", f"{mode['exit_s'] * 1e6:.1f}"))
    section("TEST_EN by hand", ["pins"], ["Corner", "RST", "Entry (mV)", "Entry (us)", "Exit (mV)", "Exit (us)"],
            mode_rows)
    capacitance = pins["typical"]["capacitance"]["capacitance_f"]
    section("Digital pin capacitance at typical", ["pins"], ["Pin", "fF"],
            [(pin, f"{value * 1e15:.2f}") for pin, value in capacitance.items()])
    return "\n".join(lines)


PLOTS = ["pulse", "enc", "field", "loop", "inject", "histogram", "startup", "recovery", "tables"]


def main(runs="build/datasheet", output="doc/plots", *names):
    runs, output = Path(runs), Path(output)
    names = list(names or PLOTS)
    output.mkdir(parents=True, exist_ok=True)
    try:
        field = None
        if {"field", "tables"} & set(names):
            field = json.loads((runs / "field" / "spec" / "field" / "typical" / "field.json").read_text())
        if "pulse" in names:
            pulse_corners(runs, output)
        if "enc" in names or "tables" in names:
            enc = enc_sensor(runs, output)
        if "field" in names or "tables" in names:
            leakage(runs, field, output)
            rate_and_overload(runs, field, output)
            ramp = decay_ramp(runs, field, output)
        if "loop" in names or "tables" in names:
            marks = loop_curves(runs, output)
        if "inject" in names:
            injected_steps(runs, output)
        if "histogram" in names:
            histogram(runs, output)
        if "startup" in names or "tables" in names:
            settle = startup(runs, output)
        if "recovery" in names or "tables" in names:
            recovered = recovery(runs, output)
        if "tables" in names:
            page = figures_page(runs, enc, marks, settle, ramp, recovered, pin_table(runs), supply_table(runs))
            (runs / "figures.md").write_text(page + "\n")
            print(f"plots: wrote {runs / 'figures.md'}")
    except (RunError, OSError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
