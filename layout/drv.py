# Switch-gate driver layout

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import (DIFF, HVTP, LI, LICON, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL,  # noqa: E402
                 POLY, PSDM, TAP, VIA1, VIA2, Drawing)

# Device sizes as in the driver's schematic: total width (um) and fingers
FIRST_PFET = (10.0, 2)     # XP1, pfet_01v8
FIRST_NFET = (3.3, 1)      # XN1, nfet_01v8
LAST_PFET = (64.0, 8)      # XP2, pfet_01v8_hvt
LAST_NFET = (36.0, 8)      # XN2, nfet_01v8
GATE_LENGTH = 0.15

# Rules used below (um)
STRIP = 0.29               # drain strip, one licon column, 0.06 to each gate
SOURCE_STRIP = 0.63        # wide, to keep the rail stripes off the drain stripes
DRAIN_VIA_RUN = 0.79       # three via1 at the drain bar's end of each drain strip
ENDCAP = 0.13
IMPLANT = 0.125
TAP_WIDTH = 0.41           # licons 0.12 from each edge
HVTP_MARGIN = 0.18
NPC_MARGIN = 0.10

# Plan (um)
RAIL = 0.48                # VSS at the bottom, VDD at the top, full width so copies abut
RAIL_GAP = 0.32            # rail to the nearest diffusion
MIDDLE = 1.80              # n diffusion top to p diffusion bottom: gate contacts and drain bars
NWELL_EDGE = 0.90          # n diffusion top to well edge
JOINER = 0.40              # gate joiner centre west of its stage
STAGE_GAP = 0.50           # first stage's last strip to the last stage's joiner
TAP_GAP = 0.40             # last stage to its taps
MARGIN = 0.30              # cell edge to the nearest joiner or tap


class Device:
    def __init__(self, drawing, x0, width, fingers, channel, bottom=None, top=None):
        self.drawing = drawing
        self.finger_width = width / fingers
        self.channel = channel
        self.x0 = x0
        if bottom is not None:
            self.bottom, self.top = bottom, bottom + self.finger_width
        else:
            self.bottom, self.top = top - self.finger_width, top

        # Place the strips, sources on the outside and at every second place
        self.strips, self.gates = [], []
        x = x0
        for index in range(fingers + 1):
            width = SOURCE_STRIP if index % 2 == 0 else STRIP
            self.strips.append(x + width / 2)
            x += width
            if index < fingers:
                self.gates.append(x)
                x += GATE_LENGTH
        self.x1 = x
        self.sources = self.strips[0::2]
        self.drains = self.strips[1::2]

    def draw(self, rail_y, drain_bar, gate_y):
        d = self.drawing
        implant = NSDM if self.channel == "n" else PSDM
        d.rect(DIFF, self.x0, self.bottom, self.x1, self.top)
        d.rect(implant, self.x0 - IMPLANT, self.bottom - IMPLANT, self.x1 + IMPLANT, self.top + IMPLANT)

        # Contact every strip, run the sources to their rail and the drains to the drain bar
        # Each drain stripe is met1 along its strip and takes met2 only at the end that faces the
        # bar, so no met2 lies over the device beside the rail stripes.
        for x in self.strips:
            d.column(LICON, x, self.bottom + 0.06, self.top - 0.06)
            d.rect(LI, x - 0.085, self.bottom - 0.02, x + 0.085, self.top + 0.02)
            d.column(MCON, x, self.bottom + 0.085, self.top - 0.085)
        for x in self.sources:
            d.rect(MET1, x - 0.13, min(self.bottom, rail_y), x + 0.13, max(self.top, rail_y))
        for x in self.drains:
            d.rect(MET1, x - 0.13, self.bottom, x + 0.13, self.top)
            if drain_bar > self.top:
                low, high = self.top - 0.085 - DRAIN_VIA_RUN, self.top - 0.085
            else:
                low, high = self.bottom + 0.085, self.bottom + 0.085 + DRAIN_VIA_RUN
            d.column(VIA1, x, low, high)
            d.rect(MET2, x - 0.14, min(low - 0.085, drain_bar), x + 0.14, max(high + 0.085, drain_bar))

        # Draw the fingers and join them in a poly bar on the gate side
        contact_low, contact_high = gate_y - 0.085, gate_y + 0.085
        bar_low, bar_high = contact_low - 0.08, contact_high + 0.08
        for x in self.gates:
            if gate_y > self.top:
                d.rect(POLY, x, self.bottom - ENDCAP, x + GATE_LENGTH, bar_low)
            else:
                d.rect(POLY, x, bar_high, x + GATE_LENGTH, self.top + ENDCAP)
        bar_west = min(self.gates[0], (self.gates[0] + self.gates[-1] + GATE_LENGTH) / 2 - 0.135)
        bar_east = max(self.gates[-1] + GATE_LENGTH, (self.gates[0] + self.gates[-1] + GATE_LENGTH) / 2 + 0.135)
        d.rect(POLY, bar_west, bar_low, bar_east, bar_high)
        d.row(LICON, gate_y, bar_west + 0.05, bar_east - 0.05)
        d.rect(LI, bar_west - 0.03, contact_low, bar_east + 0.03, contact_high)
        d.row(MCON, gate_y, bar_west - 0.03, bar_east + 0.03)
        return bar_west, bar_east


def draw(sizes=(FIRST_PFET, FIRST_NFET, LAST_PFET, LAST_NFET)):
    first_pfet, first_nfet, last_pfet, last_nfet = sizes
    cell = Drawing("drv")

    # Place the rows: n devices under the middle, p devices over it
    n_height = max(first_nfet[0] / first_nfet[1], last_nfet[0] / last_nfet[1])
    p_height = max(first_pfet[0] / first_pfet[1], last_pfet[0] / last_pfet[1])
    n_top = RAIL + RAIL_GAP + n_height
    p_bottom = n_top + MIDDLE
    p_top = p_bottom + p_height
    height = p_top + RAIL_GAP + RAIL
    n_gate, p_gate = n_top + 0.285, p_bottom - 0.365
    drain_bar = (n_top + p_bottom) / 2

    # Place the stages: first, then last, then the taps
    first_joiner = MARGIN + 0.14
    x0 = first_joiner + JOINER
    devices = [Device(cell, x0, *first_pfet, "p", bottom=p_bottom), Device(cell, x0, *first_nfet, "n", top=n_top)]
    last_joiner = max(d.x1 for d in devices) + STAGE_GAP
    x0 = last_joiner + JOINER
    devices += [Device(cell, x0, *last_pfet, "p", bottom=p_bottom), Device(cell, x0, *last_nfet, "n", top=n_top)]
    tap_x = max(d.x1 for d in devices[2:]) + TAP_GAP
    width = tap_x + TAP_WIDTH + MARGIN

    # Draw the devices; each stage's gates meet on a met1 joiner west of it
    for stage, joiner in ((devices[:2], first_joiner), (devices[2:], last_joiner)):
        for device in stage:
            rail_y = height - RAIL / 2 if device.channel == "p" else RAIL / 2
            gate_y = p_gate if device.channel == "p" else n_gate
            bar_west, bar_east = device.draw(rail_y, drain_bar, gate_y)
            cell.rect(MET1, joiner - 0.13, gate_y - 0.145, bar_east + 0.1, gate_y + 0.145)
        cell.rect(MET1, joiner - 0.13, n_gate - 0.145, joiner + 0.13, p_gate + 0.145)
        drains = [x for device in stage for x in device.drains]
        cell.rect(MET2, min(drains) - 0.14, drain_bar - 0.2, max(drains) + 0.14, drain_bar + 0.2)
    cell.rect(NPC, first_joiner, n_gate - 0.085 - NPC_MARGIN, tap_x - 0.2, p_gate + 0.085 + NPC_MARGIN)
    cell.rect(HVTP, devices[2].x0 - HVTP_MARGIN, devices[2].bottom - HVTP_MARGIN,
              devices[2].x1 + HVTP_MARGIN, devices[2].top + HVTP_MARGIN)
    cell.rect(NWELL, 0, n_top + NWELL_EDGE, width, height)

    # Feed drive_n to the last stage's joiner
    first_drains = devices[0].drains + devices[1].drains
    cell.rect(MET2, min(first_drains) - 0.14, drain_bar - 0.2, last_joiner + 0.14, drain_bar + 0.2)
    cell.rect(VIA1, last_joiner - 0.075, drain_bar - 0.075, last_joiner + 0.075, drain_bar + 0.075)

    # Bring IN up to met2 on the first joiner
    in_y = n_gate + 0.2
    cell.rect(VIA1, first_joiner - 0.075, in_y - 0.075, first_joiner + 0.075, in_y + 0.075)
    cell.rect(MET2, first_joiner - 0.14, in_y - 0.2, first_joiner + 0.14, in_y + 0.2)
    cell.label(MET2, "IN", first_joiner, in_y)

    # Take OUT up to the cell's north edge in met3
    # OUT leaves every copy at the same place, and the rails and taps let copies abut in a row,
    # so the eight gate routes can be drawn alike.
    last_drains = devices[2].drains + devices[3].drains
    out_x = (min(last_drains) + max(last_drains)) / 2
    cell.cuts(VIA2, min(last_drains) - 0.1, drain_bar - 0.115, max(last_drains) + 0.1, drain_bar + 0.115)
    cell.rect(MET3, min(last_drains) - 0.165, drain_bar - 0.2, max(last_drains) + 0.165, drain_bar + 0.2)
    cell.rect(MET3, out_x - 0.5, drain_bar - 0.2, out_x + 0.5, height)
    cell.label(MET3, "OUT", out_x, height - RAIL / 2)

    # Draw the taps beside the last stage: substrate by the n device, well by the p device
    for (bottom, top), rail_y, implant in (((devices[3].bottom, devices[3].top), RAIL / 2, PSDM),
                                           ((devices[2].bottom, devices[2].top), height - RAIL / 2, NSDM)):
        centre = tap_x + TAP_WIDTH / 2
        cell.rect(TAP, tap_x, bottom, tap_x + TAP_WIDTH, top)
        cell.rect(implant, tap_x - IMPLANT, bottom - IMPLANT, tap_x + TAP_WIDTH + IMPLANT, top + IMPLANT)
        cell.column(LICON, centre, bottom + 0.12, top - 0.12)
        cell.rect(LI, centre - 0.085, bottom + 0.04, centre + 0.085, top - 0.04)
        cell.column(MCON, centre, bottom + 0.12, top - 0.12)
        cell.rect(MET1, centre - 0.13, min(bottom, rail_y), centre + 0.13, max(top, rail_y))

    # Draw the rails
    cell.rect(MET1, 0, 0, width, RAIL)
    cell.rect(MET1, 0, height - RAIL, width, height)
    cell.label(MET1, "VSS", width / 2, RAIL / 2)
    cell.label(MET1, "VDD", width / 2, height - RAIL / 2)
    return cell, width, height


def main():
    parser = argparse.ArgumentParser(description="Draw the switch-gate driver.")
    parser.add_argument("--gds", required=True)
    args = parser.parse_args()

    cell, width, height = draw()
    cell.write(args.gds)
    print(f"drv: wrote {args.gds}, {width:.2f} by {height:.2f} um")


if __name__ == "__main__":
    main()
