"""kahu_seq at its product defaults in ngspice d_cosim, driving the behavioural model."""

from pathlib import Path

import numpy as np

from kahu import schedule
from kahu.model import MODULE, OSDI, ROOT, VTEST, ModelError, model_card, read_table, simulate

PRODUCT_VVP = ROOT / "build" / "kahu_seq_product.vvp"
CLOCK = 20e-9
START = 2e-6
# the wrapper's output vector, most significant bit first
OUTPUTS = ("test_en", "atb_en", "amp_reset", "inj2", "inj1", "inj0", "sample", "busy", "done")
RECORDED = ("test_en", "atb_en", "amp_reset", "inj2", "inj1", "inj0", "sample", "busy", "done")
EXIT_DELAY = 5e-6

DECK = """\
* kahu sequencer: kahu_seq at the product defaults around the behavioural model
.control
pre_osdi {osdi}
.endc
.include {header}

* amplifier model at trim code 4, sensor and load
NDUT in out vref rst trim0 trim1 trim2 plate0 plate1 plate2 kahu_model
.model kahu_model {module} {card}
VREFSOURCE vref_source 0 0.3
RREF vref_source vref 100
CDET in vref 10p
CLOAD out 0 1p
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 {{vdd}}

* clock, reset and start
* The clock's rising edges fall on multiples of the period. The bridges switch
* at one threshold, because a bridge that passes through the unknown state
* gives Icarus two posedges per edge.
Vclock_control clock_control 0 0
aclock clock_control d_clock clock
.model clock d_osc cntl_array=[-1 1] freq_array=[{frequency:g} {frequency:g}] duty_cycle=0.5 init_phase=180 rise_delay=10p fall_delay=10p
Vreset reset_n 0 pwl(0 0 {reset:g} 0 {reset_on:g} {{vdd}})
Vstart start 0 pwl(0 0 {start_rise:g} 0 {start_rise_end:g} {{vdd}} {start_fall:g} {{vdd}} {start_fall_end:g} 0)
abridge_in [reset_n start] [d_reset_n d_start] logic_in
.model logic_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p

* sequencer
asequencer [d_clock d_reset_n d_start] [{digital}] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p

* plate drivers, each group on VTEST in test mode unless its code bit is set
ainvert0 d_inj0 d_inj0_n gate
ainvert1 d_inj1 d_inj1_n gate
ainvert2 d_inj2 d_inj2_n gate
.model gate d_inverter rise_delay=100p fall_delay=100p
aplate0 [d_test_en d_inj0_n] d_plate0 both
aplate1 [d_test_en d_inj1_n] d_plate1 both
aplate2 [d_test_en d_inj2_n] d_plate2 both
.model both d_and rise_delay=100p fall_delay=100p
abridge_plates [d_plate0 d_plate1 d_plate2] [plate0 plate1 plate2] plate_level
.model plate_level dac_bridge out_low=0 out_high={vtest} out_undef={half_vtest} t_rise=2n t_fall=2n

* reset pin and the recorded outputs
abridge_rst [d_amp_reset] [rst] logic_level
abridge_record [{recorded_digital}] [{recorded}] logic_level
.model logic_level dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p

{extra}
* The trapezoidal rule stopped with "timestep too small" at a plate edge in
* runs of a few hundred pulses, so the run integrates with Gear.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 10n {stop:g}
wrdata sequencer.txt v(out) {recorded_vectors}
.endc
.end
"""


def deck_text(header, parameters, vvp, timing=schedule.Timing(), clock=CLOCK, extra=""):
    period = (timing.hold + timing.rest) * timing.divide
    clocks = (timing.clear * 2 + timing.settle) * timing.divide + 7 * timing.pulses * period
    stop = START + clocks * clock + EXIT_DELAY + 5e-6
    start_edge = START
    return DECK.format(
        osdi=OSDI, header=header, module=MODULE, card=model_card(parameters),
        frequency=1 / clock, reset=START / 2 + clock / 4, reset_on=START / 2 + clock / 4 + 1e-9,
        start_rise=start_edge - clock / 4, start_rise_end=start_edge - clock / 4 + 1e-9,
        start_fall=start_edge + clock / 4, start_fall_end=start_edge + clock / 4 + 1e-9,
        digital=" ".join(f"d_{name}" for name in OUTPUTS), vvp=vvp, vtest=VTEST, half_vtest=VTEST / 2,
        recorded_digital=" ".join(f"d_{name}" for name in RECORDED),
        recorded=" ".join(f"seen_{name}" for name in RECORDED),
        recorded_vectors=" ".join(f"v(seen_{name})" for name in RECORDED), stop=stop, extra=extra)


def clocked_signals(time, levels, supply, clock=CLOCK):
    """Each recorded output in the middle of every clock period, as 0 or 1."""
    count = int(np.floor(time[-1] / clock)) - 1
    middle = (np.arange(count) + 0.5) * clock
    bits = {}
    for name, level in levels.items():
        sampled = np.interp(middle, time, level)
        if np.any((sampled > 0.1 * supply) & (sampled < 0.9 * supply)):
            raise ModelError(f"{name} is between levels in the middle of a clock period")
        bits[name] = (sampled > supply / 2).astype(int)
    signals = {name: bits[name] for name in schedule.SIGNALS if name != "inj"}
    signals["inj"] = 4 * bits["inj2"] + 2 * bits["inj1"] + bits["inj0"]
    return signals


def judge(time, out, levels, parameters, supply, timing=schedule.Timing(), clock=CLOCK):
    """Every failure of the schedule, the read steps and the exit, as lines."""
    signals = clocked_signals(time, levels, supply, clock)
    start = int(round(START / clock))
    report = schedule.check_sequence(signals, timing, start)
    failures = list(report.failures)

    # reads at the strobes, one clock before each edge and PEAK after it
    cf = parameters["cmain"] + parameters["ctrim2"]
    unit_step = parameters["cunit"] * VTEST / cf
    edges = [first for first, _ in report.pulses]
    codes = [int(signals["inj"][first]) for first in edges]
    base = np.interp([(first - 1) * clock + 1e-9 for first in edges], time, out)
    peak = np.interp([(first + timing.peak) * clock + 1e-9 for first in edges], time, out)
    failures += schedule.check_steps(edges, codes, base, peak, unit_step)

    # OUT back on its baseline after done
    done = schedule.runs(signals["done"])
    if done:
        baseline = float(np.interp(START - clock, time, out))
        after = done[0][0] * clock + EXIT_DELAY
        if after > time[-1]:
            raise ModelError("the run ends before the exit read")
        failures += schedule.check_exit(baseline, float(np.interp(after, time, out)))
    steps = [(code, high - low) for code, low, high in zip(codes, base, peak)]
    return failures, steps


# ngspice only warns when d_cosim cannot load the sequencer
COSIM_TROUBLE = ("Unable to open", "mismatched XSPICE/co-simulator")


def first_edge(timing=schedule.Timing(), clock=CLOCK):
    """Time of the first plate edge."""
    return START + (timing.clear + timing.settle) * timing.divide * clock


def run(folder, header, parameters, supply, timing=schedule.Timing(), vvp=None, extra=""):
    vvp = Path(vvp or PRODUCT_VVP)
    if not vvp.is_file():
        raise ModelError(f"{vvp} is not built (make build)")
    log = simulate(folder, "sequencer.sp", deck_text(header, parameters, vvp, timing, extra=extra))
    trouble = [line.strip() for line in log.splitlines() if any(text in line for text in COSIM_TROUBLE)]
    if trouble:
        raise ModelError(f"the sequencer did not load in d_cosim: {trouble[0]}")
    names = [f"v(seen_{name})" for name in RECORDED]
    time, vectors = read_table(Path(folder) / "sequencer.txt", ["v(out)"] + names, repeated_scale=True)
    levels = {name: vectors[f"v(seen_{name})"] for name in RECORDED}
    return judge(time, vectors["v(out)"], levels, parameters, supply, timing)
