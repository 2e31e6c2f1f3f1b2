import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

import inloop_fit

CASES = json.loads((Path(__file__).parent / "cases/inloop_resonators.json").read_text())


def rotation(error_pct, q):
    omega = 2 * math.pi * inloop_fit.CENTRE_HZ * (1 + error_pct / 100)
    sigma = -omega / (2 * q)
    damped = math.sqrt(omega ** 2 - sigma ** 2)
    return np.array([[sigma, -damped], [damped, sigma]])


def simulate(first, second, seed, count, clock_hz, tone_hz):
    """Two resonators in cascade, driven by sine DAC pulses delayed by T/2, an NRZ path and a tone.

    The state holds both resonators, the reference and tone oscillators and a constant, so
    each half clock is one matrix exponential and the samples are exact.
    """
    period = 1 / clock_hz
    reference, tone = 2 * math.pi * clock_hz, 2 * math.pi * tone_hz
    out1, out2 = np.array([1.0, 0.3]), np.array([0.2, 1.0])

    def generator(decision):
        m = np.zeros((9, 9))
        m[0:2, 0:2] = rotation(**first)
        m[2:4, 2:4] = rotation(**second)
        m[2:4, 0:2] = np.outer([0.8e6, 2.1e6], out1)
        m[0:2, 4] = decision * np.array([1.3e6, -0.4e6])
        m[2:4, 4] = decision * np.array([-0.5e6, 0.9e6])
        m[2:4, 8] = decision * np.array([0.02e6, 0.01e6])
        m[0:2, 6] = [0.7e6, 0.2e6]
        m[4, 5], m[5, 4] = reference, -reference
        m[6, 7], m[7, 6] = tone, -tone
        return m

    steps = {d: expm(generator(d) * period / 2) for d in (-1, 1)}
    rng = np.random.default_rng(seed)
    decisions = rng.choice([-1.0, 1.0], size=count)
    # reference crosses zero rising at the falling edge, half a clock after each sample
    state = np.array([0, 0, 0, 0, 0, -1, math.sin(0.4), math.cos(0.4), 1.0])
    y1, y2 = np.empty(count), np.empty(count)
    previous = 1.0
    for n in range(count):
        y1[n], y2[n] = out1 @ state[0:2], out2 @ state[2:4]
        state = steps[previous] @ state
        state = steps[decisions[n]] @ state
        previous = decisions[n]
    return y1, y2, decisions


@pytest.mark.parametrize("case", CASES["cases"], ids=lambda case: f"seed{case['seed']}")
def test_known_resonators(case):
    y1, y2, decisions = simulate(case["first"], case["second"], case["seed"], CASES["samples"],
                                 CASES["clock_hz"], CASES["tone_hz"])
    fitted = inloop_fit.fit(y1, y2, decisions, CASES["tone_hz"], CASES["clock_hz"])
    for result, expected in zip(fitted, (case["first"], case["second"])):
        assert result.error_pct == pytest.approx(expected["error_pct"], abs=0.002)
        assert result.inverse_q == pytest.approx(1 / expected["q"], rel=0.01)
        assert result.residual < 1e-6


def test_rejects_garbled_inputs():
    case = CASES["cases"][0]
    y1, y2, decisions = simulate(case["first"], case["second"], case["seed"], 200,
                                 CASES["clock_hz"], CASES["tone_hz"])
    tone = CASES["tone_hz"]
    with pytest.raises(ValueError):
        inloop_fit.fit(y1[:40], y2[:40], decisions[:40], tone)
    with pytest.raises(ValueError):
        inloop_fit.fit(y1, y2[:-1], decisions, tone)
    with pytest.raises(ValueError):
        inloop_fit.fit(y1, y2, decisions[:-3], tone)
    broken = y2.copy()
    broken[50] = np.nan
    with pytest.raises(ValueError):
        inloop_fit.fit(y1, broken, decisions, tone)
    with pytest.raises(ValueError):
        inloop_fit.fit(y1, y2, (decisions > 0).astype(float), tone)
    with pytest.raises(ValueError):
        inloop_fit.fit(y1, y2, decisions, float("nan"))
    with pytest.raises(ValueError):
        inloop_fit.fit(np.zeros(200), y2, decisions, tone)
