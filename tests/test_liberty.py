"""Liberty reader on the small latch library and on the kit's typical corner."""

import os
import time
from pathlib import Path

import pytest

from gadrix.liberty import LibertyError, capacitance_unit_pf, parse_liberty, read_liberty, time_unit_ns

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "latch_small.lib"
GARBLED = CASES / "garbled_latch_small.lib"
KIT_LIBERTY = (
    Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
)


@pytest.fixture(scope="module")
def kit():
    assert KIT_LIBERTY.is_file(), f"kit Liberty {KIT_LIBERTY} is missing"
    start = time.perf_counter()
    library = read_liberty(KIT_LIBERTY)
    return library, time.perf_counter() - start


@pytest.fixture(scope="module")
def small():
    return read_liberty(SMALL)


def small_lines():
    return SMALL.read_text().splitlines(keepends=True)


def test_kit_latch_figures(kit):
    library, seconds = kit
    cell = library.cell("sg13g2_dlhq_1")
    timing = next(timing for timing in cell.pin("Q").timings() if timing.get("related_pin") == "D")
    table = timing.table("cell_rise")

    assert seconds < 5
    assert library.name == "sg13g2_stdcell_typ_1p20V_25C"
    assert cell.number("area") == 30.8448
    assert cell.pin("D").number("capacitance") == 0.00228262
    assert table.values[0][0] == 0.17648
    assert table.index_1 == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert table.index_2 == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    assert table.variables == ("input_net_transition", "total_output_net_capacitance")
    assert timing.get("timing_sense") == "positive_unate"
    assert cell.find("latch").args == ["IQ", "IQN"]
    assert cell.find("latch").get("data_in") == "D"


def test_kit_library_attributes(kit):
    library, _ = kit
    zero = library.find("wire_load", "Zero")

    assert time_unit_ns(library) == 1.0
    assert capacitance_unit_pf(library) == 1.0
    assert library.complex("capacitive_load_unit") == ["1", "pf"]
    assert zero.complex_attributes["fanout_length"] == [["1", "0.01"], ["5", "0.01"], ["20", "0.01"]]
    assert "sg13g2_dlhq_1" in [cell.name for cell in library.cells()]


def test_small_library_tree(small):
    cell = small.cell("lat_1")
    pin = cell.pin("Q")

    assert small.name == "latch_small"
    assert small.get("time_unit") == "1ns"
    assert [group.type for group in small.groups] == ["lu_table_template", "lu_table_template", "cell"]
    assert [pin.name for pin in cell.pins()] == ["D", "DN", "G", "Q"]
    assert cell.get("cell_footprint") == "lat"
    assert pin.get("function") == "IQ"
    assert [timing.get("timing_type") for timing in cell.pin("D").timings()] == ["setup_falling", "hold_falling"]
    assert cell.find("latch").get("enable") == "G"
    assert pin.line == 77
    assert pin.library is small


def test_small_tables(small):
    direct, edge = small.cell("lat_1").pin("Q").timings()
    explicit = direct.table("cell_rise")
    from_template = edge.table("cell_fall")

    assert explicit.values[1] == [0.0893, 0.0984, 0.116637, 0.1530, 0.2258]
    assert explicit.middle() == (0.116637, [("input_net_transition", 0.1), ("total_output_net_capacitance", 0.008)])
    assert from_template.index_1 == [0.02, 0.1, 0.4]
    assert from_template.index_2 == [0.002, 0.004, 0.008, 0.016, 0.032]
    assert from_template.middle()[0] == 0.121349
    assert direct.table("rise_transition") is None


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="absent_small.lib: file not found"):
        read_liberty(tmp_path / "absent_small.lib")


def test_unbalanced_brace():
    message = r"garbled_latch_small\.lib:129: end of file inside library \(latch_small\) opened at line 3"
    with pytest.raises(LibertyError, match=message):
        read_liberty(GARBLED)


@pytest.mark.parametrize("inserted, line, message", [
    ("  }\n", 131, "unexpected '}' outside any group"),
    ("    this line is not liberty\n", 27, "expected ':' or '\\(' after this"),
    ("    area : 1 capacitance : 2 ;\n", 27, "expected ';' after area : 1 capacitance"),
    ('    cell_footprint : "lat ;\n', 27, "string is not closed"),
    ("    index_1 (0.1 0.2) ;\n", 27, "expected ',' or '\\)' in index_1"),
    ("    values \\ 1 ;\n", 27, "backslash is not at the end of a line"),
])
def test_garbled_line(tmp_path, inserted, line, message):
    lines = small_lines()
    lines.insert(26, inserted)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("".join(lines))

    with pytest.raises(LibertyError, match=f"garbled.lib:{line}: {message}"):
        read_liberty(garbled)


def test_comment_not_closed(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(SMALL.read_text() + "/* trailing note\n")

    with pytest.raises(LibertyError, match="garbled.lib:131: comment is not closed"):
        read_liberty(garbled)


def test_bad_table(tmp_path):
    row = '"0.0893, 0.0984, 0.116637, 0.1530, 0.2258"'
    text = SMALL.read_text().replace(row, row.replace(", 0.2258", ""))
    short_row = tmp_path / "short_row.lib"
    short_row.write_text(text)
    timing = read_liberty(short_row).cell("lat_1").pin("Q").timings()[0]

    message = "short_row.lib:88: cell_rise: values should be 3 rows of 5, found rows of 5, 4, 5"
    with pytest.raises(LibertyError, match=message):
        timing.table("cell_rise")
    with pytest.raises(LibertyError, match="no cell lat_2"):
        read_liberty(short_row).cell("lat_2")


def test_loose_syntax():
    library = parse_liberty(
        'library (loose) {\n'
        '  time_unit : "1ps"\n'
        '  capacitive_load_unit (1, ff)\n'
        '  comment : "split \\\n'
        'string" ;\n'
        '  cell (bus_1) { pin (A[3:0]) { direction : input ; } }\n'
        '}\n',
        "loose.lib",
    )

    assert time_unit_ns(library) == 0.001
    assert capacitance_unit_pf(library) == 0.001
    assert library.get("comment") == "split string"
    assert library.cell("bus_1").pin("A[3:0]").get("direction") == "input"


def test_one_library_only():
    with pytest.raises(LibertyError, match="expected one library group"):
        parse_liberty("library (a) { }\nlibrary (b) { }\n", "two.lib")
    with pytest.raises(LibertyError, match="empty.lib:1: expected one library group"):
        parse_liberty("/* nothing */\n", "empty.lib")
