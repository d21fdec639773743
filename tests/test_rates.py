"""Rate bench of the extracted baseline block."""

from pathlib import Path

import numpy as np
import pytest

from gadrix import rates
from references import committed_rates
from gadrix.characterise.ngspice import NgspiceError, Waves, read_point
from gadrix.rates import (STORAGE, WALK, Access, Block, Paths, RateError, edge, model,
                          read_plan, write_plan)

CASES = Path(__file__).parent / "cases" / "rates"
NETLIST = CASES / "block.spice"
PATHS = CASES / "paths.txt"
TOP = "garf16x8_flops"
VDD = 1.2
PERIOD = 700e-12
WRITTEN = [9, 2, 11, 4]
TYPICAL = "typ_1p20V_25C"


def volts(value, vdd=VDD):
    return [vdd * ((value >> bit) & 1) for bit in range(8)]


def storage_levels(words, vdd=VDD):
    return {(word, bit): level for word, value in enumerate(words) for bit, level in enumerate(volts(value, vdd))}


def held_copy(cycle):
    """Index of the WE copy held against the other two, None when all three agree."""
    odd = cycle.we if not rates.vote(cycle.we) else ~cycle.we & 0b111
    assert odd in (0, 1, 2, 4)
    return None if odd == 0 else odd.bit_length() - 1


def threshold(least):
    def judge(periods):
        return [period >= least for period in periods]

    return judge


def limited(judge, calls):
    count = 0

    def bounded(periods):
        nonlocal count
        count += 1
        if count > calls:
            raise RuntimeError(f"the search is still going after {calls} rounds, trying {periods}")
        return judge(periods)

    return bounded


def variant(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# write sequence

def test_write_plan_has_each_kind_with_each_copy_held():
    plan = write_plan()
    assert len(plan.cycles) == 12
    assert plan.check_words and not plan.reads and not plan.tail

    kinds = []
    for index, cycle in enumerate(plan.cycles):
        if not rates.vote(cycle.we):
            kind = "idle"
        elif index and rates.vote(plan.cycles[index - 1].we) and cycle.wd == ~plan.cycles[index - 1].wd & 0xFF:
            kind = "opposite"
        else:
            kind = "write"
        kinds.append((kind, held_copy(cycle)))
    assert sorted(kinds, key=str) == sorted(
        [(kind, held) for kind in ("idle", "write", "opposite") for held in (None, 0, 1, 2)], key=str)


def test_write_plan_data_and_addresses():
    plan = write_plan()
    addresses = [cycle.wa for cycle in plan.cycles]
    assert len(set(addresses)) == len(addresses)
    for cycle in plan.cycles:
        assert cycle.wd ^ plan.preload[cycle.wa] == 0xFF

    writes = [cycle for cycle in plan.cycles if rates.vote(cycle.we)]
    assert len(writes) == 8
    for first, second in zip(writes[0::2], writes[1::2]):
        assert first.wd ^ second.wd == 0xFF


def test_write_plan_model_keeps_idle_words():
    plan = write_plan()
    _, words = model(plan)
    for cycle in plan.cycles:
        expected = cycle.wd if rates.vote(cycle.we) else plan.preload[cycle.wa]
        assert words[cycle.wa] == expected
    untouched = set(range(16)) - {cycle.wa for cycle in plan.cycles}
    assert all(words[word] == plan.preload[word] for word in untouched)


# read sequence

def test_read_plan_walk_flips_every_rd_bit():
    plan = read_plan(WRITTEN)
    captured, _ = model(plan)
    assert plan.reads == list(range(len(plan.cycles)))
    assert plan.toggles == list(range(1, len(WALK)))

    moves = set()
    for cycle in plan.toggles:
        before, after = plan.cycles[cycle - 1].ra, plan.cycles[cycle].ra
        changed = before ^ after
        assert changed in (1, 2, 4, 8)
        moves.add((changed, "rise" if after & changed else "fall"))
        assert captured[cycle] ^ captured[cycle - 1] == 0xFF
    assert moves == {(1 << bit, sense) for bit in range(4) for sense in ("rise", "fall")}


def test_read_plan_reads_each_write_in_the_next_cycle():
    plan = read_plan(WRITTEN)
    captured, words = model(plan)
    for index, word in enumerate(WRITTEN):
        write = len(WALK) + index
        assert plan.cycles[write].we == 0b111 and plan.cycles[write].wa == word
        assert plan.cycles[write + 1].ra == word
        assert captured[write + 1] == words[word] == ~plan.preload[word] & 0xFF
    assert not rates.vote(plan.cycles[-1].we)


@pytest.mark.parametrize("written", [[3, 3], [16], [-1]])
def test_read_plan_refuses_bad_words(written):
    with pytest.raises(RateError, match="distinct word numbers"):
        read_plan(written)


# judging words and reads

def test_judge_words_exact_match_passes():
    plan = write_plan()
    _, words = model(plan)
    assert rates.judge_words(storage_levels(words), words, VDD) == []


def test_judge_words_write_that_did_not_land():
    plan = write_plan()
    _, words = model(plan)
    found = list(words)
    found[1] = plan.preload[1]
    problems = rates.judge_words(storage_levels(found), words, VDD)
    assert problems == [f"word 1 holds {plan.preload[1]:08b}, expected {words[1]:08b}"]


def test_judge_words_idle_word_that_changed():
    plan = write_plan()
    _, words = model(plan)
    idle = plan.cycles[0]
    assert not rates.vote(idle.we)
    found = list(words)
    found[idle.wa] = idle.wd
    problems = rates.judge_words(storage_levels(found), words, VDD)
    assert len(problems) == 1 and problems[0].startswith(f"word {idle.wa} holds")


def test_judge_words_write_lost_with_copy_zero_held_low():
    plan = write_plan()
    _, words = model(plan)
    held = [cycle for cycle in plan.cycles if rates.vote(cycle.we) and held_copy(cycle) == 0]
    assert [cycle.we for cycle in held] == [0b110, 0b110]
    found = list(words)
    found[held[0].wa] = plan.preload[held[0].wa]
    problems = rates.judge_words(storage_levels(found), words, VDD)
    assert len(problems) == 1 and problems[0].startswith(f"word {held[0].wa} holds")


def test_judge_words_mid_supply_reads_as_x():
    plan = write_plan()
    _, words = model(plan)
    found = storage_levels(words)
    found[(5, 3)] = VDD / 2
    problems = rates.judge_words(found, words, VDD)
    assert len(problems) == 1 and problems[0].startswith("word 5 holds")
    assert "x" in problems[0].split()[3]


def test_judge_words_missing_bit_raises():
    plan = write_plan()
    _, words = model(plan)
    found = storage_levels(words)
    del found[(7, 6)]
    with pytest.raises(RateError, match="word 7 bit 6"):
        rates.judge_words(found, words, VDD)


def test_judge_reads_stale_word_after_its_write():
    plan = read_plan(WRITTEN)
    captured, _ = model(plan)
    found = {cycle: volts(captured[cycle]) for cycle in plan.reads}
    assert rates.judge_reads(found, captured, plan.reads, VDD) == []

    after = len(WALK) + 1
    found[after] = volts(plan.preload[WRITTEN[0]])
    problems = rates.judge_reads(found, captured, plan.reads, VDD)
    assert problems == [f"cycle {after} read {plan.preload[WRITTEN[0]]:08b}, expected {captured[after]:08b}"]


def test_judge_reads_missing_cycle_raises():
    plan = read_plan(WRITTEN)
    captured, _ = model(plan)
    found = {cycle: volts(captured[cycle]) for cycle in plan.reads[:-1]}
    with pytest.raises(RateError, match=f"cycle {plan.reads[-1]}"):
        rates.judge_reads(found, captured, plan.reads, VDD)


# period search

@pytest.mark.parametrize("workers", [1, 4])
@pytest.mark.parametrize("first, second", [(500, 900), (900, 500)])
def test_search_finds_least_passing_period(first, second, workers):
    tried = []

    def judge(periods):
        tried.append(periods)
        return threshold(643)(periods)

    least, failing, trials = rates.search(judge, first, second, 2, workers)
    assert 643 <= least < 643 + 2
    assert least - failing == 2
    assert trials == sum(len(periods) for periods in tried)
    assert all(len(periods) <= max(2, workers) for periods in tried)


def test_search_first_round_fills_the_workers():
    tried = []

    def judge(periods):
        tried.append(periods)
        return threshold(643)(periods)

    rates.search(judge, 500, 900, 2, 4)
    # the bounds and two periods between them, then rounds of four inside what is left
    assert tried[0] == [500, 634, 766, 900]
    assert tried[1][0] > 500 and tried[1][-1] < 766 and len(tried[1]) == 4


@pytest.mark.parametrize("workers", [1, 4])
@pytest.mark.parametrize("least, message", [(400, "passes already at 500 ps"), (1000, "fails even at 900 ps")])
def test_search_needs_a_boundary_in_the_bracket(least, message, workers):
    with pytest.raises(RateError, match=message):
        rates.search(threshold(least), 500, 900, 2, workers)


def test_search_step_below_one_raises():
    with pytest.raises(RateError, match="at least 1 ps"):
        rates.search(threshold(643), 500, 900, 0)


def test_search_bracket_off_the_grid_ends():
    judge = limited(threshold(703), 50)
    try:
        least, failing, _ = rates.search(judge, 600, 703, 2)
    except RateError:
        return
    assert failing < 703 <= least and least - failing <= 2


# committed periods

def test_periods_round_trip(tmp_path):
    path = tmp_path / "periods.toml"
    found = {TYPICAL: {"read_period_ps": 804, "write_period_ps": 696, "read_fails_by_cycle": 9,
                       "write_fails_by_cycle": 4},
             "slow_1p08V_125C": {"read_period_ps": 1364, "write_period_ps": 1182, "read_fails_by_cycle": 3,
                                 "write_fails_by_cycle": 11}}
    rates.write_periods(path, found, 2, ["bracket 500 to 1500 ps"])
    assert rates.read_periods(path, TYPICAL) == (804, 696, 9, 4, 2)
    assert rates.read_periods(path, "slow_1p08V_125C") == (1364, 1182, 3, 11, 2)


def test_periods_step_past_the_limit_fails():
    with pytest.raises(RateError, match="step_ps = 3"):
        rates.read_periods(CASES / "periods_step3.toml", TYPICAL)


@pytest.mark.parametrize("name, corner, message", [
    ("periods_step3.toml", "nokit", "read_period_ps, write_period_ps, .* for nokit"),
    ("periods_garbled.toml", TYPICAL, "periods_garbled.toml"),
    ("periods_none.toml", TYPICAL, "no committed periods"),
])
def test_periods_unreadable_fail(name, corner, message):
    with pytest.raises(RateError, match=message):
        rates.read_periods(CASES / name, corner)


# OpenSTA path report

def test_read_paths():
    paths = rates.read_paths(PATHS)
    assert paths.d_nets[3] == "selected[3]"
    assert paths.clock_nets[7] == "clknet_5_17_0_CLK"
    assert len(paths.access) == 64
    assert paths.periods == {"read": 0.7554, "read_after_write": 0.8025, "write": 0.6951}
    assert paths.worst_access(1) == [Access(3, 7, "rise", 0.744)]
    assert paths.worst_words(4) == [9, 2, 11, 4]


@pytest.mark.parametrize("old, new, message", [
    ("period write 0.6951\n", "", "needs the read, read_after_write and write periods"),
    ("word 5 0.8711", "word 5 0.87l1", r"paths.txt:\d+: unreadable line"),
    ("access RA[2] RD[4] fall", "access RA[2] RD[4] drop", "unreadable line"),
    ("word 15 0.8933\n", "", "needs 8 registers"),
])
def test_read_paths_broken_report_fails(tmp_path, old, new, message):
    with pytest.raises(RateError, match=message):
        rates.read_paths(variant(tmp_path, PATHS, old, new))


def test_read_paths_missing_report_fails(tmp_path):
    with pytest.raises(RateError, match="no path report"):
        rates.read_paths(tmp_path / "paths.txt")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_paths_and_words_either_order(order):
    access = [Access(0, 0, "rise", 0.81), Access(2, 5, "fall", 0.93), Access(1, 3, "rise", 0.87)][::order]
    words = dict(list({4: 0.88, 12: 0.95, 7: 0.91}.items())[::order])
    paths = Paths({}, {}, access, words)
    assert paths.worst_access(2) == [Access(2, 5, "fall", 0.93), Access(1, 3, "rise", 0.87)]
    assert paths.worst_words(2) == [12, 7]


# netlist

def test_plain_names():
    assert rates.plain("words[3].data[2]") == "words_3__data_2_"
    assert rates.plain("a_6762_24312#") == "a_6762_24312_"
    assert rates.plain("clknet_5_26_0_CLK") == "clknet_5_26_0_CLK"


def test_plain_netlist_renames_nets_only():
    lines = rates.plain_netlist(rates.read_block(NETLIST, TOP)).splitlines()
    assert lines[0] == "* NGSPICE file created from garf16x8_flops.ext - technology: ihp-sg13g2"
    assert lines[2].startswith(".subckt garf16x8_flops CLK RA_0_ RA_1_ ")
    assert lines[3] == "+ RD_6_ RD_7_ VDD VSS WA_0_ WA_1_ WA_2_ WA_3_ WD_0_ WD_1_ WD_2_ WD_3_ WD_4_ WD_5_"
    # the device's nets come in name order, drain and source swapped with their areas
    assert ("X0 VDD a_6762_24312_ words_0__data_0_ VDD sg13_lv_pmos w=1.12e-06 l=1.3e-07 "
            "ad=2.128e-13 as=3.808e-13 pd=1.5e-06 ps=2.92e-06 m=1 pre_layout=0") in lines
    assert not any("[" in line or "#" in line for line in lines[2:])


def test_fingers_join_with_their_totals_kept():
    lines = ["X1 a g b VSS sg13_lv_nmos ad=0.2p pd=1u as=0.1p ps=2u w=0.74u l=0.13u pre_layout=0",
             "X2 b g a VSS sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.74u l=0.13u pre_layout=0",
             "X3 a g b VSS sg13_lv_nmos ad=0.2p pd=1u as=0.1p ps=2u w=1u l=0.13u pre_layout=0"]
    joined = rates.merged(lines)
    # drain a: areas 0.2p and 0.4p (X2 swapped), so the mean is 0.3p; source b: 0.1p and 0.3p, mean 0.2p
    assert joined[0] == ("X1 a g b VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07 ad=3e-13 as=2e-13 pd=2.5e-06 "
                         "ps=2.5e-06 m=2 pre_layout=0")
    assert joined[1].endswith(" w=1e-06 l=1.3e-07 ad=2e-13 as=1e-13 pd=1e-06 ps=2e-06 m=1 pre_layout=0")


def test_fingers_with_odd_parameters_fail():
    with pytest.raises(RateError, match="unreadable device parameter nf=2"):
        rates.merged(["X1 a g b VSS sg13_lv_nmos ad=0.2p pd=1u as=0.1p ps=2u w=0.74u l=0.13u nf=2 pre_layout=0"])
    with pytest.raises(RateError, match="unexpected device parameters"):
        rates.merged(["X1 a g b VSS sg13_lv_nmos ad=0.2p pd=1u as=0.1p w=0.74u l=0.13u pre_layout=0"])
    with pytest.raises(RateError, match="unreadable device parameter"):
        rates.merged(["X1 a g b VSS sg13_lv_nmos ad=0.2p pd=1u as=0.1p ps=2u w=0.74e-6 l=0.13u pre_layout=0"])
    # without pre_layout=0 the models would add their own overlap to the extracted capacitance
    with pytest.raises(RateError, match="must set pre_layout=0"):
        rates.merged(["X1 a g b VSS sg13_lv_nmos ad=0.2p pd=1u as=0.1p ps=2u w=0.74u l=0.13u"])


def test_plain_netlist_keeps_capacitor_values():
    lines = rates.plain_netlist(rates.read_block(NETLIST, TOP)).splitlines()
    assert "C1 RA_0_ a_6762_24312_ 0.00734f" in lines
    assert "C0 CLK VSS 4.487f" in lines


def test_plain_netlist_colliding_nets_fail(tmp_path):
    block = rates.read_block(variant(tmp_path, NETLIST, "a_6570_24336#", "RA_0_"), TOP)
    with pytest.raises(RateError, match="would both be RA_0_"):
        rates.plain_netlist(block)


def test_read_block():
    block = rates.read_block(NETLIST, TOP)
    assert sorted(block.ports) == sorted(rates.wanted_ports())
    assert block.transistors == 10
    assert {"words[0].data[0]", "a_6570_24336#", "RA[0]"} <= block.nets
    assert ("a_6762_24312#", "a_6570_24336#", "VDD", "p") in block.devices


def test_inverter_input_follows_both_inverters():
    block = rates.read_block(NETLIST, TOP)
    middle = rates.inverter_input(block, "words[0].data[0]")
    assert middle == "a_6762_24312#"
    assert rates.inverter_input(block, middle) == "a_6570_24336#"


@pytest.mark.parametrize("net, message", [
    ("_042_", r"gates \[\], devices \[\]"),
    ("_235_", r"gates \['WE\[0\]', 'WE\[1\]'\]"),
])
def test_inverter_input_refuses_other_drivers(net, message):
    with pytest.raises(RateError, match=message):
        rates.inverter_input(rates.read_block(NETLIST, TOP), net)


@pytest.mark.parametrize("old, new, message", [
    (" WE[2]\n", "\n", r"missing \['WE\[2\]'\]"),
    (" WE[2]\n", " WE[2] WE[3]\n", r"unexpected \['WE\[3\]'\]"),
])
def test_read_block_ports_must_match(tmp_path, old, new, message):
    with pytest.raises(RateError, match=message):
        rates.read_block(variant(tmp_path, NETLIST, old, new), TOP)


def test_read_block_missing_netlist_fails(tmp_path):
    with pytest.raises(NgspiceError, match="no such netlist"):
        rates.read_block(tmp_path / "garf16x8_flops.spice", TOP)


def storage_block(skip=None, nand=None):
    devices = []
    for word in range(16):
        for bit in range(8):
            if (word, bit) == skip:
                continue
            q, middle, slave = STORAGE.format(word=word, bit=bit), f"middle_{word}_{bit}", f"slave_{word}_{bit}"
            devices += [(q, middle, "VDD", "p"), (q, "WE[0]" if (word, bit) == nand else middle, "VSS", "n"),
                        (middle, slave, "VDD", "p"), ("VSS", slave, middle, "n")]
    nets = {net for device in devices for net in device[:3]}
    return Block(TOP, rates.wanted_ports(), "", nets, devices)


def test_storage_nodes_of_every_bit():
    found = rates.storage_nodes(storage_block())
    assert len(found) == 128
    assert found[(13, 6)] == rates.Stored("words[13].data[6]", (("slave_13_6", False),))


@pytest.mark.parametrize("skip, nand, message", [
    ((4, 2), None, r"no storage net words\[4\].data\[2\]"),
    (None, (9, 0), r"words\[9\].data\[0\] is not driven by one inverter"),
])
def test_storage_nodes_fail(skip, nand, message):
    with pytest.raises(RateError, match=message):
        rates.storage_nodes(storage_block(skip, nand))


# area

def test_cell_area_leaves_fill_out():
    # two buf_1, a dfrbpq_1 and a tiehi: 3.78 x (1.92 + 1.92 + 12.96 + 1.92) = 70.7616
    assert rates.cell_area(CASES / "cells.v", [CASES / "cells.lef"]) == pytest.approx(70.7616)


def test_cell_area_unknown_cell_fails(tmp_path):
    verilog = variant(tmp_path, CASES / "cells.v", "sg13g2_buf_1 output2", "sg13g2_inv_1 output2")
    with pytest.raises(RateError, match="no LEF size for sg13g2_inv_1"):
        rates.cell_area(verilog, [CASES / "cells.lef"])


def test_cell_area_missing_lef_fails(tmp_path):
    with pytest.raises(RateError, match="no such LEF"):
        rates.cell_area(CASES / "cells.v", [tmp_path / "cells.lef"])


# clock charge

def test_clock_charge_against_hand_arithmetic():
    time = np.array([0.0, 0.5e-9, 1.0e-9, 2.0e-9])
    current = np.full(4, -1e-6)
    # 1 uA for 1 ns is 1e-15 C, and 1e-15 C / 1.2 V = 0.8333 fF
    assert rates.clock_charge_ff(time, current, 0.25e-9, 1.25e-9, 1.2) == pytest.approx(0.8333, abs=1e-4)


def test_clock_charge_sign_follows_ngspice():
    time = np.array([0.0, 1.0e-9, 2.0e-9])
    delivering = rates.clock_charge_ff(time, np.full(3, -2e-6), 0.0, 2.0e-9, 1.0)
    absorbing = rates.clock_charge_ff(time, np.full(3, 2e-6), 0.0, 2.0e-9, 1.0)
    assert delivering == pytest.approx(4.0)
    assert absorbing == pytest.approx(-4.0)


@pytest.mark.parametrize("start, stop", [(-0.1e-9, 1.0e-9), (1.0e-9, 2.1e-9), (1.5e-9, 1.0e-9)])
def test_clock_charge_window_outside_run_fails(start, stop):
    time = np.array([0.0, 1.0e-9, 2.0e-9])
    with pytest.raises(RateError, match="is not inside the run"):
        rates.clock_charge_ff(time, np.full(3, -1e-6), start, stop, 1.2)


# access on synthetic waveforms

def walk_waves(d_moves, drop=()):
    """RA as the read plan drives it, and D of RD[0] making the given (time, level) moves."""
    plan = read_plan(WRITTEN)
    time = np.arange(0.0, rates.stop_time(plan, PERIOD), 1e-12)
    vectors = {}
    for index in range(4):
        points = rates.input_wave(plan, "RA", index, PERIOD, VDD)
        vectors[f"v(ra{index})"] = np.interp(time, points[0::2], points[1::2])
    points = rates.ramps(0, d_moves, VDD)
    vectors["v(xblock.selected_0_)"] = np.interp(time, points[0::2], points[1::2])
    # the RD[0] register's clock, INSERTION after the port's
    points = rates.ramps(0, [(edge(index, PERIOD) + INSERTION + shift, level) for index in range(rates.clock_edges(plan))
                             for shift, level in ((0, 1), (PERIOD / 2, 0))], VDD)
    vectors["v(xblock.clknet_5_10_0_clk)"] = np.interp(time, points[0::2], points[1::2])
    for name in drop:
        del vectors[name]
    return plan, Waves(time, vectors)


PATH = Access(0, 0, "rise", 0.744)
INSERTION = 0.4e-9
REPORT = Paths({0: "selected[0]"}, {0: "clknet_5_10_0_CLK"}, [PATH], {})


def test_crossings_interpolate_and_keep_the_window():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.2, 1.2, 0.0])
    assert rates.crossings(time, values, 0.6, 0.0, 3.0) == [(0.5, "rise"), (2.5, "fall")]
    assert rates.crossings(time, values, 0.3, 1.0, 3.0) == [(2.75, "fall")]


def rises_at_one_and_seven(first, second):
    """D of RD[0] up after edge 1 and edge 7, the walk's two steps of RA[0] that take RD[0] up, and down between."""
    return [(edge(1, PERIOD) + first, 1), (edge(4, PERIOD), 0), (edge(7, PERIOD) + second, 1)]


@pytest.mark.parametrize("first, second", [(300e-12, 250e-12), (250e-12, 300e-12)])
def test_access_delay_is_the_worst_of_the_steps(first, second):
    plan, waves = walk_waves(rises_at_one_and_seven(first, second))
    measured = rates.access_delays(waves, plan, REPORT, PERIOD, VDD, 1)
    assert len(measured) == 1 and measured[0][0] == PATH
    assert measured[0][1] == pytest.approx(300e-12, abs=1e-15)


@pytest.mark.parametrize("moves", [[], [(edge(1, PERIOD) + 300e-12, 1), (edge(1, PERIOD) + 400e-12, 0)],
                                   [(edge(1, PERIOD) + 300e-12, 1)]])
def test_access_delay_d_that_does_not_settle_raises(moves):
    plan, waves = walk_waves(moves)
    with pytest.raises(RateError, match=r"D of RD\[0\] does not settle with a rise"):
        rates.access_delays(waves, plan, REPORT, PERIOD, VDD, 1)


def test_access_window_ends_where_the_register_clock_rises():
    # D may settle after RA has moved for the next step at edge 2, up to the RD register's clock for the capture
    late = PERIOD + INSERTION - 10e-12
    plan, waves = walk_waves(rises_at_one_and_seven(late, 300e-12))
    measured = rates.access_delays(waves, plan, REPORT, PERIOD, VDD, 1)
    assert measured[0][1] == pytest.approx(late, abs=2e-15)

    plan, waves = walk_waves(rises_at_one_and_seven(late + 20e-12, 300e-12))
    with pytest.raises(RateError, match="does not settle"):
        rates.access_delays(waves, plan, REPORT, PERIOD, VDD, 1)


# missing and garbled simulator output

def test_missing_vector_fails():
    plan, waves = walk_waves(rises_at_one_and_seven(300e-12, 300e-12), drop=["v(ra0)"])
    with pytest.raises(NgspiceError, match=r"no vector v\(ra0\)"):
        rates.access_delays(waves, plan, REPORT, PERIOD, VDD, 1)


def test_garbled_waves_fail():
    with pytest.raises(NgspiceError, match="unreadable number"):
        read_point(CASES / "garbled_waves.txt", ["v(clk)"], 2e-10)


# prefix one step below

def test_prefix_keeps_the_first_cycles_and_their_checks():
    plan = rates.read_plan([5, 10])
    part = plan.prefix(6)
    assert part.cycles == plan.cycles[:6]
    assert part.reads == [0, 1, 2, 3, 4, 5] and part.toggles == [1, 2, 3, 4, 5]
    assert part.preload == plan.preload and part.name == "read6"
    with pytest.raises(RateError, match="must lie in cycles 0 to 19"):
        plan.prefix(20)


def test_window_starts_on_the_words_that_earlier_cycles_leave():
    plan = rates.read_plan([5, 10])
    part = plan.window(14, 18)
    assert part.cycles == plan.cycles[14:18] and part.name == "read14to18"
    assert part.reads == [0, 1, 2, 3] and part.toggles == []
    # cycle 15 writes word 5 with the complement of its preload, so the window's read of word 5 returns it
    _, words = rates.model(plan.prefix(14))
    assert part.preload == words
    captured, _ = rates.model(part)
    assert captured == rates.model(plan)[0][14:18]
    assert part.before == plan.cycles[:14] and part.last_read == rates.model(plan)[0][13]
    with pytest.raises(RateError, match="must lie in cycles 0 to 19"):
        plan.window(16, 20)


def test_write_window_is_judged_on_the_words_it_leaves():
    plan = rates.write_plan()
    part = plan.window(5, 9)
    assert part.check_words and rates.model(part)[1] == rates.model(plan.prefix(9))[1]


def test_first_bad_read_is_the_earliest_wrong_cycle():
    plan = rates.read_plan([5, 10])
    captured, _ = rates.model(plan)
    found = {cycle: [1.2 * ((captured[cycle] >> bit) & 1) for bit in range(8)] for cycle in plan.reads}
    assert rates.first_bad_read(found, captured, plan.reads, 1.2) is None
    found[7][0] = 0.6
    found[3][2] = 1.2 - found[3][2]
    assert rates.first_bad_read(found, captured, plan.reads, 1.2) == 3


def test_first_bad_write_names_the_cycle_that_addressed_the_word():
    plan = rates.write_plan()
    _, words = rates.model(plan)
    found = {(word, bit): 1.2 * ((words[word] >> bit) & 1) for word in range(16) for bit in range(8)}
    assert rates.first_bad_write(found, words, plan, 1.2) is None
    found[(7, 3)] = 1.2 - found[(7, 3)]
    found[(10, 0)] = 1.2 - found[(10, 0)]
    assert rates.first_bad_write(found, words, plan, 1.2) == 7
    # a word that no cycle addresses counts at the last cycle
    found = {(word, bit): 1.2 * ((words[word] >> bit) & 1) for word in range(16) for bit in range(8)}
    found[(14, 1)] = 1.2 - found[(14, 1)]
    assert rates.first_bad_write(found, words, plan, 1.2) == 11


# quiet tail of the write run

def test_tail_reloads_with_the_clock_down_and_measures_the_second_quiet_cycle():
    plan = rates.write_plan(tail=True)
    period = 0.8e-9
    times = rates.tail_times(plan, period)
    last_fall = rates.edge(len(plan.cycles), period) + period / 2
    assert times.reloads[0][0] > rates.check_time(plan, period) > last_fall + 0.6e-9
    assert len(times.edges) == 6
    assert times.windows[0] == pytest.approx((times.edges[1], times.edges[2]))
    assert times.windows[1] == pytest.approx((times.edges[4], times.edges[5]))
    # the second reload waits CLOCK_DOWN after the last quiet cycle's fall
    assert times.reloads[1][0] == pytest.approx(times.edges[2] + period / 2 + rates.CLOCK_DOWN)
    assert rates.stop_time(plan, period) == pytest.approx(times.windows[1][1])


def test_tail_adds_a_zeros_and_a_ones_switch_to_each_slave_node():
    block = rates.read_block(NETLIST, TOP)
    storage = {(0, 0): rates.Stored("words[0].data[0]", (("a_6570_24336#", False),))}
    preload = [0x01] + [0] * 15
    plain = rates.plain_netlist(block)
    text = rates.preloaded(plain, storage, preload, tail=True)
    assert "Spreload_0_0_0 a_6570_24336_ VDD preload_hold 0 gadrix_preload" in text
    assert "Sreload_zeros_0_0_0 a_6570_24336_ VSS reload_zeros 0 gadrix_preload" in text
    assert "Sreload_ones_0_0_0 a_6570_24336_ VDD reload_ones 0 gadrix_preload" in text
    assert "Sreload_" not in rates.preloaded(plain, storage, preload)


# the run in CI, with the simulations stood in for

def ci_run(tmp_path, monkeypatch, verdicts):
    """main() on committed periods, with each run's pass or fail taken from verdicts by its sequence name."""
    monkeypatch.setattr(rates, "read_block", lambda netlist, top: Block(top, [], "", set(), [("a", "b", "c", "n")]))
    monkeypatch.setattr(rates, "storage_nodes", lambda block: {})
    monkeypatch.setattr(rates, "plain_netlist", lambda block: "")
    monkeypatch.setattr(rates, "cell_area", lambda verilog, lefs: 15000.0)
    ran = []

    def run(bench, kind, period_ps, cycles=None, access=True):
        plan = bench.plan(kind, cycles)
        ran.append((plan.name, period_ps))
        result = rates.Result(plan.name, period_ps, verdicts[plan.name], [] if verdicts[plan.name] else ["wrong"],
                              10.0, 5.0)
        assert access == (cycles is None)
        if plan.name == "read":
            result.access = [(Access(0, 2, "fall", 0.9), 0.85e-9)]
            result.clock_to_output = 0.4e-9
        if plan.tail:
            result.clock_ff = [8000.0, 8100.0]
        return result

    monkeypatch.setattr(rates.Bench, "run", run)
    periods = tmp_path / "periods.toml"
    rates.write_periods(periods, {TYPICAL: {"read_period_ps": 800, "write_period_ps": 750, "read_fails_by_cycle": 9,
                                            "write_fails_by_cycle": 4}}, 2, [])
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    cell = tmp_path / "cell.spice"
    cell.write_text("* cell\n")
    arguments = [str(NETLIST), "--paths", str(PATHS), "--routed", "routed.v", "--lef", "cells.lef", "--periods",
                 str(periods), "--header", str(header), "--cell-netlist", str(cell), "--work", str(tmp_path / "work"),
                 "--vdd", "1.2", "--corner", TYPICAL, "--summary", str(tmp_path / "summary"), "--workers", "1"]
    return rates.main(arguments), ran


def test_ci_runs_both_periods_and_the_prefixes_one_step_below(tmp_path, monkeypatch, capsys):
    verdicts = {"read": True, "read11": False, "write_quiet": True, "write6": False}
    status, ran = ci_run(tmp_path, monkeypatch, verdicts)
    assert status == 0
    assert ran == [("write_quiet", 750), ("read", 800), ("read11", 798), ("write6", 748)]
    printed = capsys.readouterr().out
    assert "flops_read_access_ns = 0.85\n" in printed and "flops_read_period_ns = 0.8\n" in printed
    assert "flops_clock_cap_fF = 8000\n" in printed and "flops_clock_cap_ones_fF = 8100\n" in printed
    summary = (tmp_path / "summary" / f"{TYPICAL}.toml").read_text()
    assert "problems = 0" in summary and "flops_write_period_ns = 0.75" in summary


@pytest.mark.parametrize("verdicts, message", [
    ({"read": False, "read11": False, "write_quiet": True, "write6": False}, "committed read period 800 ps no longer"),
    ({"read": True, "read11": True, "write_quiet": True, "write6": False}, "passes at 798 ps too"),
    ({"read": True, "read11": False, "write_quiet": False, "write6": False}, "committed write period 750 ps"),
    ({"read": True, "read11": False, "write_quiet": True, "write6": True}, "passes at 748 ps too"),
])
def test_ci_fails_on_a_stale_or_failing_period(tmp_path, monkeypatch, capsys, verdicts, message):
    status, _ = ci_run(tmp_path, monkeypatch, verdicts)
    assert status == 1
    assert message in capsys.readouterr().err
    assert "problems = 1" in (tmp_path / "summary" / f"{TYPICAL}.toml").read_text()


def test_run_one_step_below_starts_at_the_first_cycle():
    bench = rates.Bench([], "", Block(TOP, [], "", set(), []), {}, rates.read_paths(PATHS), 1.2, Path("."))
    assert rates.failing_window("read", 17, bench) == (0, 19)
    assert rates.failing_window("read", 7, bench) == (0, 9)
    assert rates.failing_window("write", 0, bench) == (0, 2)
    with pytest.raises(RateError, match="no cycle 19"):
        rates.failing_window("read", 19, bench)


# committed figures in CI

def test_committed_figures_print_when_the_hash_matches(tmp_path, capsys):
    path = committed_rates(tmp_path)
    assert rates.main([str(CASES / "block.spice"), "--reference", str(path), "--corner", "slow_1p08V_125C",
                       "--limits", str(CASES / "limits.toml")]) == 0
    out = capsys.readouterr().out
    assert "measured at 0123456789ab by `make baseline-rates` and are not simulated here" in out
    assert "flops_read_access_ns = 1.62\n" in out and "flops_write_period_ns = 1.182\n" in out


def test_committed_figures_fail_on_another_netlist(tmp_path, capsys):
    path = committed_rates(tmp_path)
    netlist = tmp_path / "block.spice"
    netlist.write_text((CASES / "block.spice").read_text().replace("C3 _235_ words[0].data[0] 0.43951f",
                                                                   "C3 _235_ words[0].data[0] 0.43952f"))
    assert rates.main([str(netlist), "--reference", str(path), "--corner", "typ_1p20V_25C",
                       "--limits", str(CASES / "limits.toml")]) == 1
    assert "measure again with `make baseline-rates`" in capsys.readouterr().err


def test_committed_figures_fail_without_the_corner(tmp_path, capsys):
    path = committed_rates(tmp_path, corners=("typ_1p20V_25C",))
    # the corner that signoff runs is there, but the reference must hold every locked corner
    assert rates.main([str(CASES / "block.spice"), "--reference", str(path), "--corner", "typ_1p20V_25C",
                       "--limits", str(CASES / "limits.toml")]) == 1
    assert "no figures for slow_1p08V_125C" in capsys.readouterr().err


def test_simulated_run_needs_its_inputs(capsys):
    with pytest.raises(SystemExit):
        rates.main([str(CASES / "block.spice"), "--corner", "typ_1p20V_25C"])
    assert "needs --routed, --lef, --periods, --paths or --access" in capsys.readouterr().err


@pytest.mark.parametrize("order", [0, 1])
def test_searches_merge_into_the_committed_periods_in_either_order(tmp_path, order):
    path = tmp_path / "periods.toml"
    rates.write_periods(path, {"slow_1p08V_125C": {"read_period_ps": 1300, "write_period_ps": 1200,
                                                   "read_fails_by_cycle": 11, "write_fails_by_cycle": 7}}, 2, [])
    searches = [{"read_period_ps": 786, "read_fails_by_cycle": 11}, {"write_period_ps": 760, "write_fails_by_cycle": 4}]
    for found in (searches if order == 0 else searches[::-1]):
        rates.merge_periods(path, "typ_1p20V_25C", found)
    assert rates.read_periods(path, "typ_1p20V_25C") == (786, 760, 11, 4, 2)
    assert rates.read_periods(path, "slow_1p08V_125C") == (1300, 1200, 11, 7, 2)


# read after a hit read (fifth review, F1)

def test_read_plan_ends_with_another_word_after_the_last_hit_read():
    plan = read_plan([13, 9])
    captured, words = model(plan)
    last, other = plan.cycles[-2], plan.cycles[-1]
    assert last.ra == 9 and not rates.vote(last.we) and plan.cycles[-3].wa == 9
    assert other.ra not in (13, 9) and not rates.vote(other.we)
    assert captured[-1] ^ captured[-2] == 0xFF
    assert captured[-1] == words[other.ra] == plan.preload[other.ra]


def test_other_word_skips_the_written_ones_and_keeps_the_parity():
    assert rates.other_word(9, [13, 9]) == 12
    assert rates.other_word(9, [12, 9]) == 3
    with pytest.raises(RateError, match="no word left to read after word 0"):
        rates.other_word(0, [5, 10, 3, 12, 6, 9])


# clock to output

def output_waves(delays, settle=True):
    """CLK rising at each edge, the registers' clock INSERTION later, and RD taking the read plan's captured bits
    the given delays after the registers' clock, 100 ps for a bit not given."""
    plan = read_plan(WRITTEN)
    captured, _ = model(plan)
    time = np.arange(0.0, rates.stop_time(plan, PERIOD), 1e-12)
    vectors = {}
    edges = range(rates.clock_edges(plan))
    points = rates.ramps(0, [(edge(index, PERIOD) + shift, level) for index in edges
                             for shift, level in ((0, 1), (PERIOD / 2, 0))], VDD)
    vectors["v(clk)"] = np.interp(time, points[0::2], points[1::2])
    points = rates.ramps(0, [(edge(index, PERIOD) + INSERTION + shift, level) for index in edges
                             for shift, level in ((0, 1), (PERIOD / 2, 0))], VDD)
    vectors["v(xblock.clk_r)"] = np.interp(time, points[0::2], points[1::2])
    for bit in range(8):
        moves = [(edge(cycle + 1, PERIOD) + INSERTION + delays.get(bit, 100e-12), (captured[cycle] >> bit) & 1)
                 for cycle in plan.reads]
        if not settle and bit == 0:
            moves = moves[:-1]
        points = rates.ramps((captured[0] >> bit) & 1, moves, VDD)
        vectors[f"v(rd{bit})"] = np.interp(time, points[0::2], points[1::2])
    paths = Paths({}, {bit: "clk_r" for bit in range(8)}, [], {})
    return plan, Waves(time, vectors), paths


@pytest.mark.parametrize("delays", [{0: 150e-12, 1: 120e-12}, {0: 120e-12, 1: 150e-12}])
def test_clock_to_output_is_the_worst_bit(delays):
    plan, waves, paths = output_waves(delays)
    assert rates.clock_to_output(waves, plan, paths, PERIOD, VDD) == pytest.approx(INSERTION + 150e-12, abs=2e-15)


def test_clock_to_output_of_an_rd_that_never_settles_fails():
    plan, waves, paths = output_waves({}, settle=False)
    with pytest.raises(RateError, match=r"RD\[0\] does not settle"):
        rates.clock_to_output(waves, plan, paths, PERIOD, VDD)


# ratios against the baseline

BASELINE = {"flops_read_access_ns": 0.9, "flops_read_period_ns": 0.78, "flops_write_period_ns": 0.758,
            "flops_period_step_ns": 0.002, "flops_area_um2": 15903.2, "flops_clock_cap_fF": 6842.0}
DESIGN = {"garf_read_access_ns": 0.6, "garf_read_period_ns": 0.7, "garf_write_period_ns": 0.65,
          "garf_area_um2": 9812.0, "garf_clock_cap_fF": 1500.0}


def test_ratios_against_hand_arithmetic():
    found = rates.ratios(DESIGN, BASELINE, "garf")
    assert found["read_access_ratio"] == pytest.approx(0.6 / 0.9)
    # the baseline's periods less one step
    assert found["read_period_ratio"] == pytest.approx(0.7 / 0.778)
    assert found["write_period_ratio"] == pytest.approx(0.65 / 0.756)
    assert found["area_ratio"] == pytest.approx(9812.0 / 15903.2)
    assert found["clock_cap_ratio"] == pytest.approx(1500.0 / 6842.0)
    assert found["read_rate_mhz"] == pytest.approx(1000 / 0.7)
    assert found["flops_write_rate_mhz"] == pytest.approx(1000 / 0.758)


@pytest.mark.parametrize("table, name", [("design", "garf_read_period_ns"), ("baseline", "flops_period_step_ns"),
                                         ("baseline", "flops_clock_cap_fF")])
def test_ratios_without_a_figure_fail(table, name):
    design, baseline = dict(DESIGN), dict(BASELINE)
    (design if table == "design" else baseline).pop(name)
    with pytest.raises(RateError, match=f"no positive {name}"):
        rates.ratios(design, baseline, "garf")
