# Reference ladder of Cocado, drawn from the kit's PCells; run from the project root with
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ladder.py
#
# The PD switches stand in two MOSFET rows at the bottom, the 32 segments in one resistor row
# above them and the decoupling capacitors in two rows on top.

import os
import sys

sys.path.insert(0, "layout")
from rows import Drawing, read_subckts, flatten  # noqa: E402

OUTPUT = os.path.join("build", "gds", "ladder.gds")


# placement

def main():
    subckts = read_subckts([os.path.join("cells", "ladder.spice")])
    drawing = Drawing("ladder", flatten(subckts, "ladder"), static={"VSS", "VDDA"})
    devices = drawing.devices

    # PD switches and their inverter
    drawing.row("nmos", ["tap", ("XMbot", None), ("XMin", None), "tap"])
    drawing.row("pmos", ["tap", ("XMtop", None), ("XMip", None), "tap"])

    # capacitor columns, bottom row and top row, with two leg columns on the left of each
    # The top row's bottom-plate legs run down under the bottom row's plates, clear of its vias.
    columns = [("XC15", "XC17"), ("XC14", "XC18"), ("XCvcm", "XC16"), ("XC12", "XC20")]
    pad_room = 4.4
    width = sum(max(devices[name]["w"] for name in column) + 1.2 + pad_room for column in columns)
    drawing.row_width = width

    y = drawing.place_rows(width, 0.0)

    # segments: R1, a dummy, the 30 equal inner units, a dummy, R32, then the VCM link
    # The chain runs up R1, down R2 and so on, so that each tap joins two neighbouring heads.
    unit = devices["XR2"]
    entries = [("XR1", "n0"), ("dummy", unit["w"], unit["l"], "VSS")]
    for k in range(2, 32):
        device = devices["XR%d" % k]
        if (device["w"], device["l"]) != (unit["w"], unit["l"]):
            raise ValueError("XR%d is not an inner unit" % k)
        entries.append(("XR%d" % k, device["b"] if k % 2 == 0 else device["a"]))
    entries += [("dummy", unit["w"], unit["l"], "VSS"), ("XR32", "n32"), ("XRvcm", "T16")]
    outside = {"n0", "n32", "VSS", "T12", "T14", "T15", "T16", "T17", "T18", "T20", "VCM"}
    row_y = y + 1.4 + 9 * drawing.TRACK
    low, high = drawing.resistor_row(entries, row_y, outside, "segments")
    if low < y:
        raise RuntimeError("the segment row's channel runs into the MOSFET rows")

    # decoupling capacitors
    array_y = high + 1.4 + 10 * drawing.TRACK
    drawing.legs_y = array_y
    x, top = 0.0, 0.0
    for lower, upper in columns:
        plate = max(devices[name]["w"] for name in (lower, upper)) + 1.2
        left = x + pad_room
        bottom_y = array_y + 1.0
        _, lower_top = drawing.capacitor(lower, left, bottom_y, left - 1.2, bottom_y + 2.0)
        drawing.bottom_leg("VSS", left + 1.0, bottom_y)
        upper_y = lower_top + 1.2
        _, upper_top = drawing.capacitor(upper, left, upper_y, left - 2.5, upper_y + 2.0)
        drawing.bottom_leg("VSS", left + 2.5, upper_y)
        x, top = left + plate, max(top, upper_top)
    if drawing.place_legs(array_y) < high:
        raise RuntimeError("the capacitor channel runs into the segment row")

    drawing.finish(subckts["ladder"]["ports"], -4.0, width + 4.0, OUTPUT)
    print("ladder: %.1f x %.1f um, written to %s" % (width, top, OUTPUT))


main()
