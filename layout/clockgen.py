# Clock generator of Cocado (clockgen), drawn from the kit's PCells; run from the project root with
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/clockgen.py
#
# The PD gate, run latch, clock buffers and PD latches sit in two short rows at the bottom. Above
# them the phase drivers stand in three rows, phi1 on the left and phi2 on the right, and the
# non-overlap and DAC delay resistors and capacitors lie on top, phi1's mirrored on phi2's.

import os
import sys

import pya

sys.path.insert(0, "layout")
from rows import Drawing, read_subckts, flatten, nm  # noqa: E402

OUTPUT = os.path.join("build", "gds", "clockgen.gds")

# mirror images of the phi1 and phi2 paths

PAIRS = [("P1", "P2"), ("P1B", "P2B"), ("P1E", "P2E"), ("P1EB", "P2EB"), ("P1D", "P2D"),
         ("P1DB", "P2DB"), ("SO", "SE"), ("r1b", "r2"), ("r1x", "r2x"), ("r1y", "r2y"),
         ("p2bslow", "p1slow"), ("p1bdac", "p2bdac"), ("e1h", "f2h"), ("e2s", "f1s"),
         ("h1s", "g2s"), ("h2h", "g1h"), ("k1", "k2b"), ("k1x", "k2s"), ("k1h", "k2x"),
         ("d1x", "d2x"), ("d1s", "d2s"), ("sox", "sex"), ("ena", "en2"), ("dis1", "dis2")]
MIRROR = dict(PAIRS + [(b, a) for a, b in PAIRS])
STATIC = {"VSS", "VDDA"}

# devices drawn alike on the two sides, phi1's first
TWINS = [("XMe1n", "XMf2n"), ("XMe2n", "XMf1n"), ("XMe2f", "XMf1f"), ("XMh1n", "XMg2n"),
         ("XMh1f", "XMg2f"), ("XMd1n1", "XMd2n1"), ("XMd1n2", "XMd2n2"), ("XMd1in", "XMd2in"),
         ("XMd1f", "XMd2f"), ("XMson1", "XMsen1"), ("XMson2", "XMsen2"),
         ("XMe1p", "XMf2p"), ("XMe1h", "XMf2h"), ("XMe2p", "XMf1p"), ("XMh1p", "XMg2p"),
         ("XMh2p", "XMg1p"), ("XMh2h", "XMg1h"), ("XMd1p1", "XMd2p1"), ("XMd1p2", "XMd2p2"),
         ("XMd1ip", "XMd2ip"), ("XMsop1", "XMsep1"), ("XMsop2", "XMsep2")]
TWIN = dict(TWINS + [(b, a) for a, b in TWINS])


def mirror(net):
    return MIRROR.get(net, net)


def slices(names, fold=1):
    return [(name, None, fold) for name in names]


# mirrored rows
# Each driver row holds phi1's devices left of the axis and phi2's right of it: first the devices
# the two phases share in size (TWINS), mirrored about the axis, then outside them the devices that
# differ. Ties between the shorter side's outer devices keep the axis on the row's centre.

def mirrored_row(drawing, kind, phi1_outer, shared, phi2_outer):
    twins = [entry if entry == "tap" else (TWIN[entry[0]],) + tuple(entry[1:]) for entry in shared]
    best = None
    for extra in range(-len(phi1_outer), len(phi2_outer) + 1):
        left = spread(phi1_outer, max(0, -extra))
        right = spread(phi2_outer[::-1], max(0, extra))[::-1]
        entries = (["tap"] + left + (["tap"] if left else []) + shared[::-1] + ["tap"] + twins
                   + (["tap"] if right else []) + right + ["tap"])
        error = axis_error(drawing, kind, entries, shared[0][0])
        if best is None or abs(error) < abs(best[0]):
            best = (error, entries)
    drawing.row(kind, best[1])
    return best[0]


def spread(entries, count):
    """a tie after each of the first count devices, never two side by side (NBL.b)"""
    out = []
    for index, entry in enumerate(entries):
        out.append(entry)
        if index < min(count, len(entries) - 1):
            out.append("tap")
    return out


def axis_error(drawing, kind, entries, inner):
    items, length = drawing.layout_row({"kind": kind, "entries": entries})
    axis = next(x for item, x in items if item == "tap" and x > position(items, inner))
    tap_width = 1.0
    return axis + tap_width / 2 - length / 2


def position(items, name):
    return next(x for item, x in items if item != "tap" and item[0] == name)


def twin_error(drawing):
    """largest distance of a twin from the mirror image of its partner, in um"""
    worst = 0.0
    for row in drawing.rows:
        width = row["x0"] * 2 + drawing.layout_row(row)[1]
        places = {}
        for item, x in row["items"]:
            if item != "tap":
                places[item[0]] = (row["x0"] + x, drawing.slice_width((item[0], item[1])))
        for a, b in TWINS:
            if a in places and b in places:
                (xa, wa), (xb, wb) = places[a], places[b]
                worst = max(worst, abs((xa + wa / 2) + (xb + wb / 2) - width))
    return worst


# resistors
# The delay resistors lie flat in one line, unlike rows.py's upright resistor rows, with the
# capacitors in a line above them. Every terminal ends on a Metal4 leg that runs down to its
# track in the channel under the resistors.

def stack(drawing, net, x, y):
    """Metal1 pad up to the Metal4 leg"""
    for cut in ("Via1", "Via2", "Via3"):
        drawing.cut(cut, x, y)
    for layer in ("Metal2", "Metal3"):
        drawing.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    drawing.leg(net, x, y + 0.15)


def resistor(drawing, device, x, y, a_left):
    """rppd lying flat, body from x to x + l"""
    cell = drawing.layout.create_cell("rppd", "SG13_dev",
                                      {"w": "%gu" % device["w"], "l": "%gu" % device["l"], "b": 0})
    drawing.top.insert(pya.CellInstArray(cell.cell_index(),
                                         pya.Trans(nm(x), nm(y + 0.7)) * pya.Trans.R270))
    drawing.placed.add(device["name"])
    ends = (x - 0.28, x + device["l"] + 0.28)
    nets = (device["a"], device["b"]) if a_left else (device["b"], device["a"])
    for net, end in zip(nets, ends):
        stack(drawing, net, end, y + 0.45)
    return ends


def draw_delays(drawing, axis, y):
    devices = drawing.devices

    # resistors, mirrored pairs from the axis outward
    legs = []
    inner = 1.5
    for left_name, right_name in (("XRdd1", "XRdd2"), ("XRd1", "XRd2")):
        left, right = devices[left_name], devices[right_name]
        legs += resistor(drawing, left, axis - inner - left["l"], y, True)
        legs += resistor(drawing, right, axis + inner, y, False)
        inner += max(left["l"], right["l"]) + 2.6
    legs += resistor(drawing, devices["XRe2"], axis + inner, y, False)

    # capacitors, mirrored pairs with the pads outside, each pair moved out until its legs
    # clear the resistors' legs
    cap_y = y + 2.5
    cursor = axis + 2.5
    for left_name, right_name in (("XCd1", "XCd2"), ("XCdd1", "XCdd2"), (None, "XCe2")):
        side = devices[right_name]["w"]
        while True:
            right_legs = (cursor + 1.0, cursor + side + 2.0)
            left_legs = tuple(2 * axis - x for x in right_legs) if left_name else ()
            if all(min(abs(x - leg) for leg in legs) > 1.0 for x in right_legs + left_legs):
                break
            cursor += 0.25
        middle = cap_y + 0.6 + side / 2
        drawing.capacitor(right_name, cursor, cap_y, cursor + side + 2.0, middle)
        drawing.bottom_leg(devices[right_name]["m"], cursor + 1.0, cap_y)
        if left_name:
            left = 2 * axis - cursor - side - 1.2
            drawing.capacitor(left_name, left, cap_y, left - 0.8, middle)
            drawing.bottom_leg(devices[left_name]["m"], left + side + 0.2, cap_y)
        cursor += side + 1.2 + 4.0
    return cap_y + 0.6 + max(devices[name]["w"] for name in ("XCdd1", "XCdd2")) + 0.6


# placement

def main():
    subckts = read_subckts([os.path.join("cells", "clockgen.spice")])
    devices = flatten(subckts, "clockgen")
    # CLK's tracks go next to the rows. Further out its wiring came to 5.8 fF against 3.6 fF, and
    # the clock input is the one gate that still switches in PD.
    drawing = Drawing("clockgen", devices, mirror, STATIC, {"CLK"})

    # PD gate, run latch, clock buffers and PD latches, NMOS
    drawing.row("nmos", ["tap"] + slices(["XMkbn", "XMibn", "XMlbn", "XMsf", "XMjbm", "XMjbn",
                                          "XMjcn", "XMq0n", "XMq1n", "XMq2n", "XMa0n", "XMa1n",
                                          "XMa2n", "XMrn"])
                 + ["tap"] + slices(["XMw1n", "XMw0n", "XMc0n", "XMc1n", "XMb1n", "XMb2n",
                                     "XMb3n", "XMlan", "XMian", "XMkan", "XMkam", "XMjn"])
                 + ["tap"])

    # the same, PMOS
    drawing.row("pmos", ["tap"] + slices(["XMkbp", "XMibp", "XMlbp", "XMjbp", "XMjbq", "XMjcp",
                                          "XMq0p", "XMq1p", "XMq2p", "XMa0p", "XMa1p", "XMa2p",
                                          "XMrp"])
                 + ["tap"] + slices(["XMw1p", "XMw0p", "XMc0p", "XMc1p", "XMb1p", "XMb2p"])
                 + [("XMb3p", None, 2)] + slices(["XMlap", "XMiap", "XMkap", "XMjp"]) + ["tap"])

    # requests, early phases, DAC gating and strobes, NMOS
    # Listed from the axis outward: early phase, its complement, the complement driver of the main
    # phase, DAC gating and strobes. The request and k gates differ between the phases.
    shared_n = (slices(["XMe1n"]) + ["tap"] + slices(["XMe2n", "XMe2f", "XMh1f", "XMh1n"])
                + ["tap"] + slices(["XMd1n2", "XMd1n1", "XMd1f", "XMd1in", "XMson2", "XMson1"]))
    errors = [mirrored_row(drawing, "nmos",
                           slices(["XMfsn1", "XMfsn2", "XMcdn", "XMr1n3", "XMr1n2", "XMr1n1",
                                   "XMk1n2", "XMk1n1", "XMh2n"]),
                           shared_n,
                           slices(["XMg1n"]) + slices(["XMk2n1", "XMk2n2", "XMk2f"], 2)
                           + slices(["XMr2n1", "XMr2n2", "XMr2n3"]))]

    # the same, PMOS
    shared_p = (slices(["XMe1p", "XMe1h"]) + ["tap"]
                + slices(["XMe2p", "XMd1p2", "XMd1p1", "XMd1ip"]) + ["tap"]
                + slices(["XMsop2", "XMsop1"]))
    errors.append(mirrored_row(drawing, "pmos",
                               slices(["XMfsp1", "XMfsp2", "XMcdp", "XMr1p3", "XMr1p2", "XMr1p1",
                                       "XMk1p2", "XMk1p1", "XMk1h"]),
                               shared_p,
                               slices(["XMk2p1", "XMk2p2", "XMr2p1", "XMr2p2", "XMr2p3"], 2)))

    # main phases and their complements, PMOS
    errors.append(mirrored_row(drawing, "pmos", [],
                               slices(["XMh1p"]) + ["tap"] + slices(["XMh2p", "XMh2h"]), []))

    width = max(drawing.layout_row(row)[1] for row in drawing.rows)
    y = drawing.place_rows(width, 0.0)

    # resistors and capacitors over the axis, with room for their channel
    delay_y = y + 1.4 + 12 * drawing.TRACK
    drawing.legs_y = delay_y - 0.5
    top = draw_delays(drawing, width / 2, delay_y)
    if drawing.place_legs(delay_y - 0.5) < y:
        raise RuntimeError("the delays' channel runs into the top row")

    drawing.finish(subckts["clockgen"]["ports"], -4.0, width + 4.0, OUTPUT)
    print("clockgen: %.1f x %.1f um, rows off their axis by %s um, twins off by %.2f um, "
          "written to %s" % (width, top, " ".join("%.2f" % e for e in errors),
                             twin_error(drawing), OUTPUT))


main()
