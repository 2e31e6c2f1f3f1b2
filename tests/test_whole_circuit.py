import pytest

import whole_circuit as wc


def test_first_rising_edge_after_enable():
    # EN rises on a falling edge, so the first rising edge follows it by half a clock
    assert wc.edge_time(1) == pytest.approx(2 * wc.PERIOD)
    assert wc.edge_time(1) - wc.EN_AT == pytest.approx(wc.PERIOD / 2)


@pytest.mark.parametrize("edge", [1, 17, 24, 25])
def test_event_after_an_edge_is_counted_on_that_edge(edge):
    assert wc.clock_of(wc.edge_time(edge) + 5e-9) == edge
    assert wc.clock_of(wc.edge_time(edge) + 0.7 * wc.PERIOD) == edge
    assert wc.clock_of(wc.edge_time(edge) - 0.3 * wc.PERIOD) == edge - 1
