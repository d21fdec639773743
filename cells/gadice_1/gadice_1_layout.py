# gadice_1 layout: run as  klayout -zz -r gadice_1_layout.py -rd output=OUT.gds  (KLAYOUT_PATH at the kit's klayout folder)
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "src"))

from gadrix.layout import CellDrawing  # noqa: E402

SITES = 17

# vertical plan, nm
NMOS_Y = 710
NMOS_W = 460
INV_NMOS_W = 500
PMOS_Y = 3000
PMOS_W = 300
INV_PMOS_Y = 2500
INV_PMOS_W = 800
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
INVERTER = 7020
PITCH = 510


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
    cell.device("nmos", INVERTER, NMOS_Y, INV_NMOS_W)
    cell.device("pmos", INVERTER, INV_PMOS_Y, INV_PMOS_W)

    # supplies and node straps
    for name, c in cols.items():
        x = c["supply"]
        cell.metal1(x - 80, 0, x + 80, NMOS_Y)
        cell.metal1(x - 80, PMOS_TOP, x + 80, 3780)
        x = c["node"]
        cell.metal1(x - 80, NMOS_TOP, x + 80, PMOS_Y)
        cell.net_label(name, x, (NMOS_TOP + PMOS_Y) // 2)
    inv_supply, inv_gate, inv_out = INVERTER + 150, INVERTER + 405, INVERTER + 660
    cell.metal1(inv_supply - 80, 0, inv_supply + 80, NMOS_Y)
    cell.metal1(inv_supply - 80, INV_PMOS_Y + INV_PMOS_W, inv_supply + 80, 3780)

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

    # output inverter, gate from X4
    cell.poly(inv_gate - 65, NMOS_Y + INV_NMOS_W + POLY_END - 40, inv_gate + 65, INV_PMOS_Y - POLY_END + 40)
    cell.poly(inv_supply - 150, T2 - 150, inv_gate + 65, T2 + 150)
    cell.poly_contact(inv_supply, T2)
    metal2_link(cols["X4"]["node"], inv_supply, T2)
    cell.metal1(inv_out - 80, NMOS_Y + INV_NMOS_W, inv_out + 80, INV_PMOS_Y)
    cell.pin("Q", inv_out - 105, 1115, inv_out + 105, 1405, inv_out, 1260)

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
