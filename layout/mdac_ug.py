# Stage 1 of Cocado (mdac_ug), drawn from the kit's PCells; run from the project root with
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/mdac_ug.py
#
# MOSFETs stand in rows, NMOS and PMOS apart, with the capacitor array above them. Each device
# strip rises on Metal2 to a Metal3 track in the channel above its row, and each gate falls to a
# track in the channel below. A net has one track in every channel it touches, and one Metal4
# trunk joins its tracks.

import os
import re

import pya

OUTPUT = os.path.join("build", "gds", "mdac_ug.gds")
CELLS = ["tgate", "comparator", "ota", "booster_n", "booster_p", "cmfb", "mdac_ug"]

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
        else:
            devices += flatten(subckts, model, [net(word) for word in plain[1:-1]], sizes,
                               prefix + words[0] + "/")
    return devices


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


# drawing

def nm(micron):
    return int(round(micron * 200)) * 5


class Drawing:
    TRACK = 0.66      # Metal3 track pitch
    TRUNK = 0.80      # Metal4 trunk pitch
    DROP = 0.24       # Metal2 drop width
    GAP = 0.70        # space between devices in a row
    TAP_EVERY = 14.0  # latch-up: no device more than 20 um from a tie
    QUIET = ("sump", "sumn")
    QUIET_SPACE = 8.0 # Metal4 clearance beside a summing-node trunk

    def __init__(self, name, devices):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.devices = {device["name"]: device for device in devices}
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

    def place_rows(self, width, y):
        for index, row in enumerate(self.rows):
            items, length = self.layout_row(row)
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
                net not in FAST, -max(strip_count[net], strip_count.get(mirror(net), 0))))
            gate_nets.sort(key=lambda net: net not in FAST)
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
            partner = mirror(net)
            if partner != net and partner in nets and partner not in out:
                out.append(partner)
        return out

    def spaced(self, nets):
        """Both summing nodes take the tracks next to the row, for short drops, side by side so
        that each sees the other. Beyond them lie the supply and bias nets, or three empty
        tracks where the channel has none, because a summing node's coupling to a net that
        moves between phases adds charge to the stage."""
        quiet = [net for net in nets if net in self.QUIET]
        if not quiet:
            return nets
        rest = [net for net in nets if net not in self.QUIET]
        rest.sort(key=lambda net: net not in STATIC)
        spacers = 1 if len([net for net in rest if net in STATIC]) >= 2 else 3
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
        self.quiet_legs = {net: (x, y) for net, x, y in self.legs if net in self.QUIET}
        legs = [leg for leg in self.legs if leg[0] not in self.QUIET]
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
            if net in self.QUIET:
                quiet.append((x, low, high))

        for net in sorted(spans, key=lambda name: (name not in self.QUIET, -len(spans[name]), name)):
            tracks = spans[net]
            if needs_trunk(net) and net not in chosen:
                low, high = extent(net)
                space = self.QUIET_SPACE if net in self.QUIET else 0.7
                partner = mirror(net)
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
    drawing = Drawing("mdac_ug", devices)

    # comparators, power-down inverter and booster_p's tail, NMOS
    comparator_n = ["XMsn2", "XMsn1", "XMrn1", "XMrn2", "XMnx", "XMny",
                    "XMinp", "XMrefn", "XMinn", "XMrefp", "XMtail", "XMtailr"]
    cmfb_p = ["XF/XSrtp", "XF/XSrbp", "XF/XSstp", "XF/XSsbp"]
    cmfb_n = ["XF/XSrtn", "XF/XSrbn", "XF/XSstn", "XF/XSsbn"]
    drawing.row("nmos", ["tap"] + slices("XCh/", comparator_n) + [("XBP/XMtail", None), ("XF/XMpdn", None)]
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

    missing = [name for name, device in drawing.devices.items()
               if device["kind"] != "cap" and name not in drawing.placed]
    if missing:
        raise RuntimeError("devices not drawn: " + " ".join(missing))

    drawing.wire(subckts["mdac_ug"]["ports"], -4.0, width + 4.0)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    print("mdac_ug: %.1f x %.1f um, written to %s" % (width, y, OUTPUT))


main()
