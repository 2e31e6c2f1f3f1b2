import numpy as np
import pytest

import mapping


def test_prototype_impulse_response():
    # (2 z^-2 + z^-4) / (1 + z^-2)^2 by long division
    assert mapping.prototype(10).tolist() == [0, 0, 2, 0, -3, 0, 4, 0, -5, 0]


def test_partial_fractions_match_prototype():
    assert mapping.match_error() < 1e-3


def test_double_pole_term_needs_no_s_path():
    coefficients, _, _ = mapping.solve()
    assert abs(coefficients.c1) < 1e-9 * abs(coefficients.c0)
    assert coefficients.k0 == pytest.approx(-0.3107, abs=1e-3)


def test_realised_circuit_matches_prototype():
    loop = mapping.realised_loop()
    assert mapping.loop_match_error(loop, mapping.SWING_V) < 1e-3


@pytest.mark.parametrize("path", ["dac_m1", "dac_x2", "dac_m2"])
def test_crossed_quad_breaks_the_match(path):
    values = dict(mapping.REALISED)
    values[path] = -values[path]
    loop = mapping.realised_loop(values)
    assert mapping.loop_match_error(loop, mapping.SWING_V) > 0.05


def test_direct_path_of_wrong_sign_breaks_the_match():
    values = dict(mapping.REALISED, direct_mv=-mapping.REALISED["direct_mv"])
    assert mapping.loop_match_error(mapping.realised_loop(values), mapping.SWING_V) > 1e-2


def test_resonance_sits_at_three_quarters_of_the_clock():
    for ge in (0.0, 12.6e-6, 35.8e-6):
        net = mapping.resonator(ge)
        # damping term of the T network cancelled, and the frequency of the undamped pair
        assert net.cb * (2 * net.gt + net.ge) - net.gx * net.cg == pytest.approx(0, abs=1e-20)
        wc = np.sqrt((net.gt ** 2 - net.gx * (2 * net.gt + net.ge)) / (net.cb * net.cg))
        assert wc / (2 * np.pi) == pytest.approx(6e6, rel=1e-9)


def test_ideal_loop_converts():
    from spectrum import sndr_db
    loop = mapping.realised_loop()
    decisions, peaks = mapping.simulate(loop, 4096 + 32, 0.125, mapping.TONE_HZ)
    sndr, amplitude = sndr_db(decisions[32:], mapping.TONE_HZ)
    assert sndr > 70
    assert amplitude == pytest.approx(0.5, rel=0.03)
    # both outputs stay within 0.12 V of VCM per side
    assert peaks[0] < 0.12 and peaks[2] < 0.12
