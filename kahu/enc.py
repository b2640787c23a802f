"""Equivalent noise charge of the charge amplifier through a CR-RC shaper."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kahu import netlist

ELECTRON = 1.602176634e-19
SHAPING_TIME = 1e-6

# Input grid
COARSEST_STEP = 10 ** (1 / 20)
LOWEST_OMEGA_TAU = 0.01
HIGHEST_OMEGA_TAU = 1000.0
GRID_TOLERANCE = 1e-6
MAXIMUM_PHASE_STEP = math.pi / 2

# Internal grids
FINE_POINTS_PER_DECADE = 200
SEARCH_SPAN = 20.0
SEARCH_POINTS = 400
SERIES_LIMIT = 0.5
SERIES_TERMS = 18

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
KIT_DEVICE = re.compile(r"[a-z]sky130_fd_pr__\w+")
FLICKER = "1overf"


class EncError(ValueError):
    """An input from which no sound ENC can be computed."""


@dataclass
class Peak:
    time: float
    value: float


@dataclass
class Enc:
    electrons: float
    noise_rms: float
    peak: Peak


@dataclass
class Source:
    device: str
    generator: str
    density: np.ndarray

    @property
    def kind(self):
        if not self.generator:
            return "total"
        return "flicker" if self.generator.lower() == FLICKER else "white"


# wrdata files

def _lines(path, what):
    path = Path(path)
    if not path.is_file():
        raise EncError(f"{what} {path} does not exist")
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise EncError(f"{what} {path} cannot be read: {error}") from None
    if not lines:
        raise EncError(f"{what} {path} is empty")
    return path, lines


def _table(path, lines, columns, first_line=1):
    rows = []
    for number, line in enumerate(lines, start=first_line):
        fields = line.split()
        if not fields:
            raise EncError(f"{path} line {number} is blank")
        if not all(NUMBER.fullmatch(field) for field in fields):
            raise EncError(f"{path} line {number} is not numeric: {line.strip()[:80]!r}")
        if len(fields) != columns:
            raise EncError(f"{path} line {number} has {len(fields)} columns, not {columns}")
        rows.append([float(field) for field in fields])
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise EncError(f"{path} holds a value out of floating-point range")
    return table


def _frequencies(path, table):
    freq = table[:, 0]
    if len(freq) < 2:
        raise EncError(f"{path} has fewer than two frequencies")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise EncError(f"{path} has frequencies that are not positive and increasing")
    return freq


def read_spectrum(path):
    """Frequency and density from `wrdata FILE onoise_spectrum` (two columns, V/sqrt(Hz))."""
    path, lines = _lines(path, "noise spectrum")
    table = _table(path, lines, 2)
    freq = _frequencies(path, table)
    density = table[:, 1]
    if np.any(density < 0):
        raise EncError(f"{path} holds a negative noise density")
    return freq, density


def read_transfer(path):
    """Frequency and complex transfer from `wrdata FILE v(out)` of an .ac run (three columns)."""
    path, lines = _lines(path, "transfer")
    columns = len(lines[0].split())
    if columns == 2:
        raise EncError(f"{path} holds a real vector, but the transfer must be the complex v(out) of the .ac run")
    table = _table(path, lines, 3)
    return _frequencies(path, table), table[:, 1] + 1j * table[:, 2]


def read_contributions(path):
    """Frequency and {vector name: density} from `wrdata FILE all` in the noise1 plot.

    The file must be written with wr_singlescale and wr_vecnames set, so that its
    first line names the columns.
    """
    path, lines = _lines(path, "noise contributions")
    names = lines[0].split()
    if not names or names[0] != "frequency" or any(NUMBER.fullmatch(name) for name in names):
        raise EncError(f"{path} does not begin with a header line from wr_vecnames")
    table = _table(path, lines[1:], len(names), first_line=2)
    if len(table) == 0:
        raise EncError(f"{path} has a header but no data")
    freq = _frequencies(path, table)

    vectors = {}
    for column, name in enumerate(names[1:], start=1):
        if name == "frequency":
            if not np.array_equal(table[:, column], freq):
                raise EncError(f"{path} has a frequency column that differs from its scale")
            continue
        if name == "inoise_spectrum":
            continue
        if not name.startswith("onoise"):
            raise EncError(f"{path} has a column {name!r} that is not an output noise vector")
        if name in vectors:
            raise EncError(f"{path} names the column {name!r} twice")
        if np.any(table[:, column] < 0):
            raise EncError(f"{path} holds a negative density in {name!r}")
        vectors[name] = table[:, column]
    if "onoise_spectrum" not in vectors:
        raise EncError(f"{path} has no onoise_spectrum column")
    return freq, vectors


# Noise sources

def _device_path(total):
    """Instance path of a device from its noise vector name (onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8 is x1.xm1)."""
    name = total[len("onoise") + 1:]
    if re.match(r"[a-z]\.", name):
        name = name[2:]
    parts = name.split(".")
    if len(parts) > 1 and KIT_DEVICE.fullmatch(parts[-1]):
        parts = parts[:-1]
    return ".".join(parts)


def noise_sources(vectors):
    """Every noise generator in a contributions table, each with its device.

    ngspice writes a vector per device and one per generator, whose name is the
    device's plus a separator and the generator (r1_thermal, or .1overf for BSIM4).
    A vector whose name extends another's is a generator of that device.
    """
    names = [name for name in vectors if name != "onoise_spectrum"]
    known = set(names)
    totals = set()
    for name in names:
        for position, character in enumerate(name):
            if character in "._" and name[:position] in known:
                totals.add(name[:position])

    sources = []
    for name in names:
        if name in totals:
            continue
        owner = ""
        for position in range(len(name) - 1, 0, -1):
            if name[position] in "._" and name[:position] in totals:
                owner = name[:position]
                break
        if owner:
            sources.append(Source(_device_path(owner), name[len(owner) + 1:], vectors[name]))
        else:
            sources.append(Source(_device_path(name), "", vectors[name]))
    if not sources:
        raise EncError("the contributions name no noise source")
    return sources


# Device groups

GROUPS = (
    "input pair",
    "folding sinks",
    "NMOS cascodes",
    "PMOS cascodes",
    "mirror tops",
    "tail and tail cascode",
    "Mf and replica",
    "bias lines",
    "stage 2",
    "rest",
)
STAGE1 = "kahu_stage1"
BLOCK_GROUPS = {"kahu_feedback": "Mf and replica", "kahu_bias": "bias lines", "kahu_stage2": "stage 2"}
GROUP_BLOCKS = (STAGE1,) + tuple(BLOCK_GROUPS)


def stage1_group(local):
    """The group of a stage-1 MOS from its drain, gate and source as kahu_stage1 names them.

    An extraction may swap drain and source, so the channel is taken as a pair.
    """
    drain, gate, source = local[0], local[1], local[2]
    channel = {drain, source}
    if gate in ("inp", "inn"):
        return "input pair"
    if gate == "vbn":
        return "folding sinks"
    if gate == "vbnc":
        return "NMOS cascodes"
    if gate == "vbpc" and channel & {"mirror", "out"}:
        return "PMOS cascodes"
    if (gate == "vbpc" and "tail" in channel) or gate == "vbp":
        return "tail and tail cascode"
    if gate == "mirror":
        return "mirror tops"
    return "rest"


def group_of(element):
    if element.block == STAGE1:
        return stage1_group(element.local) if element.is_mos else "rest"
    return BLOCK_GROUPS.get(element.block, "rest")


def group_split(shares, elements):
    """ENC power by device group and kind, as {group: {"white": e^2, "flicker": e^2}}.

    Every device that the contributions name must be a leaf of the netlist, or
    inside one (the body resistor of a kit resistor), or the two do not come
    from the same run.
    """
    leaves = {element.path: element for element in elements if element.leaf}
    groups = {group: {"white": 0.0, "flicker": 0.0} for group in GROUPS}
    for source, share in shares:
        parts = source.device.split(".")
        element = next((leaves[".".join(parts[:length])] for length in range(len(parts), 0, -1)
                        if ".".join(parts[:length]) in leaves), None)
        if element is None:
            raise EncError(f"the noise contributions name {source.device}, which the netlist does not hold")
        if source.kind not in ("white", "flicker"):
            raise EncError(f"{source.device} gives its noise undivided, so it cannot be split into white and flicker")
        groups[group_of(element)][source.kind] += share
    return groups


def circuit_elements(paths):
    """The flattened elements of the run's netlists, with the blocks that the groups go by."""
    try:
        return netlist.elements(*netlist.read_files(paths), blocks=GROUP_BLOCKS)
    except netlist.NetlistError as error:
        raise EncError(str(error)) from None


def block_of(device):
    """The block that a device belongs to, two levels deep (xdut.xstage1) or the bench."""
    parts = device.split(".")
    if len(parts) >= 3:
        return ".".join(parts[:2])
    return ".".join(parts[:-1]) or "bench"


# Grids

def check_grid(freq, tau=SHAPING_TIME, what="grid"):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 2:
        raise EncError(f"the {what} needs at least two frequencies")
    if not np.all(np.isfinite(freq)) or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise EncError(f"the {what} frequencies must be positive and increasing")
    if np.max(freq[1:] / freq[:-1]) > COARSEST_STEP * (1 + GRID_TOLERANCE):
        raise EncError(f"the {what} has fewer than 20 points a decade somewhere")
    low, high = 2 * math.pi * freq[0] * tau, 2 * math.pi * freq[-1] * tau
    if low > LOWEST_OMEGA_TAU * (1 + GRID_TOLERANCE) or high < HIGHEST_OMEGA_TAU * (1 - GRID_TOLERANCE):
        raise EncError(f"the {what} from {freq[0]:.3g} Hz to {freq[-1]:.3g} Hz does not cover the shaper's band "
                       f"({LOWEST_OMEGA_TAU / (2 * math.pi * tau):.3g} Hz to {HIGHEST_OMEGA_TAU / (2 * math.pi * tau):.3g} Hz)")
    return freq


def check_same_grid(first, second, what="the noise spectrum and the transfer"):
    if len(first) != len(second) or not np.allclose(first, second, rtol=GRID_TOLERANCE, atol=0):
        raise EncError(f"{what} are not on the same frequency grid")


def _fine_grid(freq):
    decades = math.log10(freq[-1] / freq[0])
    count = max(2, math.ceil(decades * FINE_POINTS_PER_DECADE) + 1)
    return np.exp(np.linspace(math.log(freq[0]), math.log(freq[-1]), count))


def _interpolate_power(freq, power, fine):
    """Log-log interpolation of a power density, linear where a neighbour is zero."""
    log_freq, log_fine = np.log(freq), np.log(fine)
    index = np.clip(np.searchsorted(log_freq, log_fine, side="right") - 1, 0, len(freq) - 2)
    weight = (log_fine - log_freq[index]) / (log_freq[index + 1] - log_freq[index])
    low, high = power[index], power[index + 1]
    positive = (low > 0) & (high > 0)
    safe_low, safe_high = np.where(positive, low, 1.0), np.where(positive, high, 1.0)
    loglog = np.exp((1 - weight) * np.log(safe_low) + weight * np.log(safe_high))
    return np.where(positive, loglog, (1 - weight) * low + weight * high)


# Shaper and noise

def shaper(freq, tau=SHAPING_TIME):
    """CR-RC response s*tau/(1+s*tau)^2 at s = j*2*pi*f."""
    x = 2j * math.pi * np.asarray(freq, dtype=float) * tau
    return x / (1 + x) ** 2


def shaped_noise_power(freq, density, tau=SHAPING_TIME):
    """Integral of density^2 * |S|^2 over frequency, in V^2."""
    freq = check_grid(freq, tau, "noise spectrum")
    density = np.asarray(density, dtype=float)
    if density.shape != freq.shape:
        raise EncError("the noise spectrum and its frequencies differ in length")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise EncError("the noise density must be finite and not negative")
    fine = _fine_grid(freq)
    power = _interpolate_power(freq, density ** 2, fine)
    integrand = power * np.abs(shaper(fine, tau)) ** 2 * fine
    return float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(np.log(fine))))


def output_noise_rms(freq, density, tau=SHAPING_TIME):
    return math.sqrt(shaped_noise_power(freq, density, tau))


# Shaped signal

def _segment_weights(theta):
    """Integrals of (1-u)*exp(j*theta*u) and u*exp(j*theta*u) over u in [0, 1]."""
    z = 1j * theta
    first, second = np.empty_like(z), np.empty_like(z)
    small = np.abs(theta) < SERIES_LIMIT

    # Series near zero, where the closed forms cancel
    z_small = z[small]
    term = np.ones_like(z_small)
    first_sum, second_sum = np.zeros_like(z_small), np.zeros_like(z_small)
    for k in range(SERIES_TERMS):
        first_sum += term / ((k + 1) * (k + 2))
        second_sum += term / (k + 2)
        term = term * z_small / (k + 1)
    first[small], second[small] = first_sum, second_sum

    z_large = z[~small]
    exponential = np.exp(z_large)
    first[~small] = (exponential - 1 - z_large) / z_large ** 2
    second[~small] = (exponential * (z_large - 1) + 1) / z_large ** 2
    return first, second


class ShapedSignal:
    """Shaped response to a charge impulse from a sampled transfer in polar form.

    We interpolate log|H| and the unwrapped phase onto a fine log grid, multiply by
    the exact shaper, and evaluate v(t) = (1/pi) Re integral Q*H*S*exp(j*w*t) dw
    with G = Q*H*S taken as linear in w between fine points, whose segment integrals
    are exact however fast exp(j*w*t) turns. Below the first point G is extended
    linearly to w = 0, which keeps an integrator's 1/w and the shaper's zero in balance.
    """

    def __init__(self, freq, magnitude, phase, tau=SHAPING_TIME, charge=ELECTRON):
        freq = check_grid(freq, tau, "transfer")
        magnitude, phase = np.asarray(magnitude, dtype=float), np.asarray(phase, dtype=float)
        if magnitude.shape != freq.shape or phase.shape != freq.shape:
            raise EncError("the transfer and its frequencies differ in length")
        if not np.all(np.isfinite(magnitude)) or not np.all(np.isfinite(phase)) or np.any(magnitude <= 0):
            raise EncError("the transfer magnitude must be finite and positive")
        self.tau = tau

        fine = _fine_grid(freq)
        log_freq, log_fine = np.log(freq), np.log(fine)
        transfer = np.exp(np.interp(log_fine, log_freq, np.log(magnitude)) + 1j * np.interp(log_fine, log_freq, phase))
        values = charge * transfer * shaper(fine, tau)
        omega = 2 * math.pi * fine
        at_zero = values[0] - omega[0] * (values[1] - values[0]) / (omega[1] - omega[0])
        self.omega = np.concatenate(([0.0], omega))
        self.values = np.concatenate(([at_zero], values))

    def at(self, times):
        times = np.atleast_1d(np.asarray(times, dtype=float))
        start, width = self.omega[:-1], np.diff(self.omega)
        low, high = self.values[:-1], self.values[1:]
        result = np.empty(len(times))
        for begin in range(0, len(times), 32):
            chunk = times[begin:begin + 32, None]
            first, second = _segment_weights(width * chunk)
            segments = width * np.exp(1j * start * chunk) * (low * first + high * second)
            result[begin:begin + 32] = segments.sum(axis=1).real / math.pi
        return result

    def peak(self):
        """The extremum of largest magnitude, searched over 0 to 20 tau."""
        times = np.linspace(0.0, SEARCH_SPAN * self.tau, SEARCH_POINTS + 1)
        response = self.at(times)
        index = int(np.argmax(np.abs(response)))
        if index == len(times) - 1:
            raise EncError("the shaped response is still growing at 20 shaping times")

        # Golden-section search on |v| around the best sample
        low, high = times[max(index - 1, 0)], times[index + 1]
        ratio = (math.sqrt(5) - 1) / 2
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        left_value, right_value = abs(self.at(left)[0]), abs(self.at(right)[0])
        for _ in range(60):
            if left_value >= right_value:
                high, right, right_value = right, left, left_value
                left = high - ratio * (high - low)
                left_value = abs(self.at(left)[0])
            else:
                low, left, left_value = left, right, right_value
                right = low + ratio * (high - low)
                right_value = abs(self.at(right)[0])
        candidates = [(abs(response[index]), times[index]), (left_value, left), (right_value, right)]
        best_time = max(candidates)[1]
        return Peak(float(best_time), float(self.at(best_time)[0]))


def complex_transfer(transfer):
    """The transfer as a complex array. A real array, or one with no imaginary part, is refused."""
    transfer = np.asarray(transfer)
    if not np.iscomplexobj(transfer):
        raise EncError("the transfer must be complex (its phase sets the shaped peak)")
    if not np.any(transfer.imag):
        raise EncError("the transfer has no imaginary part, so its phase is missing")
    return transfer


def shaped_signal(freq, transfer, tau=SHAPING_TIME, charge=ELECTRON):
    transfer = complex_transfer(transfer)
    phase = np.unwrap(np.angle(transfer))
    if np.any(np.abs(np.diff(phase)) > MAXIMUM_PHASE_STEP):
        raise EncError("the transfer phase turns by more than 90 degrees between two points, so it cannot be unwrapped")
    return ShapedSignal(freq, np.abs(transfer), phase, tau, charge)


def shaped_peak(freq, transfer, tau=SHAPING_TIME, charge=ELECTRON):
    return shaped_signal(freq, transfer, tau, charge).peak()


# ENC

def equivalent_noise_charge(noise_freq, density, transfer_freq, transfer, tau=SHAPING_TIME):
    """ENC in electrons rms from the output noise density and the complex transfer V(OUT)/I_in."""
    check_same_grid(np.asarray(noise_freq, dtype=float), np.asarray(transfer_freq, dtype=float))
    noise_rms = output_noise_rms(noise_freq, density, tau)
    peak = shaped_peak(transfer_freq, transfer, tau, ELECTRON)
    if peak.value == 0:
        raise EncError("the shaped signal is zero")
    return Enc(noise_rms / abs(peak.value), noise_rms, peak)


def from_files(spectrum_path, transfer_path, tau=SHAPING_TIME):
    noise_freq, density = read_spectrum(spectrum_path)
    transfer_freq, transfer = read_transfer(transfer_path)
    return equivalent_noise_charge(noise_freq, density, transfer_freq, transfer, tau)


def split(freq, vectors, peak, tau=SHAPING_TIME, tolerance=0.01):
    """ENC power of every noise source in electrons squared, as [(source, e^2)].

    The sources must add up to the table's own onoise_spectrum within the
    tolerance, or the names were not read as ngspice meant them.
    """
    sources = noise_sources(vectors)
    scale = 1 / peak.value ** 2
    shares = [(source, shaped_noise_power(freq, source.density, tau) * scale) for source in sources]
    total = shaped_noise_power(freq, vectors["onoise_spectrum"], tau) * scale
    added = sum(share for _, share in shares)
    if total <= 0 or abs(added - total) > tolerance * total:
        raise EncError(f"the noise sources add up to {math.sqrt(max(added, 0)):.4g} e, "
                       f"not the total {math.sqrt(max(total, 0)):.4g} e")
    return shares
