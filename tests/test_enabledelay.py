"""Copy of the extraction with a delay cell on one group's enable."""

import os
from pathlib import Path

import pytest

from gadrix import enabledelay, rates, readpath
from gadrix.enabledelay import EnableDelayError, main

CASES = Path(__file__).parent / "cases"
BLOCK = CASES / "enabledelay_block.spice"
ROUTED = CASES / "enabledelay_routed.v"
CELL = CASES / "enabledelay_garbuf_2.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / \
    "sg13g2_stdcell.spice"
ENABLE = "group_enable[0]"
DELAYED = "group_enable[0]_delayed"
INSTANCE = "Xdelay_group0 group_enable[0]_delayed group_enable[0] VDD VSS sg13g2_dlygate4sd3_1"
# a gate of group0_driver4 and an NMOS on the enable that no garbuf_2 accounts for
ONE_GATE = "X54 output_line[4] group_enable[0] a_500_3# VSS"
EXTRA = "X200 a_900_1# group_enable[0] VSS VSS sg13_lv_nmos ad=79.8f pd=0.8u as=0.1428p ps=1.52u w=0.42u l=0.13u " \
    "pre_layout=0"


def edited(tmp_path, source, old, new, count=1):
    text = source.read_text()
    assert text.count(old) == count, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def run(tmp_path, capsys, netlist=BLOCK, routed=ROUTED, cell=CELL, cells=KIT_CELLS, group="0"):
    output = tmp_path / "copy" / "garf16x8.spice"
    status = main([str(netlist), "--routed", str(routed), "--cell", str(cell), "--cells", str(cells),
                   "--group", group, "-o", str(output)])
    captured = capsys.readouterr()
    return status, output, captured.out + captured.err


# the copy

def test_copy_moves_every_enable_gate_and_nothing_else(tmp_path, capsys):
    status, output, text = run(tmp_path, capsys)
    assert status == 0, text
    assert "16 p and 32 n transistors; 2 capacitors stay on group_enable[0]" in text

    old, new = BLOCK.read_text().splitlines(), output.read_text().splitlines()
    assert new[-2:] == [INSTANCE, ".ends"]
    changed = [(before, after) for before, after in zip(old, new[:-2]) if before != after]
    assert old[-1] == ".ends" and len(new) == len(old) + 1
    assert len(changed) == 48
    for before, after in changed:
        words = before.split()
        assert words[2] == ENABLE and after.split() == words[:2] + [DELAYED] + words[3:]

    # the inverter output and the wire capacitors stay on the old net
    assert not [line for line in new[:-2] if line.split()[2:3] == [ENABLE]]
    assert "X0 group_enable[0] group_select_n[0] VDD VDD" in output.read_text()
    assert "C0 group_enable[0] VSS 2.1f" in output.read_text()


def test_copy_is_what_readpath_takes_with_the_delayed_group(tmp_path, capsys):
    _, output, _ = run(tmp_path, capsys)
    instances = readpath.read_routed(ROUTED)
    enable = readpath.group_enable(instances, 0)
    text, line, delayed = readpath.split_delay(output.read_text(), enable)
    assert (enable, line, delayed) == (ENABLE, INSTANCE, DELAYED)

    without = tmp_path / "without.spice"
    without.write_text(text)
    devices = readpath.Devices(rates.read_block(without, "garf16x8"))
    for bit in range(readpath.WIDTH):
        found = readpath.driver_enable(devices, f"group0_driver{bit}", instances, {ENABLE: DELAYED})
        assert found[0] == DELAYED and len(found[1]) == 2
    with pytest.raises(readpath.ReadPathError, match="comes from group_enable\\[0\\]_delayed"):
        readpath.driver_enable(devices, "group0_driver0", instances)


# checks before the edit

def test_enable_missing_from_the_extraction_fails(tmp_path, capsys):
    routed = edited(tmp_path, ROUTED, ".E(group_enable[0])", ".E(group_enable[2])", count=8)
    status, output, text = run(tmp_path, capsys, routed=routed)
    assert status == 1 and "has no net group_enable[2]" in text
    assert not output.exists()


def test_group_without_its_drivers_fails(tmp_path, capsys):
    status, _, text = run(tmp_path, capsys, group="1")
    assert status == 1 and "no instance group1_driver0" in text


def test_drivers_of_one_group_on_two_nets_fail(tmp_path, capsys):
    text = ROUTED.read_text().replace("(local_line0[3]),\n    .E(group_enable[0])", "(local_line0[3]),\n    .E(x)")
    routed = tmp_path / "routed.v"
    routed.write_text(text)
    status, _, text = run(tmp_path, capsys, routed=routed)
    assert status == 1 and "the E pins of group 0 are on 2 nets" in text


@pytest.mark.parametrize("old, new, found", [
    (ONE_GATE, "X54 output_line[4] a_500_1# a_500_3# VSS", "16 p and 31 n"),
    (".ends", EXTRA + "\n.ends", "16 p and 33 n"),
])
def test_one_gate_fewer_or_more_fails(tmp_path, capsys, old, new, found):
    netlist = edited(tmp_path, BLOCK, old, new)
    status, output, text = run(tmp_path, capsys, netlist=netlist)
    assert status == 1 and f"gates {found} transistors" in text and "account for 16 p and 32 n" in text
    assert not output.exists()


def test_fingers_of_the_cell_count_as_devices(tmp_path, capsys):
    cell = edited(tmp_path, CELL, "MNE1 Z E NS1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1",
                  "MNE1 Z E NS1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=2")
    assert enabledelay.gated_by_enable(cell) == {"p": 2, "n": 5}
    status, _, text = run(tmp_path, capsys, cell=cell)
    assert status == 1 and "account for 16 p and 40 n" in text


def test_net_name_already_taken_fails(tmp_path, capsys):
    netlist = edited(tmp_path, BLOCK, "C0 group_enable[0] VSS", "C0 group_enable[0]_delayed VSS")
    status, _, text = run(tmp_path, capsys, netlist=netlist)
    assert status == 1 and "already has a net group_enable[0]_delayed" in text


# garbled or missing input

@pytest.mark.parametrize("old, new, words", [
    ("X3 a_100_1# group_enable[0] VSS VSS sg13_lv_nmos", "X3 a_100_1# group_enable[0] VSS sg13_lv_nmos",
     "unreadable line: X3"),
    ("X3 a_100_1# group_enable[0] VSS VSS sg13_lv_nmos", "X3 a_100_1# group_enable[0] VSS VSS sg13g2_inv_1",
     "unreadable line: X3"),
    ("C1 group_enable[0] output_line[3] 0.12f", "C1 group_enable[0] output_line[3]", "unreadable line: C1"),
    ("C1 group_enable[0]", "R1 group_enable[0]", "unreadable line: R1"),
    (".ends", "", "one .subckt and one .ends"),
    (".subckt garf16x8 CLK", ".subckt garf16x9 CLK", "is not garf16x8"),
])
def test_garbled_extraction_fails(tmp_path, capsys, old, new, words):
    netlist = edited(tmp_path, BLOCK, old, new)
    status, output, text = run(tmp_path, capsys, netlist=netlist)
    assert status == 1 and words in text
    assert not output.exists()


def test_missing_supply_port_fails(tmp_path, capsys):
    netlist = edited(tmp_path, BLOCK, "RD[7] VDD VSS WA[0]", "RD[7] VDD WA[0]")
    status, _, text = run(tmp_path, capsys, netlist=netlist)
    assert status == 1 and "no port VSS" in text


def test_line_after_the_block_fails(tmp_path, capsys):
    netlist = edited(tmp_path, BLOCK, ".ends\n", ".ends\nX9 a b c d sg13_lv_nmos\n")
    status, _, text = run(tmp_path, capsys, netlist=netlist)
    assert status == 1 and "is outside garf16x8" in text


@pytest.mark.parametrize("which", ["netlist", "routed", "cell", "cells"])
def test_missing_file_fails(tmp_path, capsys, which):
    status, _, text = run(tmp_path, capsys, **{which: tmp_path / "none"})
    assert status == 1 and "enabledelay:" in text


def test_garbled_routed_netlist_fails(tmp_path, capsys):
    routed = edited(tmp_path, ROUTED, "    .Z(output_line[2]));", "    .Z(output_line[2])")
    status, _, text = run(tmp_path, capsys, routed=routed)
    assert status == 1 and "enabledelay:" in text


# the kit cell

def test_kit_delay_cell_has_the_written_pin_order():
    enabledelay.check_delay_pins(KIT_CELLS)


@pytest.mark.parametrize("old, new, words", [
    (".subckt sg13g2_dlygate4sd3_1 X A VDD VSS", ".subckt sg13g2_dlygate4sd3_1 A X VDD VSS", "has ports A X VDD VSS"),
    (".subckt sg13g2_dlygate4sd3_1 X A VDD VSS", ".subckt sg13g2_dlygate4sd3_2 X A VDD VSS", "no .subckt"),
])
def test_kit_cell_in_another_order_or_missing_fails(tmp_path, old, new, words):
    cells = tmp_path / "cells.spice"
    cells.write_text(KIT_CELLS.read_text().replace(old, new))
    with pytest.raises(EnableDelayError, match=words):
        enabledelay.check_delay_pins(cells)
