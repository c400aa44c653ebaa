# Switch-bank wire resistance

HEADER = """\
* Switch-bank wire resistance

* Extraction of the bank gives capacitance only, so the contact, via, stripe
* and strap resistance that layout/swbank.py draws is counted here in the PDK's
* resistor models, which follow the corner's res setting and the temperature.
* Parallel cuts divide (m). Each group of cuts or stripes is lumped for one
* switch with every finger carrying the same current, so a strip that serves
* two of its fingers carries twice the current and counts four times its own
* resistance. A stripe picks up its current along the finger, so the part
* over the diffusion counts a third of its end-to-end resistance. The node A
* strap and the baseband buses are fed evenly along their length and tapped
* at their centre, where the ports are labelled, so each counts a twelfth of
* its end-to-end resistance (a third of each half, with the halves in
* parallel). The li between the licon and mcon columns carries current only
* across the stripe, over less than one cut pitch, and is left out. At most
* one switch is on at a time, so the drain side is one resistor, and each of
* its parts is that of the worst switch.
*
* Each gate path runs from the west end of the switch's gate bus, where the
* route from its driver lands, to the bank's gate pin, which carries all of
* the bank's extracted gate capacitance. Every finger pair has the same via
* stack, met1 riser, mcon and poly licons, and every finger the same poly, so
* each counts its copies in parallel (m). The bus feeds its risers along its
* length, so each stretch of it counts with the square of the share of the
* risers beyond it, which gives the mean delay to the fingers. A finger is
* contacted at one end and loaded along its width, so its part over the
* diffusion counts a third.
"""

PORTS = "A DRAIN BB1 BB2 BB3 BB4 SOURCE1 SOURCE2 SOURCE3 SOURCE4 G1 G2 G3 G4 GATE1 GATE2 GATE3 GATE4"


def serving(strips, kind, device, key):
    """Strips of one kind that carry a switch's current through cuts of this key."""
    chosen = [s for s in strips if s["kind"] == kind and device in s["fingers"] and s[key]]
    if not chosen:
        raise ValueError(f"no {kind} strip of switch {device + 1} has {key}")
    return chosen


def group(strips, kind, device, key):
    """Cuts that carry one switch, as a count of equal cuts in parallel.

    With equal finger currents, a strip that serves n fingers through c cuts
    weighs n * n / c, and a strip without cuts carries nothing.
    """
    chosen = serving(strips, kind, device, key)
    fingers = sum(s["fingers"][device] for s in chosen)
    return fingers ** 2 / sum(s["fingers"][device] ** 2 / s[key] for s in chosen)


def run(strips, kind, device, segment, layer):
    """Stripe metal that carries one switch, as one stripe of the first strip's width.

    Returns the width and the equivalent length, both in um.
    """
    chosen = serving(strips, kind, device, segment)
    fingers = sum(s["fingers"][device] for s in chosen)
    reference = chosen[0][segment][layer]
    weight = sum(s["fingers"][device] ** 2 * s[segment]["length"] * reference / s[segment][layer] for s in chosen)
    return reference, weight / fingers ** 2


def squares(strips, kind, device):
    """Stripe squares of one switch, both layers and segments, to rank the switches."""
    total = 0.0
    for segment in ("over", "run"):
        for layer in ("m1", "m2"):
            width, length = run(strips, kind, device, segment, layer)
            total += length / width
    return total


def worst_drain(strips, switches=4):
    """The drain side's cut counts, each the smallest of any switch, and the switch with the most stripe squares."""
    counts = {key: min(group(strips, "drain", device, key) for device in range(switches))
              for key in ("licon", "mcon", "via1", "via2")}
    return counts, max(range(switches), key=lambda device: squares(strips, "drain", device))


def fed_length(feed, taps):
    """Length of a bus fed at one end that gives its taps' mean delay, with equal loads on the taps.

    Each stretch counts with the square of the share of the taps beyond it.
    """
    if not taps:
        raise ValueError("a gate bus without taps")
    positions = sorted(taps, key=lambda x: abs(x - feed))
    total, last, length = len(positions), feed, 0.0
    for index, x in enumerate(positions):
        length += abs(x - last) * ((total - index) / total) ** 2
        last = x
    return length


def gate_path(path):
    """Lumped parts of one switch's gate path: the bus, then one copy of each parallel part and its count."""
    pairs = len(path["taps"])
    if not pairs or path["riser"] is None or path["fingers"] != 2 * pairs or not path.get("licons"):
        raise ValueError("a gate path needs its taps, its riser, its licons and two fingers to each tap")
    finger = path["finger"]
    return {
        "bus": fed_length(path["feed"], path["taps"]),
        "pairs": pairs,
        "licons": path["licons"],
        "riser": path["riser"],
        "fingers": path["fingers"],
        "bar": (path["bar"]["width"], path["bar"]["length"]),
        "finger": (finger["width"], finger["neck"] + finger["over"] / 3),
    }


def netlist(tally, command):
    strips, strap_length = tally["strips"], tally["strap_length"]

    def cut(name, node1, node2, model, count):
        return f"{name} {node1} {node2} {model} m={count:.2f}"

    def metal(name, node1, node2, layer, width, length):
        return f"{name} {node1} {node2} sky130_fd_pr__res_generic_{layer} w={width:.3f} l={length:.5f}"

    def stripe(prefix, node1, node2, kind, device, segment):
        rows = []
        for layer in ("m1", "m2"):
            width, length = run(strips, kind, device, segment, layer)
            rows.append(metal(f"{prefix}{layer.upper()}{segment[0].upper()}", node1, node2, layer, width, length))
        return rows

    def strap(prefix, node1, node2, width, via3, port):
        return [metal(f"{prefix}M3", node1, node2, "m3", width, strap_length / 12),
                metal(f"{prefix}M4", node1, node2, "m4", width, strap_length / 12),
                cut(f"{prefix}VIA3", node2, port, "mrcvia3", via3)]

    lines = [f"* Generated by {command} from layout/swbank.py; do not edit.", HEADER,
             f".subckt swbank_wires {PORTS}"]

    # Drain side
    counts, device = worst_drain(strips)
    lines += [
        "",
        "* drain strips to node A",
        cut("RDLICON", "DRAIN", "drain1", "mrcn", counts["licon"]),
        cut("RDMCON", "drain1", "drain2", "mrcl1", counts["mcon"]),
        *stripe("RD", "drain2", "drain3", "drain", device, "over"),
        *stripe("RD", "drain3", "drain4", "drain", device, "run"),
        cut("RDVIA1", "drain4", "drain5", "mrcvia", counts["via1"]),
        cut("RDVIA2", "drain5", "drain6", "mrcvia2", counts["via2"]),
        *strap("RD", "drain6", "drain7", tally["a_width"], tally["a_via3"], "A"),
    ]

    # Source side, each switch to its own baseband bus
    for device in range(4):
        n = device + 1
        node = f"source{n}_"
        lines += [
            "",
            f"* switch {n}, source strips to baseband bus {n}",
            cut(f"RS{n}LICON", f"SOURCE{n}", node + "1", "mrcn", group(strips, "source", device, "licon")),
            cut(f"RS{n}MCON", node + "1", node + "2", "mrcl1", group(strips, "source", device, "mcon")),
            *stripe(f"RS{n}", node + "2", node + "3", "source", device, "over"),
            *stripe(f"RS{n}", node + "3", node + "4", "source", device, "run"),
            cut(f"RS{n}VIA1", node + "4", node + "5", "mrcvia", group(strips, "source", device, "via1")),
            cut(f"RS{n}VIA2", node + "5", node + "6", "mrcvia2", group(strips, "source", device, "via2")),
            *strap(f"RS{n}", node + "6", node + "7", tally["baseband_width"], tally["baseband_via3"][device], f"BB{n}"),
        ]
    # Gate paths, each from its bus's west end to the switch's gate pin
    for device, path in enumerate(tally["gates"]):
        n = device + 1
        node = f"gate{n}_"
        parts = gate_path(path)
        pairs, fingers = parts["pairs"], parts["fingers"]

        def poly(name, node1, node2, width, length):
            return (f"{name} {node1} {node2} sky130_fd_pr__res_generic_po w={width:.3f} l={length:.5f} "
                    f"m={fingers} mult={fingers}")

        lines += [
            "",
            f"* switch {n}, gate bus to {pairs} finger pairs",
            metal(f"RG{n}M3", f"G{n}", node + "1", "m3", tally["gate_bus_width"], parts["bus"]),
            cut(f"RG{n}VIA2", node + "1", node + "2", "mrcvia2", pairs),
            cut(f"RG{n}VIA1", node + "2", node + "3", "mrcvia", pairs),
            metal(f"RG{n}M1", node + "3", node + "4", "m1", tally["riser_width"], parts["riser"]) + f" m={pairs}",
            cut(f"RG{n}MCON", node + "4", node + "5", "mrcl1", pairs),
            cut(f"RG{n}LICON", node + "5", node + "6", "mrcp1", parts["licons"]),
            poly(f"XRG{n}POB", node + "6", node + "7", *parts["bar"]),
            poly(f"XRG{n}POF", node + "7", f"GATE{n}", *parts["finger"]),
        ]
    lines += [".ends swbank_wires", ""]
    return "\n".join(lines)
