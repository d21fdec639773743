"""Hand sum of the clock capacitance on a tree of two buffers and three flops."""

import os
from pathlib import Path

import pytest

from gadrix import clockhand
from gadrix.clockhand import HandError, hand_sum, main

CASES = Path(__file__).parent / "cases" / "clockhand"
VERILOG = CASES / "tiny.v"
LIBERTY = CASES / "tiny.lib"
NETLIST = CASES / "tiny.spice"
TOP = "tiny_clock"


def tiny(value, liberty=LIBERTY, verilog=VERILOG, netlist=NETLIST, slew_ns=0.1):
    return hand_sum(verilog, liberty, netlist, TOP, value, slew_ns)


def swapped_liberty(tmp_path):
    text = LIBERTY.read_text()
    text = text.replace("(!D * RESET_B * !Q)", "LOW").replace("(D * RESET_B * Q)", "(!D * RESET_B * !Q)")
    path = tmp_path / "swapped.lib"
    path.write_text(text.replace("LOW", "(D * RESET_B * Q)"))
    return path


@pytest.mark.parametrize("value, total", [(0, 21.0125), (1, 27.0125)])
def test_total_matches_hand_arithmetic(value, total):
    # VDD is 2 V, so every fJ per cycle is 0.25 fF, and the slew of 100 ps sits halfway along each index.
    # Flop clock pins 3 x 1 = 3. Buffer inputs 2, the root's left out.
    # Wire 5 on clknet_0_CLK (1 to CLK, 3 to VSS, 1 to the leaf) and 3.5 on the leaf (1 + 2 + 0.5) = 8.5.
    # Buffer energy 7 + 0.3 x load fJ, loads 5 + 2 + 1 = 8 and 3.5 + 1 + 1 = 5.5, so (9.4 + 8.65) / 4 = 4.5125.
    # Flop energy 3 + 1 = 4 fJ at 0 and 5 + 7 = 12 fJ at 1, so 3 x 4 / 4 = 3 and 3 x 12 / 4 = 9.
    # Totals 3 + 3 + 2 + 4.5125 + 8.5 = 21.0125 and 27.0125.
    result = tiny(value)
    assert result.total_ff == pytest.approx(total)
    assert (result.flops, result.buffers, result.clock_nets) == (3, 2, 2)
    assert result.notes == []


def test_root_input_and_port_net_left_out():
    result = tiny(0)
    assert result.buffer_pins_ff == pytest.approx(2.0)
    assert result.wire_ff == pytest.approx(8.5)
    assert result.flop_pins_ff == pytest.approx(3.0)


def test_value_picks_its_when_condition(tmp_path):
    assert [tiny(value).flop_internal_ff for value in (0, 1)] == pytest.approx([3.0, 9.0])
    swapped = swapped_liberty(tmp_path)
    assert [tiny(value, liberty=swapped).flop_internal_ff for value in (0, 1)] == pytest.approx([9.0, 3.0])


def test_clamped_slew_is_noted(capsys):
    arguments = ["--verilog", str(VERILOG), "--liberty", str(LIBERTY), "--netlist", str(NETLIST), "--top", TOP]
    assert main(arguments + ["--value", "1", "--slew-ns", "0.3"]) == 0
    printed = capsys.readouterr().out
    assert "total_ff = 27.512" in printed
    assert "note = tiny_buf slew 0.3 ns is above the table's 0.15 ns" in printed


def test_clock_net_missing_from_netlist_fails():
    with pytest.raises(HandError, match="net clknet_1_0__leaf_CLK .* is not in subcircuit tiny_clock"):
        tiny(0, netlist=CASES / "missing_net.spice")


@pytest.mark.parametrize("part", ["verilog", "liberty", "netlist"])
def test_missing_file_fails(part, capsys):
    arguments = {"verilog": VERILOG, "liberty": LIBERTY, "netlist": NETLIST}
    arguments[part] = CASES / "absent"
    command = [text for name, path in arguments.items() for text in (f"--{name}", str(path))]
    assert main(command + ["--top", TOP, "--value", "0"]) == 1
    assert "absent" in capsys.readouterr().err


def test_garbled_liberty_fails():
    with pytest.raises(HandError, match=r"garbled\.lib:6: expected ',' or '\)'"):
        tiny(0, liberty=CASES / "garbled.lib")


def test_cell_missing_from_liberty_fails():
    with pytest.raises(HandError, match="cell tiny_dff_9 of RD\\$_DFF_P_ is not in"):
        tiny(0, verilog=CASES / "unknown_cell.v")


# A gated tree: a clock gate, a column latch and a register, with a storage latch behind the gate

GATED = {"verilog": CASES / "gated.v", "liberty": CASES / "gated.lib", "netlist": CASES / "gated.spice"}


def gated(value, ports, **changes):
    files = GATED | changes
    return hand_sum(files["verilog"], files["liberty"], files["netlist"], "gated_clock", value, 0.1, ports)


@pytest.mark.parametrize("value, data, total", [(0, 0b10, 24.0875), (0, 0b00, 23.0875), (1, 0b10, 26.0875)])
def test_gated_total_matches_hand_arithmetic(value, data, total):
    # VDD is 2 V, so every fJ per cycle is 0.25 fF, and the slew of 100 ps sits halfway along each index.
    # Clock pins off the port net: clock_leaf 2, read_register 1, word_gate 3, column_latch 1.5.
    # Wire 4 on clk_root and 2.5 + 0.5 on clk_leaf = 7; word_line's 10 and CLK's 5 are left out.
    # Buffer energy 7 + 0.3 x load fJ, loads 4 + 2 + 1 = 7 and 3 + 3 + 1.5 = 7.5, so (9.1 + 9.25) / 4 = 4.5875.
    # WE low shuts word_gate, so only its CLK group counts, 6 + 2 = 8 fJ = 2 (GCLK's 200 fJ is left out).
    # word_bit holds value behind the shut gate and read_register takes it: 3 + 1 = 4 fJ = 1 holding 0 and
    # 5 + 7 = 12 fJ = 3 holding 1. column_latch holds WD[1]: 1 + 3 = 4 fJ = 1 holding 0, 3 + 5 = 8 fJ = 2 holding 1.
    # Totals: 7.5 + 7 + 4.5875 + 2 = 21.0875 before the two held values, so 21.0875 + 1 + 2 = 24.0875 for
    # value 0 and WD 10, 23.0875 for WD 00, and 26.0875 for value 1 and WD 10.
    result = gated(value, {"WE": 0, "WD": data})
    assert result.total_ff == pytest.approx(total)
    assert result.held == {"read_register": value, "column_latch": data >> 1}
    assert (result.flops, result.latches, result.gates, result.buffers, result.clock_nets) == (1, 1, 1, 2, 2)
    assert result.gate_internal_ff == pytest.approx(2.0)
    assert result.wire_ff == pytest.approx(7.0)


def test_open_clock_gate_fails():
    with pytest.raises(HandError, match="GATE of clock gate word_gate is 1, not held low"):
        gated(0, {"WE": 1, "WD": 0})


def test_clock_gate_needs_held_inputs():
    with pytest.raises(HandError, match="clock gate word_gate needs the held input levels"):
        gated(0, None)


@pytest.mark.parametrize("ports, message", [
    ({"WE": 0}, "no held level for input WD"),
    ({"WE": 0, "WD": 4}, "WD = 4 does not fit in its 2 bits"),
    ({"WE": 0, "WD": 0, "RD": 0}, "RD is not an input"),
    ({"WE": 0, "WD": 0, "CLK": 0}, "CLK is not an input of gated_clock other than CLK"),
])
def test_held_inputs_must_be_whole(ports, message):
    with pytest.raises(HandError, match=message):
        gated(0, ports)


def test_asserted_clear_fails(tmp_path):
    verilog = tmp_path / "gated.v"
    verilog.write_text(GATED["verilog"].read_text().replace(".RESET_B(keep_high),\n    .D(stored)",
                                                            ".RESET_B(WE),\n    .D(stored)"))
    with pytest.raises(HandError, match="clear of read_register is asserted"):
        gated(0, {"WE": 0, "WD": 0}, verilog=verilog)


def test_cell_in_two_liberty_files_fails():
    with pytest.raises(HandError, match="cell tiny_buf is in more than one Liberty file"):
        gated(0, {"WE": 0, "WD": 0}, liberty=[GATED["liberty"], LIBERTY])


def test_liberty_files_with_other_units_fail(tmp_path):
    other = tmp_path / "other.lib"
    other.write_text(LIBERTY.read_text().replace("library (tiny_clock)", "library (other)")
                     .replace("nom_voltage : 2.0", "nom_voltage : 1.2").replace("cell (tiny_buf)", "cell (other_buf)")
                     .replace("cell (tiny_dff)", "cell (other_dff)").replace("cell (tiny_tiehi)", "cell (other_tiehi)"))
    with pytest.raises(HandError, match="nom_voltage differ"):
        gated(0, {"WE": 0, "WD": 0}, liberty=[GATED["liberty"], other])


def test_held_levels_printed(capsys):
    arguments = [f"--{name}={path}" for name, path in GATED.items()]
    assert main(arguments + ["--top", "gated_clock", "--value", "1", "--port", "WE=0", "--port", "WD=0b10"]) == 0
    printed = capsys.readouterr().out
    assert "holding_0 = (none)" in printed
    assert "holding_1 = read_register column_latch" in printed
    assert "gate_internal_ff = 2.000" in printed
    assert "total_ff = 26.087" in printed


# The generated garf16x8 netlist through the write run's quiet tail

ROOT = Path(__file__).parent.parent
KIT_LIBERTY = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lib" / \
    "sg13g2_stdcell_typ_1p20V_25C.lib"
GARF_LIBERTY = [KIT_LIBERTY, ROOT / "lib" / "gadrix_typ_1p20V_25C.lib"]


@pytest.fixture(scope="module")
def garf():
    library = clockhand.Library(GARF_LIBERTY)
    module = clockhand.read_verilog(ROOT / "block" / "garf16x8" / "garf16x8.v", "garf16x8")
    return module, library, clockhand.clock_tree(module, library)


@pytest.mark.parametrize("value", [0, 1])
@pytest.mark.parametrize("address, data, read", [(11, 0xF0, 0), (4, 0x3C, 4), (0, 0x00, 15)])
def test_garf16x8_held_levels(garf, value, address, data, read):
    module, library, tree = garf
    settler = clockhand.Settler(module, library, tree, {"WE": 0, "WA": address, "WD": data, "RA": read}, value)
    settler.settle()
    expected = {"held_enable_flop": 0, "hit_flop": 0}
    for bit in range(8):
        expected |= {f"column{bit}_rd": value, f"held_data{bit}": data >> bit & 1, f"copy{bit}": data >> bit & 1,
                     f"column{bit}_latch": data >> bit & 1}
    for bit in range(4):
        expected[f"held_address{bit}"] = address >> bit & 1
    assert {instance.name: settler.states[instance.name] for instance, _ in tree.flops + tree.latches} == expected
    assert {settler.levels[f"word_line[{word}]"] for word in range(16)} == {0}
    assert (len(tree.flops), len(tree.latches), len(tree.gates)) == (30, 8, 16)


def test_garf16x8_write_enable_opens_a_word_gate(garf):
    module, library, tree = garf
    # two of the three WE copies carry the vote
    settler = clockhand.Settler(module, library, tree, {"WE": 0b101, "WA": 6, "WD": 0, "RA": 0}, 0)
    settler.settle()
    enables = {instance.name: settler.levels[instance.pins["GATE"]] for instance, _ in tree.gates}
    assert [name for name, level in enables.items() if level] == ["word6_gate"]
