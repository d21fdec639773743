# garbuf_1 layout: run as  klayout -zz -r garbuf_1_layout.py -rd output=OUT.gds  (KLAYOUT_PATH at the kit's klayout folder)
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "src"))

from gadrix.layout import CellDrawing  # noqa: E402

SITES = 5

# vertical plan, nm
NMOS_Y = 480
NMOS_W = 740
PMOS_Y = 2060
PMOS_W = 1240
NMOS_TOP = NMOS_Y + NMOS_W
PMOS_TOP = PMOS_Y + PMOS_W
INVERTER_NMOS_W = 450
INVERTER_PMOS_W = 420
INVERTER_PMOS_Y = PMOS_TOP - INVERTER_PMOS_W
HEIGHT = 3780

# columns: the stack reads [supply | A | E over EN | Z], the inverter [supply | E | EN]
STACK_X = 105
INVERTER_X = 1440
SUPPLY = STACK_X + 150
Z = STACK_X + 970
# The PMOS stack sits 5 nm right of the NMOS stack to keep 0.18 um of the template's pSD round its left end
# (pSD.c), while the E pin needs the NMOS Z strap no further right.
PMOS_SHIFT = 5
PMOS_Z = Z + PMOS_SHIFT
INVERTER_SUPPLY = INVERTER_X + 150
INVERTER_GATE = INVERTER_X + 405
EN = INVERTER_X + 660

# middle band
E_BRIDGE = (1290, 1420)
EN_BRIDGE = (1860, 1990)
A_PAD = (425, 1680)
E_PAD = (1450, 1270)
EN_PAD = (1420, 1840)


def draw(output):
    cell = CellDrawing("garbuf_1", SITES)

    # devices
    gate_a, gate_e = cell.stack(STACK_X, NMOS_Y, NMOS_W, gates=2)
    cell.stack(STACK_X + PMOS_SHIFT, PMOS_Y, PMOS_W, gates=2)
    cell.device("nmos", INVERTER_X, NMOS_Y, INVERTER_NMOS_W)
    cell.device("pmos", INVERTER_X, INVERTER_PMOS_Y, INVERTER_PMOS_W)

    # supplies
    cell.metal1(SUPPLY - 80, 0, SUPPLY + 80, NMOS_Y)
    cell.metal1(SUPPLY - 80 + PMOS_SHIFT, PMOS_TOP, SUPPLY + 80 + PMOS_SHIFT, HEIGHT)
    cell.metal1(INVERTER_SUPPLY - 80, 0, INVERTER_SUPPLY + 80, NMOS_Y)
    cell.metal1(INVERTER_SUPPLY - 80, PMOS_TOP, INVERTER_SUPPLY + 80, HEIGHT)

    # A: one gate line through the band, contacted on its left
    cell.poly(gate_a - 65, NMOS_TOP, gate_a + 65, A_PAD[1] + 150)
    cell.poly(gate_a - 65 + PMOS_SHIFT, A_PAD[1] - 150, gate_a + 65 + PMOS_SHIFT, PMOS_Y)
    cell.poly_contact(*A_PAD)
    cell.pin("A", 295, 1535, 610, 1825, 480, 1680)

    # E: the lower enable gate and the inverter gate, joined under the Z strap
    cell.poly(gate_e - 65, NMOS_TOP, gate_e + 65, E_BRIDGE[1])
    cell.poly(gate_e - 65, E_BRIDGE[0], INVERTER_GATE + 65, E_BRIDGE[1])
    cell.poly(INVERTER_GATE - 65, NMOS_Y + INVERTER_NMOS_W, INVERTER_GATE + 65, INVERTER_PMOS_Y)
    cell.poly_contact(*E_PAD, metal1_along_y=True)
    cell.poly(E_PAD[0], E_PAD[1] - 150, INVERTER_GATE, E_BRIDGE[1])
    cell.pin("E", 1335, 1115, 1655, 1405, 1440, 1260)

    # EN: inverter output to the upper enable gate, by a bar over the inverter gate to a pad beside the Z strap
    cell.metal1(EN - 80, NMOS_Y, EN + 80, PMOS_TOP)
    cell.poly(gate_e - 65 + PMOS_SHIFT, EN_BRIDGE[0], EN_PAD[0], EN_BRIDGE[1])
    cell.poly_contact(*EN_PAD, metal1_along_y=True)
    cell.metal1(EN_PAD[0] - 80, EN_PAD[1] - 80, EN + 80, EN_PAD[1] + 80)
    cell.net_label("EN", EN, 1260)

    # Z
    cell.metal1(Z - 80, NMOS_TOP, Z + 80, 1825)
    cell.metal1(PMOS_Z - 80, 1535, PMOS_Z + 80, PMOS_Y)
    cell.pin("Z", 855, 1535, Z + 80, 1825, 960, 1680)

    cell.finish(output)


draw(globals().get("output") or sys.argv[-1])
