"""Error-budget model of the modulator"""

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from spradel import loop, spectrum

SAMPLE_RATE = loop.SAMPLE_RATE
PERIOD = 1 / SAMPLE_RATE
VCM = 0.4
VCMO = 0.6
VREFP = 0.7
VREFN = 0.1
REFERENCE = VREFP - VREFN
OSR = 40
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Time from the DAC select to the end of p2: half a period less the worst decision_delay row
# figure (2.34 ns at ss_cold) rounded up, because the selects switch after p2 rises.
SETTLE_TIME = 12.5e-9 - 2.4e-9


class NetlistError(ValueError):
    pass


# Kit capacitance

@dataclass(frozen=True)
class MimKit:
    """Area capacitance (F/um^2) and edge term (um) of the MIM model, C = ca (w + dw) (l + dw)."""
    area: float
    edge: float

    def capacitance(self, width, length, multiplier=1.0):
        return multiplier * self.area * (width + self.edge) * (length + self.edge)


def corner_value(text, name, corner_factor=1.0):
    """Nominal value of a kit corner parameter written as {nominal+corner_factor*shift} + ..."""
    match = re.search(rf"\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
                      text)
    if not match:
        raise NetlistError(f"no {name} of the form {{nominal+corner_factor*shift}}")
    return float(match.group(1)) + corner_factor * float(match.group(2))


def read_kit(deck):
    """MIM parameters of the capacitor corner that a deck or header includes."""
    text = Path(deck).read_text()
    match = re.search(r"^\s*\.include\s+(\S*parameters_cap_\w+\.spice)", text, re.M | re.I)
    if not match:
        raise NetlistError(f"{deck}: includes no parameters_cap file of the kit")
    factor = re.search(r"^\s*\.param\s+corner_factor\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
    corner_factor = float(factor.group(1)) if factor else 1.0
    parameters = Path(match.group(1)).read_text()
    area = corner_value(parameters, "sw_cap_mim_ca", corner_factor)
    edge = corner_value(parameters, "sw_cap_mim_dw", corner_factor) * 1e6
    return MimKit(area=area, edge=edge)


# Netlist capacitors

def subcircuits(*paths):
    """Body lines of every subcircuit of the given netlists, by lower-case name (last one wins)."""
    cells = {}
    for path in paths:
        lines = []
        for line in Path(path).read_text().splitlines():
            line = line.split("$")[0]
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1].lower()
                cells[current] = []
            elif keyword == ".ends":
                current = None
            elif current:
                cells[current].append(fields)
    return cells


def plate(cells, cell, first, second, kit):
    """Sum of the MIM capacitors of a cell between two of its nodes, in farads."""
    if cell not in cells:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    nodes = {first.lower(), second.lower()}
    total = 0.0
    for fields in cells[cell]:
        lowered = [item.lower() for item in fields]
        if not lowered[0].startswith("x") or MIM not in lowered:
            continue
        if {lowered[1], lowered[2]} != nodes:
            continue
        values = dict(item.split("=", 1) for item in lowered if "=" in item)
        try:
            width, length = float(values["w"]), float(values["l"])
            multiplier = float(values.get("mult", values.get("m", 1)))
        except (KeyError, ValueError) as error:
            raise NetlistError(f"{cell} {fields[0]}: unreadable MIM size ({error})") from error
        total += kit.capacitance(width, length, multiplier)
    if total <= 0:
        raise NetlistError(f"no MIM capacitor between {first} and {second} in {cell}")
    return total


@dataclass(frozen=True)
class Coefficients(loop.LoopCoefficients):
    """Loop coefficients, and the capacitors that set them (F, one side)."""
    capacitors: dict = field(default_factory=dict, compare=False)


IDEAL = Coefficients()


def coefficients(cells, kit):
    """Coefficients set by the capacitors of integ1, integ2 and the adder."""
    caps = {
        "cs1": plate(cells, "integ1", "topp", "botp", kit),
        "ci1": plate(cells, "integ1", "sump", "outp", kit),
        "cs2": plate(cells, "integ2", "topp", "botp", kit),
        "ci2": plate(cells, "integ2", "sump", "outp", kit),
        "cu": plate(cells, "adder", "yp", "bup", kit),
        "ct": plate(cells, "adder", "yp", "btp", kit),
        "cx1": plate(cells, "adder", "yp", "bx1p", kit),
        "cx2": plate(cells, "adder", "yp", "bx2p", kit),
    }

    return from_capacitors(caps)


def from_capacitors(caps):
    """Coefficients of a set of capacitors named as coefficients() names them."""
    # The threshold plates swing by twice the reference differentially between the phases.
    return Coefficients(a1=caps["cs1"] / caps["ci1"], a2=caps["cs2"] / caps["ci2"],
                        c1=caps["cx1"] / caps["cu"], c2=caps["cx2"] / caps["cu"],
                        threshold=2 * caps["ct"] / caps["cu"], capacitors=caps)


def netlist_coefficients(deck, *netlists):
    """Coefficients from the MIM capacitors of netlists, with the kit corner that the deck includes."""
    kit = read_kit(deck)
    return coefficients(subcircuits(*netlists), kit), kit


def coefficient_lines(k):
    """Figure lines of a bench for the capacitors, the coefficients and the in-band NTF deviation."""
    lines = [f"{name}_ff = {1e15 * value:.2f}" for name, value in k.capacitors.items()]
    lines += [f"{name} = {getattr(k, name):.5f}" for name in ("a1", "a2", "c1", "c2", "threshold")]
    lines.append(f"ntf_deviation_db = {loop.ntf_deviation_db(k):.3f}")
    return lines


# Error terms

@dataclass(frozen=True)
class Stage:
    """One integrator stage as the loop sees it.

    gain is the OTA DC gain (V/V), tau the small-signal settling time constant and slew the
    differential slew rate (V/s) in each phase, with the real feedback factor and load of that phase.
    parasitic is the summing-node capacitance over the integrating capacitor. kick_p1 is the step that
    the output's own sampling plates give it when p1 rises, as a fraction of the output. cross_kick_p1
    is the step that the first output's plates pass to this output through the adders' top plates,
    as a fraction of the first output, and cross_tau_p1 the time constant that takes it from its peak
    to what is left at the end of p1.
    """
    gain: float = math.inf
    tau_p2: float = 0.0
    slew_p2: float = math.inf
    tau_p1: float = 0.0
    slew_p1: float = math.inf
    parasitic: float = 0.0
    kick_p1: float = 0.0
    cross_kick_p1: float = 0.0
    cross_tau_p1: float = 0.0


@dataclass(frozen=True)
class Errors:
    """Non-ideal terms, with voltages in units of the reference.

    sampling_variance and integrating_variance are white per-sample variances at the modulator input
    (kT/C of Cs1 in p1, OTA1 thermal noise at the end of p2), second_variance at the input of the
    second integrator, adder_variance at the quantizer input. flicker_inband is the in-band OTA1
    flicker variance at the input. offset_high and offset_low shift the two thresholds.
    """
    first: Stage = Stage()
    second: Stage = Stage()
    settle_time: float = 0.0
    sampling_variance: float = 0.0
    integrating_variance: float = 0.0
    second_variance: float = 0.0
    adder_variance: float = 0.0
    flicker_inband: float = 0.0
    flicker_exponent: float = 1.0
    offset_high: float = 0.0
    offset_low: float = 0.0
    jitter: float = 0.0


IDEAL_ERRORS = Errors()


def errors_from_figures(coefficients, temp_c, figures, settle_time, jitter):
    """Error terms from the block figures of one corner.

    figures holds each p2 loop's effective gain (V/V), time constant (s) and slew (V/s), each p1
    kick (a fraction of the held output) with its recovery's time constant and slew, the second
    stage's under second_, the kick that x1 passes to x2 (a fraction of x1) with its recovery's time
    constant, and the noise bench's in-band input-referred figures (V rms) with the flicker exponent.
    """
    k = coefficients
    ref = REFERENCE
    caps = k.capacitors
    adder = caps["cu"] + caps["ct"] + caps["cx1"] + caps["cx2"]
    edge = math.pi / OSR
    shaped = 2 * (edge - math.sin(edge)) / math.pi / k.a1 ** 2
    first = Stage(gain=figures["gain"], tau_p2=figures["tau"], slew_p2=figures["slew"],
                  kick_p1=figures["kick"], tau_p1=figures["tau_p1"], slew_p1=figures["slew_p1"])
    second = Stage(gain=figures["second_gain"], tau_p2=figures["second_tau"], slew_p2=figures["second_slew"],
                   kick_p1=figures["second_kick"], tau_p1=figures["second_tau_p1"],
                   slew_p1=figures["second_slew_p1"], cross_kick_p1=figures["cross_kick"],
                   cross_tau_p1=figures["cross_tau_p1"])
    return Errors(
        first=first, second=second, settle_time=settle_time,
        sampling_variance=figures["noise_sampling"] ** 2 * OSR / ref ** 2,
        integrating_variance=figures["noise_integrating"] ** 2 * OSR / ref ** 2,
        second_variance=figures["noise_second"] ** 2 / shaped / ref ** 2,
        adder_variance=ktc(temp_c, adder) * (caps["cu"] / adder) ** -2,
        flicker_inband=(figures["flicker"] / ref) ** 2, flicker_exponent=figures["flicker_exponent"],
        jitter=jitter)


def ktc(temp_c, capacitance, sides=2):
    """Sampled kT/C variance of a differential pair of capacitors, in units of the reference squared."""
    return sides * BOLTZMANN * (temp_c + KELVIN) / capacitance / REFERENCE ** 2


def noise_from_capacitors(coefficients, temp_c, excess=0.0):
    """kT/C of every sampling capacitor, with OTA thermal noise as excess over the p1 kT/C."""
    caps = coefficients.capacitors
    adder = caps["cu"] + caps["ct"] + caps["cx1"] + caps["cx2"]
    return {
        "sampling_variance": ktc(temp_c, caps["cs1"]),
        "integrating_variance": excess * ktc(temp_c, caps["cs1"]),
        "second_variance": (1 + excess) * ktc(temp_c, caps["cs2"]),
        "adder_variance": ktc(temp_c, adder) * (caps["cu"] / adder) ** -2,
    }


def leakage(a, stage):
    """Pole and gain of a delaying integrator of finite DC gain.

    Charge on the summing node gives x' = (x (1 + (1 + p)/A) + a q) / (1 + (1 + p + a)/A), with p the
    summing-node parasitic over the integrating capacitor and q the sampled input.
    """
    if math.isinf(stage.gain):
        return 1.0, a
    held = 1 + (1 + stage.parasitic) / stage.gain
    loaded = 1 + (1 + stage.parasitic + a) / stage.gain
    return held / loaded, a / loaded


def settle(step, duration, tau, slew):
    """Part of an output step reached after a duration, slewing first where the step asks for it.

    A step larger than slew * tau slews until its remaining error equals slew * tau and then settles
    exponentially. Steps are in volts.
    """
    if tau <= 0 and math.isinf(slew):
        return step
    size = np.abs(step)
    direction = np.sign(step)
    if tau <= 0:
        return direction * np.minimum(size, slew * duration)
    linear = size * np.exp(-duration / tau)
    slewing = size - slew * duration
    start = size / slew - tau
    tail = slew * tau * np.exp(-(duration - start) / tau)
    error = np.where(size <= slew * tau, linear, np.where(start >= duration, slewing, tail))
    return step - direction * error


def unrecovered(kick, duration, tau, slew):
    """Part of a kick (V) that a hold loop has not taken back after a duration, in reference units."""
    return (kick - settle(kick, duration, tau, slew)) / REFERENCE


def recovered(x, stage, duration):
    """Output at the end of p1, after the sampling plates' kick and the hold loop's recovery."""
    if stage.kick_p1 <= 0:
        return x
    return x + unrecovered(-stage.kick_p1 * x * REFERENCE, duration, stage.tau_p1, stage.slew_p1)


def crossed(x1, stage, duration):
    """Part of x1's kick through the adders' top plates that x2 still holds at the end of p1.

    The kick recovers through the second stage's hold loop, at that loop's slew.
    """
    if stage.cross_kick_p1 == 0:
        return np.zeros_like(x1)
    return unrecovered(stage.cross_kick_p1 * x1 * REFERENCE, duration, stage.cross_tau_p1, stage.slew_p1)


# Loop

@dataclass
class Run:
    v: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    y: np.ndarray


def flicker(shape, inband, exponent, rng, osr=OSR):
    """Noise of density K / f^exponent whose in-band variance is inband."""
    runs, length = shape
    frequency = np.fft.rfftfreq(length)
    density = np.zeros_like(frequency)
    density[1:] = frequency[1:] ** -exponent
    spectrum_ = (rng.normal(size=(runs, frequency.size)) + 1j * rng.normal(size=(runs, frequency.size)))
    samples = np.fft.irfft(spectrum_ * np.sqrt(density), n=length, axis=1)
    band = frequency <= 0.5 / osr
    scale = np.sum(density[band]) / np.sum(density)
    variance = np.mean(samples ** 2)
    return samples * math.sqrt(inband / (scale * variance)) if inband > 0 else np.zeros(shape)


def row_noise(seeds, length):
    """Generators of each row, so a row's noise depends on its own seed alone."""
    return [np.random.default_rng(seed) for seed in seeds]


def simulate(u, coefficients=IDEAL, errors=IDEAL_ERRORS, seeds=None, record=False):
    """Run the loop on inputs u (runs x samples, units of the reference).

    Both integrators are delaying, so x1[n] and x2[n] are the states that the quantizer sees at
    sample n before v[n] is fed back. The DAC shares Cs1, so the first integrator takes u - v.
    seeds holds one noise seed a row, and the threshold offsets may also be given a row.
    """
    u = np.atleast_2d(np.asarray(u, dtype=float))
    if not np.all(np.isfinite(u)):
        raise ValueError("input holds a non-finite sample")
    runs, length = u.shape
    k, e = coefficients, errors
    seeds = [None] * runs if seeds is None else list(np.broadcast_to(np.asarray(seeds), (runs,)))
    generators = row_noise(seeds, length)

    def draw(variance):
        return np.stack([rng.normal(0.0, math.sqrt(variance), length) for rng in generators])

    # Draw the noise and the jitter
    sampled = u.copy()
    if e.jitter > 0:
        slope = np.gradient(u, axis=1) * SAMPLE_RATE
        sampled += slope * draw(e.jitter ** 2)
    white = e.sampling_variance + e.integrating_variance
    if white > 0:
        sampled += draw(white)
    if e.flicker_inband > 0:
        sampled += np.concatenate([flicker((1, length), e.flicker_inband, e.flicker_exponent, rng)
                                   for rng in generators])
    second_noise = draw(e.second_variance) if e.second_variance > 0 else None
    adder_noise = draw(e.adder_variance) if e.adder_variance > 0 else None

    # Set the leakage and the thresholds
    pole1, gain1 = leakage(k.a1, e.first)
    pole2, gain2 = leakage(k.a2, e.second)
    high = k.threshold + np.broadcast_to(np.asarray(e.offset_high, dtype=float), (runs,))
    low = -k.threshold + np.broadcast_to(np.asarray(e.offset_low, dtype=float), (runs,))
    settling = e.settle_time > 0

    v = np.zeros((runs, length), dtype=np.int8)
    traces = {name: np.zeros((runs, length)) for name in ("x1", "x2", "y")} if record else None
    x1 = np.zeros(runs)
    x2 = np.zeros(runs)

    # Step the difference equations
    for n in range(length):
        # Sample x1 and x2 into the second integrator and the adder, with each hold loop's recovery
        seen = recovered(x1, e.first, e.settle_time) if settling else x1
        seen2 = x2
        if settling:
            seen2 = recovered(x2, e.second, e.settle_time) + crossed(x1, e.second, e.settle_time)
        y = u[:, n] + k.c1 * seen + k.c2 * seen2
        if adder_noise is not None:
            y = y + adder_noise[:, n]
        code = (y > high).astype(np.int8) - (y < low).astype(np.int8)
        v[:, n] = code
        if record:
            traces["x1"][:, n], traces["x2"][:, n], traces["y"][:, n] = x1, x2, y

        # Integrate in p2
        step1 = gain1 * (sampled[:, n] - code) + (pole1 - 1) * x1
        into2 = seen if second_noise is None else seen + second_noise[:, n]
        step2 = gain2 * into2 + (pole2 - 1) * x2
        if settling:
            step1 = settle(step1 * REFERENCE, e.settle_time, e.first.tau_p2, e.first.slew_p2) / REFERENCE
            step2 = settle(step2 * REFERENCE, e.settle_time, e.second.tau_p2, e.second.slew_p2) / REFERENCE
        x1 = x1 + step1
        x2 = x2 + step2

    if record:
        return Run(v=v, **traces)
    return Run(v=v, x1=x1, x2=x2, y=None)


# SNDR

TONE_BINS = (53, 131, 307)
RECORD = 1 << 15
SETTLE = 256


def sine_inputs(amplitudes_dbfs, tone_bin, length=RECORD, settle=SETTLE):
    """Coherent sines at each amplitude (dBFS), with settle samples ahead of the record."""
    amplitudes = 10 ** (np.asarray(amplitudes_dbfs, dtype=float) / 20)
    tone = spectrum.coherent_tone(length, tone_bin, 1.0, phase=0.2, settle=settle)
    return amplitudes[:, None] * tone[None, :]


def band_powers(codes, tone_bin, window="blackman-harris"):
    """Signal and in-band noise power of each record (rows of codes)."""
    results = [spectrum.analyse(row, tone_bin, window=window) for row in np.asarray(codes, dtype=float)]
    return np.array([r.signal_power for r in results]), np.array([r.noise_power for r in results])


@dataclass
class Sweep:
    amplitudes_dbfs: np.ndarray
    tone_bin: int
    sndr_db: np.ndarray
    seed_sndr_db: np.ndarray
    x2_peak: np.ndarray

    @property
    def peak(self):
        index = int(np.argmax(self.sndr_db))
        return float(self.amplitudes_dbfs[index]), float(self.sndr_db[index])


def sweep(amplitudes_dbfs, tone_bin, coefficients=IDEAL, errors=IDEAL_ERRORS, seeds=(1, 2, 3, 4),
          length=RECORD, settle=SETTLE):
    """SNDR of each amplitude, with in-band noise power averaged over the noise seeds."""
    amplitudes_dbfs = np.asarray(amplitudes_dbfs, dtype=float)
    count = amplitudes_dbfs.size
    inputs = np.tile(sine_inputs(amplitudes_dbfs, tone_bin, length, settle), (len(seeds), 1))
    run = simulate(inputs, coefficients, errors, seeds=np.repeat(seeds, count), record=True)

    # Average the noise power over the seeds
    signal, noise = band_powers(run.v[:, settle:], tone_bin)
    signal = signal.reshape(len(seeds), count)
    noise = noise.reshape(len(seeds), count)
    x2 = np.max(np.abs(run.x2[:, settle:]), axis=1).reshape(len(seeds), count)
    seed_sndr = 10 * np.log10(signal / noise)
    sndr = 10 * np.log10(np.mean(signal, axis=0) / np.mean(noise, axis=0))
    return Sweep(amplitudes_dbfs, tone_bin, sndr, seed_sndr, np.max(x2, axis=0))


def with_offsets(errors, high, low):
    return replace(errors, offset_high=high, offset_low=low)


# Peak SNDR rule

PEAK_AMPLITUDES = np.arange(-6.0, -0.99, 0.25)
PEAK_SEEDS = (1, 2, 3, 4)

# Each pair moves both thresholds by 3 sigma, toward zero or away from it
OFFSET_PAIRS = (("narrowed", -1, 1), ("widened", 1, -1))


@dataclass
class Case:
    tone_bin: int
    pair: str
    offset_high: float
    offset_low: float
    sweep: Sweep

    @property
    def frequency(self):
        return self.tone_bin * SAMPLE_RATE / RECORD

    @property
    def peak(self):
        return self.sweep.peak[1]


def worst_case(coefficients, errors, sigma, amplitudes=PEAK_AMPLITUDES, seeds=PEAK_SEEDS, report=None):
    """Lowest peak SNDR over the three tones and both 3 sigma offset pairs of a threshold sigma (V).

    report, when given, is called with each case as it finishes.
    """
    spread = 3 * sigma / REFERENCE
    worst = None
    for tone_bin in TONE_BINS:
        for pair, high, low in OFFSET_PAIRS:
            offsets = with_offsets(errors, high * spread, low * spread)
            case = Case(tone_bin, pair, high * spread, low * spread,
                        sweep(amplitudes, tone_bin, coefficients, offsets, seeds))
            if report is not None:
                report(case)
            if worst is None or case.peak < worst.peak:
                worst = case
    return worst
