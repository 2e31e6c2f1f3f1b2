import subprocess

import numpy as np
import pytest

import resbench as rb
import trim_search as ts
from conftest import ROOT

EXTRACTED = ROOT / "build/extracted/res1.spice"


def centres_falling_by(steps, bits=3):
    """Centres for every code from 6.3 MHz down, one given step (in Hz) per code."""
    centres, value = {}, 6.3e6
    for code in range(2 ** bits):
        centres[code] = value
        if code < 2 ** bits - 1:
            value += steps.get(code + 1, -10e3)
    return centres


def test_carry_codes_take_both_sides_of_each_carry():
    assert ts.carry_codes(3) == [0, 1, 2, 3, 4, 7]
    assert len(ts.carry_codes()) == 18


def test_monotonic_trim_has_no_step_back():
    steps, back, back_lsb = ts.carry_steps(centres_falling_by({2: -20e3, 4: -30e3}), bits=3)
    assert steps == pytest.approx({1: -20e3 / 6e4, 2: -30e3 / 6e4})
    assert (back, back_lsb) == (0.0, 0.0)


@pytest.mark.parametrize("first, second, largest", [(3e3, 6e3, 6e3), (6e3, 3e3, 6e3)])
def test_largest_step_back_is_the_most_positive_carry(first, second, largest):
    centres = centres_falling_by({2: first, 4: second})
    steps, back, back_lsb = ts.carry_steps(centres, bits=3)
    assert steps == pytest.approx({1: first / 6e4, 2: second / 6e4})
    mean = (centres[7] - centres[0]) / 7
    assert back == pytest.approx(largest / 6e4)
    assert back_lsb == pytest.approx(largest / -mean)


def test_codes_without_resonance_leave_out_what_needs_them():
    centres = centres_falling_by({2: 3e3, 4: 6e3})
    steps, back, back_lsb = ts.carry_steps({**centres, 7: None}, bits=3)
    assert (steps, back, back_lsb) == (pytest.approx({1: 3e3 / 6e4, 2: 6e3 / 6e4}), pytest.approx(0.1), None)
    steps, back, back_lsb = ts.carry_steps({**centres, 4: None}, bits=3)
    assert (steps, back, back_lsb) == (pytest.approx({1: 3e3 / 6e4}), None, None)


def test_a_trim_that_does_not_fall_is_refused():
    rising = {code: 6e6 + 1e3 * code for code in range(8)}
    with pytest.raises(rb.SimulationError):
        ts.carry_steps(rising, bits=3)


def test_balance_found_between_sweep_points_with_its_slope():
    voltage = np.linspace(0, 1, 11)
    level, slope = ts.zero_crossing(voltage, 2e-12 * (voltage - 0.43))
    assert (level, slope) == pytest.approx((0.43, 2e-12))


@pytest.mark.parametrize("current", [np.ones(11), np.sin(np.linspace(0.5, 12, 11))])
def test_sweep_without_one_balance_fails(current):
    with pytest.raises(rb.SimulationError):
        ts.zero_crossing(np.linspace(0, 1, 11), current)


def test_transient_fallback_is_no_operating_point():
    ts.direct_operating_point("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "x")
    with pytest.raises(rb.SimulationError):
        ts.direct_operating_point("Note: Transient op started\nNote: Transient op finished successfully\n", "x")


@pytest.fixture(scope="module")
def extraction():
    # res1's drawing comes from `make all`; without it the extraction fails, and so does the test
    run = subprocess.run(["signoff", "extract", "signoff/res1.toml", "res1"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return EXTRACTED


def test_extraction_converges_at_ss_cold(extraction, tmp_path):
    models = rb.pdk_root() / "libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text(f"* ss_cold\n.lib {models}/cornerMOSlv.lib mos_ss\n.lib {models}/cornerRES.lib res_wcs\n"
                      f".lib {models}/cornerCAP.lib cap_wcs\n.temp -40\n.param vdd=1.08\n")
    resonator = ts.Resonator(header, extraction, tmp_path, "res1", 1.2)
    assert resonator.start is not None

    # a failed operating point raises here
    centre, q = resonator.measure(256, 8)
    assert 3.5e6 < centre < 10e6
    assert resonator.runs == 1

    # Levels of the smallest unit and of a Cg plate pair from a hand sweep of the switch and one
    # PMOS pseudo-resistor at schematic size. The switches' gate leakage lifts the on midpoints
    # until the pseudo-resistors carry it.
    start = resonator.start
    assert start.levels[("xb0p_a", 1)] == pytest.approx(0.184, abs=0.01)
    # an off unit's midpoints only need to stay well above the switch's grounded gate
    assert 0.33 < start.levels[("xb0p_b", 0)] < 1.08
    assert start.levels[("xg8_a", 1)] == pytest.approx(0.229, abs=0.01)
    assert all(slope > 0 for slope in start.slopes.values())


class LinearTrim:
    """Centre falling 0.1% a code through 6 MHz at a given code."""

    def __init__(self, crossing):
        self.crossing, self.codes, self.cache = crossing, set(), {}

    def measure(self, code, qcode):
        self.codes.add(code)
        self.cache[(code, qcode)] = 6e6 * (1 + 1e-3 * (self.crossing - code)), 50.0
        return self.cache[(code, qcode)]

    def error(self, code, qcode):
        return abs(self.measure(code, qcode)[0] - 6e6)


@pytest.mark.parametrize("crossing, start, code", [(100.2, 128, 100), (300.7, 128, 301), (3.4, 511, 3),
                                                   (600, 200, 511), (-5, 200, 0), (211.5001, 211, 212)])
def test_centre_search_brackets_then_halves(crossing, start, code):
    trim = LinearTrim(crossing)
    assert ts.search_centre(trim, 8, start) == code
    assert len(trim.codes) <= 16


def test_centre_search_uses_a_code_measured_beyond_6_mhz():
    trim = LinearTrim(300.7)
    trim.measure(382, 8)
    assert ts.search_centre(trim, 8, 128) == 301
    assert {128, 382, 300, 301} < trim.codes and len(trim.codes) == 5


class LinearDamping:
    """1/Q rising by a step a Q code through zero at a given code, with the flat response of a
    clipped operating point (Q of 1.5) wherever the fixture is undamped beyond a Q of -25."""

    def __init__(self, zero, step=0.0055):
        self.zero, self.step, self.codes, self.cell = zero, step, set(), "res2"

    def measure(self, code, qcode):
        self.codes.add(qcode)
        inverse = (qcode - self.zero) * self.step
        return 6e6, 1.5 if inverse < -1 / 25 else 1 / inverse


@pytest.mark.parametrize("zero, qcode", [(12.62, 13), (12.4, 12), (2.27, 2), (2.6, 3), (7.45, 7), (15.7, 15),
                                         (-1.0, 0)])
def test_q_search_finds_the_code_nearest_zero_damping(zero, qcode):
    trim = LinearDamping(zero)
    assert ts.search_q(trim, 480) == qcode
    assert len(trim.codes) <= 6


def test_q_search_is_not_led_by_a_clipped_operating_point():
    trim = LinearDamping(15.72)
    assert trim.measure(480, 4)[1] == 1.5
    assert ts.search_q(trim, 480) == 15


def test_q_search_refuses_damping_that_does_not_rise():
    trim = LinearDamping(12.6, step=-0.0055)
    with pytest.raises(rb.SimulationError, match="does not rise"):
        ts.search_q(trim, 480)
