# Stage-input dummy (fa_dummy), drawn from the kit's PCells; run from the project root with
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/fa_dummy.py

import os
import sys

sys.path.insert(0, "layout")
from rows import Drawing, read_subckts, flatten  # noqa: E402

OUTPUT = os.path.join("build", "gds", "fa_dummy.gds")
CELLS = ["tgate", "fa_dummy"]

PAIRS = [("INP", "INN"), ("bp", "bn"), ("tp", "tn")]
MIRROR = dict(PAIRS + [(b, a) for a, b in PAIRS])


def mirror(net):
    return MIRROR.get(net, net)


# capacitor array
# Unlike rows.py's capacitors, which stand alone, each side's eight units here stand in two
# columns of four, the P side left of the axis and the N side mirrored right of it. A
# side's bottom plates share one Metal5 sheet and its top plates one TopMetal1 sheet. There are
# no dummy units: the dummy only has to match an mdac_fa input within 10 %, and the mirrored
# sides see the same edges.

UNIT = 2.85
PITCH = UNIT + 1.44   # the stage-1 array's spacing
MARGIN = 0.6          # Metal5 around a MIM
COLUMNS, ROWS = 2, 4
SIDE_GAP = 3.0        # Metal5 sheets wider than 10 um need at least 0.6 um (M5.f)


def draw_capacitors(d, axis, y0):
    sheet_width = (COLUMNS - 1) * PITCH + UNIT + 2 * MARGIN
    sheet_height = (ROWS - 1) * PITCH + UNIT + 2 * MARGIN
    sheet_y = y0 + 2.0

    def leg(net, x, top):
        d.box("Metal4", x - 0.15, y0, x + 0.15, top)
        d.leg(net, x, y0)

    for bottom, top, side in (("bp", "tp", -1), ("bn", "tn", 1)):
        inner = axis + side * SIDE_GAP / 2
        x0 = inner if side > 0 else inner - sheet_width

        # units and plates
        for column in range(COLUMNS):
            for row in range(ROWS):
                d.pcell("cmim", {"w": "%gu" % UNIT, "l": "%gu" % UNIT},
                        x0 + MARGIN + column * PITCH, sheet_y + MARGIN + row * PITCH)
        d.box("Metal5", x0, sheet_y, x0 + sheet_width, sheet_y + sheet_height)
        d.box("TopMetal1", x0 + MARGIN + 0.165, sheet_y + MARGIN + 0.165,
              x0 + sheet_width - MARGIN - 0.165, sheet_y + sheet_height - MARGIN - 0.165)

        # bottom plate: Via4 in the sheet's margin, 0.2 um off the MIM
        bottom_x = x0 + sheet_width / 2 - side * 1.2
        d.cut("Via4", bottom_x, sheet_y + 0.3, 0.19)
        leg(bottom, bottom_x, sheet_y + 0.55)

        # top plate: a TopMetal1 tab down past the sheet to a Metal5 pad of its own, because
        # Magic reads a TopVia1 over a MIM as the capacitor's contact
        pad_x = x0 + sheet_width / 2 + side * 1.2
        pad_y = y0 + 1.0
        d.box("TopMetal1", pad_x - 1.0, pad_y - 0.7, pad_x + 1.0, sheet_y + MARGIN + 1.0)
        d.box("Metal5", pad_x - 0.4, pad_y - 0.4, pad_x + 0.4, pad_y + 0.4)
        d.cut("TopVia1", pad_x, pad_y, 0.42)
        d.cut("Via4", pad_x, pad_y, 0.19)
        leg(top, pad_x, pad_y + 0.25)

    return sheet_y + sheet_height - y0


# placement

def main():
    subckts = read_subckts([os.path.join("cells", cell + ".spice") for cell in CELLS])
    devices = flatten(subckts, "fa_dummy")

    # The 30 um bottom-plate NMOS is drawn as two fingers of 15 um with the plate on both outer
    # strips, which gives the plate the diffusion of the schematic's single finger. Three
    # fingers of 10 um put half of it on a shared strip, and the input fell from 266 to 261 fF
    # (fa_dummy bench, tt, extracted).
    for device in devices:
        if device["name"] in ("XSjp/XMn", "XSjn/XMn"):
            device["d"], device["s"] = device["s"], device["d"]
    drawing = Drawing("fa_dummy", devices, mirror)

    drawing.row("nmos", ["tap", ("XSjp/XMn", None, 2), ("XSip/XMn", None), ("XStp/XMn", None),
                         ("XStn/XMn", None), ("XSin/XMn", None), ("XSjn/XMn", None, 2), "tap"])
    drawing.row("pmos", ["tap", ("XSjp/XMp", None), ("XSip/XMp", None), ("XStp/XMp", None),
                         ("XStn/XMp", None), ("XSin/XMp", None), ("XSjn/XMp", None), "tap"])

    width = max(drawing.layout_row(row)[1] for row in drawing.rows)
    y = drawing.place_rows(width, 0.0)

    # array over the rows' axis, with room for its channel
    array_y = y + 1.4 + 4 * drawing.TRACK
    height = draw_capacitors(drawing, width / 2, array_y)
    if drawing.place_legs(array_y) < y:
        raise RuntimeError("the array's channel runs into the top row")

    drawing.finish(subckts["fa_dummy"]["ports"], -4.0, width + 4.0, OUTPUT, unchecked=("cap",))
    print("fa_dummy: %.1f x %.1f um, written to %s" % (width, array_y + height, OUTPUT))


main()
