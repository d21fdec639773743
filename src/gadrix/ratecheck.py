"""Verdicts of the rate bench at every corner, and its read access and clock charge against second figures.

The figures come from the bench's summaries of one signoff run, or from a committed reference whose netlist hash
must match the fresh extraction. OpenSTA's figures always come from the report on the freshly routed block.
"""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from gadrix.characterise.corners import CornerError, load_corners
from gadrix.reference import ReferenceError, check_hash, load_toml, read_reference

PREFIX = "flops"
TYPICAL = "typ_1p20V_25C"
ACCESS_TOLERANCE = 0.15
CLOCK_TOLERANCE = 0.25
# OpenSTA's periods come from the kit's Liberty and the flow's parasitics, so only a gross error shows
PERIOD_TOLERANCE = 0.25
AREA_TOLERANCE = 0.001
AREA_KEY = "finish__design__instance__area"
SLEW_NS = 0.1
# access.tcl writes arrivals to 0.1 ps
ARRIVAL_ROUNDING_NS = 0.5e-4


class CheckError(Exception):
    pass


def read_summary(folder: Path, corner: str) -> dict[str, float]:
    path = folder / f"{corner}.toml"
    try:
        data = load_toml(path, f"the rate bench left no summary at {corner}")
    except ReferenceError as error:
        raise CheckError(str(error)) from None
    if not all(type(value) in (int, float) for value in data.values()):
        raise CheckError(f"{path}: every entry must be a number")
    return data


def figure(summary: dict[str, float], name: str, corner: str) -> float:
    if name not in summary:
        raise CheckError(f"the summary at {corner} has no {name}")
    return float(summary[name])


def apart(measured: float, reference: float) -> float:
    """Relative difference of measured from reference."""
    if reference <= 0:
        raise CheckError(f"the reference figure {reference:g} is not positive")
    return abs(measured - reference) / reference


def compare(label: str, measured: tuple[str, float], reference: tuple[str, float], tolerance: float,
            unit: str, digits: int) -> tuple[bool, str]:
    difference = apart(measured[1], reference[1])
    bound = f"{tolerance:.{0 if tolerance >= 0.01 else 1}%}"
    return difference <= tolerance, (f"{label}: {measured[0]} {measured[1]:.{digits}f} {unit}, {reference[0]} "
                                     f"{reference[1]:.{digits}f} {unit}, {difference:.1%} apart (at most {bound})")


def sta_figures(paths: Path, prefix: str = PREFIX) -> dict[str, float]:
    """OpenSTA's access and periods at the typical corner, from paths.tcl's report on the routed block."""
    from gadrix import rates

    try:
        return rates.sta_figures(rates.read_paths(paths), prefix)
    except rates.RateError as error:
        raise CheckError(str(error)) from None


def check_access(summary: dict[str, float], prefix: str = PREFIX) -> tuple[bool, str]:
    return compare(f"read access at {TYPICAL}", ("ngspice", figure(summary, f"{prefix}_read_access_ns", TYPICAL)),
                   ("OpenSTA", figure(summary, f"{prefix}_sta_typ_read_access_ns", TYPICAL)), ACCESS_TOLERANCE, "ns", 4)


def read_arrivals(access: Path) -> list:
    """OpenSTA's worst arrival at an RD register for each RA bit and edge, from access.tcl on the routed block."""
    from gadrix import readpath

    try:
        return readpath.read_access(access)
    except readpath.ReadPathError as error:
        raise CheckError(str(error)) from None


def check_path_access(summary: dict[str, float], arrivals: list, prefix: str) -> tuple[bool, str]:
    # The bench names its worst path only by OpenSTA's arrival, so the path is found again in the fresh report.
    # A figure that matches none of its arrivals was measured on another route.
    reported = figure(summary, f"{prefix}_sta_typ_path_access_ns", TYPICAL)
    paths = [path for path in arrivals if abs(path.arrival_ns - reported) <= ARRIVAL_ROUNDING_NS]
    if not paths:
        raise CheckError(f"{prefix}_sta_typ_path_access_ns = {reported:g} ns is none of OpenSTA's arrivals on the "
                         f"routed block, so the bench's summary is not of this route")
    path = paths[0]
    label = f"read access at {TYPICAL}, RA[{path.address}] to {path.register}/D {path.edge}"
    return compare(label, ("ngspice", figure(summary, f"{prefix}_read_access_ns", TYPICAL)),
                   ("OpenSTA", path.arrival_ns), ACCESS_TOLERANCE, "ns", 4)


def quiet_ports() -> dict[str, int]:
    """Inputs through the quiet tail of the write run: WE low, WA, WD and RA as in the sequence's last cycle."""
    from gadrix import rates

    last = rates.write_plan(tail=True).cycles[-1]
    return {"WE": 0, "WA": last.wa, "WD": last.wd, "RA": last.ra}


def check_clock(measured: float, hand: float, value: int) -> tuple[bool, str]:
    words = "zeros" if value == 0 else "ones"
    return compare(f"clock charge over VDD, words all {words}", ("ngspice", measured), ("hand sum", hand),
                   CLOCK_TOLERANCE, "fF", 1)


def check_period(summary: dict[str, float], kind: str, prefix: str = PREFIX) -> tuple[bool, str]:
    return compare(f"{kind} period at {TYPICAL}", ("ngspice", figure(summary, f"{prefix}_{kind}_period_ns", TYPICAL)),
                   ("OpenSTA", figure(summary, f"{prefix}_sta_typ_{kind}_period_ns", TYPICAL)), PERIOD_TOLERANCE,
                   "ns", 3)


def flow_area(report: Path) -> float:
    if not report.is_file():
        raise CheckError(f"{report}: no flow report")
    try:
        return float(json.loads(report.read_text())[AREA_KEY])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{report}: no readable {AREA_KEY} ({error})") from None


def check_area(summary: dict[str, float], flow: float, prefix: str = PREFIX) -> tuple[bool, str]:
    return compare("cell area", ("bench", figure(summary, f"{prefix}_area_um2", TYPICAL)), ("flow", flow),
                   AREA_TOLERANCE, "um2", 1)


def measured(source: Path, corners: list[str], netlist: Path, prefix: str,
             summaries_only: bool = False) -> tuple[dict[str, dict], list[str], bool]:
    """Each corner's figures, lines on where they come from, and whether the bench reported problems: the figures
    come from a committed reference or from the bench's summaries."""
    from gadrix.rates import MEASURE, REFERENCE_FIGURES

    if summaries_only and not source.is_dir():
        raise CheckError(f"{source}: no folder of the rate bench's summaries")
    if source.is_dir():
        summaries, lines, failed = {}, [], False
        for corner in corners:
            summaries[corner] = read_summary(source, corner)
            problems = figure(summaries[corner], "problems", corner)
            failed |= problems != 0
            lines.append(f"rate bench at {corner}: {problems:g} problems (see its log)" if problems else
                         f"rate bench at {corner}: committed periods hold, one step below fails")
        return summaries, lines, failed
    try:
        reference = read_reference(source, corners, [f"{prefix}_{name}" for name in REFERENCE_FIGURES])
        digest = check_hash(reference, netlist, MEASURE)
    except ReferenceError as error:
        raise CheckError(str(error)) from None
    return reference.figures, [f"committed figures of {source}, measured at {reference.commit} on the netlist that "
                               f"hashes to {digest}, against OpenSTA on the fresh route"], False


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gadrix.ratecheck", description=__doc__)
    parser.add_argument("figures", type=Path,
                        help="the block's committed reference, or the folder of the bench's summaries, one per corner")
    sta = parser.add_mutually_exclusive_group(required=True)
    sta.add_argument("--paths", type=Path, help="report of paths.tcl on the freshly routed baseline")
    sta.add_argument("--access", type=Path,
                     help="report of access.tcl on the freshly routed garf16x8, which has no period report")
    parser.add_argument("--verilog", type=Path, required=True, help="routed netlist of the block")
    parser.add_argument("--liberty", type=Path, action="append", required=True,
                        help="typical Liberty, the kit's and that of our own cells in the block (repeat)")
    parser.add_argument("--netlist", type=Path, required=True, help="flat extraction of the block")
    parser.add_argument("--report", type=Path, required=True, help="the flow's final metrics, 6_report.json")
    parser.add_argument("--top", default="garf16x8_flops")
    parser.add_argument("--prefix", default=PREFIX)
    parser.add_argument("--limits", type=Path, default=Path("signoff/gadrix.limits.toml"))
    args = parser.parse_args(argv)

    from gadrix import clockhand

    lines, failed = [], False
    try:
        corners = load_corners(args.limits)
        if TYPICAL not in corners:
            raise CheckError(f"{args.limits} has no corner {TYPICAL}")
        figures, lines, failed = measured(args.figures, list(corners), args.netlist, args.prefix,
                                          summaries_only=args.access is not None)
        typical = dict(figures[TYPICAL])
        if args.access:
            checks = [check_path_access(typical, read_arrivals(args.access), args.prefix),
                      check_area(typical, flow_area(args.report), args.prefix)]
            ports = quiet_ports()
        else:
            typical |= sta_figures(args.paths, args.prefix)
            checks = [check_access(typical, args.prefix), check_period(typical, "read", args.prefix),
                      check_period(typical, "write", args.prefix),
                      check_area(typical, flow_area(args.report), args.prefix)]
            ports = None
        for ok, text in checks:
            failed |= not ok
            lines.append(text)
        if args.access:
            lines.append(f"read and write periods at {TYPICAL}: not compared, OpenSTA has no period report for "
                         f"{args.top}")
        for value, name in ((0, "zeros"), (1, "ones")):
            measured_ff = figure(typical, f"{args.prefix}_clock_cap_{name}_fF", TYPICAL)
            hand = clockhand.hand_sum(args.verilog, args.liberty, args.netlist, args.top, value, SLEW_NS, ports)
            ok, text = check_clock(measured_ff, hand.total_ff, value)
            failed |= not ok
            lines.append(text)
    except (CheckError, CornerError, clockhand.HandError, OSError) as error:
        print(f"ratecheck: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print("ratecheck: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
