"""A committed reference made from the rate bench's case summaries, for the tests of the benches that read one."""

from pathlib import Path

from gadrix import reference

RATES = Path(__file__).parent / "cases" / "rates"


def committed_rates(tmp_path, corners=("typ_1p20V_25C", "slow_1p08V_125C"), commit="0123456789ab"):
    """The case summaries of each corner, less their problem count, as committed on the case block's netlist."""
    figures = {}
    for corner in corners:
        table = reference.read_summary(RATES / "summary" / f"{corner}.toml")
        table.pop("problems")
        figures[corner] = table
    path = tmp_path / "rates.toml"
    path.write_text(reference.reference_text(reference.netlist_sha256(RATES / "block.spice"), commit,
                                             "make baseline-rates", figures, {}, []))
    return path
