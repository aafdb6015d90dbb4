"""Model against transistors on a recorded run"""

from dataclasses import dataclass, field

import numpy as np

from spradel import model, stream, swing

REFERENCE = model.REFERENCE
BEFORE_EDGE = swing.BEFORE_EDGE

# Limits of the cycle-by-cycle prediction
STATE_LIMIT = 0.10
Y_LIMIT = 0.05

# Comparator threshold sigma at the modulator input (the worst of the threshold rows, rounded up) and
# kickback at the comparator input, both in volts. The comparators kick their input by at most 0.17 mV
# near a threshold (decision bench, kickback_threshold_mv); the larger kick that the decision bench
# prints (kickback_mv, up to 4 mV) is the adder's own switch charge when p1 falls, after the decision.
THRESHOLD_SIGMA = 2.7e-3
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


def record(waveform, vdd, window=swing.WINDOW, start=None, period=None):
    """Record of window cycles from the rising CLK edge at start, as swing.measure places them.

    Without start the record begins in the cycle in whose p1 INT_RST falls, and without period the
    period is the median of the CLK edges.
    """
    period = stream.clock_period(waveform, vdd) if period is None else period
    start = stream.release_cycle(waveform, vdd, period) if start is None else start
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


@dataclass
class Prediction:
    """Each cycle's next states and quantizer input as the model predicts them from the recorded
    states, in volts, with the fitted adder scale and the model quantizer's decisions.

    measured_y is the recorded comparator inputs referred back to the model's y, and y_error the
    worse of the two inputs' distances from the model. clear marks the cycles whose y lies further
    than margin from both thresholds.
    """
    x1_next: np.ndarray
    x2_next: np.ndarray
    y: np.ndarray
    measured_y: np.ndarray
    x1_error: np.ndarray
    x2_error: np.ndarray
    y_error: np.ndarray
    fitted_scale: float
    threshold: float
    margin: float
    decided: np.ndarray
    clear: np.ndarray
    misses: np.ndarray

    @property
    def scale(self):
        return self.fitted_scale if self.fitted_scale > 0 else float("nan")


def predict(rec, coefficients, sigma=THRESHOLD_SIGMA, kickback=KICKBACK, scale=None):
    """Cycle-by-cycle prediction of a record from its own states, with the nominal reference.

    The adder scale is fitted unless given. A fitted scale that is not positive leaves the y figures
    undefined (nan).
    """
    k = coefficients

    # Predict the next states
    x1_next = rec.x1 + k.a1 * (rec.u - REFERENCE * rec.codes)
    x2_next = rec.x2 + k.a2 * rec.x1

    # Fit one scale for both comparator inputs
    # The preamplifier's gate capacitance is not a netlist capacitor, so the adder's attenuation is
    # fitted and the residual judges the weights and thresholds.
    y = rec.u + k.c1 * rec.x1 + k.c2 * rec.x2
    threshold = k.threshold * REFERENCE
    predicted = np.concatenate((y - threshold, y + threshold))
    measured = np.concatenate((rec.high, rec.low))
    fitted = float(np.dot(predicted, measured) / np.dot(predicted, predicted)) if scale is None else scale
    scale = fitted if fitted > 0 else float("nan")
    y_error = np.maximum(np.abs(rec.high / scale - (y - threshold)), np.abs(rec.low / scale - (y + threshold)))

    # Decide the codes away from the thresholds
    margin = 3 * sigma + kickback / scale
    decided = (y > threshold).astype(int) - (y < -threshold).astype(int)
    clear = (np.abs(y - threshold) > margin) & (np.abs(y + threshold) > margin)
    misses = np.nonzero(clear & (decided != rec.codes))[0]
    return Prediction(x1_next, x2_next, y, (rec.high + rec.low) / (2 * scale),
                      np.abs(x1_next - rec.x1_next), np.abs(x2_next - rec.x2_next), y_error, fitted,
                      threshold, margin, decided, clear, misses)


def check(rec, coefficients, sigma=THRESHOLD_SIGMA, kickback=KICKBACK):
    """Peak swing of the model against the run, and the cycle-by-cycle prediction."""
    k = coefficients
    failures = []

    # Replay the first integrator
    reference, offset = effective_reference(rec, k)
    model_pct = 100 * float(np.max(np.abs(replay(rec, k, reference, offset)))) / REFERENCE

    # Judge the next states
    prediction = predict(rec, k, sigma, kickback)
    x1_error = float(np.max(prediction.x1_error))
    x2_error = float(np.max(prediction.x2_error))
    x1_peak = float(np.max(np.abs(rec.x1_next)))
    x2_peak = float(np.max(np.abs(rec.x2_next)))
    if x1_error > STATE_LIMIT * x1_peak:
        failures.append(f"x1 prediction off by {1e3 * x1_error:.2f} mV, over 10% of its {1e3 * x1_peak:.1f} mV peak")
    if x2_error > STATE_LIMIT * x2_peak:
        failures.append(f"x2 prediction off by {1e3 * x2_error:.2f} mV, over 10% of its {1e3 * x2_peak:.1f} mV peak")

    # Judge the comparator inputs
    scale = prediction.scale
    if not prediction.fitted_scale > 0:
        failures.append(f"comparator inputs do not follow the model's y (scale {prediction.fitted_scale:.4g})")
    y_error = float(np.max(prediction.y_error))
    if not y_error <= Y_LIMIT * REFERENCE:
        failures.append(f"comparator input off the model by {1e3 * y_error:.1f} mV at the input, "
                        f"over 0.05 of the reference")

    # Judge the codes away from the thresholds
    misses = [int(n) for n in prediction.misses]
    if misses:
        failures.append(f"{len(misses)} codes differ from the model quantizer, first at cycle {misses[0]}")
    return Agreement(rec.swing_pct, model_pct, reference, offset, x1_error, x2_error, y_error, scale, misses,
                     int(np.count_nonzero(prediction.clear)), failures)


def without_residuals(rec, coefficients, second=True):
    """Codes of the record, in units of the reference, with the integrators' departures from the
    model taken out.

    From one end of p1 to the next the recorded states follow x1' = x1 + a1 (u - v) + r1 and
    x2' = x2 + a2 x1 + r2. With c1 a1 = 2 and c2 a1 a2 = 1 the codes then hold (2 z^-1 - z^-2) r1 / a1
    and c2 z^-1 (1 - z^-1) r2 beside the input and the shaped error of the run's own decisions, so
    what is left after both are taken out is what those decisions give on the model's integrators.
    Without second, only r1 is taken out.
    """
    k = coefficients
    r1 = np.diff(rec.x1) - k.a1 * (rec.u[:-1] - REFERENCE * rec.codes[:-1])
    r2 = np.diff(rec.x2) - k.a2 * rec.x1[:-1]
    error = np.zeros(rec.codes.size)
    error[1:] += 2 * r1 / k.a1
    error[2:] -= r1[:-1] / k.a1
    if second:
        error[1:] += k.c2 * r2
        error[2:] -= k.c2 * r2[:-1]
    return rec.codes - error / REFERENCE
