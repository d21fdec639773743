"""Like-diffusion spacing of schematic net pairs, found in the layout by the kit's LVS."""

import argparse
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

from gadrix.lef import open_cell
from gadrix.spacing import SpacingError, kind_gaps

KIT_LVS = Path("ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
LVS_TIMEOUT_S = 600
MATCHED = "Congratulations! Netlists match."
MISMATCHED = "ERROR : Netlists don't match"
KINDS = (("nmos", "n"), ("pmos", "p"))

XREF = db.NetlistCrossReference


# Kit LVS

def kit_lvs():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpacingError("PDK_ROOT is not set, so the kit's LVS cannot be found")
    script = Path(root) / KIT_LVS
    if not script.is_file():
        raise SpacingError(f"no kit LVS at {script}")
    return script


def error_lines(path, limit=3):
    if not path.is_file():
        return ""
    found = [line.strip() for line in path.read_text(errors="replace").splitlines() if "ERROR" in line]
    return "".join(f"\n  {line}" for line in found[-limit:])


def unmatched(database):
    try:
        lvs = read_database(database)
    except SpacingError as exc:
        return str(exc)
    xref = lvs.xref()

    def name(one):
        return one.name if one else "-"

    found = []
    for circuit in xref.each_circuit_pair():
        if circuit.status() not in (XREF.Match, XREF.MatchWithWarning):
            found.append(f"circuit {name(circuit.first())}/{name(circuit.second())}")
        for kind, pairs in (("net", xref.each_net_pair), ("device", xref.each_device_pair)):
            found += [f"{kind} {name(one.first())}/{name(one.second())}" for one in pairs(circuit)
                      if one.status() not in (XREF.Match, XREF.MatchWithWarning)]
    if not found:
        return ("every net and device matches by connection, so the kit's strict port check failed:"
                " the layout's top-level labels differ from the schematic's pins")
    return "unmatched (layout/schematic) " + ", ".join(found[:8]) + (" ..." if len(found) > 8 else "")


def run_lvs(gds, netlist, cell, run):
    """The .lvsdb of a matched deep-mode run of the kit's LVS, and its run time in seconds."""
    gds, netlist = Path(gds), Path(netlist)
    open_cell(gds, cell, SpacingError)
    if not netlist.is_file():
        raise SpacingError(f"{netlist}: no such netlist file")
    script = kit_lvs()

    folder = Path(run).resolve() / "lvs"

    # run_lvs.py hands its paths to KLayout through a shell, unquoted
    for path in (gds.resolve(), netlist.resolve(), folder):
        if re.search(r"[\s'\"$;&|<>()`\\]", str(path)):
            raise SpacingError(f"the kit's LVS cannot take the path {path}: it holds a space or shell character")

    # run_lvs.py names its outputs after the GDS file up to its first dot
    folder.mkdir(parents=True, exist_ok=True)
    stem = gds.name.split(".")[0]
    database = folder / f"{stem}.lvsdb"
    log = folder / f"{stem}.log"
    transcript = folder / "run_lvs.out"
    for stale in (database, log):
        stale.unlink(missing_ok=True)

    command = [
        sys.executable, str(script),
        f"--layout={gds.resolve()}",
        f"--netlist={netlist.resolve()}",
        f"--run_dir={folder}",
        f"--topcell={cell}",
        "--run_mode=deep",
    ]
    started = time.monotonic()
    with open(transcript, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=LVS_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            # run_lvs.py starts KLayout through a shell, so the whole group goes
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise SpacingError(f"kit LVS of {cell} did not finish in {LVS_TIMEOUT_S} s; see {transcript}")
    seconds = time.monotonic() - started

    if code != 0:
        raise SpacingError(f"kit LVS of {cell} exited with {code}; see {transcript}{error_lines(transcript)}")

    # run_lvs.py exits 0 on a mismatch too, so the verdict comes from its log
    verdict = log.read_text(errors="replace") if log.is_file() else ""
    if MISMATCHED in verdict:
        raise SpacingError(f"LVS of {cell} against {netlist} does not match: {unmatched(database)}; see {log}")
    if MATCHED not in verdict:
        raise SpacingError(f"kit LVS of {cell} gave no verdict; see {transcript}")
    if not database.is_file():
        raise SpacingError(f"kit LVS of {cell} wrote no {database.name}; see {transcript}")
    return database, seconds


# Cross-reference

def read_database(path):
    path = Path(path)
    if not path.is_file():
        raise SpacingError(f"{path}: no such LVS database")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as exc:
        raise SpacingError(f"{path}: cannot read LVS database: {exc}") from exc
    if lvs.netlist() is None or lvs.xref() is None:
        raise SpacingError(f"{path}: LVS database holds no comparison")
    return lvs


def layout_nets(lvs, cell, names):
    xref = lvs.xref()
    circuits = [pair for pair in xref.each_circuit_pair() if pair.first() and pair.first().name == cell]
    if not circuits:
        raise SpacingError(f"LVS database compares no layout circuit {cell}")
    circuit = circuits[0]
    if circuit.status() not in (XREF.Match, XREF.MatchWithWarning):
        raise SpacingError(f"LVS of {cell} does not match ({circuit.status().to_s()})")

    # the kit's SPICE reader upper-cases schematic names
    schematic = {pair.second().name.casefold(): pair for pair in xref.each_net_pair(circuit) if pair.second()}
    nets = {}
    for name in names:
        pair = schematic.get(name.casefold())
        if pair is None:
            raise SpacingError(f"schematic of {cell} has no net {name}")
        if pair.first() is None or pair.status() != XREF.Match:
            raise SpacingError(
                f"schematic net {name} of {cell} has no certain layout net (LVS: {pair.status().to_s()})"
            )
        nets[name] = pair.first()
    return nets


# Simulated netlist

class SimulatedReader(db.NetlistSpiceReaderDelegate):
    """Magic writes the kit's MOS models as subcircuit calls; read them as devices."""

    def wants_subcircuit(self, name):
        return any(marker.upper() in name for marker, _ in KINDS)

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element == "C":
            return True
        if element != "X":
            return super().element(circuit, element, name, model, value, nets, parameters)
        if len(nets) != 4 or "W" not in parameters or "L" not in parameters:
            self.error(f"MOS call {name} needs drain, gate, source and bulk, and w and l")
        netlist = circuit.netlist()
        device_class = netlist.device_class_by_name(model)
        if device_class is None:
            device_class = db.DeviceClassMOS4Transistor()
            device_class.name = model
            netlist.add(device_class)
        device = circuit.create_device(device_class, name)
        for terminal, net in zip("DGSB", nets):
            device.connect_terminal(terminal, net)
        device.set_parameter("W", parameters["W"] * 1e6)
        device.set_parameter("L", parameters["L"] * 1e6)
        return True


def check_simulated(database, cell, simulated):
    """Fail unless the layout's LVS netlist matches, device for device, the netlist that signoff simulates."""
    simulated = Path(simulated)
    if not simulated.is_file():
        raise SpacingError(f"{simulated}: no such simulated netlist")
    netlist = db.Netlist()
    try:
        netlist.read(str(simulated), db.NetlistSpiceReader(SimulatedReader()))
    except RuntimeError as exc:
        raise SpacingError(f"{simulated}: cannot read: {exc}") from exc

    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        raise SpacingError(f"{simulated}: no subcircuit {cell}")

    # drop the bench's other cells
    kept, waiting = {circuit.name}, [circuit]
    while waiting:
        for call in waiting.pop().each_subcircuit():
            if call.circuit_ref().name not in kept:
                kept.add(call.circuit_ref().name)
                waiting.append(call.circuit_ref())
    for other in [one for one in netlist.each_circuit() if one.name not in kept]:
        netlist.remove(other)
    netlist.simplify()

    lvs = read_database(database)
    if not db.NetlistComparer().compare(lvs.netlist().dup(), netlist):
        raise SpacingError(
            f"the layout of {cell} measured is not the circuit in {simulated} (devices, sizes or nets differ)"
        )


# Diffusion

def diffusion_kind(device_class):
    name = device_class.name.lower()
    for marker, kind in KINDS:
        if marker in name:
            return kind
    raise SpacingError(f"MOS device class {device_class.name} is neither nmos nor pmos")


def diffusion_layers(lvs):
    """Layers of the MOS source/drain terminals, each with its diffusion kind."""
    layers = {}
    for circuit in lvs.netlist().each_circuit():
        for net in circuit.each_net():
            for terminal in net.each_terminal():
                device_class = terminal.device_class()
                if not isinstance(device_class, db.DeviceClassMOS3Transistor):
                    continue
                if terminal.terminal_def().name not in ("S", "D"):
                    continue
                kind = diffusion_kind(device_class)
                for layer in lvs.shapes_of_terminal(terminal):
                    if layers.setdefault(layer, kind) != kind:
                        raise SpacingError(f"LVS layer {lvs.layer_name(layer)} holds both n and p source/drain")
    return layers


def net_diffusion(lvs, net, layers):
    regions = {kind: db.Region() for _, kind in KINDS}
    for layer, kind in layers.items():
        regions[kind] += lvs.shapes_of_net(net, lvs.layer_by_index(layer), True)
    return regions


def pair_spacing(database, cell, pairs):
    """Rows of (first, second, kind, um) for each pair and diffusion kind."""
    for first, second in pairs:
        if first.casefold() == second.casefold():
            raise SpacingError(f"pair {first} {second} names one net twice")

    lvs = read_database(database)
    nets = layout_nets(lvs, cell, sorted({name for pair in pairs for name in pair}))
    layers = diffusion_layers(lvs)
    diffusion = {name: net_diffusion(lvs, net, layers) for name, net in nets.items()}
    dbu = lvs.internal_layout().dbu

    rows = []
    for first, second in pairs:
        gaps = kind_gaps(diffusion[first], diffusion[second], [kind for _, kind in KINDS], dbu)
        rows += [(first, second, kind, gap) for kind, gap in gaps]
        if not gaps:
            raise SpacingError(
                f"{cell}: nets {first} and {second} share no diffusion type"
                " (each needs MOS source/drain of the same type)"
            )
    return rows


def environment(name, option):
    value = os.environ.get(name)
    if not value:
        raise SpacingError(f"{name} is not set; run the bench through signoff or pass {option}")
    return value


def figures(rows):
    """Printed name and value of each row, then the least of them as pair_um."""
    named = {re.sub(r"\W", "_", f"{first}_{second}_{kind}_um".lower()): um for first, second, kind, um in rows}
    named["pair_um"] = min(um for *_, um in rows)
    return named


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m gadrix.pairspacing",
        description="Shortest edge-to-edge distance between like source/drain diffusions of schematic net "
        "pairs, with the nets found in the layout by the kit's LVS.",
    )
    parser.add_argument("gds", help="GDS file holding the cell")
    parser.add_argument("netlist", help="schematic netlist that the layout must match")
    parser.add_argument("--cell", required=True, help="top cell, and the schematic subcircuit")
    parser.add_argument(
        "--pair",
        nargs=2,
        action="append",
        required=True,
        metavar=("NET", "NET"),
        help="two schematic nets; repeat for more pairs",
    )
    parser.add_argument(
        "--simulated",
        help="netlist that signoff simulates, which the layout must also match (default $SIGNOFF_NETLIST)",
    )
    parser.add_argument("--run", help="run folder for the kit's LVS (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        simulated = args.simulated or environment("SIGNOFF_NETLIST", "--simulated")
        run = args.run or environment("SIGNOFF_DIR", "--run")
        database, seconds = run_lvs(args.gds, args.netlist, args.cell, run)
        check_simulated(database, args.cell, simulated)
        rows = pair_spacing(database, args.cell, [tuple(pair) for pair in args.pair])
    except SpacingError as exc:
        print(f"gadrix.pairspacing: error: {exc}", file=sys.stderr)
        return 1

    print(f"gadrix.pairspacing: LVS of {args.cell} matches ({seconds:.1f} s, {database})", file=sys.stderr)
    for name, um in figures(rows).items():
        print(f"{name} = {um:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
