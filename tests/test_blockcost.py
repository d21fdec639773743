"""Cost bench of the extracted block: stimulus, netlist reading, ngspice figures and the read-back check."""

import numpy as np
import pytest

from gadrix import blockcost
from gadrix.blockcost import PERIOD, RAMP, CostError, Cycle, edge, figures_from, reads
from gadrix.characterise.bench import subckt_ports
from gadrix.characterise.ngspice import NgspiceError
from gadrix.characterise.ngspice import Waves

NETLIST = """* NGSPICE file created from garf16x8.ext - technology: ihp-sg13g2

.subckt garf16x8 CLK RA[0] RD[0]
+ VDD VSS
X0 VSS a_1_2# RD[0] VSS sg13_lv_nmos ad=79.8f pd=0.8u as=0.1428p ps=1.52u w=0.42u l=0.13u
X1 VDD a_1_2# RD[0] VDD sg13_lv_pmos ad=79.8f pd=0.8u as=0.1428p ps=1.52u w=0.42u l=0.13u
C0 a_1_2# CLK 0.00734f
C1 RD[0] VSS 1.2f
.ends
"""

RUSAGE = """Total elapsed time (seconds) = 61.25
Circuit Equations = 1043
Transient timepoints = 5210
Rejected timepoints = 12
Total analysis time (seconds) = 60.5
Transient analysis time = 58.75
"""


def test_ports_across_continuation_lines(tmp_path):
    netlist = tmp_path / "garf16x8.spice"
    netlist.write_text(NETLIST)
    assert subckt_ports(netlist, "garf16x8") == ["CLK", "RA[0]", "RD[0]", "VDD", "VSS"]
    assert blockcost.count(netlist) == (2, 2)


def test_missing_subckt_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(NETLIST.replace("garf16x8 CLK", "other CLK"))
    with pytest.raises(NgspiceError, match="no .subckt garf16x8"):
        subckt_ports(netlist, "garf16x8")


def test_bench_nodes():
    assert [blockcost.node(port) for port in ["CLK", "WD[7]", "VDD", "VSS"]] == ["clk", "wd7", "vdd", "0"]


def test_inputs_move_with_the_edge_before_theirs():
    sequence = [Cycle(we=0, wa=0, wd=0, ra=0), blockcost.write(1, 0xA5), blockcost.read(1, 0xA5)]
    changes = blockcost.input_changes(sequence, "WE", 0)
    assert changes == [(edge(0), 1), (edge(1), 0)]
    assert edge(1) - edge(0) == pytest.approx(PERIOD)
    points = blockcost.ramps(0, changes, 1.2)
    assert points[:6] == pytest.approx([0, 0, edge(0) - RAMP / 2, 0, edge(0) + RAMP / 2, 1.2])
    assert blockcost.levels(sequence, "WD", 0) == [0, 1, 0]


def test_clock_stops_before_the_end():
    changes = blockcost.clock_changes(edge(2))
    assert [level for _, level in changes] == [1, 0, 1, 0]
    assert changes[-1][0] < edge(2)


def test_figures_from_rusage():
    figures = figures_from(RUSAGE)
    assert figures["ngspice_elapsed_s"] == 61.25
    assert figures["timepoints"] == 5210
    with pytest.raises(CostError, match="no ngspice_transient_s"):
        figures_from(RUSAGE.replace("Transient analysis time", "Transient time"))


def read_back(levels):
    """Waves in which RD holds each given byte from the cycle's edge on, with 'x' as half the supply."""
    sequence = [Cycle(we=0, wa=0, wd=0, ra=0), blockcost.read(2, 0x5A)]
    time = np.linspace(0, edge(len(sequence)), 401)
    vectors = {f"v(rd{index})": np.zeros_like(time) for index in range(8)}
    for index, level in enumerate(reversed(levels)):
        value = {"1": 1.2, "0": 0.0, "x": 0.6}[level]
        vectors[f"v(rd{index})"][time > edge(1)] = value
    return reads(Waves(time, vectors), sequence, 1.2)


@pytest.mark.parametrize(
    "levels, verdict",
    [("01011010", "match"), ("01011011", "MISMATCH"), ("0101101x", "MISMATCH")],
    ids=["match", "wrong bit", "half supply"],
)
def test_read_back(levels, verdict):
    (line,) = read_back(levels)
    assert line.startswith("word 2 at ")
    assert line.endswith(verdict)
