"""Read lines of garf16x8 driven by garbuf_1 and garbuf_2, and by sg13g2_ebufn_2 on the same wires."""

from __future__ import annotations

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gadrix.characterise import corners
from gadrix.characterise.arcs import ArcError, Results, off_capacitance
from gadrix.characterise.bench import Bench, subckt_ports
from gadrix.characterise.cells import CellSpec
from gadrix.characterise.corners import Corner, CornerError
from gadrix.characterise.ngspice import NgspiceError, Point, Waves, run_batch
from gadrix.characterise.waves import MeasureError, delay, level_at, slew
from gadrix.lef import LefError, macro_areas
from gadrix.liberty import LibertyError, capacitance_unit_pf, read_liberty

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
SETRC = "platforms/ihp-sg13g2/setRC.tcl"
# Column wires over the array run on Metal4, because gadice_1's Metal2 straps block vertical Metal2.
WIRE_LAYER = "Metal4"
LOCAL_UM = 15.0
OUTPUT_UM = 60.0
DRIVERS = 4
SEGMENTS = DRIVERS - 1
FLOP = "sg13g2_dfrbpq_1"
FLOP_PIN = "D"

SLEW = 0.1e-9
RAMP = SLEW / 0.6
EDGE = 0.3e-9
STOP = 2.5e-9
STEP = 5e-12
# a line that is not within this fraction of a rail before the edge, or at the end, fails the case
RAIL_MARGIN = 0.1

# the plan's read-path lines, in ns
PLAN = {
    "local_enable": {"typ_1p20V_25C": 0.14, "slow_1p08V_125C": 0.23},
    "output_data": {"typ_1p20V_25C": 0.15, "slow_1p08V_125C": 0.25},
}
LEVELS = (0, 1)
EDGES = ("rise", "fall")


class LineError(Exception):
    pass


@dataclass(frozen=True)
class Driver:
    cell: str
    data: str
    enable: str
    output: str
    active_low: bool
    inverting: bool

    def output_for(self, data: int) -> int:
        return 1 - data if self.inverting else data

    def data_for(self, output: int) -> int:
        return self.output_for(output)

    def enable_level(self, enabled: int) -> int:
        return 1 - enabled if self.active_low else enabled


GARBUF_1 = Driver("garbuf_1", "A", "E", "Z", active_low=False, inverting=True)
GARBUF_2 = Driver("garbuf_2", "A", "E", "Z", active_low=False, inverting=True)
EBUFN_2 = Driver("sg13g2_ebufn_2", "A", "TE_B", "Z", active_low=True, inverting=False)
OURS = (GARBUF_1, GARBUF_2)


@dataclass(frozen=True)
class Arrangement:
    """Who drives each line and whose idle copies sit on it."""

    name: str
    local: Driver
    local_idle: Driver
    output: Driver
    output_idle: Driver

    def drivers(self) -> list[Driver]:
        return list({driver.cell: driver for driver in
                     (self.local, self.local_idle, self.output, self.output_idle)}.values())


ARRANGEMENTS = (
    Arrangement("garbuf", GARBUF_1, GARBUF_1, GARBUF_2, GARBUF_2),
    Arrangement("ebufn_2", EBUFN_2, EBUFN_2, EBUFN_2, EBUFN_2),
    Arrangement("garbuf_ebufn_idle", GARBUF_1, EBUFN_2, GARBUF_2, EBUFN_2),
)


@dataclass(frozen=True)
class Wire:
    layer: str
    ohm_per_um: float
    ff_per_um: float

    def capacitance_ff(self, length_um: float) -> float:
        return self.ff_per_um * length_um


@dataclass(frozen=True)
class Case:
    """One transient: which edge moves, the edge of the line it is judged on, and the idle drivers' data."""

    kind: str
    edge: str
    idle: int

    @property
    def target(self) -> int:
        return 1 if self.edge == "rise" else 0

    @property
    def label(self) -> str:
        return f"{self.kind}_{self.edge}_idle{self.idle}"


KINDS = ("local_enable", "local_data", "output_enable")
CASES = tuple(Case(kind, edge, idle) for kind in KINDS for edge in EDGES for idle in LEVELS)


# platform and kit figures

def read_wire(setrc: Path, layer: str = WIRE_LAYER) -> Wire:
    """Resistance and capacitance per um of one layer, from the flow's set_layer_rc (kOhm and pF per um)."""
    if not setrc.is_file():
        raise LineError(f"{setrc}: no such file")
    found = []
    for line in setrc.read_text().splitlines():
        words = line.split()
        if words[:3] != ["set_layer_rc", "-layer", layer]:
            continue
        options = dict(zip(words[3::2], words[4::2]))
        try:
            found.append(Wire(layer, float(options["-resistance"]) * 1e3, float(options["-capacitance"]) * 1e3))
        except (KeyError, ValueError):
            raise LineError(f"{setrc}: unreadable set_layer_rc for {layer}: {line.strip()}") from None
    if len(found) != 1:
        raise LineError(f"{setrc}: {len(found)} set_layer_rc lines for {layer}, expected one")
    wire = found[0]
    if wire.ohm_per_um <= 0 or wire.ff_per_um <= 0:
        raise LineError(f"{setrc}: {layer} has no positive resistance and capacitance")
    return wire


def pin_capacitance_ff(liberty: Path, cell: str, pin: str) -> float:
    library = read_liberty(liberty)
    return library.cell(cell).pin(pin).number("capacitance") * capacitance_unit_pf(library) * 1e3


def lef_area(lefs: list[Path], cell: str) -> float:
    for lef in lefs:
        try:
            areas = macro_areas(lef)
        except LefError as error:
            raise LineError(str(error)) from None
        if cell not in areas:
            continue
        if areas[cell] is None:
            raise LineError(f"{lef}: {cell} has no SIZE")
        return areas[cell]
    raise LineError(f"no LEF among {', '.join(map(str, lefs))} holds {cell}")


# netlists

def instance(name: str, driver: Driver, ports: list[str], nodes: dict[str, str]) -> str:
    connections = {"VDD": "vdd_rail", "VSS": "0", **nodes}
    missing = [port for port in ports if port not in connections]
    if missing or set(nodes) - set(ports):
        raise LineError(f"{driver.cell} has ports {' '.join(ports)}, the bench drives {' '.join(nodes)}")
    return f"X{name} {' '.join(connections[port] for port in ports)} {driver.cell}"


# circuit

def ladder(name: str, length_um: float, wire: Wire) -> list[str]:
    """The line as one pi section between each pair of neighbouring drivers; node 0 is the receiving end."""
    ohms = wire.ohm_per_um * length_um / SEGMENTS
    farads = wire.capacitance_ff(length_um) * 1e-15 / SEGMENTS
    lines = []
    for k in range(SEGMENTS):
        lines += [f"Rw_{name}{k} {name}{k} {name}{k + 1} {ohms:.6g}",
                  f"Cw_{name}{k}a {name}{k} 0 {farads / 2:.6g}",
                  f"Cw_{name}{k}b {name}{k + 1} 0 {farads / 2:.6g}"]
    return lines


def step_source(name: str, node: str, start: str, end: str) -> str:
    return (f"V{name} {node} 0 pwl(0 {{{start}*vdd}} {EDGE - RAMP / 2:.6g} {{{start}*vdd}} "
            f"{EDGE + RAMP / 2:.6g} {{{end}*vdd}})")


def level_source(name: str, node: str, level: int | str) -> str:
    return f"V{name} {node} 0 {{{level}*vdd}}"


def circuit(arrangement: Arrangement, ports: dict[str, list[str]], wire: Wire, flop_ff: float) -> list[str]:
    """Local line with its four drivers, the receiving driver, the output line with its four, and the flop's D."""
    local, output = arrangement.local, arrangement.output
    idle_local, idle_output = arrangement.local_idle, arrangement.output_idle
    parameters = ["a1_from", "a1_to", "e1_from", "e1_to", "e2_from", "e2_to", "idle", "local_ic", "output_ic"]
    lines = [f".param {' '.join(f'{name}=0' for name in parameters)}",
             "Vsupply vdd_rail 0 'vdd'",
             step_source("a1", "a1", "a1_from", "a1_to"),
             step_source("e1", "e1", "e1_from", "e1_to"),
             step_source("e2", "e2", "e2_from", "e2_to"),
             level_source("idle_a", "idle_a", "idle"),
             level_source("off_local", "off_local", idle_local.enable_level(0)),
             level_source("off_output", "off_output", idle_output.enable_level(0))]

    # local line
    lines += ladder("local", LOCAL_UM, wire)
    lines.append(instance("local_on", local, ports[local.cell],
                          {local.data: "a1", local.enable: "e1", local.output: f"local{SEGMENTS}"}))
    for k in range(SEGMENTS):
        lines.append(instance(f"local_idle{k}", idle_local, ports[idle_local.cell],
                              {idle_local.data: "idle_a", idle_local.enable: "off_local",
                               idle_local.output: f"local{k}"}))

    # output line, whose active driver receives the local line
    lines += ladder("output", OUTPUT_UM, wire)
    lines.append(instance("output_on", output, ports[output.cell],
                          {output.data: "local0", output.enable: "e2", output.output: f"output{SEGMENTS}"}))
    for k in range(SEGMENTS):
        lines.append(instance(f"output_idle{k}", idle_output, ports[idle_output.cell],
                              {idle_output.data: "idle_a", idle_output.enable: "off_output",
                               idle_output.output: f"output{k}"}))
    lines.append(f"Cflop_d output0 0 {flop_ff * 1e-15:.6g}")

    # a line with every driver off keeps the level it had, so it starts from one
    lines.append(".ic " + " ".join([f"v(local{k})={{local_ic*vdd}}" for k in range(DRIVERS)]
                                   + [f"v(output{k})={{output_ic*vdd}}" for k in range(DRIVERS)]))
    return lines


VECTORS = ["v(a1)", "v(e1)", "v(e2)", "v(local0)", "v(output0)"]


def levels(arrangement: Arrangement, case: Case) -> dict[str, float]:
    """Pin levels and starting line levels of one case, as fractions of the supply."""
    local, output = arrangement.local, arrangement.output
    on1, on2 = local.enable_level(1), output.enable_level(1)
    if case.kind == "local_enable":
        start = 1 - case.target
        data = local.data_for(case.target)
        values = dict(a1_from=data, a1_to=data, e1_from=local.enable_level(0), e1_to=on1, e2_from=on2, e2_to=on2,
                      local_ic=start, output_ic=output.output_for(start))
    elif case.kind == "local_data":
        start = 1 - case.target
        values = dict(a1_from=local.data_for(start), a1_to=local.data_for(case.target), e1_from=on1, e1_to=on1,
                      e2_from=on2, e2_to=on2, local_ic=start, output_ic=output.output_for(start))
    elif case.kind == "output_enable":
        line = output.data_for(case.target)
        data = local.data_for(line)
        values = dict(a1_from=data, a1_to=data, e1_from=on1, e1_to=on1, e2_from=output.enable_level(0), e2_to=on2,
                      local_ic=line, output_ic=1 - case.target)
    else:
        raise LineError(f"no case kind {case.kind}")
    return {**{name: float(value) for name, value in values.items()}, "idle": float(case.idle)}


# measurement

def settled(waves: Waves, vector: str, level: int, at: float, vdd: float, what: str) -> None:
    value = level_at(waves.time, waves[vector], at)
    if abs(value - level * vdd) > RAIL_MARGIN * vdd:
        raise MeasureError(f"{what}: {vector} is {value:.3f} V at {at * 1e9:.2f} ns, not {level * vdd:.2f} V")


def measure(arrangement: Arrangement, case: Case, waves: Waves, vdd: float) -> dict[str, float]:
    """Delays and slews in ns of one case; a line that starts or ends off its rail fails."""
    values = levels(arrangement, case)
    where = f"{arrangement.name} {case.label}"
    figures = {}
    rising = case.target == 1
    if case.kind in ("local_enable", "local_data"):
        settled(waves, "v(local0)", 1 - case.target, EDGE - RAMP, vdd, where)
        settled(waves, "v(local0)", case.target, STOP, vdd, where)
        if case.kind == "local_enable":
            source, sense = "v(e1)", values["e1_to"] > values["e1_from"]
        else:
            source, sense = "v(a1)", values["a1_to"] > values["a1_from"]
        figures[f"{case.kind}_{case.edge}_ns"] = delay(waves.time, waves[source], waves["v(local0)"], vdd,
                                                       sense, rising, EDGE - RAMP) * 1e9
        figures[f"{case.kind}_{case.edge}_slew_ns"] = slew(waves.time, waves["v(local0)"], vdd, rising,
                                                           EDGE - RAMP) * 1e9
        if case.kind == "local_data":
            target = arrangement.output.output_for(case.target)
            edge = EDGES[1 - target]
            settled(waves, "v(output0)", 1 - target, EDGE - RAMP, vdd, where)
            settled(waves, "v(output0)", target, STOP, vdd, where)
            figures[f"output_data_{edge}_ns"] = delay(waves.time, waves["v(local0)"], waves["v(output0)"], vdd,
                                                      rising, target == 1, EDGE - RAMP) * 1e9
            figures[f"output_data_{edge}_slew_ns"] = slew(waves.time, waves["v(output0)"], vdd, target == 1,
                                                          EDGE - RAMP) * 1e9
    else:
        settled(waves, "v(output0)", 1 - case.target, EDGE - RAMP, vdd, where)
        settled(waves, "v(output0)", case.target, STOP, vdd, where)
        sense = values["e2_to"] > values["e2_from"]
        figures[f"output_enable_{case.edge}_ns"] = delay(waves.time, waves["v(e2)"], waves["v(output0)"], vdd,
                                                         sense, rising, EDGE - RAMP) * 1e9
        figures[f"output_enable_{case.edge}_slew_ns"] = slew(waves.time, waves["v(output0)"], vdd, rising,
                                                             EDGE - RAMP) * 1e9
    return figures


def worst(values: dict[str, float]) -> tuple[str, float]:
    """Largest value and its label; every value must be a number."""
    if not values:
        raise LineError("nothing to take the worst of")
    label = max(values, key=lambda key: values[key])
    if any(value != value for value in values.values()):
        raise LineError(f"not a number among {', '.join(values)}")
    return label, values[label]


def worst_over_idle(measured: dict[int, dict[str, float]]) -> dict[str, float]:
    """Each figure at the worse of the idle drivers' data levels; both levels must give the same figures."""
    names = [set(figures) for figures in measured.values()]
    if not names or any(found != names[0] for found in names):
        raise LineError("the idle levels measured different figures")
    return {name: worst({f"idle{idle}": figures[name] for idle, figures in measured.items()})[1]
            for name in sorted(names[0])}


# off-state capacitance

def driver_spec(driver: Driver) -> CellSpec:
    """The driver as the characteriser describes a three-state gate."""
    function = f"!{driver.data}" if driver.inverting else driver.data
    off = driver.enable if driver.active_low else f"!{driver.enable}"
    return CellSpec(driver.cell, "combinational", [driver.data, driver.enable], [driver.output],
                    functions={driver.output: function}, three_state={driver.output: off})


# runs

@dataclass
class Setup:
    netlists: dict[str, Path]
    wire: Wire
    flop_ff: dict[str, float]
    work: Path


def cell_ports(netlists: dict[str, Path], drivers: list[Driver]) -> dict[str, list[str]]:
    ports = {}
    for driver in drivers:
        if driver.cell not in netlists:
            raise LineError(f"no netlist given for {driver.cell}")
        ports[driver.cell] = subckt_ports(netlists[driver.cell], driver.cell)
    return ports


def run_lines(setup: Setup, corner: Corner, arrangement: Arrangement) -> dict[str, float]:
    drivers = arrangement.drivers()
    ports = cell_ports(setup.netlists, drivers)
    deck = circuit(arrangement, ports, setup.wire, setup.flop_ff[corner.name])
    points = [Point(levels(arrangement, case), STOP) for case in CASES]
    waves = run_batch(setup.work / corner.name / arrangement.name, corner,
                      [setup.netlists[driver.cell] for driver in drivers], deck, points, VECTORS, STEP,
                      title=f"read lines, {arrangement.name} at {corner.name}")
    measured: dict[int, dict[str, float]] = {idle: {} for idle in LEVELS}
    for case, wave in zip(CASES, waves):
        measured[case.idle].update(measure(arrangement, case, wave, corner.vdd))
    return worst_over_idle(measured)


def run_off(setup: Setup, corner: Corner, drivers: list[Driver]) -> dict[str, float]:
    """The characteriser's off-state capacitance of each driver, in fF, at each data level and edge."""
    figures = {}
    for driver in drivers:
        spec = driver_spec(driver)
        bench = Bench(driver.cell, corner, setup.netlists[driver.cell], setup.work / "off_state" / driver.cell,
                      spec.inputs, {}, workers=1)
        results = Results()
        try:
            off_capacitance(bench, spec, results)
        except ArcError as error:
            raise LineError(str(error)) from None
        both = {}
        for condition, capacitance in results.off_capacitances[driver.output].items():
            level = 0 if condition == f"!{driver.data}" else 1
            for edge, value in (("rise", capacitance.rise), ("fall", capacitance.fall)):
                figures[f"{driver.cell}_off_a{level}_{edge}_ff"] = value * 1e3
                both[f"a{level}_{edge}"] = value * 1e3
        figures[f"{driver.cell}_off_ff"] = worst(both)[1]
    return figures


def bench(setup: Setup, selected: list[Corner], workers: int) -> dict[str, dict[str, float]]:
    """Every arrangement and the off-state runs at every corner, at most `workers` ngspice processes at once."""
    drivers = list({driver.cell: driver for arrangement in ARRANGEMENTS for driver in arrangement.drivers()}.values())
    jobs = [(corner, arrangement) for corner in selected for arrangement in ARRANGEMENTS]
    jobs += [(corner, None) for corner in selected]

    def one(job):
        corner, arrangement = job
        if arrangement is None:
            return corner.name, "off_state", run_off(setup, corner, drivers)
        return corner.name, arrangement.name, run_lines(setup, corner, arrangement)

    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        results = list(pool.map(one, jobs))
    summary: dict[str, dict[str, float]] = {corner.name: {} for corner in selected}
    for corner_name, group, figures in results:
        summary[corner_name].update({f"{group}.{name}": value for name, value in figures.items()})
    return summary


# report

def plan_rows(summary: dict[str, dict[str, float]]) -> list[str]:
    rows = []
    for corner_name, figures in summary.items():
        for line, limits in PLAN.items():
            if corner_name not in limits:
                continue
            for arrangement in ("garbuf", "ebufn_2"):
                names = [f"{arrangement}.{line}_{edge}_ns" for edge in EDGES]
                if not all(name in figures for name in names):
                    continue
                _, value = worst({name: figures[name] for name in names})
                limit = limits[corner_name]
                rows.append(f"{corner_name:16s} {line:13s} {arrangement:8s} {value:6.3f} ns  plan {limit:.2f} ns  "
                            f"{'within' if value <= limit else 'over'}")
    return rows


def toml_text(summary: dict[str, dict[str, float]], constants: dict[str, float]) -> str:
    lines = ["[constants]"] + [f"{name} = {value:.6g}" for name, value in constants.items()]
    for corner_name, figures in summary.items():
        lines += ["", f"[{corner_name}]"]
        lines += [f'"{name}" = {value:.6g}' for name, value in sorted(figures.items())]
    return "\n".join(lines) + "\n"


def environment_path(name: str, default: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise LineError(f"{name} is not set; it is needed for {default}")
    return Path(value) / default


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gadrix.lines", description=__doc__)
    parser.add_argument("--corner", action="append", help="corner of the limits file (default: every one)")
    parser.add_argument("--limits", type=Path, default=corners.LIMITS)
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"),
                        help="folder of CELL.spice for every driver")
    parser.add_argument("--lef", type=Path, action="append", default=[],
                        help="LEF files with our cells (the kit's LEF is always read)")
    parser.add_argument("--setrc", type=Path, help="the platform's setRC.tcl (default from $FLOW_HOME)")
    parser.add_argument("--work", type=Path, default=Path("build/lines"))
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--summary", type=Path, help="figures as TOML (default WORK/summary.toml)")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        known = corners.load_corners(args.limits)
        names = args.corner or list(known)
        unknown = [name for name in names if name not in known]
        if unknown:
            raise CornerError(f"{args.limits}: no corner named {', '.join(unknown)} (have {', '.join(known)})")
        selected = [known[name] for name in names]

        setrc = args.setrc or environment_path("FLOW_HOME", SETRC)
        wire = read_wire(setrc)
        kit = environment_path("PDK_ROOT", KIT_CELLS)
        flop_ff = {corner.name: pin_capacitance_ff(kit / "lib" / f"sg13g2_stdcell_{corner.name}.lib", FLOP, FLOP_PIN)
                   for corner in selected}
        cells = [GARBUF_1.cell, GARBUF_2.cell, EBUFN_2.cell]
        lefs = [*args.lef, kit / "lef" / "sg13g2_stdcell.lef"]
        areas = {cell: lef_area(lefs, cell) for cell in cells}
        netlists = {cell: args.netlists / f"{cell}.spice" for cell in cells}

        summary = bench(Setup(netlists, wire, flop_ff, args.work), selected, args.workers)
    except (LineError, CornerError, NgspiceError, MeasureError, LibertyError, OSError) as error:
        print(f"lines: {error}", file=sys.stderr)
        return 1

    constants = {f"{cell}_area_um2": area for cell, area in areas.items()}
    constants |= {"wire_ohm_per_um": wire.ohm_per_um, "wire_ff_per_um": wire.ff_per_um,
                  "local_wire_ff": wire.capacitance_ff(LOCAL_UM), "output_wire_ff": wire.capacitance_ff(OUTPUT_UM),
                  "input_slew_ns": SLEW * 1e9}
    for corner in selected:
        summary[corner.name][f"{FLOP}_{FLOP_PIN.lower()}_ff"] = flop_ff[corner.name]
    path = args.summary or args.work / "summary.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(toml_text(summary, constants))

    print(f"wire on {wire.layer}: {wire.ff_per_um:.4f} fF/um, {wire.ohm_per_um:.3f} ohm/um; "
          f"local {LOCAL_UM:g} um, output {OUTPUT_UM:g} um")
    print(toml_text(summary, constants), end="")
    for row in plan_rows(summary):
        print(row)
    print(f"lines: {len(selected)} corners in {time.monotonic() - started:.0f} s, summary in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
