"""Centre and Q of both resonators inside the running loop, from their samples at the clock edges."""

import math
from dataclasses import dataclass

import numpy as np

CLOCK_HZ = 8e6
CENTRE_HZ = 6e6
DECISION_LAGS = (1, 2, 3, 4)
FIRST_LAGS = (1, 2, 3)
MIN_SAMPLES = 64


class FitError(ValueError):
    pass


@dataclass
class Resonance:
    centre_hz: float
    inverse_q: float
    residual: float
    nominal_hz: float = CENTRE_HZ

    @property
    def error_pct(self):
        return (self.centre_hz / self.nominal_hz - 1) * 100

    @property
    def q(self):
        return math.inf if self.inverse_q == 0 else 1 / self.inverse_q


def checked(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise FitError(f"{name}: expected one row of samples, found shape {array.shape}")
    if length is not None and array.size != length:
        raise FitError(f"{name}: {array.size} samples where the others have {length}")
    if array.size < MIN_SAMPLES:
        raise FitError(f"{name}: {array.size} samples, at least {MIN_SAMPLES} are needed")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name}: samples that are not finite")
    if np.ptp(array) == 0:
        raise FitError(f"{name}: every sample is the same")
    return array


def regressors(samples, decisions, tone_hz, clock_hz, first=None):
    """Rows of y[n] = c1 y[n-1] + c2 y[n-2] + decisions, first resonator, tone and offset terms.

    The equation is exact for a linear resonator: each decision's sine pulse starts half a
    clock late and lasts one clock, so it reaches two sample intervals, and a continuous tone
    leaves a sampled tone of the same frequency. The second resonator is driven by the
    first's continuous output, but the first's state at an edge is fixed by two of its
    samples, so three lags of those samples keep the second's equation exact and its poles
    come out alone.
    """
    start = max(DECISION_LAGS + FIRST_LAGS)
    rows = np.arange(start, samples.size)
    phase = 2 * np.pi * tone_hz / clock_hz * rows
    columns = [samples[rows - 1], samples[rows - 2]]
    columns += [decisions[rows - lag] for lag in DECISION_LAGS]
    if first is not None:
        columns += [first[rows - lag] for lag in FIRST_LAGS]
    columns += [np.cos(phase), np.sin(phase), np.ones(rows.size)]
    return np.stack(columns, axis=1), samples[rows]


def solve(matrix, target):
    # scale the columns so that the tone and decision terms do not set the conditioning
    scale = np.sqrt(np.mean(matrix ** 2, axis=0))
    scale[scale == 0] = 1.0
    coefficients, *_ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    coefficients = coefficients / scale
    residual = target - matrix @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)) / np.sqrt(np.mean(target ** 2)))


def resonance(c1, c2, residual, clock_hz, centre_hz):
    """Maps z^2 - c1 z - c2 to the continuous pole near the nominal centre.

    The sampled angle is folded: 6 MHz at 8 MHz lands at -pi/2, so a centre that rises
    makes the folded angle fall. We unfold it to the image nearest the nominal centre.
    """
    if c1 ** 2 + 4 * c2 >= 0 or c2 >= 0:
        raise FitError(f"the fitted poles are real (c1 {c1:.4g}, c2 {c2:.4g}): no resonance")
    radius = math.sqrt(-c2)
    folded = math.acos(max(-1.0, min(1.0, c1 / (2 * radius))))
    nominal = 2 * math.pi * centre_hz / clock_hz
    turns = round(nominal / (2 * math.pi))
    images = [sign * folded + 2 * math.pi * (turns + shift) for sign in (1, -1) for shift in (-1, 0, 1)]
    angle = min(images, key=lambda image: abs(image - nominal))
    damped = angle * clock_hz
    sigma = math.log(radius) * clock_hz
    omega = math.hypot(damped, sigma)
    return Resonance(omega / (2 * math.pi), -2 * sigma / omega, residual, centre_hz)


def fit_first(samples, decisions, tone_hz, clock_hz=CLOCK_HZ, centre_hz=CENTRE_HZ):
    samples = checked("first resonator", samples)
    decisions = checked("decisions", decisions, samples.size)
    if not np.all(np.abs(decisions) == 1):
        raise FitError("decisions must be +1 or -1")
    matrix, target = regressors(samples, decisions, tone_hz, clock_hz)
    coefficients, residual = solve(matrix, target)
    return resonance(coefficients[0], coefficients[1], residual, clock_hz, centre_hz)


def fit_second(samples, first, decisions, tone_hz, clock_hz=CLOCK_HZ, centre_hz=CENTRE_HZ):
    samples = checked("second resonator", samples)
    first = checked("first resonator", first, samples.size)
    decisions = checked("decisions", decisions, samples.size)
    if not np.all(np.abs(decisions) == 1):
        raise FitError("decisions must be +1 or -1")
    matrix, target = regressors(samples, decisions, tone_hz, clock_hz, first)
    coefficients, residual = solve(matrix, target)
    return resonance(coefficients[0], coefficients[1], residual, clock_hz, centre_hz)


def fit(first, second, decisions, tone_hz, clock_hz=CLOCK_HZ, centre_hz=CENTRE_HZ):
    """Both resonators; samples and decisions share one index, the clock edge."""
    if not (math.isfinite(tone_hz) and tone_hz > 0 and math.isfinite(clock_hz) and clock_hz > 0):
        raise FitError("tone and clock frequencies must be positive")
    return (fit_first(first, decisions, tone_hz, clock_hz, centre_hz),
            fit_second(second, first, decisions, tone_hz, clock_hz, centre_hz))
