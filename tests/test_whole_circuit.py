import pytest

import whole_circuit as wc
from cell_netlist import CellNetlist


def test_first_rising_edge_after_enable():
    # EN rises on a falling edge, so the first rising edge follows it by half a clock
    assert wc.edge_time(1) == pytest.approx(2 * wc.PERIOD)
    assert wc.edge_time(1) - wc.EN_AT == pytest.approx(wc.PERIOD / 2)


@pytest.mark.parametrize("edge", [1, 17, 24, 25])
def test_event_after_an_edge_is_counted_on_that_edge(edge):
    assert wc.clock_of(wc.edge_time(edge) + 5e-9) == edge
    assert wc.clock_of(wc.edge_time(edge) + 0.7 * wc.PERIOD) == edge
    assert wc.clock_of(wc.edge_time(edge) - 0.3 * wc.PERIOD) == edge - 1


NETLIST = """.subckt res9 p n T0 T1
* two units, one continued on a second line
XB0 p n T0 t0b VSS res9_tbit units=1 wsw=0.3e-6 ; LSB
XB1 p n T1 t1b VSS
+ res9_tbit units=2 wsw=0.6e-6
.ends res9
"""


def test_trim_units_are_read_with_their_bits_and_widths():
    units = CellNetlist(NETLIST, "res9").trim_units(bits=2)
    assert [(unit.instance, unit.bit, unit.switch_width) for unit in units] == [
        ("xb0", 0, pytest.approx(0.3e-6)), ("xb1", 1, pytest.approx(0.6e-6))]
    assert wc.midpoint_conditions(NETLIST, "res9", 0b10, 1.2, "x.") == [
        ".ic v(x.xb0.a)=1.2", ".ic v(x.xb0.b)=1.2", ".ic v(x.xb1.a)=0", ".ic v(x.xb1.b)=0"]


def test_a_block_without_trim_units_is_refused():
    with pytest.raises(ValueError):
        wc.midpoint_conditions(".subckt res8 a b\nR1 a b 1k\n.ends res8\n", "res8", 0, 1.2, "x.")
