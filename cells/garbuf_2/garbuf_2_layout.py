# garbuf_2 layout: run as  klayout -zz -r garbuf_2_layout.py -rd output=OUT.gds  (KLAYOUT_PATH at the kit's klayout folder)
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "src"))

from gadrix.layout import CellDrawing  # noqa: E402

SITES = 9

# vertical plan, nm
NMOS_Y = 480
NMOS_W = 740
PMOS_Y = 2060
PMOS_W = 1240
NMOS_TOP = NMOS_Y + NMOS_W
PMOS_TOP = PMOS_Y + PMOS_W
INVERTER_NMOS_W = 420
INVERTER_PMOS_W = 640
INVERTER_PMOS_Y = PMOS_TOP - INVERTER_PMOS_W
HEIGHT = 3780

# Two garbuf_1 halves mirrored about the shared supply column at the centre. Offsets are from that column,
# outwards: each half reads [supply | A | E over EN | Z] and then its own inverter [supply | E | EN].
CENTRE = 2160
A_GATE = (190, 320)
E_GATE = (500, 630)
Z = 820
STACK_END = 970
INVERTER = (1185, 1995)
INVERTER_SUPPLY = 1335
INVERTER_GATE = (1525, 1655)
EN = 1845

# middle band
E_BRIDGE = (1290, 1420)
EN_BRIDGE = (1860, 1990)
E_PAD = (1195, 1270)
EN_PAD = (1165, 1840)
E_METAL = (1080, 1400)
E_VIA = 1200
A_PAD_Y = 1680
Z_BAR = (1180, 1340)


def draw(output):
    cell = CellDrawing("garbuf_2", SITES)

    # devices
    cell.stack(CENTRE - STACK_END, NMOS_Y, NMOS_W, gates=4, shared=2, shared_contacts=1)
    cell.stack(CENTRE - STACK_END, PMOS_Y, PMOS_W, gates=4, shared=2)

    # shared supplies
    cell.metal1(CENTRE - 80, 0, CENTRE + 80, NMOS_Y)
    cell.metal1(CENTRE - 80, PMOS_TOP, CENTRE + 80, HEIGHT)

    for side in (-1, 1):
        def x(offset):
            return CENTRE + side * offset

        def across(first, second):
            return sorted((x(first), x(second)))

        # inverter
        left = min(x(INVERTER[0]), x(INVERTER[1]))
        cell.device("nmos", left, NMOS_Y, INVERTER_NMOS_W)
        cell.device("pmos", left, INVERTER_PMOS_Y, INVERTER_PMOS_W)
        cell.metal1(x(INVERTER_SUPPLY) - 80, 0, x(INVERTER_SUPPLY) + 80, NMOS_Y)
        cell.metal1(x(INVERTER_SUPPLY) - 80, PMOS_TOP, x(INVERTER_SUPPLY) + 80, HEIGHT)

        # A gate line through the band
        low, high = across(*A_GATE)
        cell.poly(low, NMOS_TOP, high, PMOS_Y)

        # E: lower enable gate to the inverter gate, with a pad beside the Z strap
        low, high = across(*E_GATE)
        cell.poly(low, NMOS_TOP, high, E_BRIDGE[1])
        low, high = across(E_GATE[0], INVERTER_GATE[1])
        cell.poly(low, E_BRIDGE[0], high, E_BRIDGE[1])
        low, high = across(*INVERTER_GATE)
        cell.poly(low, NMOS_Y + INVERTER_NMOS_W, high, INVERTER_PMOS_Y)
        cell.poly_contact(x(E_PAD[0]), E_PAD[1], metal1_along_y=True)
        low, high = across(E_PAD[0], sum(INVERTER_GATE) // 2)
        cell.poly(low, E_PAD[1] - 150, high, E_BRIDGE[1])
        low, high = across(*E_METAL)
        if side > 0:
            cell.pin("E", low, 1115, high, 1405, x(E_VIA), 1260)
        else:
            cell.metal1(low, 1115, high, 1405)
        cell.via1(x(E_VIA), 1260)

        # EN
        cell.metal1(x(EN) - 80, NMOS_Y, x(EN) + 80, PMOS_TOP)
        low, high = across(E_GATE[0], EN_PAD[0])
        cell.poly(low, EN_BRIDGE[0], high, EN_BRIDGE[1])
        cell.poly_contact(x(EN_PAD[0]), EN_PAD[1], metal1_along_y=True)
        low, high = across(EN_PAD[0] - 80, EN + 80)
        cell.metal1(low, EN_PAD[1] - 80, high, EN_PAD[1] + 80)
        cell.net_label("EN1" if side < 0 else "EN2", x(EN), 1260)

        # Z strap
        cell.metal1(x(Z) - 80, NMOS_TOP, x(Z) + 80, PMOS_Y)

    # E halves joined over the stack
    cell.metal2_wire(CENTRE - E_VIA, CENTRE + E_VIA, 1260)

    # A: both gate lines bridged over the shared supply, one pad
    cell.poly(CENTRE - A_GATE[1], A_PAD_Y - 150, CENTRE + A_GATE[1], A_PAD_Y + 150)
    cell.poly_contact(CENTRE, A_PAD_Y)
    cell.pin("A", CENTRE - 130, 1575, 2545, 1785, 2400, A_PAD_Y)

    # Z: the two straps joined below the A pad, which the single contact of the shared VSS column leaves room for
    cell.metal1(CENTRE - Z - 80, Z_BAR[0], CENTRE + Z + 80, Z_BAR[1])
    cell.pin("Z", CENTRE - Z - 80, 1535, 1545, 1825, 1440, 1680)

    cell.finish(output)


draw(globals().get("output") or sys.argv[-1])
