# gadice_1 layout: run as  klayout -zz -r gadice_1_layout.py -rd output=OUT.gds  (KLAYOUT_PATH at the kit's klayout folder)
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "src"))

from gadrix.layout import METAL2_WIDTH, CellDrawing  # noqa: E402

SITES = 17

# vertical plan, nm
NMOS_Y = 710
NMOS_W = 460
PMOS_Y = 3000
PMOS_W = 300
GATE_LINE = (220, 350)
NMOS_TOP = NMOS_Y + NMOS_W
PMOS_TOP = PMOS_Y + PMOS_W
POLY_END = 180

# Metal2 tracks: D over the NMOS, four in the middle band for the cross-coupling, DN over the PMOS
D_TRACK = 840
T1, T2, T3, T4 = 1455, 1875, 2295, 2715
P2_PAD = 2255
DN_TRACK = 3200

# Each storage node is a unit: access device, node, split gate, supply.
# Units 1 and 3 read D from their left end; 2 and 4 are mirrored and read DN at their right end.
UNITS = {
    "X1": {"origin": 730, "mirrored": False},
    "X2": {"origin": 2260, "mirrored": True},
    "X3": {"origin": 3790, "mirrored": False},
    "X4": {"origin": 5320, "mirrored": True},
}
PITCH = 510

# C-element of X2 and X4: two-gate stacks, X4 on the left gate, X2 on the right.
# The n stack sits as low as pSD.j allows against the substrate tap's pSD, so that the
# middle band holds both gate contacts with Q running between them.
STACK = 6850
STACK_NMOS_Y = 480
STACK_NMOS_W = 500
STACK_PMOS_Y = 2500
STACK_PMOS_W = 800
STACK_LENGTH = 1120
X4_PAD = 1270
Q_TRACK = 1680
X2_PAD = 2180
X2_CONTACT = 7735


def columns(unit):
    """Contact and gate centres of a unit: data, access gate, node, split gate, supply."""
    base = unit["origin"]
    xs = [base + 150 + k * PITCH // 2 for k in range(5)]
    if unit["mirrored"]:
        xs = xs[::-1]
    return dict(zip(["data", "access", "node", "split", "supply"], xs))


def draw(output):
    cell = CellDrawing("gadice_1", SITES)
    cols = {name: columns(unit) for name, unit in UNITS.items()}

    # devices
    for name, unit in UNITS.items():
        base = unit["origin"]
        left, right = (base + PITCH, base) if unit["mirrored"] else (base, base + PITCH)
        cell.device("nmos", left, NMOS_Y, NMOS_W)        # access
        cell.device("nmos", right, NMOS_Y, NMOS_W)       # pull-down
        cell.device("pmos", base + (0 if unit["mirrored"] else PITCH), PMOS_Y, PMOS_W)
    gate_x4, gate_x2 = cell.stack(STACK, STACK_NMOS_Y, STACK_NMOS_W, gates=2)
    cell.stack(STACK, STACK_PMOS_Y, STACK_PMOS_W, gates=2)

    # supplies and node straps
    for name, c in cols.items():
        x = c["supply"]
        cell.metal1(x - 80, 0, x + 80, NMOS_Y)
        cell.metal1(x - 80, PMOS_TOP, x + 80, 3780)
        x = c["node"]
        cell.metal1(x - 80, NMOS_TOP, x + 80, PMOS_Y)
        cell.net_label(name, x, (NMOS_TOP + PMOS_Y) // 2)
    stack_left, stack_right = STACK + 150, STACK + STACK_LENGTH - 150
    cell.metal1(stack_left - 80, 0, stack_left + 80, STACK_NMOS_Y)
    cell.metal1(stack_right - 80, STACK_PMOS_Y + STACK_PMOS_W, stack_right + 80, 3780)

    # access gates tied by a poly line under the NMOS row
    cell.poly(330, GATE_LINE[0], cols["X4"]["access"] + 65, GATE_LINE[1])
    for c in cols.values():
        cell.poly(c["access"] - 65, GATE_LINE[0], c["access"] + 65, NMOS_Y - POLY_END)
    cell.poly(415, GATE_LINE[0], 545, 1830)
    cell.poly_contact(480, 1680)
    cell.pin("G", 265, 1575, 695, 1785, 480, 1680)

    # split gates: pull-down gate below, pull-up gate above, both contacted over the supply column
    pads = {
        "X1": (T2, T4),
        "X2": (T1, P2_PAD),
        "X3": (T1, T3),
        "X4": (T2, T4),
    }
    for name, (low, high) in pads.items():
        c = cols[name]
        split, supply = c["split"], c["supply"]
        left, right = min(split - 65, supply - 150), max(split + 65, supply + 150)
        cell.poly(split - 65, NMOS_TOP + POLY_END - 40, split + 65, low)
        cell.poly(left, low - 150, right, low + 150)
        cell.poly(split - 65, high, split + 65, PMOS_Y - POLY_END + 40)
        cell.poly(left, high - 150, right, high + 150)
        cell.poly_contact(supply, low)
        cell.poly_contact(supply, high)

    # local cross-coupling on Metal1
    def metal1_run(x_node, x_pad, y):
        if x_node > x_pad:
            cell.metal1(x_pad - 130, y - 80, x_node + 80, y + 80)
        else:
            cell.metal1(x_node - 80, y - 80, x_pad + 130, y + 80)

    metal1_run(cols["X2"]["node"], cols["X1"]["supply"], T2)      # X2 to N1
    metal1_run(cols["X1"]["node"], cols["X2"]["supply"], P2_PAD)  # X1 to P2
    metal1_run(cols["X4"]["node"], cols["X3"]["supply"], T1)      # X4 to N3
    metal1_run(cols["X3"]["node"], cols["X4"]["supply"], T4)      # X3 to P4

    # remote cross-coupling on Metal2
    def metal2_link(x_node, x_pad, y):
        cell.via1(x_node, y)
        cell.via1(x_pad, y, island=True)
        cell.metal2_wire(x_node, x_pad, y)

    # fill the notch between X1's via landing and its run to P2
    cell.metal1(cols["X1"]["node"] - 105, T2, cols["X1"]["node"] + 105, P2_PAD)

    metal2_link(cols["X3"]["node"], cols["X2"]["supply"], T1)     # X3 to N2
    metal2_link(cols["X1"]["node"], cols["X4"]["supply"], T2)     # X1 to N4
    metal2_link(cols["X2"]["node"], cols["X3"]["supply"], T3)     # X2 to P3
    metal2_link(cols["X4"]["node"], cols["X1"]["supply"], T4)     # X4 to P1

    # C-element gates
    for x in (gate_x4, gate_x2):
        cell.poly(x - 65, STACK_NMOS_Y + STACK_NMOS_W, x + 65, STACK_PMOS_Y)
    cell.poly(stack_left - 150, X4_PAD - 150, gate_x4 + 65, X4_PAD + 150)
    cell.poly_contact(stack_left, X4_PAD)
    cell.via1(cols["X4"]["node"], X4_PAD)
    cell.via1(stack_left, X4_PAD, island=True)
    cell.metal2_wire(cols["X4"]["node"], stack_left, X4_PAD)

    cell.poly(gate_x2 - 65, X2_PAD - 150, X2_CONTACT + 150, X2_PAD + 150)
    cell.poly_contact(X2_CONTACT, X2_PAD)
    cell.via1(X2_CONTACT, X2_PAD, island=True)
    # X2 goes on along T3 past P3's pad and drops to its contact, which sits below T3
    # to keep Metal1 spacing from the p stack
    cell.metal2_wire(cols["X3"]["supply"], X2_CONTACT, T3)
    cell.metal2(X2_CONTACT - METAL2_WIDTH // 2, X2_PAD - 145, X2_CONTACT + METAL2_WIDTH // 2, T3 + METAL2_WIDTH // 2)

    # Q, from the n stack's right end to the p stack's left end
    cell.metal1(stack_right - 80, STACK_NMOS_Y + STACK_NMOS_W, stack_right + 80, Q_TRACK)
    cell.metal1(stack_left - 80, Q_TRACK, stack_left + 80, STACK_PMOS_Y)
    cell.pin("Q", stack_left - 80, Q_TRACK - 105, stack_right + 80, Q_TRACK + 105, 7680, Q_TRACK)

    # data lines
    d_left, d_right = cols["X1"]["data"], cols["X3"]["data"]
    cell.pin("D", d_left - 65, 735, 1105, 945, 960, D_TRACK)
    cell.via1(960, D_TRACK, metal1_along_x=True)
    cell.via1(d_right, D_TRACK, metal1_along_x=True)
    cell.metal2_wire(960, d_right, D_TRACK)

    dn_left, dn_right = cols["X2"]["data"], cols["X4"]["data"]
    for x in (dn_left, dn_right):
        cell.metal1(x - 80, NMOS_TOP, x + 80, DN_TRACK + 145)
        cell.via1(x, DN_TRACK)
    cell.metal2_wire(dn_left, dn_right, DN_TRACK)
    cell.pin("DN", 3255, 2795, 3465, 3085, 3360, 2940)

    cell.finish(output)


draw(globals().get("output") or sys.argv[-1])
