"""Model against transistors on a DC-input run"""

from dataclasses import dataclass, field

import numpy as np

from spradel import model, stream, swing

REFERENCE = model.REFERENCE
BEFORE_EDGE = swing.BEFORE_EDGE

# Limits of the cycle-by-cycle prediction
STATE_LIMIT = 0.10
Y_LIMIT = 0.05

# Comparator threshold sigma at the modulator input (worst of the threshold rows) and kickback at
# the comparator input (decision bench), both in volts
THRESHOLD_SIGMA = 11.9e-3
KICKBACK = 2.2e-3


@dataclass
class Record:
    """Sampled states of the window's cycles, in volts.

    x1 and x2 are taken at the end of p1, when the adder and the second integrator sample them, and
    x1_next and x2_next at the end of p2 of the same cycle. high and low are the two comparator
    inputs at the end of p1, and codes the decision of each cycle.
    """
    u: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    x1_next: np.ndarray
    x2_next: np.ndarray
    high: np.ndarray
    low: np.ndarray
    codes: np.ndarray

    @property
    def swing_pct(self):
        return 100 * float(np.max(np.abs(np.concatenate((self.x1, self.x1_next))))) / REFERENCE


@dataclass
class Agreement:
    transistor_pct: float
    model_pct: float
    reference: float
    offset: float
    x1_error: float
    x2_error: float
    y_error: float
    scale: float
    code_misses: list
    checked_codes: int
    failures: list = field(default_factory=list)

    @property
    def agreement_pct(self):
        return 100 * abs(self.model_pct - self.transistor_pct) / self.transistor_pct


def record(waveform, vdd, window=swing.WINDOW):
    """Record of the swing window of a run, as swing.measure places it."""
    period = stream.clock_period(waveform, vdd)
    start = stream.release_cycle(waveform, vdd, period)
    codes = stream.sample_codes(waveform, start + period + period / 4, period, window, vdd)
    falling, rising = swing.phase_ends(waveform, vdd, start, window, period)

    def at(name, instants):
        return np.interp(instants - BEFORE_EDGE, waveform.time, swing.column(waveform, name))

    # x1 is sampled on the edges themselves, as the swing figure is
    x1_end = np.interp(falling, waveform.time, swing.column(waveform, "x1"))
    x1_next = np.interp(rising, waveform.time, swing.column(waveform, "x1"))
    return Record(u=at("input", falling), x1=x1_end, x2=at("x2", falling), x1_next=x1_next,
                  x2_next=at("x2", rising), high=at("adder_high", falling), low=at("adder_low", falling),
                  codes=codes)


def effective_reference(rec, coefficients):
    """Reference and input offset of the run's first integrator, in volts.

    The reference reaches Cs1 through the source and switch resistance, and the extracted OTA1 has an
    offset, so both are fitted with a1 from the capacitors. Over 200 cycles a 0.3% reference error
    alone moves x1 by more than its own peak. The fit takes whole cycles, from one end of p1 to the
    next, because switch charge and the hold phase also move x1 by a fraction of a millivolt each
    cycle, which adds up over the window as an input offset does.
    """
    a1 = coefficients.a1
    steps = np.diff(rec.x1) - a1 * rec.u[:-1]
    basis = np.column_stack((-a1 * rec.codes[:-1], a1 * np.ones(steps.size)))
    (reference, offset), *_ = np.linalg.lstsq(basis, steps, rcond=None)
    return float(reference), float(offset)


def replay(rec, coefficients, reference=REFERENCE, offset=0.0):
    """First-integrator states of the noiseless model, driven by the run's input and codes."""
    states = np.empty(rec.codes.size + 1)
    states[0] = rec.x1[0]
    steps = coefficients.a1 * (rec.u + offset - reference * rec.codes)
    states[1:] = rec.x1[0] + np.cumsum(steps)
    return states


def check(rec, coefficients, sigma=THRESHOLD_SIGMA, kickback=KICKBACK):
    """Peak swing of the model against the run, and the cycle-by-cycle prediction."""
    k = coefficients
    failures = []

    # Replay the first integrator
    reference, offset = effective_reference(rec, k)
    model_pct = 100 * float(np.max(np.abs(replay(rec, k, reference, offset)))) / REFERENCE

    # Predict the next states
    x1_error = float(np.max(np.abs(rec.x1 + k.a1 * (rec.u - REFERENCE * rec.codes) - rec.x1_next)))
    x2_error = float(np.max(np.abs(rec.x2 + k.a2 * rec.x1 - rec.x2_next)))
    x1_peak = float(np.max(np.abs(rec.x1_next)))
    x2_peak = float(np.max(np.abs(rec.x2_next)))
    if x1_error > STATE_LIMIT * x1_peak:
        failures.append(f"x1 prediction off by {1e3 * x1_error:.2f} mV, over 10% of its {1e3 * x1_peak:.1f} mV peak")
    if x2_error > STATE_LIMIT * x2_peak:
        failures.append(f"x2 prediction off by {1e3 * x2_error:.2f} mV, over 10% of its {1e3 * x2_peak:.1f} mV peak")

    # Fit one scale for both comparator inputs
    # The preamplifier's gate capacitance is not a netlist capacitor, so the adder's attenuation is
    # fitted and the residual judges the weights and thresholds.
    y = rec.u + k.c1 * rec.x1 + k.c2 * rec.x2
    threshold = k.threshold * REFERENCE
    predicted = np.concatenate((y - threshold, y + threshold))
    measured = np.concatenate((rec.high, rec.low))
    scale = float(np.dot(predicted, measured) / np.dot(predicted, predicted))
    if not scale > 0:
        failures.append(f"comparator inputs do not follow the model's y (scale {scale:.4g})")
        scale = float("nan")
    y_error = float(np.max(np.abs(measured / scale - predicted)))
    if not y_error <= Y_LIMIT * REFERENCE:
        failures.append(f"comparator input off the model by {1e3 * y_error:.1f} mV at the input, "
                        f"over 0.05 of the reference")

    # Compare the codes away from the thresholds
    margin = 3 * sigma + kickback / scale
    decided = (y > threshold).astype(int) - (y < -threshold).astype(int)
    clear = (np.abs(y - threshold) > margin) & (np.abs(y + threshold) > margin)
    misses = [int(n) for n in np.nonzero(clear & (decided != rec.codes))[0]]
    if misses:
        failures.append(f"{len(misses)} codes differ from the model quantizer, first at cycle {misses[0]}")
    return Agreement(rec.swing_pct, model_pct, reference, offset, x1_error, x2_error, y_error, scale, misses,
                     int(np.count_nonzero(clear)), failures)
