# Switch bank layout

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wires  # noqa: E402
from kit import (DIFF, LI, LICON, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, POLY,  # noqa: E402
                 PSDM, TAP, VIA1, VIA2, VIA3, Drawing)

# Switch size, each of the four switches
# Wide fingers keep the row short, which takes gate bus and risers off every gate edge. The poly
# contacted at one end sets the limit, so the generated gate path carries it.
FINGERS = 32           # a multiple of 4: pairs in ABCD DCBA groups
FINGER_WIDTH = 7.5     # um
GATE_LENGTH = 0.15     # um

# Licon columns of each strip
# Source junction sits on the baseband capacitors, but every drain column adds junction to node A.
SOURCE_COLUMNS = 4
DRAIN_COLUMNS = 2

# Rules used below (um)
STRIP = 0.29            # diffusion strip with one licon column, 0.06 to each gate
STRIP_STEP = 0.34       # added by each further licon column
ENDCAP = 0.13           # poly past diffusion
CONTACT_END = 0.06      # diffusion past the last licon of a strip
DUMMY_GAP = 0.10        # dummy poly to the end of the diffusion
IMPLANT = 0.125         # nsdm and psdm around diffusion and tap
NPC_MARGIN = 0.10       # npc around a poly licon
GATE_LICON_PITCH = 0.34 # licons along each pair's poly bar

# Stripe widths by licon columns: li, met1 and met2 over the diffusion
LI_WIDTH = {1: 0.17, 2: 0.53, 3: 0.89, 4: 1.25, 6: 1.89}
MET1_WIDTH = {1: 0.26, 2: 0.60, 3: 0.95, 4: 1.31, 6: 1.86}
MET2_WIDTH = {1: 0.28, 2: 0.60, 3: 0.95, 4: 1.31, 6: 1.86}

# Cut columns by licon columns
# Six licon columns take only five mcon columns, because a sixth would push met1 past the strip.
MCON_OFFSETS = {1: [0.0], 2: [-0.18, 0.18], 3: [-0.36, 0.0, 0.36], 4: [-0.54, -0.18, 0.18, 0.54],
                6: [-0.72, -0.36, 0.0, 0.36, 0.72]}
VIA1_OFFSETS = {1: [0.0], 2: [-0.16, 0.16], 3: [-0.32, 0.0, 0.32], 4: [-0.48, -0.16, 0.16, 0.48],
                6: [-0.80, -0.48, -0.16, 0.16, 0.48, 0.80]}

# Met2 width where a stripe lands on its strap or bus, one via2 column for each 0.4 um
VIA2_WIDTH = {1: 0.28, 2: 0.68, 3: 1.08, 4: 1.48, 6: 2.28}

# Vertical plan (um): diffusion from 0 to FINGER_WIDTH, node A and the gates above, basebands below
CUT_WINDOW = (0.085, 0.135)         # mcon and via1 keep-in from the diffusion's bottom and top
SOURCE_TOP = 0.05                   # source stripes stop this far below the diffusion's top
NECK = 0.14                         # source stripe at its own width below the diffusion
GATE_CONTACT = 0.20                 # poly licon above the diffusion
RING_WIDTH = 0.41                   # p+ tap, licons 0.12 from each edge
RING_GAP = 0.85                     # array diffusion to ring tap
A_STRAP_GAP = 0.34                  # ring tap to A strap
A_STRAP_WIDTH = 3.0
A_STRAP_SPACE = 0.40                # A strap to the first VSS line
GATE_BUS_WIDTH = 0.50
GATE_BUS_SPACE = 1.20
SHIELD_WIDTH = 0.30
RISER_WIDTH = 0.14
GATE_LICONS = 3                     # on each pair's poly bar, which spans the pair
BASEBAND_WIDTH = 5.0
BASEBAND_SPACE = 0.40
BASEBAND_GAP = 0.39                 # ring tap to first baseband bus
STRAP_OVERHANG = 0.40               # straps and buses past the end strips

# Met3 lines above the A strap, bottom to top
# No two buses of adjacent phases run side by side. The second VSS line parts G3 from G2, and the first
# keeps the strap's edge off G1.
GATE_TRACKS = ["VSS", "G1", "G3", "VSS", "G2", "G4"]


def device_order(fingers):
    if fingers % 4:
        raise SystemExit(f"FINGERS = {fingers}: each switch needs a multiple of 4 fingers")
    return [0, 1, 2, 3, 3, 2, 1, 0] * (fingers // 4)


def plan_row(order):
    """Strips and gates along x: a dummy gate, then gate, source, gate and drain for each pair."""
    strips, gates = [], []
    x = 0.0

    def add_strip(kind, columns, device=None):
        nonlocal x
        width = STRIP + STRIP_STEP * (columns - 1)
        strips.append({"kind": kind, "x1": x, "x2": x + width, "columns": columns,
                       "device": device, "fingers": {}})
        x += width

    def add_gate(device):
        nonlocal x
        gates.append({"x1": x, "x2": x + GATE_LENGTH, "device": device})
        x += GATE_LENGTH

    add_gate(None)
    x += DUMMY_GAP
    add_strip("drain", DRAIN_COLUMNS)
    for index, device in enumerate(order):
        add_gate(device)
        add_strip("source", SOURCE_COLUMNS, device)
        add_gate(device)
        following = order[index + 1] if index + 1 < len(order) else None
        # A drain strip between two pairs of one switch carries two fingers, so it gets twice the columns.
        add_strip("drain", 2 * DRAIN_COLUMNS if following == device else DRAIN_COLUMNS)
    x += DUMMY_GAP
    add_gate(None)

    # Count the fingers of each switch that each strip serves
    for left, gate, right in zip(strips, gates[1:-1], strips[1:]):
        for strip in (left, right):
            strip["fingers"][gate["device"]] = strip["fingers"].get(gate["device"], 0) + 1
    return strips, gates, x


def draw(fingers=FINGERS, finger_width=FINGER_WIDTH):
    bank = Drawing("swbank")
    order = device_order(fingers)
    strips, gates, length = plan_row(order)
    top = finger_width
    cut_low, cut_high = CUT_WINDOW[0], top - CUT_WINDOW[1]
    tally = {"strips": strips}

    # Place the ring, the A strap, the gate lines and the baseband buses
    ring_south = -RING_GAP - RING_WIDTH
    ring_north = top + RING_GAP
    ring_west = -RING_GAP - RING_WIDTH
    ring_east = length + RING_GAP
    a_bottom = ring_north + RING_WIDTH + A_STRAP_GAP
    a_top = a_bottom + A_STRAP_WIDTH
    tracks, y = [], a_top + A_STRAP_SPACE
    for net in GATE_TRACKS:
        width = SHIELD_WIDTH if net == "VSS" else GATE_BUS_WIDTH
        tracks.append((net, y, y + width))
        y += width + GATE_BUS_SPACE
    gate_bus = {int(net[1:]) - 1: (low, high) for net, low, high in tracks if net != "VSS"}
    shields = [(low, high) for net, low, high in tracks if net == "VSS"]
    baseband_top = [ring_south - BASEBAND_GAP - k * (BASEBAND_WIDTH + BASEBAND_SPACE) for k in range(4)]

    # Draw the active area and its implant
    diff_west, diff_east = strips[0]["x1"], strips[-1]["x2"]
    bank.rect(DIFF, diff_west, 0, diff_east, top)
    bank.rect(NSDM, diff_west - IMPLANT, -IMPLANT, diff_east + IMPLANT, top + IMPLANT)

    # Draw the strip contacts and stripes
    for strip in strips:
        centre = (strip["x1"] + strip["x2"]) / 2
        columns = strip["columns"]
        source = strip["kind"] == "source"
        strip["licon"] = 0
        for column in range(columns):
            offset = STRIP_STEP * (column - (columns - 1) / 2)
            strip["licon"] += bank.column(LICON, centre + offset, CONTACT_END, top - CONTACT_END)
        half = LI_WIDTH[columns] / 2
        bank.rect(LI, centre - half, CONTACT_END - 0.08, centre + half, top - CONTACT_END + 0.08)
        strip["mcon"] = sum(bank.column(MCON, centre + offset, cut_low, cut_high)
                            for offset in MCON_OFFSETS[columns])

        # Run sources down to their baseband bus and drains up to the A strap
        if source:
            bus_top = baseband_top[strip["device"]]
            low, high = -NECK, top - SOURCE_TOP
        else:
            low, high = 0.0, a_top
        for layer, widths in ((MET1, MET1_WIDTH), (MET2, MET2_WIDTH)):
            bank.rect(layer, centre - widths[columns] / 2, low, centre + widths[columns] / 2, high)
        strip["over"] = {"length": top / 3, "m1": MET1_WIDTH[columns], "m2": MET2_WIDTH[columns]}
        # Widen each stripe where it lands, to take its via2 columns
        landing = VIA2_WIDTH[columns] / 2
        if source:
            bus_bottom = bus_top - BASEBAND_WIDTH
            for layer in (MET1, MET2):
                bank.rect(layer, centre - landing, bus_bottom, centre + landing, -NECK)
            strip["via1"] = sum(bank.column(VIA1, centre + offset, cut_low, cut_high)
                                for offset in VIA1_OFFSETS[columns])
            strip["via1"] += sum(bank.column(VIA1, centre + offset, bus_bottom + 0.085, -NECK - 0.085)
                                 for offset in VIA1_OFFSETS[columns])
            strip["via2"] = bank.cuts(VIA2, centre - landing + 0.04, bus_bottom + 0.085,
                                      centre + landing - 0.04, bus_top - 0.065)
            strip["over"]["length"] += NECK
            strip["run"] = {"length": -NECK - bus_top, "m1": 2 * landing, "m2": 2 * landing}
        else:
            strip["via1"] = sum(bank.column(VIA1, centre + offset, cut_low, a_top - 0.085)
                                for offset in VIA1_OFFSETS[columns])
            bank.rect(MET2, centre - landing, a_bottom, centre + landing, a_top)
            strip["via2"] = bank.cuts(VIA2, centre - landing + 0.04, a_bottom + 0.065,
                                      centre + landing - 0.04, a_top - 0.085)
            strip["run"] = {"length": a_bottom - top, "m1": MET1_WIDTH[columns], "m2": MET2_WIDTH[columns]}

    # Draw the gate fingers, joined in pairs above the source strip
    bar_low, bar_high = top + GATE_CONTACT - 0.05, top + GATE_CONTACT + 0.17 + 0.05
    contact_low, contact_high = top + GATE_CONTACT, top + GATE_CONTACT + 0.17
    for gate in gates:
        bank.rect(POLY, gate["x1"], -ENDCAP, gate["x2"], bar_low)
    gate_contacts = []
    for pair in range(len(order)):
        left, right = gates[1 + 2 * pair], gates[2 + 2 * pair]
        bank.rect(POLY, left["x1"], bar_low, right["x2"], bar_high)
        gate_contacts.append(((left["x1"] + right["x2"]) / 2, left["device"]))

    # Tie the dummy poly at each end to the ring in li
    for gate, side in ((gates[0], ring_west + 0.06), (gates[-1], ring_east + RING_WIDTH - 0.06)):
        centre = (gate["x1"] + gate["x2"]) / 2
        bank.rect(POLY, centre - 0.135, contact_low - 0.08, centre + 0.135, contact_high + 0.08)
        bank.rect(LICON, centre - 0.085, contact_low, centre + 0.085, contact_high)
        bank.rect(LI, min(side, centre - 0.175), contact_low, max(side, centre + 0.175), contact_high)
    bank.rect(NPC, gates[0]["x1"] - 0.16, contact_low - NPC_MARGIN,
              gates[-1]["x2"] + 0.16, contact_high + NPC_MARGIN)

    # Draw each gate contact and its riser to the switch's gate bus
    # Risers stay in minimum-width met1 up to their own bus, which keeps them farthest from the met3
    # buses that they pass under. Every riser crosses the same A strap, so the four gates see the same A.
    gate_path = {device: {"feed": ring_west, "taps": [], "riser": None, "fingers": 0} for device in range(4)}
    for centre, device in gate_contacts:
        offsets = [GATE_LICON_PITCH * (k - (GATE_LICONS - 1) / 2) for k in range(GATE_LICONS)]
        for offset in offsets:
            bank.rect(LICON, centre + offset - 0.085, contact_low, centre + offset + 0.085, contact_high)
        bank.rect(LI, centre + offsets[0] - 0.165, contact_low, centre + offsets[-1] + 0.165, contact_high)
        bank.rect(MCON, centre - 0.085, contact_low, centre + 0.085, contact_high)
        bank.rect(MET1, centre - 0.13, contact_low - 0.09, centre + 0.13, contact_high + 0.085)
        low, high = gate_bus[device]
        middle = (low + high) / 2
        bank.rect(MET1, centre - RISER_WIDTH / 2, contact_low, centre + RISER_WIDTH / 2, middle)
        bank.rect(MET1, centre - 0.13, middle - 0.17, centre + 0.13, middle + 0.16)
        bank.rect(VIA1, centre - 0.075, middle - 0.075, centre + 0.075, middle + 0.075)
        bank.rect(MET2, centre - 0.14, middle - 0.185, centre + 0.14, middle + 0.185)
        bank.rect(VIA2, centre - 0.1, middle - 0.1, centre + 0.1, middle + 0.1)
        path = gate_path[device]
        path["taps"].append(centre)
        path["riser"] = middle - (contact_low + contact_high) / 2
        path["fingers"] += 2
        path["licons"] = path.get("licons", 0) + GATE_LICONS

    # Count each finger's poly from its outer licon: the rest of the pair's bar, the neck above the
    # diffusion, and the part over the diffusion
    bar = (gates[2]["x2"] - gates[1]["x1"] - GATE_LENGTH) / 2 - GATE_LICON_PITCH * (GATE_LICONS - 1) / 2 - 0.085
    for path in gate_path.values():
        path.update(bar={"length": bar, "width": bar_high - bar_low},
                    finger={"neck": bar_low - top, "over": finger_width, "width": GATE_LENGTH})
    tally["gates"] = [gate_path[device] for device in range(4)]

    # Draw the guard ring in p+ tap, li and, on its sides, met1
    ring = [
        (ring_west, ring_south, ring_east + RING_WIDTH, ring_south + RING_WIDTH),
        (ring_west, ring_north, ring_east + RING_WIDTH, ring_north + RING_WIDTH),
        (ring_west, ring_south, ring_west + RING_WIDTH, ring_north + RING_WIDTH),
        (ring_east, ring_south, ring_east + RING_WIDTH, ring_north + RING_WIDTH),
    ]
    for x1, y1, x2, y2 in ring:
        bank.rect(TAP, x1, y1, x2, y2)
        bank.rect(PSDM, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
        bank.rect(LI, x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
    for x1, y1, x2, y2 in ring[:2]:
        bank.cuts(LICON, x1 + RING_WIDTH + 0.2, y1 + 0.12, x2 - RING_WIDTH - 0.2, y2 - 0.12)
    for x1, y1, x2, y2 in ring[2:]:
        bank.cuts(LICON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
        bank.rect(MET1, x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
        bank.cuts(MCON, x1 + 0.06, y1 + 0.12, x2 - 0.06, y2 - 0.12)

    # Draw the gate buses
    for device, (low, high) in sorted(gate_bus.items()):
        bank.rect(MET3, ring_west, low, length, high)
        bank.label(MET3, f"G{device + 1}", ring_west + 0.2, (low + high) / 2)

    # Draw the VSS lines and drop them to the ring's west side
    column = ring_west + RING_WIDTH / 2
    highest = max(low + high for low, high in shields) / 2
    bank.rect(MET2, column - 0.14, ring_north - 0.7, column + 0.14, highest + 0.2)
    bank.column(VIA1, column, ring_north - 0.615, ring_north + RING_WIDTH - 0.145)
    for low, high in shields:
        middle = (low + high) / 2
        bank.rect(MET3, ring_west, low, length, high)
        # Widen the line around its via2, which needs 0.085 um of met3 on two adjacent sides.
        bank.rect(MET3, ring_west, middle - 0.2, ring_west + RING_WIDTH, middle + 0.2)
        bank.row(VIA2, middle, ring_west + 0.04, ring_west + RING_WIDTH - 0.04)

    # Draw the node A strap and the baseband buses in met3 and met4
    west, east = -STRAP_OVERHANG, length + STRAP_OVERHANG
    tally["a_via3"] = bank.cuts(VIA3, west + 0.09, a_bottom + 0.09, east - 0.09, a_top - 0.09)
    for layer in (MET3, MET4):
        bank.rect(layer, west, a_bottom, east, a_top)
    bank.label(MET4, "A", length / 2, (a_bottom + a_top) / 2)
    tally["baseband_via3"] = []
    for k, bus_top in enumerate(baseband_top):
        for layer in (MET3, MET4):
            bank.rect(layer, west, bus_top - BASEBAND_WIDTH, east, bus_top)
        via3 = bank.cuts(VIA3, west + 0.09, bus_top - BASEBAND_WIDTH + 0.09, east - 0.09, bus_top - 0.09)
        tally["baseband_via3"].append(via3)
        bank.label(MET4, f"BB{k + 1}", length / 2, bus_top - BASEBAND_WIDTH / 2)
    bank.label(MET1, "VSS", ring_west + RING_WIDTH / 2, top / 2)

    tally.update(length=length, strap_length=east - west, a_width=A_STRAP_WIDTH, baseband_width=BASEBAND_WIDTH,
                 gate_bus_length=length - ring_west, gate_bus_width=GATE_BUS_WIDTH, riser_width=RISER_WIDTH)
    return bank, tally


def main():
    parser = argparse.ArgumentParser(description="Draw the switch bank and count its wire resistance.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--wires", required=True)
    parser.add_argument("--command", default="make layout")
    args = parser.parse_args()

    print(f"swbank: {FINGERS} fingers of {FINGER_WIDTH} um for each of four switches")
    bank, tally = draw()
    bank.write(args.gds)
    print(f"swbank: wrote {args.gds}, {tally['length']:.2f} um of active row")
    drain = sum(strip["x2"] - strip["x1"] for strip in tally["strips"] if strip["kind"] == "drain")
    print(f"swbank: {drain * FINGER_WIDTH:.2f} um2 of drain diffusion on node A")
    squares = tally["gate_bus_length"] / GATE_BUS_WIDTH
    print(f"swbank: each gate bus is {squares:.0f} squares of met3 end to end")
    Path(args.wires).write_text(wires.netlist(tally, args.command))
    print(f"swbank: wrote {args.wires}")


if __name__ == "__main__":
    main()
