"""Checks of the test sequencer's outputs, clock by clock, and of the steps that its strobes read."""

from dataclasses import dataclass

import numpy as np

SIGNALS = ("test_en", "atb_en", "inj", "amp_reset", "sample", "busy", "done")

# A code's read step may differ from code x C_unit x VTEST / Cf by Mf's droop
# before the peak (about 4 % at code 1) and no more, while the next code is at
# least 14 % away.
STEP_TOLERANCE = 0.06
# OUT back on its pre-test baseline after done
EXIT_TOLERANCE = 5e-3


class ScheduleError(ValueError):
    """Waveforms from which no judgement can be made."""


@dataclass(frozen=True)
class Timing:
    divide: int = 50
    settle: int = 200
    hold: int = 4
    rest: int = 26
    peak: int = 23
    pulses: int = 4
    clear: int = 4


@dataclass
class Report:
    failures: list
    pulses: list

    def fail(self, text):
        self.failures.append(text)


def clocked(signals):
    """Check that every signal is a run of 0/1 values (inj 0 to 7) of one length."""
    missing = [name for name in SIGNALS if name not in signals]
    if missing:
        raise ScheduleError(f"no clocked values for {', '.join(missing)}")
    values = {name: np.asarray(signals[name]) for name in SIGNALS}
    lengths = {len(value) for value in values.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise ScheduleError("the clocked signals differ in length or are empty")
    for name, value in values.items():
        top = 7 if name == "inj" else 1
        if not np.issubdtype(value.dtype, np.integer) or value.min() < 0 or value.max() > top:
            raise ScheduleError(f"{name} holds a value that is not a logic level")
    return values


def runs(flags):
    """(first, last + 1) of each run of true values."""
    flags = np.concatenate(([0], np.asarray(flags, dtype=int), [0]))
    edges = np.diff(flags)
    return list(zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]))


def check_sequence(signals, timing, start):
    """Every rule of the schedule. Entry i of a signal is its value after clock
    edge i, and start is the edge at which the start input is seen high."""
    values = clocked(signals)
    report = Report([], [])
    clocks = len(values["test_en"])
    tick = timing.divide

    # idle before start
    for name in ("test_en", "atb_en", "amp_reset", "sample", "busy", "done"):
        if values[name][:start].any():
            report.fail(f"{name} high before start")
    if values["inj"][:start].any():
        report.fail("plates driven before start")

    # test mode
    windows = runs(values["test_en"])
    if len(windows) != 1:
        report.fail(f"test_en has {len(windows)} high windows, not one")
        return report
    entry, leave = windows[0]
    if not np.array_equal(values["atb_en"], values["test_en"]):
        report.fail("atb_en does not follow test_en")
    if entry != start:
        report.fail(f"test_en rises {entry - start} clocks after start is seen")

    # amp_reset at entry and at exit
    resets = runs(values["amp_reset"])
    expected = [(entry, entry + timing.clear * tick), (leave, leave + timing.clear * tick)]
    if resets != expected:
        report.fail(f"amp_reset windows {resets}, expected {expected}")

    # busy and done, done one clock after the exit release so that it never
    # comes with the amplifier still in reset
    busy = runs(values["busy"])
    finish = leave + timing.clear * tick + 1
    if busy != [(entry, finish)]:
        report.fail(f"busy windows {busy}, expected {[(entry, finish)]}")
    done = runs(values["done"])
    if len(done) != 1 or done[0][0] != finish or done[0][1] != clocks:
        report.fail(f"done windows {done}, expected high from clock {finish} on")

    # pulses: code order, count, width, period
    pulses = runs(values["inj"] > 0)
    report.pulses = pulses
    codes = [int(values["inj"][first]) for first, _ in pulses]
    wanted = [code for code in range(1, 8) for _ in range(timing.pulses)]
    if codes != wanted:
        report.fail(f"codes {codes}, expected {wanted}")
    first_edge = entry + (timing.clear + timing.settle) * tick
    period = (timing.hold + timing.rest) * tick
    for number, (first, last) in enumerate(pulses):
        if len(set(values["inj"][first:last])) != 1:
            report.fail(f"pulse {number}: code changes while the plates are down")
        if last - first != timing.hold * tick:
            report.fail(f"pulse {number}: plates down for {last - first} clocks")
        if first != first_edge + number * period:
            report.fail(f"pulse {number}: edge at clock {first}, expected {first_edge + number * period}")
        if not values["test_en"][first:last].all():
            report.fail(f"pulse {number}: plates driven outside test mode")
    if pulses and leave != pulses[-1][0] + period:
        report.fail(f"test_en falls at clock {leave}, expected one period after the last edge")

    # strobes, one clock wide, one before each edge and PEAK after it
    strobes = runs(values["sample"])
    expected = sorted([(first - 1, first) for first, _ in pulses] +
                      [(first + timing.peak, first + timing.peak + 1) for first, _ in pulses])
    if strobes != expected:
        extra = sorted(set(strobes) - set(expected))
        lost = sorted(set(expected) - set(strobes))
        report.fail(f"sample strobes off the schedule: {len(extra)} unexpected, {len(lost)} missing")
    return report


def check_steps(pulses, codes, base, peak, unit_step):
    """Each read step against code x unit_step; base and peak are OUT at the two strobes."""
    failures = []
    if not (len(pulses) == len(codes) == len(base) == len(peak)):
        raise ScheduleError("reads and pulses differ in number")
    if not np.all(np.isfinite(base)) or not np.all(np.isfinite(peak)) or not unit_step > 0:
        raise ScheduleError("a read is not a number")
    for number, (code, low, high) in enumerate(zip(codes, base, peak)):
        step = high - low
        expected = code * unit_step
        if abs(step / expected - 1) > STEP_TOLERANCE:
            failures.append(f"pulse {number}, code {code}: step {step * 1e3:.2f} mV, "
                            f"expected {expected * 1e3:.2f} mV")
    return failures


def check_exit(baseline, after):
    if not (np.isfinite(baseline) and np.isfinite(after)):
        raise ScheduleError("the exit read is not a number")
    if abs(after - baseline) > EXIT_TOLERANCE:
        return [f"OUT {1e3 * (after - baseline):.2f} mV from its baseline after done"]
    return []
