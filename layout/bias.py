# Bias network of Cocado, drawn from the kit's PCells; run from the project root with
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bias.py
#
# Four MOSFET rows: the switches and replicas (NMOS), the NMOS 5 uA units, the PMOS 5 uA units
# and the PMOS switches and replicas. Each unit row interleaves every copy with its master. The
# resistor segments stand in one row above them and the three capacitors on top.

import os
import sys

sys.path.insert(0, "layout")
from rows import Drawing, read_subckts, flatten  # noqa: E402

OUTPUT = os.path.join("build", "gds", "bias.gds")


# placement

# unit order of the copies and their masters, symmetric about the middle of each row
NMOS_UNITS = ["XMs1", "XMs9", "XMs1", "XMs8", "XMs1", "XMs8", "XMn0", "XMsd", "XMs5", "XMssd",
              "XMn0", "XMs9", "XMs1", "XMs8", "XMs1", "XMs9", "XMs1"]
PMOS_UNITS = ["XMpa", "XMpa", "XMp0", "XMpa", "XMpa", "XMp0", "XMpa", "XMpb", "XMpa", "XMp0",
              "XMpb", "XMpn", "XMpc", "XMpns", "XMp0", "XMpa", "XMpb", "XMpa", "XMp0", "XMpa",
              "XMpa", "XMp0", "XMpa", "XMpa"]


def chain(devices, names, start):
    """segments in series, from start, up the first and down the next"""
    entries, net = [], start
    for index, name in enumerate(names):
        device = devices[name]
        if net not in (device["a"], device["b"]):
            raise ValueError("%s does not continue the chain at %s" % (name, net))
        far = device["b"] if net == device["a"] else device["a"]
        entries.append((name, net if index % 2 == 0 else far))
        net = far
    return entries


def main():
    subckts = read_subckts([os.path.join("cells", "bias.spice")])
    drawing = Drawing("bias", flatten(subckts, "bias"), static={"VSS", "VDDA"})
    devices = drawing.devices

    for name in set(NMOS_UNITS + PMOS_UNITS):
        device = devices[name]
        count = (NMOS_UNITS + PMOS_UNITS).count(name)
        if device["ng"] != count:
            raise ValueError("%s has %d units, drawn %d" % (name, device["ng"], count))

    # PD switches, pull-downs and the NMOS replicas
    drawing.row("nmos", ["tap", ("XMpdn", None), ("XMdump", None), ("XMin", None), ("XMoffn0", None),
                         ("XMsw1", None), ("XMswp", None), ("XMoffsp", None), ("XMswd", None),
                         ("XMsw8", None), ("XMsw9", None), ("XMswsd", None), ("XMoffns", None),
                         ("XMnsd", None), ("XMkns", None), ("XMkc", None), ("XMoffb", None),
                         ("XMtc", None), ("XMs", None), ("XMic", None), "tap"])

    # the 5 uA units
    drawing.row("nmos", ["tap"] + [(name, 1) for name in NMOS_UNITS] + ["tap"])
    drawing.row("pmos", ["tap"] + [(name, 1) for name in PMOS_UNITS] + ["tap"])

    # PD switches, pull-ups and the PMOS replicas
    drawing.row("pmos", ["tap", ("XMpdp", None), ("XMoffp0", None), ("XMswa", None, 2), ("XMswn", None),
                         ("XMswb", None), ("XMswc", None), ("XMswns", None), ("XMswp0", None, 2),
                         ("XMoffp8", None), ("XMld8", None), ("XMcp8", None), ("XMcp9", None),
                         ("XMkd", None), ("XMksd", None), ("XMpsd", None), ("XMoffps", None), "tap"])

    width = max(drawing.layout_row(row)[1] for row in drawing.rows)
    drawing.row_width = width
    y = drawing.place_rows(width, 0.0)

    # resistor segments, each resistor's two ends at the bottom
    def segments(prefix, count):
        return ["%s%d" % (prefix, k) for k in range(1, count + 1)]

    long_unit = devices["XRc1"]
    entries = [("dummy", long_unit["w"], long_unit["l"], "VSS")]
    entries += chain(devices, segments("XRc", 8)[::-1], "VSS")
    entries += chain(devices, segments("XR9", 4)[::-1], "y9")
    entries += chain(devices, segments("XRd", 8), "VDDA")
    entries += chain(devices, segments("XRp", 10), "r5")
    entries += chain(devices, segments("XRn", 8), "VSETN")
    entries += [("XRt", "xa"), ("dummy", devices["XRt"]["w"], devices["XRt"]["l"], "VSS")]
    outside = {"VSS", "VDDA", "yc", "y9", "yd", "r5", "VSETP", "VSETN", "xa"}
    row_y = y + 1.4 + 9 * drawing.TRACK
    low, high = drawing.resistor_row(entries, row_y, outside, "segments")
    if low < y:
        raise RuntimeError("the segment row's channel runs into the MOSFET rows")

    # capacitors, pads on the left
    array_y = high + 1.4 + 5 * drawing.TRACK
    drawing.legs_y = array_y
    pad_room = 4.4
    x = (width - sum(devices[name]["w"] + 1.2 + pad_room for name in ("XCcmi", "XCsetn", "XCsetp"))) / 2
    top = 0.0
    for name in ("XCcmi", "XCsetn", "XCsetp"):
        left = x + pad_room
        right, plate_top = drawing.capacitor(name, left, array_y + 1.0, left - 1.2, array_y + 3.0)
        drawing.bottom_leg(devices[name]["m"], left + 1.0, array_y + 1.0)
        x, top = right, max(top, plate_top)
    if drawing.place_legs(array_y) < high:
        raise RuntimeError("the capacitor channel runs into the segment row")

    drawing.finish(subckts["bias"]["ports"], -4.0, width + 4.0, OUTPUT)
    print("bias: %.1f x %.1f um, written to %s" % (width, top, OUTPUT))


main()
