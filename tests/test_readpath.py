"""Read path bench of the extracted garf16x8."""

import math
import os
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from gadrix import rates, readpath
from gadrix.blockcost import RAMP
from gadrix.characterise.ngspice import Waves, read_point, run_deck
from gadrix.readpath import Named, ReadPathError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CELLS = CASES / "readpath_cells.spice"
ROUTED = CASES / "readpath_routed.v"
ACCESS = CASES / "readpath_access.txt"
FLOP_LIB = CASES / "readpath_flop.lib"
VDD = 1.2
PERIOD = 2e-9


def variant(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def devices(netlist=CELLS):
    return readpath.Devices(rates.read_block(netlist, "garf16x8"))


BITCELL = {"D": "d[0]", "DN": "dn[0]", "G": "word_line[0]", "Q": "q0[0]"}


# routed netlist and access report

def test_routed_instances_with_escaped_names():
    instances = readpath.read_routed(ROUTED)
    assert instances["word0_bit0"].pins == BITCELL
    assert instances["column0_rd"].pins["CLK"] == "clknet_1_0__leaf_register_clock"
    assert instances["input_buffer[1]"].master == "sg13g2_buf_1"
    assert instances["FILLER_0_0"].pins == {}
    assert readpath.pin_net(instances, "word0_driver0", "Z") == "local_line0[0]"


def test_missing_instance_or_pin_fails():
    instances = readpath.read_routed(ROUTED)
    with pytest.raises(ReadPathError, match="no instance word1_bit0"):
        readpath.pin_net(instances, "word1_bit0", "Q")
    with pytest.raises(ReadPathError, match="no net on its pin E"):
        readpath.pin_net(instances, "word0_bit0", "E")


def test_routed_netlist_without_module_fails(tmp_path):
    path = tmp_path / "6_final.v"
    path.write_text("sg13g2_buf_1 one (.A(a), .X(b));\n")
    with pytest.raises(ReadPathError, match="expected module"):
        readpath.read_routed(path)
    with pytest.raises(ReadPathError, match="no routed netlist"):
        readpath.read_routed(tmp_path / "none.v")


def test_access_report_gives_each_bit_and_edge():
    named = readpath.read_access(ACCESS)
    assert [(path.address, path.edge) for path in named] == [(address, sense) for address in range(4)
                                                             for sense in ("rise", "fall")]
    assert named[3] == Named(1, "column0_rd", 0, "fall", 0.6020)


def test_access_report_without_one_ra_bit_fails(tmp_path):
    path = tmp_path / "access.txt"
    path.write_text("".join(line + "\n" for line in ACCESS.read_text().splitlines() if "RA[2]" not in line))
    with pytest.raises(ReadPathError, match=r"RA\[2\] rise, RA\[2\] fall"):
        readpath.read_access(path)


@pytest.mark.parametrize("old, new", [
    ("access RA[3] column1_rd/D rise 0.4770", "access RA[3] column1_rd/D rise 0.47x0"),
    ("access RA[3] column1_rd/D rise 0.4770", "access RA[3] column1_rd rise 0.4770"),
    ("access RA[3] column1_rd/D rise 0.4770", "access RA[4] column1_rd/D rise 0.4770"),
    ("access RA[3] column1_rd/D rise 0.4770", "access RA[3] hit_flop/D rise 0.4770"),
    ("access RA[3] column1_rd/D rise 0.4770", "access RA[3] column8_rd/D rise 0.4770"),
    ("access RA[3] column1_rd/D rise 0.4770", "access RA[3] column1_rd/D rise nan"),
    ("access RA[3] column1_rd/D rise 0.4770", "access RA[3] column1_rd/D up 0.4770"),
])
def test_garbled_access_line_fails(tmp_path, old, new):
    with pytest.raises(ReadPathError, match=r"readpath_access.txt:8: unreadable line"):
        readpath.read_access(variant(tmp_path, ACCESS, old, new))


def test_access_line_twice_fails(tmp_path):
    path = variant(tmp_path, ACCESS, "access RA[3] column2_rd/D fall", "access RA[3] column2_rd/D rise")
    with pytest.raises(ReadPathError, match="listed twice"):
        readpath.read_access(path)


# walk and model

def test_walk_covers_every_bit_edge_and_group_change():
    assert readpath.walk_problems(readpath.WALK) == []
    changes = {(readpath.group(old), readpath.group(new)) for old, new in zip(readpath.WALK, readpath.WALK[1:])}
    assert changes - {(one, one) for one in range(4)} == {(0, 1), (1, 3), (3, 2), (2, 0),
                                                          (0, 2), (2, 3), (3, 1), (1, 0)}


def test_walk_that_never_visits_group_two_fails():
    # the rate bench's walk before the sixth review (K2)
    earlier = [0, 1, 3, 7, 15, 13, 12, 4, 0]
    assert readpath.walk_problems(earlier) == ["group 2 is never left", "group 2 is never entered"]
    with pytest.raises(ReadPathError, match="group 2 is never left"):
        readpath.read_plan(earlier)


def test_rate_bench_walks_as_the_read_path_bench():
    assert readpath.WALK == rates.WALK


def test_walk_with_a_two_bit_step_or_one_edge_only_fails():
    assert "0 to 3 changes more than one RA bit" in readpath.walk_problems([0, 3, 7])
    problems = readpath.walk_problems([0, 1, 0])
    assert "RA[0] never moves with D making a rise" not in problems
    assert "RA[1] never moves with D making a fall" in problems


def test_every_walk_step_flips_every_rd_bit():
    plan = readpath.read_plan()
    expected, _ = readpath.model(plan)
    for index in range(1, len(readpath.WALK)):
        assert expected[index].array ^ expected[index - 1].array == 0xFF


def test_model_serves_the_read_after_a_write_and_clears_the_hit():
    plan = readpath.read_plan()
    expected, words = readpath.model(plan)
    write = len(readpath.WALK)
    old = plan.preload[readpath.WRITTEN]
    # read of the word in the cycle of its own write, then in the next cycle, then another word
    assert plan.cycles[write].ra == readpath.WRITTEN and expected[write] == readpath.Expected(old, False, old)
    assert expected[write + 1] == readpath.Expected(~old & 0xFF, True, ~old & 0xFF)
    assert plan.cycles[write + 2].ra == readpath.CLEARED
    assert plan.cycles[write + 1].wa == readpath.CLEARED and not rates.vote(plan.cycles[write + 1].we)
    assert not expected[write + 2].hit
    assert readpath.compare_cycle(plan) == write + 1
    assert words[readpath.WRITTEN] == ~old & 0xFF
    assert [word for word in range(16) if words[word] != plan.preload[word]] == [readpath.WRITTEN]


def test_held_address_moves_on_every_bit_at_the_compare():
    plan = readpath.read_plan()
    cycle = readpath.compare_cycle(plan)
    assert plan.cycles[cycle - 2].wa ^ plan.cycles[cycle - 1].wa == 0xF
    assert not rates.vote(plan.cycles[cycle - 2].we) and rates.vote(plan.cycles[cycle - 1].we) == 1


def test_start_state_has_the_held_enable_low():
    plan = readpath.read_plan()
    state = readpath.flop_state(plan)
    assert len(state) == 30
    assert state["held_enable_flop"] == 0 and state["hit_flop"] == 0
    first = plan.cycles[0]
    assert sum(state[f"held_address{bit}"] << bit for bit in range(4)) == first.wa
    assert sum(state[f"copy{bit}"] << bit for bit in range(8)) == first.wd
    assert sum(state[f"column{bit}_rd"] << bit for bit in range(8)) == plan.preload[first.ra]


def test_handovers_name_both_levels():
    plan = readpath.read_plan()
    found = {cycle: (level, lines) for cycle, level, lines in readpath.handovers(plan)}
    level, lines = found[3]
    assert level == "group" and lines[5] == ("output_line[5]", (0, 5), (1, 5))
    level, lines = found[1]
    assert level == "word" and len(lines) == 32 and ("local_line2[7]", (8, 7), (9, 7)) in lines


# storage and driver nodes

def test_bitcell_nodes_follow_the_dice():
    assert readpath.bitcell_nodes(devices(), "word0_bit0", BITCELL) == ("a_10_1#", "a_10_2#", "a_10_3#", "a_10_4#")


def test_missing_storage_node_fails(tmp_path):
    netlist = variant(tmp_path, CELLS, "X8 a_10_3# word_line[0] d[0] VSS", "X8 a_10_3# word_line[0] a_10_7# VSS")
    with pytest.raises(ReadPathError, match="word0_bit0: storage nodes missing"):
        readpath.bitcell_nodes(devices(netlist), "word0_bit0", BITCELL)


def test_missing_bitcell_net_fails():
    with pytest.raises(ReadPathError, match=r"no net q0\[1\]"):
        readpath.bitcell_nodes(devices(), "word0_bit1", BITCELL | {"Q": "q0[1]"})


def test_broken_cross_coupling_fails(tmp_path):
    netlist = variant(tmp_path, CELLS, "X7 a_10_3# a_10_4# VSS", "X7 a_10_3# a_10_2# VSS")
    with pytest.raises(ReadPathError, match="not cross-coupled"):
        readpath.bitcell_nodes(devices(netlist), "word0_bit0", BITCELL)


def test_q_not_from_the_c_element_fails(tmp_path):
    netlist = variant(tmp_path, CELLS, "X15 a_10_6# a_10_4# VSS", "X15 a_10_6# a_10_1# VSS")
    with pytest.raises(ReadPathError, match="not driven by a C-element"):
        readpath.bitcell_nodes(devices(netlist), "word0_bit0", BITCELL)


def test_driver_enable_and_its_inverse():
    instances = readpath.read_routed(ROUTED)
    assert readpath.driver_enable(devices(), "word0_driver0", instances) == ("read_enable[0]", ("a_20_1#",))


def test_group_driver_has_an_enable_inverter_in_each_half():
    instances = readpath.read_routed(ROUTED)
    assert readpath.driver_enable(devices(), "group0_driver0", instances) == ("group_enable[0]", ("a_40_1#", "a_40_4#"))


def test_driver_enable_from_another_net_fails(tmp_path):
    netlist = variant(tmp_path, CELLS, "X16 a_20_1# read_enable[0]", "X16 a_20_1# read_enable[1]")
    instances = readpath.read_routed(ROUTED)
    with pytest.raises(ReadPathError, match="word0_driver0"):
        readpath.driver_enable(devices(netlist), "word0_driver0", instances)


# a copy with the kit delay cell on group 0's enable

DELAY = "Xdelay_group0 group_enable[0]_delayed group_enable[0] VDD VSS sg13g2_dlygate4sd3_1"


def delayed_copy(line=DELAY):
    text, moved = re.subn(r"^(X\d+ \S+) group_enable\[0\] ", r"\1 group_enable[0]_delayed ", CELLS.read_text(),
                          flags=re.MULTILINE)
    assert moved == 6
    return text.replace(".ends", line + "\n.ends")


def test_delayed_group_takes_the_delay_cell_output(tmp_path):
    text, line, delayed = readpath.split_delay(delayed_copy(), "group_enable[0]")
    assert (line, delayed) == (DELAY, "group_enable[0]_delayed")
    assert "sg13g2_dlygate4sd3_1" not in text
    netlist = tmp_path / "without.spice"
    netlist.write_text(text)
    instances = readpath.read_routed(ROUTED)
    enables = {"group_enable[0]": delayed}
    assert readpath.driver_enable(devices(netlist), "group0_driver0", instances, enables) == \
        ("group_enable[0]_delayed", ("a_40_1#", "a_40_4#"))
    assert readpath.driver_enable(devices(netlist), "word0_driver0", instances, enables) == \
        ("read_enable[0]", ("a_20_1#",))
    with pytest.raises(ReadPathError, match="no net group_enable\\[0\\] \\(group0_driver0 E\\)"):
        readpath.driver_enable(devices(netlist), "group0_driver0", instances)


def test_copy_read_without_the_option_fails(tmp_path):
    netlist = tmp_path / "copy.spice"
    netlist.write_text(delayed_copy())
    with pytest.raises(rates.RateError, match="unknown device sg13g2_dlygate4sd3_1"):
        rates.read_block(netlist, "garf16x8")


@pytest.mark.parametrize("text, words", [
    (CELLS.read_text(), "exactly one sg13g2_dlygate4sd3_1, it has 0"),
    (delayed_copy(DELAY + "\n" + DELAY.replace("group0", "group1")), "it has 2"),
    (delayed_copy(DELAY.replace("_delayed group_enable[0]", "_delayed group_enable[1]")), "not the enable"),
    (delayed_copy(DELAY.replace("VDD VSS", "VSS VDD")), "not on the block's VDD and VSS"),
    (delayed_copy(DELAY.replace(" VSS sg13g2", " sg13g2")), "unreadable delay cell"),
    (delayed_copy(DELAY.replace("_delayed group_enable[0]", " group_enable[0]")), "drives group_enable"),
])
def test_delay_cell_missing_twice_or_misplaced_fails(text, words):
    with pytest.raises(ReadPathError, match=re.escape(words)):
        readpath.split_delay(text, "group_enable[0]")


def test_group_enable_needs_all_eight_garbuf_2_on_one_net(tmp_path):
    routed = CASES / "enabledelay_routed.v"
    assert readpath.group_enable(readpath.read_routed(routed), 0) == "group_enable[0]"
    with pytest.raises(ReadPathError, match="no instance group0_driver1"):
        readpath.group_enable(readpath.read_routed(ROUTED), 0)
    other = variant(tmp_path, routed, "garbuf_2 group0_driver5", "garbuf_1 group0_driver5")
    with pytest.raises(ReadPathError, match="group0_driver5 is a garbuf_1"):
        readpath.group_enable(readpath.read_routed(other), 0)


def test_delayed_group_past_the_last_group_is_refused(capsys):
    with pytest.raises(SystemExit):
        readpath.main(["block.spice", "--access", "access.txt", "--corner", "typ_1p20V_25C", "--work", "run",
                       "--delayed-group", "4"])
    assert "invalid choice: 4" in capsys.readouterr().err


def test_flop_nodes_as_the_rate_bench_finds_them():
    assert readpath.flop_nodes(devices(), "column0_rd", "read_q[0]") == ("read_q[0]", "a_30_2#", "a_30_1#")
    with pytest.raises(ReadPathError, match="hit_flop"):
        readpath.flop_nodes(devices(), "hit_flop", "hit_q")


def test_preload_switches_set_the_complement_nodes_opposite():
    nodes = readpath.Nodes({(0, 0): ("x1", "x2", "x3", "x4")}, {(0, 0): "q0[0]"},
                           {"hit_flop": ("hit_q", "m", "s[1]")}, {}, {}, "", "", {}, {})
    text = rates.preloaded(".subckt garf16x8 VDD VSS\n.ends\n", readpath.stored_bits(nodes), [0x01] + [0] * 15,
                           flops=readpath.flop_switches(nodes, {"hit_flop": 0}), extra=["Xdelay a b VDD VSS cell"])
    lines = text.splitlines()[1:-1]
    assert lines[0] == "Xdelay a b VDD VSS cell"
    assert [line.split()[1:3] for line in lines[1:]] == [["x1", "VDD"], ["x2", "VSS"], ["x3", "VDD"], ["x4", "VSS"],
                                                        ["s_1_", "VSS"]]


# start state

def flat_waves(levels):
    time_ = np.array([0.0, 0.5e-9, 40e-9])
    return Waves(time_, {readpath.inside(net).lower(): np.full(3, value) for net, value in levels.items()})


def test_preload_off_its_value_stops_the_run():
    plan = readpath.read_plan()
    nodes = readpath.Nodes({(0, 0): ("x1", "x2", "x3", "x4")}, {}, {"hit_flop": ("hit_q", "m", "s")},
                           {}, {}, "", "", {}, {})
    plan = rates.Plan("one", plan.cycles, [0] * 16)
    good = {"x1": 0.0, "x2": VDD, "x3": 0.0, "x4": VDD, "hit_q": 0.0, "s": 0.0}
    readpath.check_preload(flat_waves(good), nodes, plan, {"hit_flop": 0}, 0.0, VDD, "at the operating point")
    for node, level in (("x3", VDD), ("x4", 0.6), ("s", VDD)):
        with pytest.raises(ReadPathError, match="1 preloaded nodes are off their value at the operating point"):
            readpath.check_preload(flat_waves(good | {node: level}), nodes, plan, {"hit_flop": 0}, 0.0, VDD,
                                   "at the operating point")


# The write-through's held enable must start low (sixth review, K5): held high at the operating point, the first
# read of the held address would take the held data.
def test_held_enable_high_at_the_operating_point_stops_the_run():
    plan = rates.Plan("one", readpath.read_plan().cycles, [0] * 16)
    nodes = readpath.Nodes({}, {}, {"held_enable_flop": ("held_enable", "m", "s")}, {}, {}, "", "", {}, {})
    state = {"held_enable_flop": 0}
    readpath.check_preload(flat_waves({"held_enable": 0.0, "s": 0.0}), nodes, plan, state, 0.0, VDD,
                           "at the operating point")
    with pytest.raises(ReadPathError, match="held_enable_flop held_enable at 1.200 V"):
        readpath.check_preload(flat_waves({"held_enable": VDD, "s": VDD}), nodes, plan, state, 0.0, VDD,
                               "at the operating point")


# measures

def ramp(time_, middle, rising=True):
    values = np.clip((time_ - (middle - RAMP / 2)) / RAMP, 0, 1) * VDD
    return values if rising else VDD - values


def test_worst_picks_the_larger_in_either_order():
    assert readpath.worst([("a", 0.2), ("b", 0.5)], "x") == ("b", 0.5)
    assert readpath.worst([("b", 0.5), ("a", 0.2)], "x") == ("b", 0.5)
    with pytest.raises(ReadPathError, match="nothing measured for x"):
        readpath.worst([], "x")


@pytest.mark.parametrize("order", [1, -1])
def test_named_access_takes_the_worst_matching_change(order):
    plan = readpath.read_plan()
    # cycles 1 (0 to 1) and 7 (3 to 2) move RA[0] with D rising; cycle 10 (8 to 9) with D falling
    measured = [(1, 3, "rise", 0.40e-9), (7, 3, "rise", 0.45e-9), (10, 3, "fall", 0.9e-9), (7, 4, "rise", 0.8e-9)]
    path = Named(0, "column3_rd", 3, "rise", 0.58)
    [(found, label, value)] = readpath.named_access([path], measured[::order], plan)
    assert found == path and label == "3 to 2" and value == 0.45e-9


def test_named_change_missing_from_the_walk_fails():
    plan = readpath.read_plan()
    with pytest.raises(ReadPathError, match=r"never moves RA\[2\] alone"):
        readpath.named_access([Named(2, "column1_rd", 1, "fall", 0.5)], [(3, 1, "rise", 0.4e-9)], plan)


def test_settled_takes_the_last_crossing_and_its_sense():
    time_ = np.linspace(0, 4e-9, 4001)
    glitch = ramp(time_, 1e-9) - ramp(time_, 1.5e-9) + ramp(time_, 2.5e-9)
    assert readpath.settled(time_, glitch, VDD / 2, 0, 4e-9, "rise", "D") == pytest.approx(2.5e-9, abs=1e-13)
    with pytest.raises(ReadPathError, match="settles with a rise, a fall was expected"):
        readpath.settled(time_, glitch, VDD / 2, 0, 4e-9, "fall", "D")


def test_crossing_that_never_happens_fails():
    time_ = np.linspace(0, 4e-9, 401)
    source = ramp(time_, 1e-9)
    stuck = np.full_like(time_, 0.55)
    with pytest.raises(ReadPathError, match="never crosses half the supply"):
        readpath.delay(time_, source, stuck, VDD, 1e-9, 3e-9, PERIOD, "rise", "D")
    with pytest.raises(ReadPathError, match="crosses half the supply 0 times"):
        readpath.delay(time_, stuck, source, VDD, 1e-9, 3e-9, PERIOD, "rise", "RA")


def test_slew_between_the_thresholds():
    time_ = np.linspace(0, 2e-9, 2001)
    values = ramp(time_, 1e-9)
    assert readpath.slew(time_, values, VDD, 1e-9, "rise", 0.2, 0.8) == pytest.approx(0.6 * RAMP, abs=1e-14)
    assert readpath.slew(time_, VDD - values, VDD, 1e-9, "fall", 0.2, 0.8) == pytest.approx(0.6 * RAMP, abs=1e-14)


def enables(time_, off, on):
    """E and inverted enable of a driver turning off at off and one turning on at on, 30 ps inverter delay."""
    leaving = (ramp(time_, off, False), [ramp(time_, off + 30e-12)])
    entering = (ramp(time_, on), [ramp(time_, on + 30e-12, False)])
    return leaving, entering


@pytest.mark.parametrize("off, on, by_enable, by_drive", [
    (1.20e-9, 1.10e-9, 100e-12, 130e-12),
    (1.10e-9, 1.20e-9, 0.0, 0.0),
    (1.10e-9, 1.12e-9, 0.0, 10e-12),
])
def test_overlap_of_two_drivers(off, on, by_enable, by_drive):
    time_ = np.linspace(0, 3e-9, 3001)
    leaving, entering = enables(time_, off, on)
    assert readpath.overlap(time_, leaving, entering, VDD / 2, 0.5e-9, 2.5e-9, False, "line") == \
        pytest.approx(by_enable, abs=1.5e-12)
    assert readpath.overlap(time_, leaving, entering, VDD / 2, 0.5e-9, 2.5e-9, True, "line") == \
        pytest.approx(by_drive, abs=1.5e-12)


def test_late_half_of_a_driver_sets_the_overlap():
    time_ = np.linspace(0, 3e-9, 3001)
    leaving, entering = enables(time_, 1.10e-9, 1.10e-9)
    leaving[1].append(ramp(time_, 1.10e-9 + 80e-12))
    assert readpath.overlap(time_, leaving, entering, VDD / 2, 0.5e-9, 2.5e-9, True, "line") == \
        pytest.approx(80e-12, abs=1.5e-12)


def test_drivers_that_never_hand_over_fail():
    time_ = np.linspace(0, 3e-9, 3001)
    leaving, entering = enables(time_, 1.2e-9, 1.1e-9)
    stuck = (np.full_like(time_, VDD), [np.zeros_like(time_)])
    with pytest.raises(ReadPathError, match="do not hand over"):
        readpath.overlap(time_, stuck, entering, VDD / 2, 0.5e-9, 2.5e-9, True, "line")
    with pytest.raises(ReadPathError, match="do not hand over"):
        readpath.overlap(time_, entering, leaving, VDD / 2, 0.5e-9, 2.5e-9, False, "line")


def test_overlap_worst_over_the_lines_in_either_order():
    time_ = np.linspace(0, 3e-9, 3001)
    short = readpath.overlap(time_, *enables(time_, 1.15e-9, 1.1e-9), VDD / 2, 0.5e-9, 2.5e-9, False, "a")
    long = readpath.overlap(time_, *enables(time_, 1.30e-9, 1.1e-9), VDD / 2, 0.5e-9, 2.5e-9, False, "b")
    for items in ([("a", short), ("b", long)], [("b", long), ("a", short)]):
        assert readpath.worst(items, "overlap") == ("b", long)


def rc_delay(tmp_path, rising):
    """50% to 50% through 1 kohm into 100 fF, driven by the bench's 50 ps ramp."""
    moment, stop = 0.2e-9, 1.2e-9
    points = [0, 0 if rising else VDD, moment - RAMP / 2, 0 if rising else VDD, moment + RAMP / 2,
              VDD if rising else 0]
    deck = ["* RC against its closed form", f"Vin in 0 pwl({rates.numbers(points)})", "R1 in out 1k", "C1 out 0 100f",
            ".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.1p {stop:g} 0 0.5p",
            "wrdata rc.txt v(in) v(out)", "quit", ".endc", ".end"]
    run_deck(tmp_path / "rc", deck)
    waves = read_point(tmp_path / "rc" / "rc.txt", ["v(in)", "v(out)"], stop)
    return readpath.delay(waves.time, waves["v(in)"], waves["v(out)"], VDD, moment, stop, PERIOD,
                          "rise" if rising else "fall", "out")


@pytest.fixture
def kit(monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


@pytest.mark.parametrize("rising", [True, False])
def test_delay_through_an_rc_matches_its_closed_form(tmp_path, kit, rising):
    tau, ramp_time = 100e-12, RAMP
    # a linear ramp of length T into RC reaches half way at tau ln(2 tau (exp(T / tau) - 1) / T) after it starts
    expected = tau * math.log(2 * tau * (math.exp(ramp_time / tau) - 1) / ramp_time) - ramp_time / 2
    assert expected == pytest.approx(70.35e-12, abs=0.01e-12)
    assert rc_delay(tmp_path, rising) == pytest.approx(expected, abs=1e-12)


def test_delay_with_the_edge_swapped_fails():
    moment, stop = 0.2e-9, 1.2e-9
    time_ = np.linspace(0, stop, 2401)
    with pytest.raises(ReadPathError, match="settles with a rise, a fall was expected"):
        readpath.delay(time_, ramp(time_, moment), ramp(time_, moment + 70e-12), VDD, moment, stop, PERIOD, "fall",
                       "out")


# kit setup and the limit

def test_setup_interpolates_between_the_slews():
    assert readpath.setup_time(FLOP_LIB, "flop", "rise", 0.02, 0.02) == pytest.approx(0.10)
    assert readpath.setup_time(FLOP_LIB, "flop", "rise", 0.26, 0.02) == pytest.approx(0.20)
    assert readpath.setup_time(FLOP_LIB, "flop", "rise", 0.02, 0.26) == pytest.approx(0.07)
    # the fall table puts the clock's slew first
    assert readpath.setup_time(FLOP_LIB, "flop", "fall", 0.02, 0.26) == pytest.approx(0.20)
    assert readpath.slew_thresholds(FLOP_LIB, "rise") == (0.2, 0.8, 1.0)


def test_setup_of_a_missing_cell_fails():
    with pytest.raises(ReadPathError, match="no cell sg13g2_dfrbpq_1"):
        readpath.setup_time(FLOP_LIB, "sg13g2_dfrbpq_1", "rise", 0.02, 0.02)


def test_kit_flop_setup_at_the_fastest_slews():
    liberty = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lib/" \
        "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert readpath.setup_time(liberty, "sg13g2_dfrbpq_1", "rise", 0.0186, 0.0186) == pytest.approx(0.112479)


@pytest.mark.parametrize("corner, limit", [("typ_1p20V_25C", 0.772), ("slow_1p08V_125C", 1.263)])
def test_read_period_limit_from_the_baseline(corner, limit):
    found = readpath.read_period_limit_ns(ROOT / readpath.BASELINE_PERIODS, ROOT / readpath.LIMITS, corner)
    assert found == pytest.approx(limit, abs=1e-9)


def test_read_period_limit_without_its_row_fails(tmp_path):
    limits = variant(tmp_path, ROOT / readpath.LIMITS, 'name = "read_period_ratio"', 'name = "other_ratio"')
    with pytest.raises(ReadPathError, match="no single read_period_ratio"):
        readpath.read_period_limit_ns(ROOT / readpath.BASELINE_PERIODS, limits, "typ_1p20V_25C")


# summary

def test_summary_keeps_both_corners_in_either_order(tmp_path):
    first = {"netlist_sha256": "ab" * 32, "read_access_ns": 0.61, "reads": 18, "read_access_change": "RA 7 to 15"}
    second = first | {"read_access_ns": 0.98}
    for order in (["typ", "slow"], ["slow", "typ"]):
        path = tmp_path / "-".join(order) / "readpath.toml"
        for corner in order:
            readpath.merge_summary(path, corner, first if corner == "typ" else second)
        data = tomllib.loads(path.read_text())
        assert data["typ"]["read_access_ns"] == 0.61 and data["slow"]["read_access_ns"] == 0.98
        assert data["slow"]["reads"] == 18 and data["typ"]["read_access_change"] == "RA 7 to 15"


def test_garbled_summary_fails(tmp_path):
    path = tmp_path / "readpath.toml"
    path.write_text("[typ\n")
    with pytest.raises(ReadPathError, match="readpath.toml"):
        readpath.merge_summary(path, "slow", {"reads": 18})


# read budget

def test_access_limit_from_the_committed_baseline():
    limit = readpath.read_access_limit_ns(ROOT / "block" / "garf16x8_flops" / "rates.toml",
                                          ROOT / "signoff" / "gadrix.limits.toml", "typ_1p20V_25C")
    assert limit == 0.712
    limit = readpath.read_access_limit_ns(ROOT / "block" / "garf16x8_flops" / "rates.toml",
                                          ROOT / "signoff" / "gadrix.limits.toml", "slow_1p08V_125C")
    assert limit == 1.141


def test_access_limit_without_the_corner_fails(tmp_path):
    rates_file = tmp_path / "rates.toml"
    rates_file.write_text("[typ_1p20V_25C]\nflops_read_access_ns = 0.9\n")
    with pytest.raises(readpath.ReadPathError, match="no flops_read_access_ns at slow_1p08V_125C"):
        readpath.read_access_limit_ns(rates_file, ROOT / "signoff" / "gadrix.limits.toml", "slow_1p08V_125C")


def test_access_limit_from_a_garbled_file_fails(tmp_path):
    rates_file = tmp_path / "rates.toml"
    rates_file.write_text("[typ_1p20V_25C\n")
    with pytest.raises(readpath.ReadPathError):
        readpath.read_access_limit_ns(rates_file, ROOT / "signoff" / "gadrix.limits.toml", "typ_1p20V_25C")


def budget(access, compare):
    return {"read_access_ns": access, "read_access_change": "RA 3 to 2", "compare_with_setup_ns": compare}


def test_figures_at_their_limits_pass():
    assert readpath.over_limits(budget(0.717, 0.770), 0.717, 0.770) == []


@pytest.mark.parametrize("access, compare, words", [
    (0.7171, 0.770, "read access 0.7171 ns"),
    (0.717, 0.7701, "compare with setup, 0.7701 ns"),
])
def test_figures_just_past_their_limits_fail(access, compare, words):
    problems = readpath.over_limits(budget(access, compare), 0.717, 0.770)
    assert len(problems) == 1 and words in problems[0]


# The rate bench's start state in a whole deck (sixth review, K5): a kit flop standing for the held enable, set high
# by the bench's own switch, is found high at the operating point and the run stops.

def one_flop(tmp_path, held_enable):
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    text = cells.read_text()
    body = text[text.index(".subckt sg13g2_dfrbpq_1 "):]
    body = body[:body.index(".ends")].splitlines()[1:]
    ports = {"Q": "held_q", "CLK": "clk", "D": "low", "RESET_B": "VDD"}
    flat = [" ".join(ports.get(word, word) for word in line.split()) for line in body]
    subckt = "\n".join([".subckt one_flop clk VDD VSS", *flat, "Rlow low VSS 1", ".ends"]) + "\n"
    netlist = tmp_path / "one_flop.spice"
    netlist.write_text(rates.preloaded(subckt, {}, [0] * 16, flops={"held_enable_flop": ("net5", held_enable)}))
    where = readpath.corners.corner("typ_1p20V_25C", ROOT / "signoff" / "gadrix.limits.toml")
    deck = ["* one kit flop with the bench's preload switch", *readpath.ngspice.header(where, []),
            f'.include "{netlist}"', *(f".option {option}" for option in rates.OPTIONS),
            "Vsupply vdd 0 1.2", "Vclk clk 0 0", "Xblock clk vdd 0 one_flop",
            ".global preload_hold", "Vpreload preload_hold 0 1",
            f".model gadrix_preload sw vt=0.5 vh=0.1 ron={rates.PRELOAD_OHMS:g} roff=1e12",
            ".control", "set wr_singlescale", "set wr_vecnames", "tran 1p 20p",
            "wrdata flop.txt v(xblock.held_q) v(xblock.net5) v(xblock.low)", "quit", ".endc", ".end"]
    run_deck(tmp_path / "flop", deck)
    waves = read_point(tmp_path / "flop" / "flop.txt", ["v(xblock.held_q)", "v(xblock.net5)", "v(xblock.low)"],
                       20e-12)
    # every other flop stands on the grounded D, which holds the low level that a whole run starts from
    flops = {name: ("low", "low", "low") for name in readpath.FLOPS} | {"held_enable_flop": ("held_q", "net1", "net5")}
    nodes = readpath.Nodes({}, {}, flops, {}, {}, "", "", {}, {})
    plan = rates.Plan("one", [rates.Cycle(we=0, wa=0, wd=0, ra=0)], [0] * 16)
    return readpath.RateExtras(nodes), plan, waves


def test_rate_bench_stops_when_the_held_enable_starts_high(tmp_path, kit):
    extras, plan, waves = one_flop(tmp_path, 0)
    assert readpath.flop_state(plan)["held_enable_flop"] == 0
    extras.check_start(waves, plan, 0.0, VDD, "at the operating point")

    extras, plan, waves = one_flop(tmp_path, 1)
    with pytest.raises(rates.RateError, match=r"at the operating point, 2 flop nodes are off .*held_enable_flop net5 at 1\.2"):
        extras.check_start(waves, plan, 0.0, VDD, "at the operating point")


# flops of a window, as the cycles before it leave them

def test_window_after_a_write_starts_with_the_held_enable_high():
    plan = rates.read_plan([13, 9])
    first = len(rates.WALK)
    assert plan.cycles[first].wa == 13 and rates.vote(plan.cycles[first].we)
    state = readpath.flop_state(plan.window(first + 1, first + 4))
    assert state["held_enable_flop"] == 1 and state["hit_flop"] == 0
    assert [state[f"held_address{bit}"] for bit in range(4)] == [1, 0, 1, 1]
    assert sum(state[f"held_data{bit}"] << bit for bit in range(8)) == ~rates.parity(13) & 0xFF
    # the write's own cycle read word 3 before the write
    assert sum(state[f"column{bit}_rd"] << bit for bit in range(8)) == rates.parity(3)


def test_window_after_a_hit_read_starts_with_hit_and_the_copy():
    plan = rates.read_plan([13, 9])
    state = readpath.flop_state(plan.window(len(rates.WALK) + 2, len(rates.WALK) + 4))
    assert state["hit_flop"] == 1
    assert sum(state[f"copy{bit}"] << bit for bit in range(8)) == ~rates.parity(13) & 0xFF
    assert sum(state[f"column{bit}_rd"] << bit for bit in range(8)) == ~rates.parity(13) & 0xFF


def test_whole_sequence_starts_after_idle_cycles():
    plan = rates.read_plan([13, 9])
    state = readpath.flop_state(plan)
    assert state["held_enable_flop"] == 0 and state["hit_flop"] == 0
    assert sorted(state) == readpath.FLOPS


def test_rate_bench_without_an_access_report_fails(tmp_path):
    with pytest.raises(rates.RateError, match="no access report"):
        readpath.garf_parts(None, ROUTED, tmp_path / "access.txt")


def test_words_of_the_access_report(tmp_path):
    path = tmp_path / "access.txt"
    lines = ACCESS.read_text().splitlines() + [f"word {word} {1.4 + word / 1000:.4f}" for word in range(16)]
    path.write_text("\n".join(lines) + "\n")
    assert readpath.read_words(path)[15] == pytest.approx(1.415)
    assert len(readpath.read_access(path)) == 8
    for old, new in (("word 15 1.4150", ""), ("word 15 1.4150", "word 15 nan"), ("word 15 1.4150", "word 14 1.5")):
        path.write_text("\n".join(lines).replace(old, new) + "\n")
        with pytest.raises(ReadPathError, match="word"):
            readpath.read_words(path)
