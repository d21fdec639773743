"""Hand sum of the clock capacitance on a tree of two buffers and three flops."""

from pathlib import Path

import pytest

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
