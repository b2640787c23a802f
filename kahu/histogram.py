"""Many pulses through the sequencer and the model, with seeded charge noise sized from the noise bench."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from kahu import cosim, enc, schedule, spice
from kahu.model import ROOT, VTEST, ModelError, fit_parameters, includes, simulate

PULSES = 64
SEED = 17
# The noise enters as a seeded random step on a small capacitor into IN at
# every plate edge, drawn by numpy's default generator from a fixed seed. Each
# read spans one step, the difference of two draws, so a draw is ENC / sqrt(2)
# of charge.
NOISE_CAPACITOR = 10e-15
HISTOGRAM_VVP = "kahu_seq_histogram.vvp"

NOISE_DECK = "benches/noise.sp"


def noise_deck(header, netlist, root=ROOT):
    """The noise bench's deck with the run's own includes in place of its own."""
    lines = (root / NOISE_DECK).read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join([lines[0], includes(header, netlist, "circuits/kahu_csa.spice", "benches/kahu_env.spice",
                                          "benches/kahu_dut.spice", "benches/kahu_pins.spice", root=root)] + body)


def enc_of_noise_bench(folder, header, netlist):
    simulate(folder, "noise.sp", noise_deck(header, netlist))
    return enc.from_files(Path(folder) / "noise_spectrum.txt", Path(folder) / "transfer.txt").electrons


def noise_lines(electrons, timing, count, seed=SEED):
    """A seeded PWL that steps to a new Gaussian draw 100 ns after each plate
    edge, between the two reads, with 10 ns ramps that the solver can follow."""
    draw = electrons * enc.ELECTRON / math.sqrt(2) / NOISE_CAPACITOR
    period = (timing.hold + timing.rest) * timing.divide * cosim.CLOCK
    values = np.random.default_rng(seed).normal(0.0, draw, count + 1)
    points = [(0.0, values[0])]
    for number in range(count):
        change = cosim.first_edge(timing) + number * period + 100e-9
        points += [(change, values[number]), (change + 10e-9, values[number + 1])]
    wave = "\n".join(f"+ {time:.9g} {value:.6g}" for time, value in points)
    return "\n".join([
        "* seeded charge noise into IN",
        "VNOISE noise_drive 0 pwl(",
        wave,
        "+ )",
        f"CNOISE noise_drive in {NOISE_CAPACITOR:g}",
    ])


def widths(steps, unit_charge):
    """Spread of the read steps of each code, in electrons of input charge."""
    codes = sorted({code for code, _ in steps})
    result = {}
    for code in codes:
        values = np.array([step for each, step in steps if each == code])
        if values.size < 8:
            raise ModelError(f"code {code}: only {values.size} reads")
        gain = values.mean() / (code * unit_charge)
        result[code] = float(values.std(ddof=1) / gain / enc.ELECTRON)
    return result


def build_sequencer(folder, pulses):
    target = Path(folder) / HISTOGRAM_VVP
    command = ["iverilog", "-g2012", "-s", "kahu_seq_cosim", "-Pkahu_seq_cosim.DIVIDE=50", "-Pkahu_seq_cosim.PEAK=23",
               f"-Pkahu_seq_cosim.PULSES={pulses}", "-o", str(target),
               str(ROOT / "rtl" / "kahu_seq_cosim.sv"), str(ROOT / "rtl" / "kahu_seq.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {done.stderr.strip()[:200]}")
    return target


def main():
    try:
        folder, header, netlist, supply = spice.run_environment("SIGNOFF_VDD")
        electrons = enc_of_noise_bench(folder, header, netlist)
        parameters = fit_parameters(folder, header, netlist)
        timing = schedule.Timing(pulses=PULSES)
        vvp = build_sequencer(folder, PULSES)
        failures, steps = cosim.run(folder, header, parameters, float(supply), timing, vvp,
                                    extra=noise_lines(electrons, timing, 7 * PULSES))
        spread = widths(steps, parameters["cunit"] * VTEST)
    except (ModelError, enc.EncError, spice.SpiceError, OSError) as error:
        print(f"histogram: no figure, {error}", file=sys.stderr)
        return 1
    pooled = math.sqrt(sum(value ** 2 for value in spread.values()) / len(spread))
    Path(folder, "histogram.json").write_text(json.dumps({
        "enc_e": electrons, "steps": steps, "widths_e": spread, "pooled_e": pooled, "failures": failures,
        "unit_charge_c": parameters["cunit"] * VTEST, "pulses": PULSES, "seed": SEED}, indent=1))
    for code, width in spread.items():
        print(f"histogram: code {code}, {PULSES} reads, width {width:.1f} e")
    print(f"histogram: {len(failures)} sequencer failures under noise")
    print(f"histogram: pooled width {pooled:.1f} e against ENC {electrons:.1f} e, "
          f"{(pooled / electrons - 1) * 100:+.1f} %")
    print(f"histogram_width_e = {pooled:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
