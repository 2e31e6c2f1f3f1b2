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
    levels = {("xb0_a", 0): 0.6, ("xb0_b", 0): 0.61, ("xb1_a", 1): 0.1, ("xb1_b", 1): 0.12}
    assert wc.midpoint_conditions(NETLIST, "res9", 0b10, levels, "x.") == [
        ".ic v(x.xb0.a)=0.6000", ".ic v(x.xb0.b)=0.6100", ".ic v(x.xb1.a)=0.1000", ".ic v(x.xb1.b)=0.1200"]


def test_a_block_without_trim_units_is_refused():
    with pytest.raises(ValueError):
        wc.midpoint_conditions(".subckt res8 a b\nR1 a b 1k\n.ends res8\n", "res8", 0, {}, "x.")


UNIT = """.subckt res7_tbit p n on off VSS
XCP a p cap_cmim w=1.6e-6 l=1.6e-6
XCN b n cap_cmim w=1.6e-6 l=1.6e-6
XS a on b VSS sg13_lv_nmos w=0.3u l=0.13u
XPA off off a off sg13_lv_pmos w=0.15u l=10u
XPB off off b off sg13_lv_pmos w=0.15u l=10u
.ends res7_tbit
.subckt res7 p n T0 t0b VSS
XB0 p n T0 t0b VSS res7_tbit
.ends res7
"""


def test_midpoint_copies_tie_gates_and_rails_to_each_state():
    lines, names = CellNetlist(UNIT, "res7").midpoint_deck(1.2, bits=1)
    assert lines[0] == "vhigh high 0 1.2"
    assert names == {("xb0_a", 0): "xb0_a_0", ("xb0_b", 0): "xb0_b_0",
                     ("xb0_a", 1): "xb0_a_1", ("xb0_b", 1): "xb0_b_1"}
    # the capacitors are open at DC and stay out
    assert [line.split()[:5] for line in lines[1:]] == [
        ["xxb0_xs_0", "xb0_a_0", "0", "xb0_b_0", "0"],
        ["xxb0_xpa_0", "high", "high", "xb0_a_0", "high"],
        ["xxb0_xpb_0", "high", "high", "xb0_b_0", "high"],
        ["xxb0_xs_1", "xb0_a_1", "high", "xb0_b_1", "0"],
        ["xxb0_xpa_1", "0", "0", "xb0_a_1", "0"],
        ["xxb0_xpb_1", "0", "0", "xb0_b_1", "0"]]


def test_midpoint_joined_to_a_signal_net_is_refused():
    text = UNIT.replace("XPB off off b off", "XPB p off b off")
    with pytest.raises(ValueError):
        CellNetlist(text, "res7").midpoint_deck(1.2, bits=1)


def test_midpoint_levels_of_the_first_resonator_at_tt(tmp_path):
    import resbench as rb
    models = rb.pdk_root() / "libs.tech/ngspice/models"
    header = f"* tt\n.lib {models}/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n"
    cells = (wc.ROOT / "design/res1.spice").read_text()
    levels = wc.midpoint_levels(header, cells, "res1", 1.2, tmp_path)
    assert len(levels) == 4 * 27
    off = [level for (node, state), level in levels.items() if state == 0]
    on = [level for (node, state), level in levels.items() if state == 1]
    # held well below VDD by the switch junction when off, and near VSS when on
    assert 0.3 < min(off) and max(off) < 1.0
    assert max(on) < 0.25
