# Stage 1 of Cocado (mdac_ug), drawn from the kit's PCells; run from the project root with
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/mdac_ug.py
#
# MOSFETs stand in rows, NMOS and PMOS apart, with the capacitor array above them. Each device
# strip rises on Metal2 to a Metal3 track in the channel above its row, and each gate falls to a
# track in the channel below. A net has one track in every channel it touches, and one Metal4
# trunk joins its tracks.

import os
import sys

sys.path.insert(0, "layout")
from rows import Drawing, read_subckts, flatten  # noqa: E402

OUTPUT = os.path.join("build", "gds", "mdac_ug.gds")
CELLS = ["tgate", "comparator", "ota", "booster_n", "booster_p", "cmfb", "mdac_ug"]

# mirror images of the P and N halves

PAIRS = [("sump", "sumn"), ("OUTP", "OUTN"), ("FBP", "FBN"), ("nsp", "nsn"), ("psp", "psn"),
         ("BNOP", "BNON"), ("BNIP", "BNIN"), ("BPOP", "BPON"), ("BPIP", "BPIN"),
         ("XBN/fp", "XBN/fn"), ("XBP/fp", "XBP/fn"), ("XF/tp", "XF/tn"), ("XF/bp", "XF/bn"),
         ("b1ap", "b1an"), ("b1bp", "b1bn"), ("b2p", "b2n"), ("b3p", "b3n"), ("INP", "INN"),
         ("TAPP", "TAPN"), ("DH", "DL"), ("DHB", "DLB")]
STATIC = {"VSS", "VDDA", "VCMI", "VCM", "VBN", "VBP", "VBBN", "VBBP", "VBBNS", "VBBNC", "VBBPS",
          "VBBPC", "VSETN", "VSETP", "REFP", "REFN", "REFBP", "REFBN"}
FAST = {"XBP/fp", "XBP/fn", "XBN/fp", "XBN/fn", "psp", "psn", "nsp", "nsn", "BPOP", "BPON",
        "BNOP", "BNON", "BPIP", "BPIN", "BNIP", "BNIN"}
MIRROR = dict(PAIRS + [(b, a) for a, b in PAIRS])


def mirror(net):
    if net.startswith("XCh/"):
        return "XCl/" + net[4:]
    if net.startswith("XCl/"):
        return "XCh/" + net[4:]
    return MIRROR.get(net, net)


# capacitor array, with the CMFB capacitors beside it
# The array is 6 x 5 units, a ring of dummies on VSS around 4 x 3 active units. Columns 0 and 3
# are the P side and columns 1 and 2 the N side, so that C1, C2 and C3 of each side share the
# array's centroid and each column's top plates are one net.

def draw_capacitors(d, x0, y0):
    unit = 5.77
    pitch = 7.21
    plate = unit + 1.2
    inset = 0.965
    centre = plate / 2
    between = centre + pitch / 2
    ring_x, ring_y = x0, y0 + 2.7
    stack_y = y0 + 1.0

    def corner(column, row):
        return ring_x + column * pitch, ring_y + row * pitch

    def column_x(column):
        return ring_x + column * pitch + centre

    # legs and pads
    def leg(net, x, top):
        d.box("Metal4", x - 0.15, y0, x + 0.15, top)
        d.leg(net, x, y0)

    # Via4 sits in the Metal5 margin, 0.2 um off the MIM. Magic's own deck asks 0.81 um (MIM.i),
    # which the KLayout deck does not check.
    def bottom_leg(net, x, plate_bottom):
        d.cut("Via4", x, plate_bottom + 0.3, 0.19)
        leg(net, x, plate_bottom + 0.55)

    def top_pad(net, x, y):
        d.box("Metal5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        d.cut("TopVia1", x, y, 0.42)
        d.cut("Via4", x, y, 0.19)
        leg(net, x, y + 0.25)

    # unit grid with the dummy ring
    for column in range(6):
        for row in range(5):
            x, y = corner(column, row)
            d.pcell("cmim", {"w": "5.77u", "l": "5.77u"}, x + 0.6, y + 0.6)

    # active units, bottom plates from row 0 up
    columns = [["b2p", "b1ap", "b3p"],
               ["b2n", "b1an", "b3n"],
               ["b3n", "b1bn", "b2n"],
               ["b3p", "b1bp", "b2p"]]
    for index, bottoms in enumerate(columns):
        x, y = corner(index + 1, 1)
        for row, net in enumerate(bottoms):
            bottom_leg(net, x + 1.5 + 1.5 * row, y + row * pitch)

    # dummy ring on VSS
    right = ring_x + 5 * pitch + plate
    top_edge = ring_y + 4 * pitch + plate
    for layer, margin in (("Metal5", 0.0), ("TopMetal1", inset)):
        d.box(layer, ring_x + margin, ring_y + margin, right - margin, ring_y + plate - margin)
        d.box(layer, ring_x + margin, top_edge - plate + margin, right - margin, top_edge - margin)
        d.box(layer, ring_x + margin, ring_y + margin, ring_x + plate - margin, top_edge - margin)
        d.box(layer, right - plate + margin, ring_y + margin, right - margin, top_edge - margin)

    # The plates meet through TopVia1 in the gaps between MIMs. Magic reads a TopVia1 over a MIM
    # as the cap's own contact, so none is placed there.
    for offset in (-0.6, 0.6):
        for step in range(5):
            for row in (0, 4):
                x, y = corner(step, row)
                d.cut("TopVia1", x + between, y + centre + offset, 0.42)
        for step in range(4):
            for column in (0, 5):
                x, y = corner(column, step)
                d.cut("TopVia1", x + centre + offset, y + between, 0.42)

    for x in (ring_x + 1.2, right - 1.2):
        bottom_leg("VSS", x, ring_y)

    # Metal5 on VSS between the summing-node stacks and the array's channel. Without it the
    # sump bus coupled 1 fF onto one C1 bottom-plate track below, which showed as a 1% DAC error.
    for left, right_end in ((ring_x, column_x(0) - 1.5), (column_x(0) + 1.5, column_x(5) - 1.5),
                            (column_x(5) + 1.5, right)):
        d.box("Metal5", left, y0 + 0.3, right_end, ring_y + 0.6)

    # summing nodes
    # Each active column has one TopMetal2 strip over the whole ring, with TopVia2 on every plate,
    # so that every unit sees the same wiring over its Metal5 margin. TopMetal1 joins between the
    # plates had put 1 to 1.8 fF more on the middle row (C1) than on C2 and C3. The P columns join
    # under the ring and the N columns over it, and each side drops to its stack over a dummy column.
    bus_top = top_edge + 1.7
    for net, joined in (("sump", (1, 4)), ("sumn", (2, 3))):
        for column in joined:
            x = column_x(column)
            low = stack_y - 1.0 if net == "sump" else ring_y + 2.0
            high = top_edge - 2.0 if net == "sump" else bus_top + 1.0
            d.box("TopMetal2", x - 1.0, low, x + 1.0, high)
            for row in range(1, 4):
                for offset in (-0.98, 0.98):
                    d.cut("TopVia2", x, ring_y + row * pitch + centre + offset, 0.9)

    d.box("TopMetal2", column_x(0) - 1.0, stack_y - 1.0, column_x(4) + 1.0, stack_y + 1.0)
    d.box("TopMetal2", column_x(2) - 1.0, bus_top - 1.0, column_x(5) + 1.0, bus_top + 1.0)
    d.box("TopMetal2", column_x(5) - 1.0, stack_y - 1.0, column_x(5) + 1.0, bus_top + 1.0)
    for net, column in (("sump", 0), ("sumn", 5)):
        x = column_x(column)
        d.cut("TopVia2", x, stack_y, 0.9)
        d.box("TopMetal1", x - 1.0, stack_y - 1.0, x + 1.0, stack_y + 1.0)
        top_pad(net, x, stack_y)

    # CMFB capacitors
    # Plates wider than 10 um need 0.6 um of Metal5 space along a run over 10 um (M5.f).
    side = right + 0.6
    sense_y = y0 + 12.7 + 0.6
    cc_y = sense_y + 12.7 + 0.3
    for y, bottom, top, bottom_x, pad_x in ((y0, "XF/bp", "XF/tp", 1.0, 13.5),
                                            (sense_y, "XF/bn", "XF/tn", 2.0, 15.0)):
        d.pcell("cmim", {"w": "11.5u", "l": "11.5u"}, side + 0.6, y + 0.6)
        bottom_leg(bottom, side + bottom_x, y)
        middle = y + 6.35
        d.box("TopMetal1", side + 11.0, middle - 1.0, side + pad_x + 0.63, middle + 1.0)
        top_pad(top, side + pad_x, middle)

    for x, bottom, bottom_x in ((side, "OUTP", 3.0), (side + 9.6, "OUTN", 12.0)):
        d.pcell("cmim", {"w": "8.1u", "l": "8.1u"}, x + 0.6, cc_y + 0.6)
        bottom_leg(bottom, side + bottom_x, cc_y)

    # booster_p output loads, left of the ring, top plates out to the left
    for index, net in enumerate(("BPOP", "BPON")):
        x = x0 - 8.2 - 10.0 * index
        d.pcell("cmim", {"w": "5.77u", "l": "5.77u"}, x + 0.6, y0 + 0.6)
        bottom_leg("VDDA", x + 1.0, y0)
        d.box("TopMetal1", x - 2.2, y0 + 2.49, x + 2.0, y0 + 4.49)
        top_pad(net, x - 1.4, y0 + 3.49)

    # CMO over the Cc pair
    cc_top = cc_y + 9.3
    d.box("TopMetal1", side + 8.0, cc_y + 3.0, side + 10.9, cc_top + 1.33)
    top_pad("CMO", side + 9.45, cc_top + 0.7)

    return side + 18.9 - x0, bus_top + 1.0 - y0


# placement

def slices(prefix, names, fold=1):
    return [(prefix + name, None, fold) for name in names]


def main():
    subckts = read_subckts([os.path.join("cells", cell + ".spice") for cell in CELLS])
    devices = flatten(subckts, "mdac_ug")
    drawing = Drawing("mdac_ug", devices, mirror, STATIC, FAST, ("sump", "sumn"))

    # comparators, power-down inverter and booster_p's tail, NMOS
    # booster_p's tail (8 fingers of 4 um, 35 um as one slice) is drawn as two slices with a
    # tie between them, so that no part of it is more than 20 um from a tie (LU.b).
    comparator_n = ["XMsn2", "XMsn1", "XMrn1", "XMrn2", "XMnx", "XMny",
                    "XMinp", "XMrefn", "XMinn", "XMrefp", "XMtail", "XMtailr"]
    cmfb_p = ["XF/XSrtp", "XF/XSrbp", "XF/XSstp", "XF/XSsbp"]
    cmfb_n = ["XF/XSrtn", "XF/XSrbn", "XF/XSstn", "XF/XSsbn"]
    drawing.row("nmos", ["tap"] + slices("XCh/", comparator_n) + [("XBP/XMtail", 4), ("XBP/XMtail", 4), ("XF/XMpdn", None)]
                + slices("XCl/", comparator_n[::-1]) + ["tap"])

    # comparators, PMOS
    comparator_p = ["XMsp1", "XMsp2", "XMrp2", "XMrp1", "XMrox", "XMpx", "XMrx", "XMry", "XMpy", "XMroy"]
    drawing.row("pmos", ["tap"] + slices("XCh/", comparator_p)
                + [("XF/XMpdp", None), ("XF/XMoff", None)]
                + slices("XCl/", comparator_p[::-1]) + ["tap"])

    # sampling, feedback and DAC switches, NMOS
    switches_p = ["XSf3p", "XSf2p", "XS3p", "XSi2p", "XSi1bp", "XSi1ap"]
    switches_n = ["XSf3n", "XSf2n", "XS3n", "XSi2n", "XSi1bn", "XSi1an"]
    dac_n = ["XMapd1", "XMapd2", "XMapd3", "XMbpd1", "XMbpd2", "XMbpd3",
             "XMas1", "XMas2", "XMas3", "XMas4", "XMas5", "XMbs1", "XMbs2", "XMbs3", "XMbs4", "XMbs5",
             "XMbnd3", "XMbnd2", "XMbnd1", "XMand3", "XMand2", "XMand1"]
    fold_n = {"XMas": 4, "XMbs": 4, "XMbn": 2, "XMbp": 2}
    fold_switch = {"XS3p": 1, "XS3n": 1}
    drawing.row("nmos", ["tap"]
                + [(name + "/XMn", None, fold_switch.get(name, 2)) for name in switches_p]
                + [(name, None, fold_n.get(name[:4], 1)) for name in dac_n]
                + [(name + "/XMn", None, fold_switch.get(name, 2)) for name in switches_n[::-1]]
                + ["tap"])

    # the same, PMOS
    dac_p = ["XMaup1", "XMaup2", "XMaup3", "XMbup1", "XMbup2", "XMbup3",
             "XMbnu3", "XMbnu2", "XMbnu1", "XManu3", "XManu2", "XManu1"]
    drawing.row("pmos", ["tap"] + [(name + "/XMp", None, 2) for name in switches_p]
                + slices("", dac_p, 2)
                + [(name + "/XMp", None, 2) for name in switches_n[::-1]] + ["tap"])

    # OTA and boosters, PMOS
    # Each cascode and load stays on its own side, next to its booster, to keep the booster
    # outputs short. Only the input pair is common-centroid. The PMOS cascodes are drawn as 8
    # fingers of 6 um, half the schematic's count, because the drops of 17 strips put 16 fF
    # between OUTP and psp, the node that sets booster_p's second pole.
    drawing.row("pmos", ["tap"] + slices("", [name + "/XMp" for name in cmfb_p]) + [("XBN/XMlp", None), ("XBP/XMkp", None), ("XBP/XMsp", None),
                         ("XStp/XMp", None, 2), ("XA/XMld2", None), ("XA/XMcp2", None, 0.5),
                         ("XBN/XMinp", None), ("XBN/XMtail", None), ("XBN/XMset", None),
                         ("XBN/XMinn", None), ("XA/XMcp1", None, 0.5), ("XA/XMld1", None),
                         ("XStn/XMp", None, 2), ("XBP/XMsn", None), ("XBP/XMkn", None),
                         ("XBN/XMln", None)]
                + slices("", [name + "/XMp" for name in cmfb_n[::-1]]) + ["tap"])

    # OTA and boosters, NMOS, next to the array so that the summing nodes stay short
    drawing.row("nmos", ["tap"] + slices("", [name + "/XMn" for name in cmfb_p]) + [("XBP/XMlp", None), ("XBP/XMinp", None), ("XBP/XMset", None),
                         ("XBN/XMsp", None), ("XBN/XMkp", None), ("XStp/XMn", None, 2),
                         ("XA/XMcn2", None), ("XA/XMtail", 8, 2),
                         ("XA/XMinp", 4), ("XA/XMinn", 4), ("XA/XMinn", 4), ("XA/XMinp", 4),
                         ("XA/XMtail", 8, 2), ("XA/XMcn1", None),
                         ("XStn/XMn", None, 2), ("XBN/XMkn", None), ("XBN/XMsn", None),
                         ("XBP/XMinn", None), ("XBP/XMln", None)]
                + slices("", [name + "/XMn" for name in cmfb_n[::-1]]) + ["tap"])

    width = max(drawing.layout_row(row)[1] for row in drawing.rows)
    y = drawing.place_rows(width, 0.0)

    # array over the OTA's axis, with room for its channel
    array_y = y + 1.4 + 23 * drawing.TRACK
    array_width, array_height = draw_capacitors(drawing, width / 2 - (5 * 7.21 + 6.97) / 2, array_y)
    if drawing.place_legs(array_y) < y:
        raise RuntimeError("the array's channel runs into the top row")
    y = array_y + array_height

    drawing.finish(subckts["mdac_ug"]["ports"], -4.0, width + 4.0, OUTPUT, unchecked=("cap",))
    print("mdac_ug: %.1f x %.1f um, written to %s" % (width, y, OUTPUT))


main()
