import re

import pytest

import cell_netlist as cn
import resbench as rb
from conftest import ROOT

SCHEMATIC = ROOT / "design/res1.spice"


@pytest.fixture(scope="module")
def extracted(extracted_text):
    return cn.CellNetlist(extracted_text, "res1")


@pytest.fixture(scope="module")
def schematic():
    return cn.CellNetlist.read(SCHEMATIC, "res1")


def test_extraction_is_flat_and_schematic_is_not(extracted, schematic):
    assert not extracted.hierarchical
    assert schematic.hierarchical
    assert extracted.ports == schematic.ports


@pytest.mark.parametrize("net, flat, hierarchical", [
    ("xota_an", "xdut.xota_an", "xdut.xota.an"),
    ("xb0p_a", "xdut.xb0p_a", "xdut.xb0p.a"),
    ("OUTP", "outp", "outp"),
])
def test_same_net_names_give_each_simulator_path(extracted, schematic, net, flat, hierarchical):
    assert extracted.node(net, "xdut.") == flat
    assert schematic.node(net, "xdut.") == hierarchical


def test_schematic_nets_inside_nested_instances(schematic):
    assert schematic.node("xq0_xrp_n1") == "xq0.xrp.n1"
    with pytest.raises(KeyError):
        schematic.node("xota_nowhere")


def test_output_sinks_found_by_connection(extracted, schematic):
    # XM7 is drawn as 72 devices of 2.5 um
    sinks = extracted.find("sg13_lv_nmos", drain="OUTN", gate="xota_gn", source="VSS")
    assert len(sinks) == 72
    assert sum(device.width for device in sinks) == pytest.approx(180e-6)
    (drawn,) = schematic.find("sg13_lv_nmos", drain="outn", gate="xota_gn", source="vss")
    assert drawn.path == "xota.xm7"
    assert extracted.counterparts(drawn) == sinks
    assert sinks[0].probe("xdut.", "vds") == f"@n.xdut.{sinks[0].name}.nsg13_lv_nmos[vds]"
    assert drawn.probe("xdut.", "vds") == "@n.xdut.xota.xm7.nsg13_lv_nmos[vds]"


def test_every_drawn_mos_has_its_schematic_width(extracted, schematic):
    checked = 0
    for device in schematic.devices:
        if device.model not in cn.MOS_MODELS or not all(extracted.has_net(net) for net in device.nodes):
            continue
        drawn = extracted.counterparts(device)
        assert sum(part.width for part in drawn) == pytest.approx(device.width), device.name
        checked += 1
    assert checked == 150


# bit, outer nets, plates a side, plate side, switch width
KNOWN_UNITS = {
    "xb1p": (1, ("outp", "zp"), 2, 1.6e-6, 0.3e-6),
    "xb3n": (3, ("outn", "zn"), 8, 1.6e-6, 0.47e-6),
    "xb4p": (4, ("outp", "zp"), 1, 6.365e-6, 0.95e-6),
    "xb8n": (8, ("outn", "zn"), 16, 6.365e-6, 15.2e-6),
    "xg0": (0, ("mp", "mn"), 4, 1.6e-6, 0.3e-6),
    "xg3": (3, ("mp", "mn"), 32, 1.6e-6, 0.95e-6),
    "xg4": (4, ("mp", "mn"), 1, 12.83e-6, 1.9e-6),
    "xg8": (8, ("mp", "mn"), 16, 12.83e-6, 30.4e-6),
}


def unit_table(cells):
    return {unit.instance: (unit.bit, unit.nets, unit.plates, pytest.approx(unit.side, rel=1e-6),
                            pytest.approx(unit.switch_width, rel=1e-6)) for unit in cells.trim_units()}


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_trim_units_by_connection(netlist, request):
    found = unit_table(request.getfixturevalue(netlist))
    assert len(found) == 27
    for instance, known in KNOWN_UNITS.items():
        assert found[instance] == known, instance


def test_every_drawn_unit_matches_its_schematic(extracted, schematic):
    assert unit_table(extracted) == unit_table(schematic)
    drawn = {unit.instance: unit for unit in extracted.trim_units()}
    assert schematic.node("xg0_b", "xdut.") == "xdut.xg0.b"
    assert extracted.node(drawn["xg0"].b, "xdut.") == "xdut.xg0_b"


def test_parallel_units_folded_and_shorted_ones_dropped(extracted_text, schematic):
    text, before, after = cn.merge_parallel_units(extracted_text)
    plates = [line for line in text.splitlines() if " cap_cmim " in line]
    # two fixed Cb and two fixed Cg groups, both sides of 27 units, six in the OTA
    assert len(plates) == 64
    mos_before = sum(1 for line in extracted_text.splitlines() if re.search(r" sg13_lv_[np]mos ", line))
    mos_after = sum(1 for line in text.splitlines() if re.search(r" sg13_lv_[np]mos ", line))
    assert mos_after < mos_before / 2
    cmim_before = sum(line.count(" cap_cmim ") for line in extracted_text.splitlines())
    assert before - after == cmim_before - 64 + mos_before - mos_after
    # the output sinks of OUTP keep their 72 devices of 2.5 um
    folded_cells = cn.CellNetlist(text, "res1")
    sinks = [device for device in folded_cells.devices if device.model == "sg13_lv_nmos"
             and device.nodes[1] == "xota_gp" and "outp" in (device.nodes[0], device.nodes[2])]
    assert sum(device.width for device in sinks) == pytest.approx(180e-6)
    for nets, side in (("MP MN", "32.75u"), ("MN MP", "32.75u"), ("zp OUTP", "23.14u"), ("zn OUTN", "23.14u")):
        assert re.search(rf"^X\d+ {nets} cap_cmim l={side} w={side} m=2$", text, re.M), nets
    assert "VSS VSS cap_cmim" not in text
    folded = {unit.instance: unit.plates for unit in cn.CellNetlist(text, "res1").trim_units()}
    assert folded == {unit.instance: unit.plates for unit in schematic.trim_units()}


def test_schematic_comes_back_unchanged():
    text = SCHEMATIC.read_text()
    assert cn.merge_parallel_units(text)[0] == text


def test_fixture_names_the_ota_in_either_netlist(extracted, schematic):
    plain = rb.fixture("res1", 128, 8, 1.2)
    assert rb.fixture("res1", 128, 8, 1.2, cells=schematic) == plain
    flat = rb.fixture("res1", 128, 8, 1.2, cells=extracted)
    assert ".nodeset v(xdut.xota_ds)=0.42 v(xdut.xota_dr)=0.42 v(xdut.xota_cms)=0.3" in flat
    given = rb.fixture("res1", 128, 8, 1.2, nodesets={"xdut.xota_an": 0.41})
    assert [line for line in given if line.startswith(".nodeset")] == [".nodeset v(xdut.xota_an)=0.41"]


@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("0.13275m", 0.13275e-3), ("1.6e-6", 1.6e-6),
                                         ("2meg", 2e6), ("{l/4}", 2.5e-6)])
def test_values_with_suffixes_and_expressions(text, value):
    assert cn.evaluate(text, {"l": 10e-6}) == pytest.approx(value)
