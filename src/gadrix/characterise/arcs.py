"""Delay, slew, constraint, capacitance, energy and leakage measurements of one cell."""

from __future__ import annotations

from dataclasses import dataclass, field

from .bench import Bench, Edge, Stimulus, internal_nets, ramp
from .cells import CellSpec, enable_pin, enable_states, enabled, evaluate, expression_names, side_states
from .cells import with_complements
from .ngspice import Point, run_op
from .search import bisect
from .waves import MeasureError, crossing, delay, fallen, integral, level_at, slew

NS = 1e-9
PF = 1e-12
SLEW_SPAN = 0.6  # 20% to 80% of a straight ramp
QUIET = 0.5 * NS
SUPPLY = "i(vsupply)"
# A disabled driver is off once its current into a line held at half the supply, counted in the sense it
# was driving, stays below this share of its enabled value.
DISABLE_FRACTION = 0.1
# the transition of a disable: its current from 80% to 20% of the enabled value
RELEASE_SHARES = (0.8, 0.2)
# an enabled driver into a line at half the supply gives hundreds of uA, a missing one leakage
DRIVING_CURRENT = 1e-6


class ArcError(Exception):
    pass


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]

    def worst(self, other: "Table") -> "Table":
        """Entry by entry the larger of two tables on the same grid."""
        if (self.index_1, self.index_2) != (other.index_1, other.index_2):
            raise ArcError("tables on different grids cannot be merged")
        values = [[max(a, b) for a, b in zip(row, other_row)] for row, other_row in zip(self.values, other.values)]
        return Table(self.index_1, self.index_2, values)


@dataclass
class Timing:
    pin: str
    related: str
    timing_type: str
    sense: str = ""
    when: str = ""
    tables: dict[str, Table] = field(default_factory=dict)


@dataclass
class Power:
    pin: str
    related: str = ""
    when: str = ""
    rise: Table | float = 0.0
    fall: Table | float = 0.0


@dataclass
class Capacitance:
    rise: float
    fall: float

    @property
    def value(self) -> float:
        return max(self.rise, self.fall)


@dataclass
class Results:
    timings: list[Timing] = field(default_factory=list)
    powers: list[Power] = field(default_factory=list)
    capacitances: dict[str, Capacitance] = field(default_factory=dict)
    off_capacitances: dict[str, dict[str, Capacitance]] = field(default_factory=dict)
    leakages: list[tuple[str, float]] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)


def ramp_time(slew_ns: float) -> float:
    return slew_ns * NS / SLEW_SPAN


def settle_time(load_pf: float, vdd: float) -> float:
    # generous, since a run that has not settled fails its final-level check
    return (0.6 + 20.0 * load_pf) * NS * (1.2 / vdd) ** 2


# A looser current tolerance avoids 'timestep too small' where a fast data edge meets the closing gate. The step
# stays at 10 ps, because a 40 ps step left every setup 0.7 to 2.2 ps short.
SEARCH_SETTINGS = {"step": 10e-12, "options": ["abstol=1e-10"]}


def vector(pin: str) -> str:
    return f"v({pin.lower()})"


def check_level(waves, pin: str, at: float, level: int, vdd: float, what: str, margin: float = 0.1) -> None:
    value = level_at(waves.time, waves[vector(pin)], at)
    if abs(value - level * vdd) > margin * vdd:
        raise ArcError(f"{what}: {pin} is {value:.3f} V at {at / NS:.3f} ns, not {level}")


def supply_energy(waves, vdd: float, start: float, stop: float) -> float:
    return -vdd * integral(waves.time, waves[SUPPLY], start, stop)


def static_power(waves, vdd: float, at: float) -> float:
    return -vdd * level_at(waves.time, waves[SUPPLY], at)


def leakage_power(bench: Bench, spec: CellSpec, states: dict) -> dict[str, float]:
    """Static power from every source, supply and inputs alike, in each state at its operating point.

    The nodes start from the levels that the quiet sequence reached, so that a storage cell settles in
    the state that was written rather than in whichever one the solver finds first.
    """
    vdd = bench.corner.vdd
    circuit, figures = [], {}
    for number, (condition, (inputs, levels)) in enumerate(sorted(states.items())):
        circuit.append(f".subckt state{number}")
        circuit += [bench.instance(), "Vsupply vdd_cell 0 'vdd'"]
        total = [f"-{vdd:g}*i(v.x{number}.vsupply)"]
        for pin, level in inputs.items():
            circuit.append(f"Vin_{pin.lower()} {pin.lower()} 0 {level * vdd:g}")
            total.append(f"-{level * vdd:g}*i(v.x{number}.vin_{pin.lower()})")
        circuit += [".ends", f"X{number} state{number}"]
        for name, value in levels.items():
            node = name[2:-1]
            circuit.append(f".nodeset v(x{number}.{node})={value:.6g}")
        figures[f"leak{number}"] = " ".join(total)
    values = run_op(bench.work / bench.corner.name / "leakage", bench.corner, [bench.netlist], circuit, figures,
                    title=f"{spec.name} leakage at {bench.corner.name}")
    bench.runs += 1
    return {condition: values[f"leak{number}"] for number, condition in enumerate(sorted(states))}


def when_of(spec: CellSpec, values: dict[str, int]) -> str:
    terms = [pin if values[pin] else f"!{pin}" for pin in spec.inputs + spec.outputs
             if pin in values and pin not in spec.complements and pin not in spec.ties]
    return "&".join(terms)


# output arcs from a data input, with the other inputs held


def data_arc(bench: Bench, spec: CellSpec, pin: str, output: str, held: dict[str, int], positive: bool,
             name: str) -> tuple[dict[str, Table], Power]:
    vdd = bench.corner.vdd
    stimulus = Stimulus({**held, **spec.ties, pin: 0})
    stimulus.add(pin, 1, "t_up")
    stimulus.add(pin, 0, "t_down")
    defaults = {ramp(pin): 1e-10, "cl": 1e-15, "t_up": 1e-9, "t_down": 3e-9}
    circuit = bench.circuit(stimulus, {output: "cl"}, defaults)

    grid = [(slew_ns, load_pf) for slew_ns in spec.slews for load_pf in spec.loads]
    points = []
    for slew_ns, load_pf in grid:
        width = ramp_time(slew_ns)
        settle = settle_time(load_pf, vdd) + width
        up = QUIET + width
        down = up + settle
        points.append(Point({ramp(pin): width, "cl": load_pf * PF, "t_up": up, "t_down": down}, down + settle))
    runs = bench.simulate(name, circuit, points, [vector(pin), vector(output), SUPPLY])

    rows = Rows()
    for (slew_ns, load_pf), point, waves in zip(grid, points, runs):
        width = point.params[ramp(pin)]
        up, down, stop = point.params["t_up"], point.params["t_down"], point.stop
        what = f"{spec.name} {pin} to {output} at {slew_ns} ns, {load_pf} pF"
        check_level(waves, output, up - width, 0 if positive else 1, vdd, what)
        # Ramps are centred on their edge times, so the second edge starts at down - width / 2. Checked
        # earlier, a slow ramp is still moving, and an output that waits for the input's full swing fails.
        check_level(waves, output, down - width / 2, 1 if positive else 0, vdd, what)
        check_level(waves, output, stop, 0 if positive else 1, vdd, what)
        try:
            first = delay(waves.time, waves[vector(pin)], waves[vector(output)], vdd, True, positive, up - width)
            second = delay(waves.time, waves[vector(pin)], waves[vector(output)], vdd, False, not positive,
                           down - width)
            first_slew = slew(waves.time, waves[vector(output)], vdd, positive, up - width)
            second_slew = slew(waves.time, waves[vector(output)], vdd, not positive, down - width)
        except MeasureError as error:
            raise ArcError(f"{what}: {error}") from None

        first_energy = supply_energy(waves, vdd, up - width, down - width)
        first_energy -= static_power(waves, vdd, up - width) * (down - up)
        second_energy = supply_energy(waves, vdd, down - width, stop)
        second_energy -= static_power(waves, vdd, down - width) * (stop - down + width)
        if positive:
            rows.add(vdd, load_pf, (first, second), (first_slew, second_slew), (first_energy, second_energy))
        else:
            rows.add(vdd, load_pf, (second, first), (second_slew, first_slew), (second_energy, first_energy))
    return rows.tables(spec, output, pin)


class Rows:
    """Delay, slew and energy of each grid point, in table order."""

    def __init__(self):
        self.columns = {key: [] for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                            "rise", "fall")}

    def add(self, vdd: float, load_pf: float, delays, slews, energies) -> None:
        """Rise first in each pair; the load's C V squared comes off the energy of a rising output."""
        self.columns["cell_rise"].append(delays[0] / NS)
        self.columns["cell_fall"].append(delays[1] / NS)
        self.columns["rise_transition"].append(slews[0] / NS)
        self.columns["fall_transition"].append(slews[1] / NS)
        self.columns["rise"].append((energies[0] - load_pf * PF * vdd ** 2) / PF)
        self.columns["fall"].append(energies[1] / PF)

    def tables(self, spec: CellSpec, output: str, related: str) -> tuple[dict[str, Table], Power]:
        tables = {key: table(spec, values) for key, values in self.columns.items()}
        return tables, Power(output, related, rise=tables.pop("rise"), fall=tables.pop("fall"))


def table(spec: CellSpec, flat: list[float]) -> Table:
    width = len(spec.loads)
    return Table(list(spec.slews), list(spec.loads),
                 [flat[row * width:(row + 1) * width] for row in range(len(spec.slews))])


def combinational(bench: Bench, spec: CellSpec, results: Results) -> None:
    for output in spec.outputs:
        for pin in spec.driven:
            merged: dict[str, Table] = {}
            merged_power: Power | None = None
            senses = set()
            for number, (held, positive) in enumerate(side_states(spec, output, pin)):
                tables, power = data_arc(bench, spec, pin, output, held, positive,
                                         f"{pin.lower()}_{output.lower()}_{number}")
                merged = merge_tables(merged, tables)
                merged_power = power if merged_power is None else Power(
                    output, pin, rise=power.rise.worst(merged_power.rise), fall=power.fall.worst(merged_power.fall))
                senses.add(positive)
            if not merged:
                continue
            sense = "non_unate" if len(senses) > 1 else "positive_unate" if senses == {True} else "negative_unate"
            results.timings.append(Timing(output, pin, "combinational", sense, tables=merged))
            results.powers.append(merged_power)


def merge_tables(kept: dict[str, Table], new: dict[str, Table]) -> dict[str, Table]:
    """Keep the slower side state entry by entry, whichever came first."""
    if not kept:
        return dict(new)
    if set(kept) != set(new):
        raise ArcError("side states gave different tables")
    return {key: kept[key].worst(new[key]) for key in kept}


# sequential cells: the gate or clock edge that passes data, and the edge that closes


def sequential_pins(spec: CellSpec) -> str:
    """The enable of a latch or the clock of a flip-flop."""
    return spec.enable if spec.kind == "latch" else spec.clock


def edge_arc(bench: Bench, spec: CellSpec, results: Results) -> None:
    vdd = bench.corner.vdd
    control = sequential_pins(spec)
    data, output = spec.data, spec.output
    stimulus = Stimulus({**spec.ties, data: 0, control: 1})
    # a latch starts open and a flop takes a first edge at t_a, so both hold 0 before the first measured edge
    stimulus.add(control, 0, "t_a")
    stimulus.add(data, 1, "t_b")
    stimulus.add(control, 1, "t_c")
    stimulus.add(control, 0, "t_d")
    stimulus.add(data, 0, "t_e")
    stimulus.add(control, 1, "t_f")
    if spec.kind == "flop":
        stimulus.initial[control] = 0
        stimulus.edges.insert(0, Edge(control, 1, "t_0"))
    defaults = {ramp(control): 1e-10, ramp(data): 5e-11 / SLEW_SPAN, "cl": 1e-15}
    defaults |= {f"t_{name}": float(number) * 1e-9 for number, name in enumerate("0abcdef")}
    circuit = bench.circuit(stimulus, {output: "cl"}, defaults)

    data_ramp = defaults[ramp(data)]
    grid = [(slew_ns, load_pf) for slew_ns in spec.slews for load_pf in spec.loads]
    points = []
    for slew_ns, load_pf in grid:
        width = ramp_time(slew_ns)
        settle = settle_time(load_pf, vdd) + width
        times = {"t_0": QUIET + width}
        times["t_a"] = times["t_0"] + width + settle
        times["t_b"] = times["t_a"] + width + data_ramp + QUIET
        times["t_c"] = times["t_b"] + width + data_ramp + QUIET
        times["t_d"] = times["t_c"] + settle
        times["t_e"] = times["t_d"] + width + data_ramp + QUIET
        times["t_f"] = times["t_e"] + width + data_ramp + QUIET
        points.append(Point({ramp(control): width, "cl": load_pf * PF, **times}, times["t_f"] + settle))
    runs = bench.simulate("edge", circuit, points, [vector(control), vector(output), SUPPLY])

    rows = Rows()
    for (slew_ns, load_pf), point, waves in zip(grid, points, runs):
        width = point.params[ramp(control)]
        times = point.params
        what = f"{spec.name} {control} to {output} at {slew_ns} ns, {load_pf} pF"
        check_level(waves, output, times["t_c"] - width, 0, vdd, what)
        check_level(waves, output, times["t_d"] - width / 2, 1, vdd, what)
        check_level(waves, output, times["t_f"] - width, 1, vdd, what)
        check_level(waves, output, point.stop, 0, vdd, what)
        try:
            rise = delay(waves.time, waves[vector(control)], waves[vector(output)], vdd, True, True,
                         times["t_c"] - width)
            fall = delay(waves.time, waves[vector(control)], waves[vector(output)], vdd, True, False,
                         times["t_f"] - width)
            rise_slew = slew(waves.time, waves[vector(output)], vdd, True, times["t_c"] - width)
            fall_slew = slew(waves.time, waves[vector(output)], vdd, False, times["t_f"] - width)
        except MeasureError as error:
            raise ArcError(f"{what}: {error}") from None
        rise_start, fall_start = times["t_c"] - width, times["t_f"] - width
        rise_energy = supply_energy(waves, vdd, rise_start, times["t_d"] - width)
        rise_energy -= static_power(waves, vdd, rise_start) * (times["t_d"] - times["t_c"])
        fall_energy = supply_energy(waves, vdd, fall_start, point.stop)
        fall_energy -= static_power(waves, vdd, fall_start) * (point.stop - fall_start)
        rows.add(vdd, load_pf, (rise, fall), (rise_slew, fall_slew), (rise_energy, fall_energy))

    tables, power = rows.tables(spec, output, control)
    results.timings.append(Timing(output, control, "rising_edge", "non_unate", tables=tables))
    results.powers.append(power)


def latch_data_arc(bench: Bench, spec: CellSpec, results: Results) -> None:
    held = {spec.enable: 1}
    tables, power = data_arc(bench, spec, spec.data, spec.output, held, True, "data")
    results.timings.append(Timing(spec.output, spec.data, "combinational", "positive_unate", tables=tables))
    results.powers.append(power)


# setup and hold against the closing edge


@dataclass(frozen=True)
class Check:
    kind: str          # setup or hold
    rising: bool       # the data edge
    data_slew: float   # ns
    control_slew: float


def constraint_stimulus(spec: CellSpec, check: Check) -> Stimulus:
    control = sequential_pins(spec)
    data = spec.data
    new = 1 if check.rising else 0
    if spec.kind == "latch":
        # open with the old value, data moves around the closing (falling) edge
        stimulus = Stimulus({**spec.ties, data: 1 - new, control: 1})
        events = [(data, new, "t_data"), (control, 0, "t_close")]
    else:
        # a first edge stores the opposite of what the measured edge must take
        captured = new if check.kind == "setup" else 1 - new
        stimulus = Stimulus({**spec.ties, data: 1 - captured, control: 0})
        events = [(control, 1, "t_first"), (control, 0, "t_low")]
        if check.kind == "setup":
            events += [(data, new, "t_data"), (control, 1, "t_close")]
        else:
            events += [(data, 1 - new, "t_ready"), (control, 1, "t_close"), (data, new, "t_data")]
    for pin, level, time in events:
        stimulus.add(pin, level, time)
    return stimulus


def expected(spec: CellSpec, check: Check) -> int:
    new = 1 if check.rising else 0
    return new if check.kind == "setup" else 1 - new


def constraints(bench: Bench, spec: CellSpec, results: Results) -> None:
    control = sequential_pins(spec)
    checks = [Check(kind, rising, data_slew, control_slew)
              for kind in ("setup", "hold") for rising in (True, False)
              for data_slew in spec.constraint_slews for control_slew in spec.constraint_slews]
    vdd = bench.corner.vdd
    load = spec.loads[len(spec.loads) // 2]

    def plan(check: Check, value_ns: float) -> Point:
        data_width, control_width = ramp_time(check.data_slew), ramp_time(check.control_slew)
        low, high = bounds(check)
        reach = max(abs(low), abs(high)) * NS + data_width + control_width
        if spec.kind == "latch":
            times = {"t_close": QUIET + reach}
        else:
            times = {"t_first": QUIET + control_width}
            times["t_low"] = times["t_first"] + control_width + settle_time(load, vdd)
            times["t_ready"] = times["t_low"] + control_width + QUIET
            times["t_close"] = times["t_ready"] + data_width + reach + QUIET
        times["t_data"] = times["t_close"] + (-value_ns if check.kind == "setup" else value_ns) * NS
        stop = max(times["t_close"], times["t_data"]) + control_width + data_width + settle_time(load, vdd)
        return Point({ramp(spec.data): data_width, ramp(control): control_width, "cl": load * PF, **times}, stop)

    def bounds(check: Check) -> tuple[float, float]:
        widths = (ramp_time(check.data_slew) + ramp_time(check.control_slew)) / NS
        if check.kind == "setup":
            return -widths - 0.1, widths + 0.6
        return -widths - 0.6, widths + 0.3

    groups = {}
    for index, check in enumerate(checks):
        groups.setdefault((check.kind, check.rising), []).append(index)
    circuits = {}
    for key, members in groups.items():
        stimulus = constraint_stimulus(spec, checks[members[0]])
        defaults = plan(checks[members[0]], 0.0).params
        circuits[key] = bench.circuit(stimulus, {spec.output: "cl"}, defaults)
    step_count = [0]

    def judge(indices: list[int], values: list[float]) -> list[bool]:
        step_count[0] += 1
        jobs = {}
        for position, (index, value) in enumerate(zip(indices, values)):
            check = checks[index]
            jobs.setdefault((check.kind, check.rising), []).append((position, check, plan(check, value)))
        batches = [(f"{kind}_{'rise' if rising else 'fall'}_{step_count[0]}", circuits[(kind, rising)],
                    [point for _, _, point in members], [vector(spec.output)])
                   for (kind, rising), members in jobs.items()]
        outputs = bench.simulate_many(batches, **SEARCH_SETTINGS)

        verdicts = [False] * len(values)
        for members, runs in zip(jobs.values(), outputs):
            for (position, check, point), waves in zip(members, runs):
                final = level_at(waves.time, waves[vector(spec.output)], point.stop)
                verdicts[position] = abs(final - expected(spec, check) * vdd) < 0.1 * vdd
        return verdicts

    outcomes = bisect(judge, [bounds(check) for check in checks], spec.search_steps)

    edge = "falling" if spec.kind == "latch" else "rising"
    for kind in ("setup", "hold"):
        timing = Timing(spec.data, control, f"{kind}_{edge}")
        for rising in (True, False):
            flat = []
            for check, outcome in zip(checks, outcomes):
                if check.kind != kind or check.rising != rising:
                    continue
                if not outcome.found:
                    results.failures.append(
                        f"{kind} of {spec.data} {'rising' if rising else 'falling'} at data slew "
                        f"{check.data_slew} ns, {control} slew {check.control_slew} ns: {outcome.reason}")
                    flat.append(float("nan"))
                else:
                    flat.append(outcome.value)
            size = len(spec.constraint_slews)
            timing.tables["rise_constraint" if rising else "fall_constraint"] = Table(
                list(spec.constraint_slews), list(spec.constraint_slews),
                [flat[row * size:(row + 1) * size] for row in range(size)])
        results.timings.append(timing)


# pin capacitance, input energy and leakage


def inputs_and_leakage(bench: Bench, spec: CellSpec, results: Results) -> None:
    """One run that toggles each driven input where the output stays put, then walks the leakage states."""
    vdd = bench.corner.vdd
    sequence = quiet_sequence(spec)
    stimulus = Stimulus({**spec.ties, **sequence[0][0]})
    for number, (values, _) in enumerate(sequence[1:], 1):
        for pin, level in values.items():
            stimulus.add(pin, level, f"t_{number}")
    slew_ns = spec.slews[len(spec.slews) // 2]
    width = ramp_time(slew_ns)
    hold = 2 * NS
    params = {ramp(pin): width for pin in spec.driven}
    # The enable's own edges kick a floating output past the rail, by 0.2 V on the lightest load, so a
    # three-state output gets the middle load (a short line) and a floating level may be 25% off its rail.
    params["cl"] = spec.loads[len(spec.loads) // 2 if spec.three_state else 0] * PF
    params |= {f"t_{number}": hold * number for number in range(1, len(sequence))}
    circuit = bench.circuit(stimulus, {output: "cl" for output in spec.outputs}, params)
    sources = [f"i(vin_{pin.lower()})" for pin in spec.inputs if pin not in spec.ties]
    inner = [f"v(xdut.{net})" for net in internal_nets(bench.netlist, spec.name)]
    vectors = [vector(pin) for pin in spec.inputs + spec.outputs if pin not in spec.ties] + [SUPPLY] + sources
    vectors += inner
    stop = hold * len(sequence)
    waves = bench.simulate("inputs", circuit, [Point(params, stop)], vectors)[0]

    charges: dict[str, dict[bool, list[float]]] = {}
    energies: dict[str, dict[bool, list[float]]] = {}
    states: dict[str, tuple[dict[str, int], dict[str, float]]] = {}
    inputs: dict[str, int] = {}
    before: dict[str, int] = {}
    for number, (values, state) in enumerate(sequence):
        start = hold * number
        end = start + hold
        inputs |= values
        for output, level in state.items():
            margin = 0.1 if enabled(spec, output, inputs) else 0.25
            check_level(waves, output, end - width, level, vdd, f"{spec.name} quiet state {number}", margin)
        condition = when_of(spec, with_complements(spec, inputs) | state)
        levels = {name: level_at(waves.time, waves[name], end - width) for name in inner}
        levels |= {vector(output): level * vdd for output, level in state.items()}
        held = {output: level for output, level in state.items() if not enabled(spec, output, inputs)}
        states.setdefault(condition, (with_complements(spec, inputs | spec.ties) | held, levels))
        quiet = number > 0 and state == before
        before = state
        # a gate's input always moves its output, so its charge is taken anyway; a stored cell's only where quiet
        if number == 0 or not (quiet or spec.kind == "combinational"):
            continue
        for pin, level in values.items():
            moved = [pin] + [other for other, source in spec.complements.items() if source == pin]
            for each in moved:
                rising = bool(level) if each == pin else not level
                charge = integral(waves.time, waves[f"i(vin_{each.lower()})"], start - width, end - width)
                charges.setdefault(each, {True: [], False: []})[rising].append(abs(charge) / vdd)
            if quiet:
                energy = supply_energy(waves, vdd, start - width, end - width)
                energy -= static_power(waves, vdd, start - width) * hold
                energies.setdefault(pin, {True: [], False: []})[bool(level)].append(energy)

    for pin in [pin for pin in spec.inputs if pin not in spec.ties]:
        if pin not in charges or not charges[pin][True] or not charges[pin][False]:
            raise ArcError(f"{spec.name}: the quiet sequence never moves {pin} both ways")
        results.capacitances[pin] = Capacitance(max(charges[pin][True]) / PF, max(charges[pin][False]) / PF)
    for pin, by_edge in energies.items():
        results.powers.append(Power(pin, when=quiet_condition(spec, pin),
                                    rise=max(by_edge[True]) / PF, fall=max(by_edge[False]) / PF))
    results.leakages = sorted(leakage_power(bench, spec, states).items())


def quiet_sequence(spec: CellSpec) -> list[tuple[dict[str, int], dict[str, int]]]:
    """Input steps (one pin at a time) and the output levels after each."""
    if spec.kind == "latch":
        data, enable, output = spec.data, spec.enable, spec.output
        steps = [({data: 0, enable: 1}, 0), ({enable: 0}, 0), ({data: 1}, 0), ({data: 0}, 0),
                 ({enable: 1}, 0), ({enable: 0}, 0), ({data: 1}, 0), ({enable: 1}, 1), ({enable: 0}, 1),
                 ({data: 0}, 1), ({data: 1}, 1), ({enable: 1}, 1), ({enable: 0}, 1)]
        return [(values, {output: level}) for values, level in steps]
    if spec.kind == "flop":
        raise ArcError("the quiet sequence of a flop is not written yet")
    if spec.three_state:
        return three_state_sequence(spec)
    state = {pin: 0 for pin in spec.driven}
    sequence = [(dict(state), outputs_of(spec, state))]
    for pin in spec.driven:
        for level in (1, 0):
            state[pin] = level
            sequence.append(({pin: level}, outputs_of(spec, state)))
    return sequence


def three_state_sequence(spec: CellSpec) -> list[tuple[dict[str, int], dict[str, int]]]:
    """Data pins toggled with the output disabled and enabled, the enable toggled with the output floating at
    the level it is about to drive, so that every edge of the enable leaves the output put."""
    output = next(iter(spec.three_state))
    pin, on = enable_pin(spec, output)
    data = [other for other in spec.driven if other != pin]
    steps = [{other: 0 for other in data} | {pin: on}]
    for level in (1, 0):
        steps.append({pin: 1 - on})
        steps += [{other: level} for other in data] + [{other: 1 - level} for other in data]
        steps.append({pin: on})
        steps += [{other: level} for other in data]

    sequence, values, levels = [], {}, {}
    for step in steps:
        values |= step
        driven = outputs_of(spec, values)
        levels = {name: driven[name] if enabled(spec, name, values) else levels[name] for name in spec.outputs}
        sequence.append((step, dict(levels)))
    return sequence


def outputs_of(spec: CellSpec, state: dict[str, int]) -> dict[str, int]:
    values = with_complements(spec, state | spec.ties)
    return {output: evaluate(spec.functions[output], values) for output in spec.outputs}


def quiet_condition(spec: CellSpec, pin: str) -> str:
    for output, condition in spec.three_state.items():
        if pin == enable_pin(spec, output)[0]:
            return equal_condition(output, spec.functions[output])
        return condition
    if spec.kind == "latch":
        if pin == spec.data:
            return f"!{spec.enable}"
        if pin == spec.enable:
            return f"({spec.data}&{spec.output})|(!{spec.data}&!{spec.output})"
    return ""


def equal_condition(output: str, function: str) -> str:
    """Liberty condition that the output already holds the level of its function."""
    text = function.strip()
    names = expression_names(text)
    if text in names:
        return f"({output}&{text})|(!{output}&!{text})"
    if len(names) == 1 and text == f"!{names[0]}":
        return f"({output}&!{names[0]})|(!{output}&{names[0]})"
    return f"({output}&({text}))|(!{output}&!({text}))"


# three-state outputs: enable and disable arcs, and the capacitance that an idle driver adds to its line


def enable_arc(bench: Bench, spec: CellSpec, pin: str, on: int, output: str, held: dict[str, int], level: int,
               name: str) -> tuple[dict[str, Table], Table]:
    """Delay, slew and energy of the output leaving high impedance for `level`, from the other rail."""
    vdd = bench.corner.vdd
    stimulus = Stimulus({**held, **spec.ties, pin: 1 - on})
    stimulus.add(pin, on, "t_on")
    defaults = {ramp(pin): 1e-10, "cl": 1e-15, "t_on": 1e-9}
    circuit = bench.circuit(stimulus, {output: "cl"}, defaults)
    circuit.append(f".ic v({output.lower()})={(1 - level) * vdd:g}")

    grid = [(slew_ns, load_pf) for slew_ns in spec.slews for load_pf in spec.loads]
    points = []
    for slew_ns, load_pf in grid:
        width = ramp_time(slew_ns)
        on_time = QUIET + width
        points.append(Point({ramp(pin): width, "cl": load_pf * PF, "t_on": on_time},
                            on_time + width + settle_time(load_pf, vdd)))
    runs = bench.simulate(name, circuit, points, [vector(pin), vector(output), SUPPLY])

    delays, slews, energies = [], [], []
    for (slew_ns, load_pf), point, waves in zip(grid, points, runs):
        start = point.params["t_on"] - point.params[ramp(pin)]
        what = f"{spec.name} {pin} enabling {output} to {level} at {slew_ns} ns, {load_pf} pF"
        check_level(waves, output, start, 1 - level, vdd, what)
        check_level(waves, output, point.stop, level, vdd, what)
        # a slow enable can take a light output across 50% before its own 50% point, so both crossings are
        # looked for from the start of the ramp and the delay may come out negative
        try:
            middle = crossing(waves.time, waves[vector(pin)], 0.5 * vdd, bool(on), start)
            delays.append((crossing(waves.time, waves[vector(output)], 0.5 * vdd, bool(level), start) - middle) / NS)
            slews.append(slew(waves.time, waves[vector(output)], vdd, bool(level), start) / NS)
        except MeasureError as error:
            raise ArcError(f"{what}: {error}") from None
        energy = supply_energy(waves, vdd, start, point.stop)
        energy -= static_power(waves, vdd, start) * (point.stop - start)
        if level:
            energy -= load_pf * PF * vdd ** 2
        energies.append(energy / PF)

    edge = "rise" if level else "fall"
    return {f"cell_{edge}": table(spec, delays), f"{edge}_transition": table(spec, slews)}, table(spec, energies)


def disable_arc(bench: Bench, spec: CellSpec, pin: str, on: int, output: str, held: dict[str, int], level: int,
                name: str) -> dict[str, Table]:
    """Time from the enable at 50% until the driver lets go of a line held at half the supply.

    The line is an ideal source, so the load does not enter and every column of a row is the same. A driver
    that was pulling low gives the rising (0 to Z) tables, one that was pulling high the falling ones.
    """
    vdd = bench.corner.vdd
    stimulus = Stimulus({**held, **spec.ties, pin: on})
    stimulus.add(pin, 1 - on, "t_off")
    defaults = {ramp(pin): 1e-10, "t_off": 1e-9}
    circuit = bench.circuit(stimulus, {}, defaults)
    holder = f"vhold_{output.lower()}"
    circuit.append(f"{holder} {output.lower()} 0 'vdd/2'")

    points = []
    for slew_ns in spec.slews:
        width = ramp_time(slew_ns)
        off_time = QUIET + width
        points.append(Point({ramp(pin): width, "t_off": off_time}, off_time + width + QUIET))
    current = f"i({holder})"
    runs = bench.simulate(name, circuit, points, [vector(pin), current])

    row, transitions = [], []
    for slew_ns, point, waves in zip(spec.slews, points, runs):
        start = point.params["t_off"] - point.params[ramp(pin)]
        what = f"{spec.name} {pin} disabling {output} from {level} at {slew_ns} ns"
        check_driving(level_at(waves.time, waves[current], start), level, what)
        try:
            middle = crossing(waves.time, waves[vector(pin)], 0.5 * vdd, not on, start)
            released = fallen(waves.time, waves[current], DISABLE_FRACTION, start)
            upper, lower = (fallen(waves.time, waves[current], share, start) for share in RELEASE_SHARES)
        except MeasureError as error:
            raise ArcError(f"{what}: {error}") from None
        row.append((released - middle) / NS)
        transitions.append((lower - upper) / NS)

    edge = "fall" if level else "rise"
    return {f"cell_{edge}": table(spec, [value for value in row for _ in spec.loads]),
            f"{edge}_transition": table(spec, [value for value in transitions for _ in spec.loads])}


def check_driving(current: float, level: int, what: str) -> None:
    """The holding source takes in what a driver pulling high gives out, and gives what one pulling low takes."""
    if abs(current) < DRIVING_CURRENT or (current > 0) != bool(level):
        raise ArcError(f"{what}: the enabled driver gives {current * 1e6:.3g} uA into the line, "
                       f"which it should pull {'high' if level else 'low'}")


def three_state_arcs(bench: Bench, spec: CellSpec, results: Results) -> None:
    for output in spec.three_state:
        pin, on = enable_pin(spec, output)
        enables: dict[str, Table] = {}
        disables: dict[str, Table] = {}
        energies: dict[str, Table] = {}
        for number, (held, level) in enumerate(enable_states(spec, output)):
            label = f"{pin.lower()}_{output.lower()}_{number}"
            tables, energy = enable_arc(bench, spec, pin, on, output, held, level, f"enable_{label}")
            enables = worst_of(enables, tables)
            energies = worst_of(energies, {"rise" if level else "fall": energy})
            disables = worst_of(disables, disable_arc(bench, spec, pin, on, output, held, level, f"disable_{label}"))
        if set(energies) != {"rise", "fall"}:
            raise ArcError(f"{spec.name}: {output} is not driven both ways by its enabled states")

        sense = "positive_unate" if on else "negative_unate"
        results.timings.append(Timing(output, pin, "three_state_enable", sense, tables=enables))
        results.timings.append(Timing(output, pin, "three_state_disable", FLIPPED_SENSE[sense], tables=disables))
        results.powers.append(Power(output, pin, rise=energies["rise"], fall=energies["fall"]))


def worst_of(kept: dict[str, Table], new: dict[str, Table]) -> dict[str, Table]:
    merged = dict(kept)
    for key, value in new.items():
        merged[key] = value if key not in merged else merged[key].worst(value)
    return merged


def off_capacitance(bench: Bench, spec: CellSpec, results: Results) -> None:
    """Charge into the disabled output while a source ramps it up and down, over the swing, at each state of
    the other inputs; the output's capacitance is the largest of these."""
    vdd = bench.corner.vdd
    width = ramp_time(spec.slews[len(spec.slews) // 2])
    hold = 2 * NS
    for output in spec.three_state:
        pin, on = enable_pin(spec, output)
        source = f"i(vin_{output.lower()})"
        found = {}
        for number, (held, _) in enumerate(enable_states(spec, output)):
            stimulus = Stimulus({**held, **spec.ties, pin: 1 - on, output: 0})
            stimulus.add(output, 1, "t_up")
            stimulus.add(output, 0, "t_down")
            params = {ramp(output): width, "t_up": hold, "t_down": 2 * hold}
            circuit = bench.circuit(stimulus, {}, params)
            waves = bench.simulate(f"off_{output.lower()}_{number}", circuit, [Point(params, 3 * hold)],
                                   [vector(output), source])[0]
            what = f"{spec.name} {output} disabled at {when_of(spec, held) or 'its only state'}"
            try:
                rise = integral(waves.time, waves[source], hold - width, 2 * hold - width)
                fall = integral(waves.time, waves[source], 2 * hold - width, 3 * hold - width)
            except MeasureError as error:
                raise ArcError(f"{what}: {error}") from None
            if rise > 0 or fall < 0:
                raise ArcError(f"{what}: the ramp source gives {-rise:.3g} C up and takes {fall:.3g} C down")
            found[when_of(spec, held)] = Capacitance(-rise / vdd / PF, fall / vdd / PF)
        results.off_capacitances[output] = found
        results.capacitances[output] = largest(found.values())


def largest(capacitances) -> Capacitance:
    capacitances = list(capacitances)
    return Capacitance(max(value.rise for value in capacitances), max(value.fall for value in capacitances))


# complement pins, such as DN beside D

FLIPPED_SENSE = {"positive_unate": "negative_unate", "negative_unate": "positive_unate", "non_unate": "non_unate"}


def complement_arcs(spec: CellSpec, results: Results) -> None:
    """Arcs and constraints of each complement pin, from the runs that moved it with its source.

    Every run drives the complement as the mirror of its source on the same ramp, so the source's rising
    edge is the complement's falling one: an arc keeps its tables and flips its sense, and a constraint
    swaps its rise and fall tables. No internal power is given, because the source's already holds the
    energy of both pins.
    """
    added = []
    for pin, source in spec.complements.items():
        for timing in results.timings:
            if timing.related == source and timing.timing_type == "combinational":
                added.append(Timing(timing.pin, pin, timing.timing_type, FLIPPED_SENSE[timing.sense],
                                    timing.when, dict(timing.tables)))
            elif timing.pin == source and timing.timing_type.startswith(("setup_", "hold_")):
                swapped = {"rise_constraint" if key == "fall_constraint" else "fall_constraint": table
                           for key, table in timing.tables.items()}
                added.append(Timing(pin, timing.related, timing.timing_type, timing.sense, timing.when, swapped))
    results.timings += added


def characterise(bench: Bench, spec: CellSpec) -> Results:
    results = Results()
    if spec.kind == "combinational":
        combinational(bench, spec, results)
        three_state_arcs(bench, spec, results)
    else:
        if spec.kind == "latch":
            latch_data_arc(bench, spec, results)
        edge_arc(bench, spec, results)
        constraints(bench, spec, results)
    complement_arcs(spec, results)
    inputs_and_leakage(bench, spec, results)
    off_capacitance(bench, spec, results)
    return results
