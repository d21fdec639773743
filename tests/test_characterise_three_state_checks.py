"""garbuf_1's enable and disable arcs against plain ngspice decks, and its off-state capacitance against an AC run."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from gadrix.characterise.arcs import Results, off_capacitance
from gadrix.characterise.bench import Bench
from gadrix.characterise.cells import load_spec
from gadrix.characterise.corners import corner
from gadrix.liberty import read_liberty

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
TYPICAL = "typ_1p20V_25C"
NETLIST = ROOT / "build" / "extracted" / "garbuf_1.spice"
LIBERTY = ROOT / "build" / "lib" / f"gadrix_{TYPICAL}.lib"
VDD = 1.2
SLEW = 0.1
LOAD = 0.005
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def ports() -> list[str]:
    for line in NETLIST.read_text().splitlines():
        if line.lower().startswith(".subckt garbuf_1 "):
            return line.split()[2:]
    raise AssertionError(f"{NETLIST} has no .subckt garbuf_1")


def instance() -> str:
    nodes = {"A": "a", "E": "e", "Z": "z", "VDD": "vdd", "VSS": "0"}
    return "Xdut " + " ".join(nodes[port] for port in ports()) + " garbuf_1"


def simulate(folder: Path, body: list[str], figures: list[str]) -> dict[str, float]:
    """Run one deck with the kit's typical models and return the figures that its control block prints."""
    assert NETLIST.is_file() and LIBERTY.is_file(), "run make views first"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text() + "\nset num_threads=1\n")
    deck = ["* garbuf_1 second simulation", f".lib {KIT / 'models' / 'cornerMOSlv.lib'} mos_tt",
            f'.include "{NETLIST}"', ".temp 25", f"Vdd vdd 0 {VDD}", instance(), *body, ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    values = {name.lower(): float(value) for name, value in PRINTED.findall(log)}
    missing = [name for name in figures if name not in values]
    assert result.returncode == 0 and not missing, log[-2000:]
    return {name: values[name] for name in figures}


def table_entry(timing_type: str, table: str) -> float:
    """Entry of garbuf_1's typical table at input slew 0.1 ns and load 5 fF, in ns."""
    pin = read_liberty(LIBERTY).cell("garbuf_1").pin("Z")
    timing = [timing for timing in pin.timings()
              if timing.get("related_pin") == "E" and timing.get("timing_type") == timing_type][0]
    found = timing.table(table)
    return found.values[found.index_1.index(SLEW)][found.index_2.index(LOAD)]


# enable: Z held at the other rail through a switch that opens before E moves, then E ramps up

def enable_deck(rising: bool) -> list[str]:
    ramp = SLEW / 0.6
    sense = "RISE" if rising else "FALL"
    low, high = (0.2 * VDD, 0.8 * VDD) if rising else (0.8 * VDD, 0.2 * VDD)
    return [
        f"Va a 0 {0 if rising else VDD}",
        f"Ve e 0 pwl(0 0 0.5n 0 {0.5 + ramp:.6f}n {VDD})",
        f"Vrail rail 0 {0 if rising else VDD}",
        "Vopen open 0 pwl(0 1 0.3n 1 0.31n 0)",
        "Shold z rail open 0 hold",
        ".model hold sw vt=0.5 vh=0.1 ron=10 roff=1e15",
        f"Cline z 0 {LOAD}p",
        ".control",
        "tran 1p 2n",
        f"meas tran enable trig v(e) val={VDD / 2} rise=1 targ v(z) val={VDD / 2} {sense}=1",
        f"meas tran transition trig v(z) val={low} {sense}=1 targ v(z) val={high} {sense}=1",
        ".endc",
    ]


@pytest.mark.parametrize("rising", [True, False])
def test_enable_arc_against_a_plain_deck(tmp_path, rising):
    """The rising output goes through the enable inverter and is about 50% slower than the falling one, so a
    3% bound tells the edges apart."""
    found = simulate(tmp_path, enable_deck(rising), ["enable", "transition"])
    edge, other = ("rise", "fall") if rising else ("fall", "rise")

    delay = table_entry("three_state_enable", f"cell_{edge}")
    assert found["enable"] * 1e9 == pytest.approx(delay, rel=0.03, abs=0.001)
    assert found["transition"] * 1e9 == pytest.approx(table_entry("three_state_enable", f"{edge}_transition"),
                                                      rel=0.03, abs=0.001)
    swapped = table_entry("three_state_enable", f"cell_{other}")
    assert found["enable"] * 1e9 != pytest.approx(swapped, rel=0.03, abs=0.001)


# disable: Z held at half the supply, E ramps down, and the driver's current falls past 10% for the last time

def disable_deck(pulling_high: bool) -> list[str]:
    ramp = SLEW / 0.6
    return [
        f"Va a 0 {0 if pulling_high else VDD}",
        f"Ve e 0 pwl(0 {VDD} 0.5n {VDD} {0.5 + ramp:.6f}n 0)",
        f"Vline z 0 {VDD / 2}",
        ".control",
        "tran 1p 1.5n",
        "meas tran enabled find i(vline) at=0.4n",
        "let limit = 0.1 * enabled",
        "meas tran released when i(vline)=$&limit cross=last",
        f"meas tran middle when v(e)={VDD / 2} fall=1",
        "let disable = released - middle",
        "print enabled disable",
        ".endc",
    ]


@pytest.mark.parametrize("pulling_high", [True, False])
def test_disable_arc_against_a_plain_deck(tmp_path, pulling_high):
    """A driver pulling high lets go only once the enable inverter has turned its PMOS off, tens of ps after one
    pulling low, so the two tables cannot be swapped unnoticed."""
    found = simulate(tmp_path, disable_deck(pulling_high), ["enabled", "disable"])
    # 1 to Z is the falling disable, 0 to Z the rising one
    edge, other = ("fall", "rise") if pulling_high else ("rise", "fall")

    assert (found["enabled"] > 0) == pulling_high
    assert found["disable"] * 1e9 == pytest.approx(table_entry("three_state_disable", f"cell_{edge}"),
                                                   rel=0.03, abs=0.002)
    swapped = table_entry("three_state_disable", f"cell_{other}")
    assert found["disable"] * 1e9 != pytest.approx(swapped, rel=0.03, abs=0.002)


# off-state capacitance: charge over a ramp of the line against the imaginary part of an AC current

def ac_capacitance(folder: Path, data: int) -> float:
    frequency = 1e8
    body = [f"Va a 0 {data * VDD}", "Ve e 0 0", f"Vline z 0 dc {VDD / 2} ac 1", ".control",
            f"ac lin 1 {frequency:g} {frequency:g}",
            f"let capacitance = abs(imag(i(vline))) / (2 * pi * {frequency:g})", "print capacitance", ".endc"]
    return simulate(folder, body, ["capacitance"])["capacitance"]


def test_off_capacitance_against_an_ac_run(tmp_path):
    spec = load_spec(ROOT / "cells" / "garbuf_1" / "characterise.toml", "garbuf_1")
    assert NETLIST.is_file() and LIBERTY.is_file(), "run make views first"
    bench = Bench("garbuf_1", corner(TYPICAL, ROOT / "signoff" / "gadrix.limits.toml"), NETLIST, tmp_path / "work",
                  spec.inputs, {}, workers=2)
    results = Results()
    off_capacitance(bench, spec, results)

    for data, condition in ((0, "!A"), (1, "A")):
        ac = ac_capacitance(tmp_path / f"ac_{data}", data)
        charge = results.off_capacitances["Z"][condition]
        for value in (charge.rise, charge.fall):
            assert value * 1e-12 == pytest.approx(ac, rel=0.10), (condition, value, ac)

    # the committed figure is the larger of the two levels and edges
    pin = read_liberty(LIBERTY).cell("garbuf_1").pin("Z")
    assert float(pin.get("capacitance")) == pytest.approx(results.capacitances["Z"].value, rel=0.01)
    assert not math.isclose(results.capacitances["Z"].value, 0.0)
