import pytest

import cell_netlist as cn
import resbench as rb
import stability
import wake
from conftest import ROOT

DESIGN = ROOT / "design"


@pytest.fixture(scope="module")
def schematic_text():
    return (DESIGN / "res1.spice").read_text()


@pytest.fixture(scope="module")
def whole_cells(extracted_text):
    """The cells as the whole-circuit benches get them, with res1 drawn."""
    texts = [extracted_text] + [(DESIGN / f"{cell}.spice").read_text() for cell in ("res2", "bias", "eldac")]
    return cn.merge_parallel_units("\n".join(texts))[0]


def broken(text, kind):
    return cn.CellNetlist(stability.broken_cells(text, "res1"), f"res1_{kind}")


def gate_width(cells, net):
    return sum(device.width for device in cells.find(gate=net))


@pytest.mark.parametrize("netlist", ["schematic_text", "extracted_text"])
def test_differential_break_moves_the_input_gates_alone(netlist, request):
    text = request.getfixturevalue(netlist)
    whole = cn.CellNetlist(text, "res1")
    copy = broken(text, "dm")
    assert copy.ports[-2:] == ["gp", "gn"]
    assert not copy.find(gate="xp") and not copy.find(gate="xn")
    # XM1 and XM2, 150 um each, and nothing else
    assert gate_width(copy, "gp") == pytest.approx(150e-6)
    assert gate_width(copy, "gn") == pytest.approx(150e-6)
    assert gate_width(whole, "xp") == pytest.approx(150e-6)
    assert len(copy.devices) == len(whole.devices)
    assert len(copy.passives) == len(whole.passives)


@pytest.mark.parametrize("netlist", ["schematic_text", "extracted_text"])
def test_common_mode_break_moves_the_sense_gate(netlist, request):
    copy = broken(request.getfixturevalue(netlist), "cm")
    assert copy.ports[-2:] == ["xota_cms", "cmg"]
    assert not copy.find(gate="xota_cms")
    assert {frozenset(device.nodes[0:3:2]) for device in copy.find(gate="cmg")} == {frozenset(("xota_ds", "xota_cts"))}
    assert gate_width(copy, "cmg") == pytest.approx(18e-6)


def test_break_without_its_net_fails(schematic_text):
    with pytest.raises(rb.SimulationError, match="xota_cms"):
        stability.broken_cells(schematic_text.replace(" cms ", " sense "), "res1")


def test_flat_copy_keeps_values(schematic_text):
    copy = cn.CellNetlist(stability.broken_cells(schematic_text, "res1"), "res1_dm")
    (sink,) = copy.find("sg13_lv_nmos", drain="outn", gate="xota_gn", source="vss")
    assert sink.params == {"w": pytest.approx(2.5e-6), "l": pytest.approx(0.5e-6), "m": 72}
    (rx,) = [device for device in copy.devices if device.name == "xrxap_xr1"]
    assert rx.params["l"] == pytest.approx(40.24e-6 / 4)
    res2 = cn.CellNetlist(stability.broken_cells((DESIGN / "res2.spice").read_text(), "res2"), "res2_cm")
    assert ("cwire_outp", ["outp", "vss"], pytest.approx(0.36e-12)) in res2.passives


def test_every_amplifying_device_is_found_drawn(extracted_text):
    drawn = cn.CellNetlist(extracted_text, "res1")
    devices = stability.reference_devices("res1")
    assert len(devices) == 30
    assert not {device.path for device in devices} & {"xota.xmoffp", "xota.xmsn", "xota.xmoffnb"}
    for device in devices:
        parts = drawn.counterparts(device)
        assert sum(part.width for part in parts) == pytest.approx(device.width), device.path


def test_bias_currents_sum_every_finger(whole_cells):
    parts = wake.current_parts(whole_cells)
    assert set(parts) == set(wake.BIAS_DEVICES)
    assert parts["res2_out_n"] == ["xres2.xota.xm7.nsg13_lv_nmos"]
    assert parts["ib1"] == ["xbias.xn1.nsg13_lv_nmos"]
    drawn = cn.CellNetlist(whole_cells, "res1")
    paths = {f"xres1.{device.path}.n{device.model}": device for device in drawn.devices}
    # XM7 is 72 devices of 2.5 um, folded into groups
    assert sum(paths[part].width for part in parts["res1_out_n"]) == pytest.approx(180e-6)
    assert sum(paths[part].width for part in parts["res1_tail"]) == pytest.approx(60e-6)
    assert all(part.endswith(".nsg13_lv_pmos") for part in parts["res1_cmfb"])


def test_bias_device_missing_from_the_netlist_fails(whole_cells):
    garbled = whole_cells.replace(" xota_cts ", " xota_elsewhere ")
    with pytest.raises(rb.SimulationError, match="xota.xmct"):
        wake.current_parts(garbled)
