"""Netlisting of the gadice_1 schematic with xschem."""

from pathlib import Path

import pytest

from gadrix.netlist import NetlistError, check_netlist, main, netlist

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "gadice_1" / "gadice_1.sch"
GARBLED = ROOT / "tests" / "cases" / "garbled_gadice_1.sch"
PORTS = ("D", "DN", "G", "Q", "VDD", "VSS")


def dice_devices():
    devices = {}
    for i in range(1, 5):
        node, before, after = f"X{i}", f"X{(i - 2) % 4 + 1}", f"X{i % 4 + 1}"
        bitline = "D" if i % 2 else "DN"
        devices[f"MP{i}"] = ((node, before, "VDD", "VDD"), "sg13_lv_pmos", "0.3u")
        devices[f"MN{i}"] = ((node, after, "VSS", "VSS"), "sg13_lv_nmos", "0.46u")
        devices[f"MA{i}"] = ((node, "G", bitline, "VSS"), "sg13_lv_nmos", "0.46u")
    devices["MPQ2"] = (("PSTACK", "X2", "VDD", "VDD"), "sg13_lv_pmos", "0.8u")
    devices["MPQ4"] = (("Q", "X4", "PSTACK", "VDD"), "sg13_lv_pmos", "0.8u")
    devices["MNQ2"] = (("Q", "X2", "NSTACK", "VSS"), "sg13_lv_nmos", "0.5u")
    devices["MNQ4"] = (("NSTACK", "X4", "VSS", "VSS"), "sg13_lv_nmos", "0.5u")
    return devices


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    output = tmp_path_factory.mktemp("spice") / "gadice_1.spice"
    return output, netlist(SCHEMATIC, output)


def test_subckt_header(written):
    output, cell = written
    lines = output.read_text().splitlines()

    assert cell.name == "gadice_1"
    assert cell.ports == PORTS
    assert ".subckt gadice_1 D DN G Q VDD VSS" in lines
    assert cell.pininfo == {"D": "I", "DN": "I", "G": "I", "Q": "O", "VDD": "B", "VSS": "B"}
    assert [path.name for path in output.parent.iterdir()] == ["gadice_1.spice"]


def test_devices(written):
    _, cell = written
    found = {device.name: device for device in cell.devices}

    assert len(cell.devices) == 16
    assert {"X1", "X2", "X3", "X4"} <= cell.nets
    for name, (nodes, model, width) in dice_devices().items():
        device = found[name]
        assert (device.nodes, device.model) == (nodes, model), name
        assert device.params["w"] == width, name
        assert (device.params["l"], device.params["ng"], device.params["m"]) == ("0.13u", "1", "1"), name


def test_incomplete_netlist_rejected(written):
    output, _ = written
    text = output.read_text()
    deviceless = "\n".join(line for line in text.splitlines() if not line.startswith("M"))
    portless = text.replace(" VDD VSS\n", " VDD\n", 1)

    with pytest.raises(NetlistError, match="no devices"):
        check_netlist(deviceless, "gadice_1", list(PORTS), SCHEMATIC)
    with pytest.raises(NetlistError, match="lacks ports VSS"):
        check_netlist(portless, "gadice_1", list(PORTS), SCHEMATIC)
    with pytest.raises(NetlistError, match="no .subckt gadice_2"):
        check_netlist(text, "gadice_2", list(PORTS), SCHEMATIC)


def test_garbled_schematic(tmp_path):
    with pytest.raises(NetlistError, match="garbled_gadice_1.sch"):
        netlist(GARBLED, tmp_path / "garbled_gadice_1.spice")
    assert list(tmp_path.iterdir()) == []


def test_missing_schematic(tmp_path, capsys):
    missing = tmp_path / "absent_gadice_1.sch"
    with pytest.raises(NetlistError, match="absent_gadice_1.sch"):
        netlist(missing, tmp_path / "absent_gadice_1.spice")

    assert main([str(missing), "-o", str(tmp_path / "absent_gadice_1.spice")]) != 0
    assert "absent_gadice_1.sch" in capsys.readouterr().err
