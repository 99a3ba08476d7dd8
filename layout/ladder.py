# Reference ladder of Cocado, drawn from the kit's PCells; run from the project root with
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ladder.py
#
# The PD switches stand in two MOSFET rows at the bottom, the 32 segments in one resistor row
# above them and the decoupling capacitors in two rows on top.

import os
import sys

import pya

sys.path.insert(0, "layout")
from rows import Drawing, read_subckts, flatten  # noqa: E402

OUTPUT = os.path.join("build", "gds", "ladder.gds")


# resistor rows and capacitors, which rows.py does not place
# A resistor row stands its bodies upright side by side, bottoms aligned. Heads of one net that
# sit next to each other are joined on Metal1; a head whose net goes anywhere else drops on
# Metal2 to a Metal3 track, in a channel under the row for bottom heads and over it for top
# heads, where wire() finds it like a MOSFET strip.

class Passives(Drawing):
    RESISTOR_GAP = 1.0   # between resistor bodies

    def heads(self, cell):
        """Metal1 heads of a resistor PCell, bottom first, as (x0, y0, x1, y1) in um"""
        boxes = []
        for shape in cell.shapes(self.layers["Metal1"]).each():
            box = shape.box
            boxes.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        if len(boxes) != 2:
            raise RuntimeError("%s has %d Metal1 heads" % (cell.name, len(boxes)))
        return sorted(boxes, key=lambda box: box[1])

    def resistor_row(self, entries, y, outside, key):
        """entries, left to right: (device, net at the bottom head) or ("dummy", w, l, net).
        outside: nets that leave the row. Channels go below and above y; returns the lowest and
        highest y that the row and its channels take."""
        x, placed = 0.0, []
        for entry in entries:
            if entry[0] == "dummy":
                _, w, l, net = entry
                kind, bottom, top = "rppd", net, net
            else:
                device = self.devices[entry[0]]
                kind, w, l, bottom = device["kind"], device["w"], device["l"], entry[1]
                if bottom not in (device["a"], device["b"]):
                    raise ValueError("%s has no end on %s" % (entry[0], bottom))
                top = device["b"] if bottom == device["a"] else device["a"]
                self.placed.add(entry[0])
            cell = self.layout.create_cell(kind, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
            low, high = self.heads(cell)
            placed.append({"cell": cell, "x": x, "heads": {"bottom": (bottom, low), "top": (top, high)}})
            x += w + self.RESISTOR_GAP
        width = x - self.RESISTOR_GAP
        x0 = (self.row_width - width) / 2

        # heads of one net next to each other form a group, joined on Metal1
        groups = {"bottom": [], "top": []}
        for side in ("bottom", "top"):
            for item in placed:
                net, head = item["heads"][side]
                box = (x0 + item["x"] + head[0], y + head[1], x0 + item["x"] + head[2], y + head[3])
                last = groups[side][-1] if groups[side] else None
                if last and last["net"] == net and last["next"] is item and abs(last["box"][1] - box[1]) < 1e-6:
                    self.box("Metal1", last["box"][2], box[1], box[0], box[3])
                    last["box"] = (last["box"][0], box[1], box[2], box[3])
                    last["heads"] += 1
                else:
                    groups[side].append({"net": net, "box": box, "heads": 1})
                index = placed.index(item)
                groups[side][-1]["next"] = placed[index + 1] if index + 1 < len(placed) else None

        # one drop a group whose net leaves the group
        count = {}
        for side in groups:
            for group in groups[side]:
                count[group["net"]] = count.get(group["net"], 0) + 1
        drops = {"bottom": [], "top": []}
        for side in groups:
            for group in groups[side]:
                if group["net"] in outside or count[group["net"]] > 1:
                    drops[side].append(group)

        below, above = (key, "bottom"), (key, "top")
        nets_below = self.spaced(self.paired(list(dict.fromkeys(g["net"] for g in drops["bottom"]))))
        nets_above = self.spaced(self.paired(list(dict.fromkeys(g["net"] for g in drops["top"]))))
        lowest_head = min(g["box"][1] for g in groups["bottom"])
        highest_head = max(g["box"][3] for g in groups["top"])
        self.channels[below] = {"nets": nets_below, "y": lowest_head - 0.8, "step": -self.TRACK}
        self.channels[above] = {"nets": nets_above, "y": highest_head + 0.8, "step": self.TRACK}
        for side, channel in (("bottom", below), ("top", above)):
            for group in drops[side]:
                box = group["box"]
                middle_x = (box[0] + box[2]) / 2
                middle_y = (box[1] + box[3]) / 2
                track = self.track_y(channel, group["net"])
                self.cut("Via1", middle_x, middle_y)
                low, high = sorted((middle_y, track))
                self.box("Metal2", middle_x - self.DROP / 2, low - 0.145, middle_x + self.DROP / 2, high + 0.145)
                self.cut("Via2", middle_x, track)
                self.pins.append((group["net"], middle_x, track, channel))

        for item in placed:
            self.top.insert(pya.CellInstArray(item["cell"].cell_index(),
                                              pya.Trans(pya.Point(round((x0 + item["x"]) * 1000), round(y * 1000)))))
        return (lowest_head - 0.8 - len(nets_below) * self.TRACK,
                highest_head + 0.8 + len(nets_above) * self.TRACK)

    def capacitor(self, name, x, y, pad_x, pad_y):
        """cap_cmim with its bottom plate (Metal5) from (x, y); the top plate runs out on
        TopMetal1 to a pad at (pad_x, pad_y) left or right of the plate, and both legs go down
        on Metal4 to the array channel. Returns the plate's top right corner."""
        device = self.devices[name]
        self.placed.add(name)
        cell = self.pcell("cmim", {"w": "%gu" % device["w"], "l": "%gu" % device["l"]}, x + 0.6, y + 0.6)
        plate = cell.bbox_per_layer(self.layers["TopMetal1"])
        inner_left, inner_right = x + 0.6 + plate.left / 1000, x + 0.6 + plate.right / 1000
        right, top = x + device["w"] + 1.2, y + device["l"] + 1.2
        # the strip overlaps the PCell's own TopMetal1, which may start well inside the MIM
        if pad_x > right:
            strip = (inner_right - 1.0, pad_x + 0.63)
        elif pad_x < x:
            strip = (pad_x - 0.63, inner_left + 1.0)
        else:
            raise ValueError("the pad of %s sits on its plate" % name)
        self.box("TopMetal1", strip[0], pad_y - 1.0, strip[1], pad_y + 1.0)
        self.box("Metal5", pad_x - 0.4, pad_y - 0.4, pad_x + 0.4, pad_y + 0.4)
        self.cut("TopVia1", pad_x, pad_y, 0.42)
        self.cut("Via4", pad_x, pad_y, 0.19)
        self.box("Metal4", pad_x - 0.15, self.legs_y, pad_x + 0.15, pad_y + 0.25)
        self.leg(device["p"], pad_x, self.legs_y)
        return right, top

    def bottom_leg(self, net, x, plate_bottom):
        # Via4 in the plate's margin under the MIM
        self.cut("Via4", x, plate_bottom + 0.3, 0.19)
        self.box("Metal4", x - 0.15, self.legs_y, x + 0.15, plate_bottom + 0.55)
        self.leg(net, x, self.legs_y)


# placement

def main():
    subckts = read_subckts([os.path.join("cells", "ladder.spice")])
    drawing = Passives("ladder", flatten(subckts, "ladder"), static={"VSS", "VDDA"})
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

    missing = sorted(name for name in drawing.devices if name not in drawing.placed)
    if missing:
        raise RuntimeError("devices not drawn: " + " ".join(missing))

    drawing.wire(subckts["ladder"]["ports"], -4.0, width + 4.0)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    print("ladder: %.1f x %.1f um, written to %s" % (width, top, OUTPUT))


main()
