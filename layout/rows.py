# Row drawing shared by Cocado's layout scripts: the kit's PCells placed one at a time in
# hand-ordered rows, Metal2 drops to Metal3 tracks in the channels beside each row, and one Metal4
# trunk a net. Run by KLayout from the project root.

import os
import re

import pya

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {"Metal3": (30, 25), "Metal4": (50, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}

# sg13_lv PCell geometry: strips 0.16 um wide at the gate pitch, first strip centre 0.15 um in
CONTACTED_PITCH = 0.38
FIRST_STRIP = 0.15
FIRST_GATE = 0.34
NARROW = 0.3      # narrower fingers are drawn as the PCell's dogbone


# schematic, flattened

def value(text, params):
    text = text.strip("{}")
    for name, number in sorted(params.items(), key=lambda item: -len(item[0])):
        text = re.sub(r"\b%s\b" % name, repr(number), text)
    text = re.sub(r"(\d+(?:\.\d+)?)u\b", r"(\1e-6)", text)
    return float(eval(text, {"__builtins__": {}}))


def read_subckts(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in open(path):
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                defaults = dict(word.split("=") for word in words[2:] if "=" in word)
                current = {"ports": ports, "defaults": defaults, "lines": []}
                subckts[words[1].lower()] = current
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    return subckts


def flatten(subckts, name, nets=None, params=None, prefix=""):
    cell = subckts[name]
    scope = {key: value(text, {}) for key, text in cell["defaults"].items()}
    scope.update(params or {})
    mapping = dict(zip(cell["ports"], nets or cell["ports"]))

    def net(local):
        return mapping.get(local, prefix + local)

    devices = []
    for words in cell["lines"]:
        if not words[0].upper().startswith("X"):
            raise ValueError("not a device or instance in %s: %s" % (name, " ".join(words)))
        assigns = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        model = plain[-1].lower()
        sizes = {key: value(text, scope) for key, text in assigns.items()}
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source = (net(word) for word in plain[1:4])
            devices.append({"name": prefix + words[0], "kind": model[-4:], "d": drain, "g": gate,
                            "s": source, "w": sizes["w"] * 1e6, "l": sizes["l"] * 1e6,
                            "ng": int(round(sizes.get("ng", 1)))})
        elif model == "cap_cmim":
            devices.append({"name": prefix + words[0], "kind": "cap", "p": net(plain[1]),
                            "m": net(plain[2]), "w": sizes["w"] * 1e6, "l": sizes["l"] * 1e6})
        elif model in ("rppd", "rsil"):
            devices.append({"name": prefix + words[0], "kind": model, "a": net(plain[1]),
                            "b": net(plain[2]), "w": sizes["w"] * 1e6, "l": sizes["l"] * 1e6})
        else:
            devices += flatten(subckts, model, [net(word) for word in plain[1:-1]], sizes,
                               prefix + words[0] + "/")
    return devices


# drawing

def nm(micron):
    return int(round(micron * 200)) * 5


def farthest_from_tie(slices, taps):
    """slices: (name, left, right); taps: (left, right), in um along a row. Gives the slice with
    the point farthest from its nearest tap, and that distance. A slice's farthest point is one of
    its ends or the middle of a gap between two taps."""
    if not taps:
        raise ValueError("a row with devices has no tie")
    taps = sorted(taps)
    gaps = [(a[1] + b[0]) / 2 for a, b in zip(taps, taps[1:])]
    worst = (None, -1.0)
    for name, left, right in slices:
        points = [left, right] + [middle for middle in gaps if left < middle < right]
        far = max(min(max(tap_left - point, point - tap_right, 0.0) for tap_left, tap_right in taps)
                  for point in points)
        if far > worst[1]:
            worst = (name, far)
    return worst


class Drawing:
    TRACK = 0.66      # Metal3 track pitch
    TRUNK = 0.80      # Metal4 trunk pitch
    DROP = 0.24       # Metal2 drop width
    GAP = 0.70        # space between devices in a row
    TAP_EVERY = 14.0  # a tie after this much of a row; a wider slice is split by its script
    TIE_REACH = 19.0  # LU.a, LU.b: every part of an Activ within 20 um of its well's tie
    QUIET_SPACE = 8.0 # Metal4 clearance beside a quiet trunk
    RESISTOR_GAP = 1.0  # between resistor bodies

    def __init__(self, name, devices, mirror=None, static=(), fast=(), quiet=()):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.devices = {device["name"]: device for device in devices}
        self.mirror = mirror or (lambda net: net)
        self.static, self.fast, self.quiet = set(static), set(fast), tuple(quiet)
        self.layers = {key: self.layout.layer(*info) for key, info in LAYER.items()}
        self.placed = set()
        self.rows = []
        self.channels = {}
        self.pins = []       # (net, x, track y, channel)
        self.legs = []       # (net, x, y) Metal4 ends under the capacitor array
        self.quiet_legs = {} # summing-node legs, which run on down as trunks
        self.metal4 = []     # (x, y0, y1) of each vertical Metal4 line

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(
            pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def cut(self, layer, x, y, size=0.19):
        x, y = round(x * 200) / 200, round(y * 200) / 200
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, net, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(pya.Text(net, pya.Trans(nm(x), nm(y))))

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError("the kit has no PCell " + name)
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))
        return cell

    def leg(self, net, x, y):
        self.legs.append((net, x, y))

    # rows

    def row(self, kind, entries):
        """entries: (device, fingers or None for all, fold) in order, or 'tap'"""
        self.rows.append({"kind": kind, "entries": entries})

    def with_taps(self, row):
        """Ties go in from both ends toward the middle, so that a mirrored row stays mirrored."""
        entries = row["entries"]
        half = (len(entries) + 1) // 2

        def walk(part):
            out, x, last_tap = [], 0.0, 0.0
            for entry in part:
                width = 1.0 if entry == "tap" else self.slice_width(entry)
                if entry != "tap" and x + width - last_tap > self.TAP_EVERY:
                    out.append("tap")
                    last_tap, x = x + 0.5, x + 1.0 + self.GAP
                if entry == "tap":
                    last_tap = x + 0.5
                out.append(entry)
                x += width + self.GAP
            return out

        return walk(entries[:half]) + walk(entries[half:][::-1])[::-1]

    def slice_width(self, entry):
        device = self.devices[entry[0]]
        fold = entry[2] if len(entry) > 2 else 1
        count = int(round((entry[1] or device["ng"]) * fold))
        return FIRST_STRIP + 0.08 + count * (device["l"] + CONTACTED_PITCH)

    def layout_row(self, row):
        """x offset of every tap and device slice, before anything is drawn"""
        x, items = 0.0, []
        tap_width = 1.0 + self.GAP + (0.3 if row["kind"] == "pmos" else 0.0)
        for entry in self.with_taps(row):
            if entry == "tap":
                items.append(("tap", x))
                x += tap_width
                continue
            name, fingers = entry[0], entry[1]
            fold = entry[2] if len(entry) > 2 else 1
            device = self.devices[name]
            if device["kind"] != row["kind"]:
                raise ValueError(name + " is not " + row["kind"])
            count = int(round((fingers or device["ng"]) * fold))
            items.append(((name, count, device["w"] / device["ng"] / fold), x))
            x += self.slice_width(entry) + self.GAP + (0.4 if row["kind"] == "pmos" else 0.0)
        return items, x - self.GAP

    def tie_reach(self, items):
        """Stops the drawing if any part of a slice is more than TIE_REACH from the row's ties,
        counted along the row only; the ties of the rows above and below are left out, to be
        safe."""
        taps = [(x, x + 1.0) for item, x in items if item == "tap"]
        slices = [(item[0], x, x + self.slice_width((item[0], item[1])))
                  for item, x in items if item != "tap"]
        name, far = farthest_from_tie(slices, taps)
        if far > self.TIE_REACH:
            raise RuntimeError("%s: part of it is %.1f um from a tie in its row; split it"
                               % (name, far))

    def place_rows(self, width, y):
        for index, row in enumerate(self.rows):
            items, length = self.layout_row(row)
            self.tie_reach(items)
            row["items"], row["x0"] = items, (width - length) / 2
            gate_nets, height = [], 1.0
            strip_count = {}
            for item, x in items:
                if item == "tap":
                    net = "VSS" if row["kind"] == "nmos" else "VDDA"
                    strip_count[net] = strip_count.get(net, 0) + 1
                    continue
                device = self.devices[item[0]]
                height = max(height, item[2])
                for strip in range(item[1] + 1):
                    net = (device["s"], device["d"])[strip % 2]
                    strip_count[net] = strip_count.get(net, 0) + 1
                if device["g"] not in gate_nets:
                    gate_nets.append(device["g"])

            # the OTA's internal nodes, then the nets with the most strips, nearest the row,
            # where their drops are shortest
            strip_nets = sorted(strip_count, key=lambda net: (
                net not in self.fast, -max(strip_count[net], strip_count.get(self.mirror(net), 0))))
            gate_nets.sort(key=lambda net: net not in self.fast)
            gate_nets = self.spaced(self.paired(gate_nets))
            strip_nets = self.spaced(self.paired(strip_nets))
            row["gate"], row["strip"] = ("gate", index), ("strip", index)
            row["y"] = y + 1.0 + len(gate_nets) * self.TRACK
            row["height"] = height
            self.channels[row["gate"]] = {"nets": gate_nets, "y": row["y"] - 1.0, "step": -self.TRACK}
            top = row["y"] + height
            self.channels[row["strip"]] = {"nets": strip_nets, "y": top + 0.8, "step": self.TRACK}
            y = top + 0.8 + len(strip_nets) * self.TRACK + 0.6
            self.draw_row(row)
        return y

    def paired(self, nets):
        """each net's mirror image on the next track, so that both see the same neighbours"""
        out = []
        for net in nets:
            if net in out:
                continue
            out.append(net)
            partner = self.mirror(net)
            if partner != net and partner in nets and partner not in out:
                out.append(partner)
        return out

    def spaced(self, nets):
        """Both summing nodes take the tracks next to the row, for short drops, side by side so
        that each sees the other. Beyond them lie the supply and bias nets, or three empty
        tracks where the channel has none, because a summing node's coupling to a net that
        moves between phases adds charge to the stage."""
        quiet = [net for net in nets if net in self.quiet]
        if not quiet:
            return nets
        rest = [net for net in nets if net not in self.quiet]
        rest.sort(key=lambda net: net not in self.static)
        spacers = 1 if len([net for net in rest if net in self.static]) >= 2 else 3
        return [""] + quiet + [""] * spacers + rest

    def track_y(self, channel, net):
        channel = self.channels[channel]
        return channel["y"] + channel["nets"].index(net) * channel["step"]

    def draw_row(self, row):
        y, kind = row["y"], row["kind"]
        for item, offset in row["items"]:
            x = row["x0"] + offset
            if item == "tap":
                self.pcell("ptap1" if kind == "nmos" else "ntap1", {"w": "1u", "l": "1u"}, x, y)
                self.rise(row, "VSS" if kind == "nmos" else "VDDA", x + 0.5, y + 0.5)
                continue
            if item[2] < NARROW:
                self.draw_narrow(row, item, x)
                continue
            name, count, finger = item
            device = self.devices[name]
            self.placed.add(name)
            self.pcell(kind, {"w": "%gu" % round(finger * count, 3), "l": "%gu" % device["l"],
                              "ng": count}, x, y)
            pitch = device["l"] + CONTACTED_PITCH
            for strip in range(count + 1):
                centre = x + FIRST_STRIP + strip * pitch
                self.box("Metal1", centre - 0.155, y + finger - 0.31, centre + 0.155, y + finger)
                self.rise(row, (device["s"], device["d"])[strip % 2], centre, y + finger - 0.155)

            # gate bar under the device, contacted to Metal1
            left = x + FIRST_GATE
            right = left + (count - 1) * pitch + device["l"]
            if right - left < 0.36:
                middle = (left + right) / 2
                left, right = middle - 0.18, middle + 0.18
            self.box("GatPoly", left, y - 0.66, right, y - 0.18)
            contacts = max(1, int((right - left - 0.14) // 0.36))
            for k in range(contacts):
                self.cut("Cont", left + (right - left) / contacts * (k + 0.5), y - 0.48, 0.16)
            self.box("Metal1", left, y - 0.62, right, y - 0.34)
            self.fall(row, device["g"], (left + right) / 2, y - 0.48)
        if kind == "pmos":
            last = row["items"][-1][1] + row["x0"]
            self.box("NWell", row["x0"] - 0.6, y - 0.9, last + self.row_end(row) + 0.6,
                     y + row["height"] + 0.45)

    def draw_narrow(self, row, item, x):
        """Below 0.3 um of width the kit's PCell draws a dogbone: 0.3 um contact heads, the
        strips 0.44 um plus L apart and the gate 0.37 um in, with its poly ending 0.105 um under
        the channel. The gate bar reaches up to that poly, and the strip vias sit on the heads,
        where the gate's Metal2 drop stays clear of theirs."""
        name, count, finger = item
        device = self.devices[name]
        if count != 1:
            raise ValueError(name + ": a narrow device is drawn with one finger")
        y = row["y"]
        self.placed.add(name)
        self.pcell(row["kind"], {"w": "%gu" % finger, "l": "%gu" % device["l"], "ng": 1}, x, y)
        for net, centre in ((device["s"], x + 0.15), (device["d"], x + 0.59 + device["l"])):
            self.box("Metal1", centre - 0.155, y - 0.005, centre + 0.155, y + 0.305)
            self.rise(row, net, centre, y + 0.15)

        middle = x + 0.37 + device["l"] / 2
        half = max(device["l"] / 2, 0.18)
        self.box("GatPoly", middle - half, y - 0.66, middle + half, y - 0.1)
        self.cut("Cont", middle, y - 0.48, 0.16)
        self.box("Metal1", middle - half, y - 0.62, middle + half, y - 0.34)
        self.fall(row, device["g"], middle, y - 0.48)

    def row_end(self, row):
        item = row["items"][-1][0]
        if item == "tap":
            return 1.0
        device = self.devices[item[0]]
        return FIRST_STRIP + 0.08 + item[1] * (device["l"] + CONTACTED_PITCH)

    def rise(self, row, net, x, y):
        track = self.track_y(row["strip"], net)
        self.cut("Via1", x, y)
        self.box("Metal2", x - self.DROP / 2, y - 0.145, x + self.DROP / 2, track + 0.145)
        self.cut("Via2", x, track)
        self.pins.append((net, x, track, row["strip"]))

    def fall(self, row, net, x, y):
        track = self.track_y(row["gate"], net)
        self.cut("Via1", x, y)
        self.box("Metal2", x - self.DROP / 2, y + 0.145, x + self.DROP / 2, track - 0.145)
        self.cut("Via2", x, track)
        self.pins.append((net, x, track, row["gate"]))

    # the capacitor array's legs end on tracks of their own channel under it

    def place_legs(self, y_top):
        """The summing nodes skip this channel: their legs run on down as trunks at the legs' own
        x, which the array's axis mirrors."""
        self.quiet_legs = {net: (x, y) for net, x, y in self.legs if net in self.quiet}
        legs = [leg for leg in self.legs if leg[0] not in self.quiet]
        nets = []
        for net, x, y in legs:
            if net not in nets:
                nets.append(net)
        channel = ("array",)
        nets = self.spaced(nets)
        self.channels[channel] = {"nets": nets, "y": y_top - 0.8, "step": -self.TRACK}
        for net, x, y in legs:
            track = self.track_y(channel, net)
            self.box("Metal4", x - 0.15, track - 0.15, x + 0.15, y)
            self.cut("Via3", x, track)
            self.metal4.append((x, track - 0.15, y))
            self.pins.append((net, x, track, channel))
        return y_top - 0.8 - len(nets) * self.TRACK

    # tracks and trunks

    def finish(self, ports, x_min, x_max, output, unchecked=()):
        """Checks that every device of the schematic is drawn, wires the nets and writes the GDS.
        unchecked: device kinds that the script draws without marking them placed."""
        missing = sorted(name for name, device in self.devices.items()
                         if device["kind"] not in unchecked and name not in self.placed)
        if missing:
            raise RuntimeError("devices not drawn: " + " ".join(missing))
        self.wire(ports, x_min, x_max)
        os.makedirs(os.path.dirname(output), exist_ok=True)
        self.layout.write(output)

    def wire(self, ports, x_min, x_max):
        spans = {}
        for net, x, y, channel in self.pins:
            span = spans.setdefault(net, {}).setdefault(channel, [y, x, x])
            span[1], span[2] = min(span[1], x), max(span[2], x)
        axis = (x_min + x_max) / 2
        quiet, chosen = [], {}
        fixed_legs = self.quiet_legs

        def extent(net):
            ys = [y for y, left, right in spans[net].values()]
            low, high = min(ys) - 0.2, max(ys) + 0.2
            if net in fixed_legs:
                high = fixed_legs[net][1]
            return low, high

        def needs_trunk(net):
            return net in spans and (len(spans[net]) > 1 or net in fixed_legs)

        def free(x, low, high, space):
            return all(abs(x - other) > space or high + 0.5 < bottom or low - 0.5 > top
                       for other, bottom, top in self.metal4) and \
                   all(abs(x - other) > self.QUIET_SPACE or high + 0.5 < bottom or low - 0.5 > top
                       for other, bottom, top in quiet)

        def take(net, x):
            low, high = extent(net)
            chosen[net] = x
            self.metal4.append((x, low, high))
            if net in self.quiet:
                quiet.append((x, low, high))

        for net in sorted(spans, key=lambda name: (name not in self.quiet, -len(spans[name]), name)):
            tracks = spans[net]
            if needs_trunk(net) and net not in chosen:
                low, high = extent(net)
                space = self.QUIET_SPACE if net in self.quiet else 0.7
                partner = self.mirror(net)
                paired = partner != net and needs_trunk(partner) and partner not in chosen
                if net in fixed_legs:
                    take(net, fixed_legs[net][0])
                else:
                    ends = sorted(left + right for y, left, right in tracks.values())
                    centre = ends[len(ends) // 2] / 2
                    slots = sorted(range(int((x_max - x_min) / self.TRUNK)),
                                   key=lambda k: abs(x_min + k * self.TRUNK - centre))
                    for k in slots:
                        x = x_min + k * self.TRUNK
                        if not free(x, low, high, space):
                            continue
                        if paired:
                            image = 2 * axis - x
                            image_low, image_high = extent(partner)
                            if abs(image - x) < 2 * self.TRUNK or \
                               not free(image, image_low, image_high, space):
                                continue
                        break
                    else:
                        raise RuntimeError("no trunk column for " + net)
                    take(net, x)
                    if paired:
                        take(partner, 2 * axis - x)
        for net in sorted(spans):
            tracks = spans[net]
            if net in chosen:
                x = chosen[net]
                low, high = extent(net)
                self.box("Metal4", x - 0.15, low, x + 0.15, high)
                for y, left, right in tracks.values():
                    self.cut("Via3", x, y)
                for span in tracks.values():
                    span[1], span[2] = min(span[1], x), max(span[2], x)
            for y, left, right in tracks.values():
                self.box("Metal3", left - 0.3, y - 0.15, right + 0.3, y + 0.15)
            if net in ports:
                y, left, right = next(iter(tracks.values()))
                self.label("Metal3", net, (left + right) / 2, y)
        missing = sorted(set(ports) - set(spans))
        if missing:
            raise RuntimeError("ports without a track: " + " ".join(missing))

    # resistor rows and capacitors
    # A resistor row stands its bodies upright side by side, bottoms aligned. Heads of one net that
    # sit next to each other are joined on Metal1; a head whose net goes anywhere else drops on
    # Metal2 to a Metal3 track, in a channel under the row for bottom heads and over it for top
    # heads, where wire() finds it like a MOSFET strip.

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
