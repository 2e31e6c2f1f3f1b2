"""Maps the discrete-time loop L1(z) = (2z^2+1)/(z^2+1)^2 onto the continuous-time loop.

Time is in clock periods (T = 1). The quantizer decides at t = n, the retimed DAC pulse
from that decision runs over [n + 1/2, n + 3/2), and it is one full period of the fs sine
reference, so the excess loop delay is exactly half a clock. The loop filter is written as
partial fractions around the resonance wc = 3*pi/2,

    L(s) = (c1 s + c0) / (s^2 + wc^2)^2 + (d1 s + d0) / (s^2 + wc^2)

and a direct path k0 into the quantizer takes the part of the pulse that is still on when
the next sample is taken. Sampled pulse responses come from the modified z-transform with
m = 0.5, evaluated here by direct convolution of the pulse with each impulse response.
"""

import json
import sys
from dataclasses import dataclass, asdict

import numpy as np
from scipy import integrate, linalg

WC = 1.5 * np.pi
SAMPLES = 64
DELAY = 0.5


def prototype(samples=SAMPLES):
    """Impulse response of L1(z) = (2 z^-2 + z^-4) / (1 + z^-2)^2."""
    numerator = np.zeros(samples)
    numerator[2], numerator[4] = 2.0, 1.0
    response = np.zeros(samples)
    for n in range(samples):
        response[n] = numerator[n]
        if n >= 2:
            response[n] -= 2.0 * response[n - 2]
        if n >= 4:
            response[n] -= response[n - 4]
    return response


def sine_pulse(t):
    """The DAC pulse for a +1 decision: one period of the fs reference, starting at its rising zero."""
    t = np.asarray(t, dtype=float)
    inside = (t >= DELAY) & (t < DELAY + 1.0)
    return np.where(inside, np.sin(2 * np.pi * (t - DELAY)), 0.0)


# impulse responses of the four partial-fraction terms
def _double_const(t):
    return (np.sin(WC * t) - WC * t * np.cos(WC * t)) / (2 * WC ** 3)


def _double_s(t):
    return t * np.sin(WC * t) / (2 * WC)


def _single_const(t):
    return np.sin(WC * t) / WC


def _single_s(t):
    return np.cos(WC * t)


BASIS = (_double_s, _double_const, _single_s, _single_const)


def sampled_pulse_response(impulse, samples=SAMPLES):
    """Samples at t = 0..samples-1 of the impulse response convolved with the sine pulse."""
    out = np.zeros(samples)
    for k in range(1, samples):
        upper = min(k, DELAY + 1.0)
        if upper <= DELAY:
            continue
        out[k], _ = integrate.quad(lambda tau: np.sin(2 * np.pi * (tau - DELAY)) * impulse(k - tau),
                                   DELAY, upper, epsabs=1e-13, epsrel=1e-12, limit=200)
    return out


def direct_path_response(samples=SAMPLES):
    """The NRZ direct path is on over [1/2, 3/2), so only the sample at t = 1 sees it."""
    out = np.zeros(samples)
    out[1] = 1.0
    return out


@dataclass
class Coefficients:
    c1: float
    c0: float
    d1: float
    d0: float
    k0: float


def solve(samples=SAMPLES):
    """Least-squares match of the sampled loop to the prototype; the system is exactly determined."""
    columns = [sampled_pulse_response(f, samples) for f in BASIS] + [direct_path_response(samples)]
    matrix = np.stack(columns, axis=1)
    target = prototype(samples)
    values, *_ = linalg.lstsq(matrix, target)
    return Coefficients(*values), matrix @ values, target


def match_error(samples=SAMPLES):
    """Worst sample error as a share of the prototype's peak."""
    _, realised, target = solve(samples)
    return np.max(np.abs(realised - target)) / np.max(np.abs(target))


# circuit network
# Each resonator is one OTA with a bridged-T network (half circuit, AC ground at VCM):
#   X  virtual ground of the OTA, M  mid node of the T, Y  output
#   Rt: Y-M and M-X, Cg: M to ground, Cb: Y-X, Rx: from the opposite output to X.
#   Cb dY/dt = -Gt M + Gx Y - ix        Cg dM/dt = Gt Y - (2 Gt + Ge) M + im
# Gx = Cb (2 Gt + Ge) / Cg removes the damping, and then
#   wc^2 = (Gt^2 - Gx (2 Gt + Ge)) / (Cb Cg).
# Ge is every conductance from M to an AC-grounded node: the DAC resistors at M and, on
# the second resonator, the coupling resistor from the first one.

CLOCK_HZ = 8e6
CB_F = 2.1e-12
CG_RATIO = 8.0
REF_PEAK_V = 0.2     # per side, so 0.4 V peak differential
FULL_SCALE_V = 0.25  # per side, so 0 dBFS is 0.5 V peak differential


@dataclass
class Network:
    """Conductances in S, capacitances in F, for one resonator's half circuit."""
    cb: float
    cg: float
    gt: float
    gx: float
    ge: float


def resonator(ge, cb=CB_F, ratio=CG_RATIO, clock_hz=CLOCK_HZ):
    """Sizes Gt and Gx for a lossless resonance at 3 fs / 4 with Ge at the mid node."""
    cg = ratio * cb
    wc = 2 * np.pi * 0.75 * clock_hz
    # wc^2 cb cg = gt^2 - (2 gt + ge)^2 / ratio
    a = 1 - 4 / ratio
    b = -4 * ge / ratio
    c = -ge ** 2 / ratio - wc ** 2 * cb * cg
    gt = (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)
    gx = cb * (2 * gt + ge) / cg
    return Network(cb, cg, gt, gx, ge)


@dataclass
class Loop:
    """Signed DAC conductances per side (sign is the quad's wiring), coupling and direct path."""
    res1: Network
    res2: Network
    g_dac_m1: float
    g_dac_x2: float
    g_dac_m2: float
    g_12: float
    direct_v: float
    g_in: float


def loop_matrices(loop):
    """State space of the ideal loop with states [Y1, M1, Y2, M2] in V and time in seconds.

    Inputs are the DAC's per-side reference voltage and the per-side IF input voltage. The
    IF input and the first DAC path enter the first mid node, and the coupling resistor
    feeds the second resonator's mid node from the first one's output.
    """
    r1, r2 = loop.res1, loop.res2
    a = np.zeros((4, 4))
    a[0] = [r1.gx / r1.cb, -r1.gt / r1.cb, 0, 0]
    a[1] = [r1.gt / r1.cg, -(2 * r1.gt + r1.ge) / r1.cg, 0, 0]
    a[2] = [0, 0, r2.gx / r2.cb, -r2.gt / r2.cb]
    a[3] = [loop.g_12 / r2.cg, 0, r2.gt / r2.cg, -(2 * r2.gt + r2.ge) / r2.cg]
    dac = np.array([0, loop.g_dac_m1 / r1.cg,
                    -loop.g_dac_x2 / r2.cb, loop.g_dac_m2 / r2.cg])
    signal = np.array([0, loop.g_in / r1.cg, 0, 0])
    return a, dac, signal


def circuit_pulse_response(loop, samples=SAMPLES, steps=256):
    """Sampled response of Y2 plus the direct path to one +1 decision, in volts."""
    a, dac, _ = loop_matrices(loop)
    period = 1 / CLOCK_HZ
    dt = period / steps
    phi = linalg.expm(a * dt)
    gamma = linalg.solve(a, (phi - np.eye(4)) @ dac)
    state = np.zeros(4)
    out = np.zeros(samples)
    for k in range(samples):
        out[k] = state[2] + (loop.direct_v if k == 1 else 0.0)
        for j in range(steps):
            t = k + (j + 0.5) / steps
            state = phi @ state + gamma * REF_PEAK_V * float(sine_pulse(t))
    return out


def design_loop(swing_scale=0.05, r_12=10e3, g_in=0.0, iterations=40):
    """Finds DAC conductances that realise L1 with Y2 scaled by swing_scale volts per unit.

    The mid-node DAC resistors load the networks, so Ge and the DAC values are iterated.
    """
    ge1 = ge2 = 0.0
    g_12 = 1 / r_12
    for _ in range(iterations):
        trial = Loop(resonator(ge1), resonator(ge2), 0, 0, 0, g_12, 0, g_in)
        columns = []
        for name in ("g_dac_m1", "g_dac_x2", "g_dac_m2"):
            probe = Loop(**{**vars(trial), name: 1e-6})
            columns.append(circuit_pulse_response(probe) / 1e-6)
        matrix = np.stack(columns + [direct_path_response()], axis=1)
        values, *_ = linalg.lstsq(matrix, swing_scale * prototype())
        gm1, gx2, gm2, direct_v = values
        new_ge1, new_ge2 = abs(gm1) + abs(g_in), abs(gm2) + g_12
        converged = abs(new_ge1 - ge1) < 1e-10 and abs(new_ge2 - ge2) < 1e-10
        ge1, ge2 = new_ge1, new_ge2
        if converged:
            break
    return Loop(resonator(ge1), resonator(ge2), gm1, gx2, gm2, g_12, direct_v, g_in)


def loop_match_error(loop, swing_scale):
    realised = circuit_pulse_response(loop)
    target = swing_scale * prototype()
    return np.max(np.abs(realised - target)) / np.max(np.abs(target))


def simulate(loop, clocks, amplitude_v, tone_hz, substeps=64, phase=0.0):
    """Ideal-OTA modulator run: returns the decisions (+1/-1) and the peak of each state.

    The input is a sine of amplitude_v per side. Decisions are taken at t = n, the DAC
    pulse of decision n runs over [n + 1/2, n + 3/2) and the direct path holds it over the
    same half-shifted clock.
    """
    a, dac, signal = loop_matrices(loop)
    period = 1 / CLOCK_HZ
    dt = period / substeps
    phi = linalg.expm(a * dt)
    gamma_dac = linalg.solve(a, (phi - np.eye(4)) @ dac)
    gamma_sig = linalg.solve(a, (phi - np.eye(4)) @ signal)
    offsets = (np.arange(substeps) + 0.5) / substeps
    tail = np.where(offsets < 0.5, np.sin(2 * np.pi * (offsets + 0.5)), 0.0)
    head = np.where(offsets >= 0.5, np.sin(2 * np.pi * (offsets - 0.5)), 0.0)
    state = np.zeros(4)
    peaks = np.zeros(4)
    decisions = np.zeros(clocks)
    last = 1.0
    for n in range(clocks):
        decision = 1.0 if state[2] + loop.direct_v * last >= 0 else -1.0
        decisions[n] = decision
        reference = REF_PEAK_V * (last * tail + decision * head)
        vin = amplitude_v * np.sin(2 * np.pi * tone_hz * (n + offsets) * period + phase)
        for j in range(substeps):
            state = phi @ state + gamma_dac * reference[j] + gamma_sig * vin[j]
            peaks = np.maximum(peaks, np.abs(state))
        last = decision
    return decisions, peaks


# loop scaling
# Y2 carries 22 mV per unit of the prototype, so both outputs stay near 0.1 V peak per side
# at -6 dBFS, and the coupling resistor sets the first resonator's share of the swing.
SWING_V = 0.022
R_12 = 40e3
TONE_HZ = 6.010e6
LEVEL_DBFS = -6.0


def calibrate_input(swing_v=SWING_V, r_12=R_12, clocks=2048, passes=3):
    """Input conductance that gives a unity signal transfer: a -6 dBFS tone leaves 0.5 in DOUT."""
    from spectrum import fit_tone
    amplitude_v = FULL_SCALE_V * 10 ** (LEVEL_DBFS / 20)
    g_in = 4e-6
    for _ in range(passes):
        loop = design_loop(swing_v, r_12, g_in)
        decisions, _ = simulate(loop, clocks + 32, amplitude_v, TONE_HZ)
        fitted, *_ = fit_tone(decisions[32:], TONE_HZ)
        g_in *= 10 ** (LEVEL_DBFS / 20) / fitted
    return design_loop(swing_v, r_12, g_in)


def resistor_table(loop):
    """Per-side resistor values in ohm; a negative value means the quad is wired crossed."""
    return {
        "rin": 1 / loop.g_in,
        "dac_m1": 1 / loop.g_dac_m1,
        "dac_x2": 1 / loop.g_dac_x2,
        "dac_m2": 1 / loop.g_dac_m2,
        "r12": 1 / loop.g_12,
        "res1_rt": 1 / loop.res1.gt,
        "res1_rx": 1 / loop.res1.gx,
        "res2_rt": 1 / loop.res2.gt,
        "res2_rx": 1 / loop.res2.gx,
        "direct_mv": 1e3 * loop.direct_v,
    }


# values as built in design/ (per side, ohm; negative = quad crossed)
REALISED = {
    "rin": 271.6e3,
    "dac_m1": -112.0e3,
    "dac_x2": -185.6e3,
    "dac_m2": 92.71e3,
    "r12": 40.0e3,
    "direct_mv": -6.83,
}


def realised_loop(values=REALISED):
    g_in = 1 / values["rin"]
    g_m1, g_x2, g_m2 = (1 / values[k] for k in ("dac_m1", "dac_x2", "dac_m2"))
    g_12 = 1 / values["r12"]
    return Loop(resonator(abs(g_m1) + g_in), resonator(abs(g_m2) + g_12),
                g_m1, g_x2, g_m2, g_12, values["direct_mv"] * 1e-3, g_in)


def prototype_modulator(clocks, amplitude, tone_hz, start=(0.0, 0.0, 0.0, 0.0), phase=0.0):
    """The discrete-time prototype itself: y = L1 (v - u), v = sign(y), so STF = -L1 NTF."""
    u = amplitude * np.cos(2 * np.pi * tone_hz / CLOCK_HZ * np.arange(clocks) + phase)
    error = np.zeros(clocks + 4)
    y = np.zeros(clocks + 4)
    y[:4] = start
    v = np.zeros(clocks)
    for n in range(clocks):
        k = n + 4
        y[k] = 2 * error[k - 2] + error[k - 4] - 2 * y[k - 2] - y[k - 4]
        v[n] = 1.0 if y[k] >= 0 else -1.0
        error[k] = v[n] - u[n]
    return v


def main():
    coeffs, _, _ = solve()
    loop = calibrate_input()
    report = {
        "coefficients": asdict(coeffs),
        "prototype_match": match_error(),
        "circuit_match": loop_match_error(loop, SWING_V),
        "resistors": resistor_table(loop),
    }
    json.dump(report, sys.stdout, indent=2)
    print()


if __name__ == "__main__":
    main()
