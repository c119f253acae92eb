#!/usr/bin/env python3
"""Layout of the Dilvox drawn core from the device cells of layout/dilvox_core_devices.tcl.

Usage: $PYTHON_EXE layout/dilvox_core.py build/layout/dilvox_core_devices.gds build/layout/dilvox_core.gds
"""
import sys

import klayout.db as db

# layers (GDS layer, datatype)
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "m4_label": (71, 5), "m4_pin": (71, 16),
}

PORTS = ["inp", "inn", "xp", "xn", "fbp", "fbn", "vsp", "vsn", "cmc_out", "cmc_in", "vcmi", "vocm",
         "in_ota1", "in_ota2", "ip_ota1", "ip_ota2", "ip_cmfb1", "ph1", "ph1b", "ph2", "ph2b",
         "rsti", "vdd", "vss"]

# wiring pitches (um)
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.8
SPINE_WIDTH = 0.4
SPINE_PITCH = 0.8
SUPPLY_SPINE_WIDTH = 2.0
STUB_WIDTH = 0.26
CHANNEL_MARGIN = 0.6
ROW_GAP = 1.0

# isolated p-well: deep n-well with its n-well ring and n-tap
RING_OUTSIDE = 0.4       # n-well beyond the deep n-well edge (nwell.5a)
RING_INSIDE = 1.2        # n-well inside the edge, at least 1.03 (nwell.6)
RING_INSET = 1.0         # ring to the devices' own guard rings
# Other n-wells must stay 4.5 um from the deep n-well (nwell.7). The block claims whatever
# part of that band its own channels and the row gap do not already cover.
RING_KEEPOUT = 4.2

# capacitor array
UNIT_PITCH_X = 10.66     # generator tile: 9.46 um cell and its 1.2 um end spacing
UNIT_PITCH_Y = 9.2       # 8.0 um cell and its 1.2 um spacing
ARRAY_COLUMNS = 14       # 12 active columns and the dummy ring
ARRAY_ROWS = 19          # 17 active rows and the dummy ring
SIDE_PATTERN = "pnnppnnppnnp"   # a palindrome, so each side has its centroid on the array's centre

# floorplan
LEFT_STACKS = 4          # CMFB degeneration stacks under the array; the rest go right
# The gate spines and bridges run between the two supplies, so no other long wire lies beside them.
SHIELDED = ["vss", "vgp", "vgn", "vdd"]


def grid(value):
    """Micrometres to database units on the 5 nm grid."""
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, devices_gds, top_name):
        self.layout = db.Layout()
        self.layout.read(devices_gds)
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.top = self.layout.create_cell(top_name)
        self.device_cells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(
            db.Box(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1))))

    def square(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    # via stacks, each with its landing pads
    # Pads are 0.26 um wide across the stub and 0.32 um along it, so two stubs of a 0.15 um
    # switch fit side by side (0.44 um apart) with the 0.14 um metal2 space.
    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)
        self.square("m1", x, y, 0.32)

    def via1(self, x, y):
        self.square("m1", x, y, 0.26, 0.32)
        self.square("via1", x, y, 0.15)
        self.square("m2", x, y, 0.26, 0.32)

    def via2(self, x, y):
        self.square("m2", x, y, 0.28, 0.37)
        self.square("via2", x, y, 0.2)
        self.square("m3", x, y, 0.4)

    def via3(self, x, y):
        self.square("m3", x, y, 0.4)
        self.square("via3", x, y, 0.2)
        self.square("m4", x, y, 0.4)

    def via4(self, x, y):
        self.square("m4", x, y, 1.2)
        self.square("via4", x, y, 0.8)
        self.square("m5", x, y, 1.6)

    def label(self, net, x, y):
        self.square("m4_pin", x, y, 0.4)
        self.top.shapes(self.layers["m4_label"]).insert(db.Text(net, db.Trans(grid(x), grid(y))))

    def device(self, name):
        if name not in self.device_cells:
            cell = self.layout.cell(name)
            if cell is None:
                raise SystemExit(f"device cell {name} is missing from the generator's GDS")
            self.device_cells[name] = DeviceCell(self, cell)
        return self.device_cells[name]


def boxes(drawing, cell, layer):
    found = []
    iterator = cell.begin_shapes_rec(drawing.layers[layer])
    while not iterator.at_end():
        found.append(iterator.shape().bbox().transformed(iterator.trans()).to_dtype(drawing.layout.dbu))
        iterator.next()
    return found


class DeviceCell:
    """Pin positions of one generated transistor, in its own coordinates."""

    def __init__(self, drawing, cell):
        self.cell = cell
        self.bbox = cell.dbbox()
        local = boxes(drawing, cell, "li")
        edge = min(b.left for b in local)
        ring_left = max((b for b in local if b.left == edge), key=lambda b: b.height())
        ring_top = max(local, key=lambda b: b.top)
        self.bulk = (ring_left.center().x, ring_top.center().y)
        diffusion = boxes(drawing, cell, "diff")
        low = min(b.bottom for b in diffusion)
        high = max(b.top for b in diffusion)
        metal1 = boxes(drawing, cell, "m1")
        self.channel_pads = sorted((b for b in metal1 if low <= b.center().y <= high),
                                   key=lambda b: b.left)
        self.gate_pads = sorted((b for b in metal1 if b.center().y < low), key=lambda b: b.left)
        if any(b.center().y > high for b in metal1):
            raise SystemExit(f"{cell.name}: gate contact on the channel side")


class Pin:
    """A point where a net leaves a device or the array, on the layer named by kind."""

    def __init__(self, net, x, y, kind="m2"):
        self.net, self.x, self.y, self.kind = net, x, y, kind


class Row:
    """Transistors side by side; channel nodes and wells to one side, gates to the other.

    Each device is (cell, channel nets left to right, gate net, bulk net). The gate net can also
    be a tuple with one net for each finger, whose gates the generator leaves apart. A flipped
    row is mirrored, so its gates face up. tracks, where given, orders the channel side's
    tracks from the row outward.
    """

    def __init__(self, name, devices, flipped=False, gap=1.4, tracks=None):
        self.name, self.devices, self.flipped, self.gap, self.tracks = name, devices, flipped, gap, tracks

    def nets(self):
        """Nets of the channel above and of the channel below, before placing."""
        toward_channel, toward_gates = [], []
        for _, channel_nets, gate_net, bulk_net in self.devices:
            toward_channel += list(channel_nets) + [bulk_net]
            if gate_net:
                toward_gates += [gate_net] if isinstance(gate_net, str) else list(gate_net)
        if self.tracks:
            if set(self.tracks) != set(toward_channel):
                raise SystemExit(f"{self.name}: tracks {self.tracks} differ from its nets")
            toward_channel = list(self.tracks)
        if self.flipped:
            return toward_gates, toward_channel
        return toward_channel, toward_gates

    def place(self, drawing, x0, top):
        """Places the row with its highest edge at top; returns (pins up, pins down, bottom)."""
        cells = [drawing.device(cell) for cell, _, _, _ in self.devices]
        height = max(c.bbox.height() for c in cells)
        bottom = top - height
        toward_channel, toward_gates = [], []
        x = x0
        for (name, channel_nets, gate_net, bulk_net), cell in zip(self.devices, cells):
            origin_x = x - cell.bbox.left
            # the gate side lines up across the row
            origin_y = bottom - cell.bbox.bottom if not self.flipped else top + cell.bbox.bottom
            transform = db.DCplxTrans(1, 0, self.flipped, origin_x, origin_y)
            drawing.top.insert(db.DCellInstArray(cell.cell.cell_index(), transform))
            pads = cell.channel_pads
            if len(pads) != len(channel_nets):
                raise SystemExit(f"{self.name}/{name}: {len(pads)} channel pads, {len(channel_nets)} nets")
            # the short end pads of long-channel devices take their via at the centre
            for pad, net in zip(pads, channel_nets):
                y = pad.top - 0.16 if pad.height() >= 0.32 else pad.center().y
                point = transform * db.DPoint(pad.center().x, y)
                drawing.via1(point.x, point.y)
                toward_channel.append(Pin(net, point.x, point.y))
            gate_nets = [gate_net] * len(cell.gate_pads) if isinstance(gate_net, str) else gate_net
            if len(gate_nets) != len(cell.gate_pads):
                raise SystemExit(f"{self.name}/{name}: {len(cell.gate_pads)} gate pads, {len(gate_nets)} nets")
            for pad, net in zip(cell.gate_pads, gate_nets):
                point = transform * db.DPoint(pad.center().x, pad.top - 0.16)
                drawing.via1(point.x, point.y)
                toward_gates.append(Pin(net, point.x, point.y))
            # well or substrate tap at the guard ring's corner
            point = transform * db.DPoint(*cell.bulk)
            drawing.mcon(point.x, point.y)
            drawing.via1(point.x, point.y)
            toward_channel.append(Pin(bulk_net, point.x, point.y))
            x += cell.bbox.width() + self.gap
        self.right = x - self.gap
        if self.flipped:
            return toward_gates, toward_channel, bottom
        return toward_channel, toward_gates, bottom


class IsolatedRow(Row):
    """An nfet row in one isolated p-well, ringed by a deep n-well and its n-well tied to ring_net.

    The p-well is the devices' bulk, tied through their own guard rings.
    """

    def __init__(self, name, devices, ring_net, gap=1.4, tracks=None):
        super().__init__(name, devices, False, gap, tracks)
        self.ring_net = ring_net

    def nets(self):
        up, down = super().nets()
        return up + [self.ring_net], down

    def keepout(self):
        return [max(0.0, RING_KEEPOUT - channel_height(nets) - ROW_GAP) for nets in self.nets()]

    def place(self, drawing, x0, top):
        border = RING_OUTSIDE + RING_INSIDE + RING_INSET
        keepout_up, keepout_down = self.keepout()
        inner_top = top - keepout_up - border
        up, down, bottom = super().place(drawing, x0 + border, inner_top)
        well = db.DBox(x0 + RING_OUTSIDE, bottom - RING_INSET - RING_INSIDE,
                       self.right + RING_INSET + RING_INSIDE, inner_top + RING_INSET + RING_INSIDE)
        drawing.box("dnwell", well.left, well.bottom, well.right, well.top)
        outer = well.enlarged(RING_OUTSIDE, RING_OUTSIDE)
        inner = well.enlarged(-RING_INSIDE, -RING_INSIDE)
        for side in ((outer.left, outer.bottom, inner.left, outer.top),
                     (inner.right, outer.bottom, outer.right, outer.top),
                     (outer.left, outer.bottom, outer.right, inner.bottom),
                     (outer.left, inner.top, outer.right, outer.top)):
            drawing.box("nwell", *side)
        centre = well.enlarged(-(RING_INSIDE - RING_OUTSIDE) / 2, -(RING_INSIDE - RING_OUTSIDE) / 2)
        self.draw_tap(drawing, centre)

        # ring pickups on the channel side, clear of the devices' stubs
        for x in (centre.left + 0.6, centre.right - 0.6):
            drawing.mcon(x, centre.top)
            drawing.via1(x, centre.top)
            up.append(Pin(self.ring_net, x, centre.top))
        self.right = outer.right
        return up, down, outer.bottom - keepout_down

    @staticmethod
    def draw_tap(drawing, centre):
        """n-tap strip along the ring's centre line, with contacts every 0.5 um."""
        for x0, y0, x1, y1 in ((centre.left, centre.bottom, centre.left, centre.top),
                               (centre.right, centre.bottom, centre.right, centre.top),
                               (centre.left, centre.bottom, centre.right, centre.bottom),
                               (centre.left, centre.top, centre.right, centre.top)):
            drawing.box("tap", x0 - 0.205, y0 - 0.205, x1 + 0.205, y1 + 0.205)
            drawing.box("nsdm", x0 - 0.33, y0 - 0.33, x1 + 0.33, y1 + 0.33)
            drawing.box("li", x0 - 0.085, y0 - 0.085, x1 + 0.085, y1 + 0.085)
            length = max(x1 - x0, y1 - y0)
            count = int((length - 1.0) / 0.5)
            for k in range(count + 1):
                step = 0.5 + k * 0.5
                if x0 == x1:
                    drawing.square("licon", x0, y0 + step, 0.17)
                else:
                    drawing.square("licon", x0 + step, y0, 0.17)


class Channel:
    """Metal3 tracks beside a row, one per net, in the order the nets are listed."""

    def __init__(self, pins, upward, order):
        self.pins, self.upward = pins, upward
        self.nets = unique(order)
        if set(self.nets) != {pin.net for pin in pins}:
            raise SystemExit(f"channel nets {self.nets} differ from its pins")

    def place(self, edge):
        """edge is the row's side of the channel; tracks grow away from it."""
        step = TRACK_PITCH if self.upward else -TRACK_PITCH
        start = edge + (CHANNEL_MARGIN - TRACK_PITCH / 2) * (1 if self.upward else -1) + step
        self.track_y = {net: start + k * step for k, net in enumerate(self.nets)}
        self.span = {net: [min(p.x for p in self.pins if p.net == net),
                           max(p.x for p in self.pins if p.net == net)] for net in self.nets}

    def draw(self, drawing, spine_x):
        # stubs from the pins, by the layer they arrive on
        for pin in self.pins:
            y = self.track_y[pin.net]
            if pin.kind == "m2":
                drawing.box("m2", pin.x - STUB_WIDTH / 2, pin.y, pin.x + STUB_WIDTH / 2, y)
                drawing.via2(pin.x, y)
            elif pin.kind == "m4":
                drawing.box("m4", pin.x - 0.2, pin.y, pin.x + 0.2, y)
                drawing.via3(pin.x, y)
            elif pin.kind == "m5":
                drawing.box("m5", pin.x - 0.8, pin.y, pin.x + 0.8, y)
                drawing.via4(pin.x, y)
                drawing.via3(pin.x, y)
        # tracks, each reaching its spine where it has one
        for net, (left, right) in self.span.items():
            if net in spine_x:
                right = max(right, spine_x[net])
                left = min(left, spine_x[net])
                drawing.via3(spine_x[net], self.track_y[net])
            if right - left < 0.6:
                right = left + 0.6
            y = self.track_y[net]
            drawing.box("m3", left - 0.2, y - TRACK_WIDTH / 2, right + 0.2, y + TRACK_WIDTH / 2)


class CapacitorArray:
    """204 MIM units in 12 columns of 17, each column one side, with a ring of dummy units.

    Columns of the p side (vgp top plates) and n side alternate as SIDE_PATTERN. The gates and
    the input capacitors' bottom plates leave at the bottom. The four single units (feedback
    and servo capacitors, on the highest active row at the centre) leave at the top, so no
    wire of the feedback side runs beside a gate wire.
    """

    SINGLES = {4: "cfbp", 5: "cfbn", 6: "van", 7: "vap"}

    def __init__(self, drawing):
        unit = drawing.layout.cell("mim_unit")
        self.unit = unit
        self.top_plate = max(boxes(drawing, unit, "m4"), key=lambda b: b.width())
        self.bottom_strip = min(boxes(drawing, unit, "m4"), key=lambda b: b.width())
        self.width = ARRAY_COLUMNS * UNIT_PITCH_X
        self.height = ARRAY_ROWS * UNIT_PITCH_Y

    def nets(self):
        # each gate track has only its own side's bottom plate beside it
        return ["vap", "cfbp", "cfbn", "van"], ["vss", "cinp", "vgp", "vgn", "cinn"]

    def place(self, drawing, x0, top):
        bottom = top - self.height
        up, down = [], []

        def centre(column, row):
            return x0 + (column + 0.5) * UNIT_PITCH_X, bottom + (row + 0.5) * UNIT_PITCH_Y

        # units
        for column in range(ARRAY_COLUMNS):
            for row in range(ARRAY_ROWS):
                x, y = centre(column, row)
                drawing.top.insert(db.DCellInstArray(self.unit.cell_index(), db.DTrans(x, y)))

        # dummy ring: both plates on one metal4 ring, tied to vss at its lower left corner
        plate, strip = self.top_plate, self.bottom_strip
        ring_left = x0 + 0.5 * UNIT_PITCH_X + plate.left
        ring_right = x0 + (ARRAY_COLUMNS - 0.5) * UNIT_PITCH_X + strip.right
        _, low = centre(0, 0)
        _, high = centre(0, ARRAY_ROWS - 1)
        for y in (low, high):
            drawing.box("m4", ring_left, y + plate.bottom, ring_right, y + plate.top)
        for column in (0, ARRAY_COLUMNS - 1):
            x, _ = centre(column, 0)
            drawing.box("m4", x + plate.left, low, x + strip.right, high)
        x, y = centre(0, 0)
        down.append(Pin("vss", x, y, "m4"))

        # active columns, straps on metal4 and exits on metal5 over the ring
        _, first = centre(0, 1)
        _, last = centre(0, ARRAY_ROWS - 2)
        for index, side in enumerate(SIDE_PATTERN):
            x, _ = centre(index + 1, 0)
            drawing.box("m4", x + plate.left, first + plate.bottom, x + plate.right, last + plate.top)
            plate_x = x + plate.center().x
            drawing.via4(plate_x, first)
            down.append(Pin("vgp" if side == "p" else "vgn", plate_x, first, "m5"))
            strip_x = x + strip.center().x
            single = self.SINGLES.get(index)
            end = centre(0, ARRAY_ROWS - 3)[1] if single else last
            drawing.box("m4", x + strip.left, first + strip.bottom, x + strip.right, end + strip.top)
            drawing.via4(strip_x, first)
            down.append(Pin("cinp" if side == "p" else "cinn", strip_x, first, "m5"))
            if single:
                drawing.box("m4", x + strip.left, last + strip.bottom, x + strip.right, last + strip.top)
                drawing.via4(strip_x, last)
                up.append(Pin(single, strip_x, last, "m5"))
        self.right = x0 + self.width
        return up, down, bottom


def check_singles():
    sides = {"cfbp": "p", "vap": "p", "cfbn": "n", "van": "n"}
    for index, net in CapacitorArray.SINGLES.items():
        if SIDE_PATTERN[index] != sides[net]:
            raise SystemExit(f"{net} sits in a column of the other side")


def unique(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def channel_height(nets):
    count = len(unique(nets))
    return count * TRACK_PITCH + CHANNEL_MARGIN if count else 0


def assemble(drawing, columns, ports, supplies=("vdd", "vss")):
    """Stacks each column's blocks from the top down and wires the channels to metal4 spines.

    Each column has its own field of spines on the side that faces the other column, so the
    tracks of the two columns never meet. A net used in both columns has a spine in each field,
    joined by a metal3 bridge above the rows.
    """

    # which nets need spines, and in which column
    count, used = {}, {}
    for column, blocks in enumerate(columns):
        for block in blocks:
            for nets in block.nets():
                for net in unique(nets):
                    count[net] = count.get(net, 0) + 1
                    used.setdefault(net, set()).add(column)
    missing = [net for net in ports if net not in count]
    if missing:
        raise SystemExit(f"ports with no pin: {missing}")
    spined = unique(SHIELDED + list(ports) + [net for net in count if count[net] > 1])

    def width(net):
        return SUPPLY_SPINE_WIDTH if net in supplies else SPINE_WIDTH

    # columns and spine fields, left to right
    channels = [[] for _ in columns]
    spine_x = [{} for _ in columns]
    x0 = 0
    for column, blocks in enumerate(columns):
        if column == 1:
            x0 = field(spine_x[1], [n for n in spined if 1 in used[n]], x0, width) + 3.0
        cursor, right = 0, x0
        for block in blocks:
            up_nets, down_nets = block.nets()
            edge = cursor - channel_height(up_nets)
            up, down, bottom = block.place(drawing, x0, edge)
            for pins, upward, start, order in ((up, True, edge, up_nets), (down, False, bottom, down_nets)):
                if pins:
                    channel = Channel(pins, upward, order)
                    channel.place(start)
                    channels[column].append(channel)
            cursor = bottom - channel_height(down_nets) - ROW_GAP
            right = max(right, block.right)
        if column == 0:
            x0 = field(spine_x[0], [n for n in spined if 0 in used[n]], right + 3.0, width) + 2.0

    # tracks, bridges and spines
    for column in range(len(columns)):
        for channel in channels[column]:
            channel.draw(drawing, spine_x[column])
    bridges = [net for net in spined if len(used[net]) > 1]
    bridge_y = {net: CHANNEL_MARGIN + 0.4 + k * TRACK_PITCH for k, net in enumerate(bridges)}
    for net in bridges:
        left, right = spine_x[0][net], spine_x[1][net]
        drawing.box("m3", left - 0.2, bridge_y[net] - TRACK_WIDTH / 2, right + 0.2, bridge_y[net] + TRACK_WIDTH / 2)
        drawing.via3(left, bridge_y[net])
        drawing.via3(right, bridge_y[net])
    for column in range(len(columns)):
        for net, x in spine_x[column].items():
            heights = [c.track_y[net] for c in channels[column] if net in c.track_y]
            if net in bridge_y:
                heights.append(bridge_y[net])
            low, high = min(heights) - 0.2, max(heights) + 0.2
            if high - low < 1.0:
                high = low + 1.0
            drawing.box("m4", x - width(net) / 2, low, x + width(net) / 2, high)
            if net in ports and min(used[net]) == column:
                drawing.label(net, x, high - 0.3)
    for column in range(len(columns)):
        for channel in channels[column]:
            for net in channel.nets:
                single = [p for p in channel.pins if p.net == net]
                if len(single) == 1 and net not in spine_x[column]:
                    raise SystemExit(f"{net} has one pin and goes nowhere")
    return spine_x


def field(spine_x, nets, x, width):
    """Places one field of spines from x to the right; returns its right edge."""
    for net in nets:
        spine_x[net] = x + width(net) / 2
        x += width(net) + SPINE_PITCH - SPINE_WIDTH
    return x


def chopper(a_p, a_n, b_p, b_n):
    """Rows of one four-switch chopper (cells/chopper.sp): nfets and pfets."""
    n = [("switch_n", (b_p, a_p), "ph1", "vss"), ("switch_n", (b_n, a_n), "ph1", "vss"),
         ("switch_n", (b_n, a_p), "ph2", "vss"), ("switch_n", (b_p, a_n), "ph2", "vss")]
    p = [("switch_p", (b_p, a_p), "ph1b", "vdd"), ("switch_p", (b_n, a_n), "ph1b", "vdd"),
         ("switch_p", (b_n, a_p), "ph2b", "vdd"), ("switch_p", (b_p, a_n), "ph2b", "vdd")]
    return n, p


def write(drawing, path):
    for cell in [c for c in drawing.layout.top_cells() if c.cell_index() != drawing.top.cell_index()]:
        cell.prune_cell()
    drawing.layout.write(path)


def series(cell, nodes, gate, bulk):
    """Devices of a series stack, from its first node to its last."""
    return [(cell, (upper, lower), gate, bulk) for upper, lower in zip(nodes, nodes[1:])]


def fingers(cell, count, source, drain, gate, bulk):
    """One multi-finger device: its channel pads alternate source and drain."""
    return [(cell, tuple(source if k % 2 == 0 else drain for k in range(count + 1)), gate, bulk)]


def modulator_rows():
    """Choppers, gate bias elements, their replica bias and the reset switch of cells/modulator.sp."""
    input_n, input_p = chopper("inp", "inn", "cinp", "cinn")
    feedback_n, feedback_p = chopper("fbp", "fbn", "cfbp", "cfbn")
    servo_n, servo_p = chopper("vsp", "vsn", "vap", "van")
    # The elements, their reset switches and the replica share one isolated p-well on vcmi.
    # Each element and its reset switch are the two gates of one cell, with the gate node on
    # the shared middle diffusion. The replica's drain track lies next to the row, so the gate
    # tracks have vcmi beside them instead.
    elements = [("element_n", ("vcmi", "vgp", "vcmi"), ("gate_bias", "rsti"), "vcmi")]
    elements += (fingers("replica_n", 15, "vcmi", "gb_drain", "gate_bias", "vcmi")
                 + [("element_n", ("vcmi", "vgn", "vcmi"), ("rsti", "gate_bias"), "vcmi")])
    elements_tracks = ["gb_drain", "vcmi", "vgp", "vgn"]
    sinks = series("replica_sink_n", ["gb_ref", "gb_sink_1", "gb_sink_2", "gb_sink_3", "vss"], "vcmi", "vss")
    follower = [("replica_sink_n", ("gate_bias", "vss"), "vcmi", "vss"),
                ("follower_n", ("vdd", "gate_bias"), "gb_drain", "vss")]
    sources = (fingers("replica_diode_p", 10, "vdd", "gb_ref", "gb_ref", "vdd")
               + [("replica_source_p", ("gb_drain", "vdd"), "gb_ref", "vdd")])
    upper = [Row("feedback_chopper_p", feedback_p + servo_p, flipped=True),
             Row("feedback_chopper_n", feedback_n + servo_n)]
    lower = [Row("input_chopper_p", input_p, flipped=True), Row("input_chopper_n", input_n),
             IsolatedRow("gate_bias_elements", elements, "vdd", tracks=elements_tracks),
             Row("gate_bias_replica", sinks + follower), Row("gate_bias_sources", sources)]
    return upper, lower


def pair_rows():
    """Input pair of cells/ota.sp as 16 fingers of 50 um in two rows, with a dummy at each end.

    Each row holds four fingers of each side, in mirrored order in the other row, so both
    sides share one centroid. Returns the two rows' devices.
    """
    finger = {"p": ("pair_unit", ("tail", "fn"), "vgp", "tail"),
              "n": ("pair_unit", ("tail", "fp"), "vgn", "tail"),
              "dummy": ("pair_unit", ("tail", "tail"), "tail", "tail")}
    upper = ["dummy"] + list("pnnppnnp") + ["dummy"]
    lower = ["dummy"] + list("nppnnppn") + ["dummy"]
    return [finger[k] for k in upper], [finger[k] for k in lower]


def ota_rows():
    """Bias, tail, auxiliary pair, cascodes and sources of cells/ota.sp."""
    tail = fingers("tail_p", 20, "vdd", "tail", "in_ota1", "vdd")
    diodes = [("unit_p", ("in_ota1", "vdd"), "in_ota1", "vdd"),
              ("cascode_bias_p", ("in_ota2", "vdd"), "in_ota2", "vdd")]
    auxiliary = [("aux_p", ("fn", "aux_sp"), "vap", "vdd"), ("aux_p", ("fp", "aux_sn"), "van", "vdd")]
    aux_tails = (series("fixed_p", ["aux_sp", "aux_tp_1", "aux_tp_2", "vdd"], "in_ota1", "vdd")
                 + series("fixed_p", ["aux_sn", "aux_tn_1", "aux_tn_2", "vdd"], "in_ota1", "vdd"))
    fixed = (series("fixed_p", ["top_p", "fix_p_1", "fix_p_2", "vdd"], "in_ota1", "vdd")
             + series("fixed_p", ["top_n", "fix_n_1", "fix_n_2", "vdd"], "in_ota1", "vdd"))
    # two-finger units: each unit's upper node on the shared middle diffusion
    aux_tails, fixed = ([(cell, (lower, upper, lower), gate, bulk) for cell, (upper, lower), gate, bulk in group]
                        for group in (aux_tails, fixed))
    control = (fingers("control_p", 4, "vdd", "top_p", "cmc_in", "vdd")
               + fingers("control_p", 4, "vdd", "top_n", "cmc_in", "vdd"))
    cascode_p = [("cascode_p", ("top_p", "xp"), "in_ota2", "top_p"),
                 ("cascode_p", ("top_n", "xn"), "in_ota2", "top_n")]
    cascode_n = [("cascode_n", ("fp", "xp"), "ip_ota2", "vss"), ("cascode_n", ("fn", "xn"), "ip_ota2", "vss")]
    # one half of the degeneration stack a row, each meeting at deg_mid
    degeneration_p = series("degeneration_p", ["aux_sp"] + [f"deg_{k}" for k in range(1, 7)] + ["deg_mid"],
                            "vss", "deg_mid")
    degeneration_n = series("degeneration_p", ["deg_mid"] + [f"deg_{k}" for k in range(8, 14)] + ["aux_sn"],
                            "vss", "deg_mid")
    bias_n = series("unit_n", ["ip_ota1", "bias_n_1", "bias_n_2", "bias_n_3", "vss"], "ip_ota1", "vss")
    bias_cn = series("unit_n", ["ip_ota2"] + [f"bias_cn_{k}" for k in range(1, 6)] + ["vss"],
                     "ip_ota2", "vss")
    # the tall cascodes share the pair's rows, one side in each
    pair_upper, pair_lower = pair_rows()
    rows = [Row("pair_upper", pair_upper + cascode_p[:1] + cascode_n[:1]),
            Row("pair_lower", pair_lower + cascode_p[1:] + cascode_n[1:], flipped=True),
            Row("ota_tail", tail + diodes + auxiliary + aux_tails, flipped=True),
            Row("ota_sources", fixed + control),
            Row("ota_bias_n", bias_n + bias_cn),
            Row("ota_degeneration_p", degeneration_p), Row("ota_degeneration_n", degeneration_n)]
    # folding sinks, 13 fingers a stage, four stages a side
    for side, top in (("p", "fp"), ("n", "fn")):
        nodes = [top] + [f"sink_{side}_{k}" for k in range(1, 4)] + ["vss"]
        for k, (upper, lower) in enumerate(zip(nodes, nodes[1:])):
            rows.append(Row(f"sink_{side}_{k}", fingers("sink_n", 13, upper, lower, "ip_ota1", "vss")))
    return rows


def cmfb_rows(inp, inn, ref, ctrl, ip, prefix):
    """cells/cmfb.sp: tails, sensing pairs and the degeneration stacks of cmfb_degen."""
    tails = [("cmfb_tail_n", (ip, "vss"), ip, "vss"), ("cmfb_tail_n", (ip, "vss"), ip, "vss"),
             ("cmfb_tail_n", (f"{prefix}tail_p", "vss"), ip, "vss"),
             ("cmfb_tail_n", (f"{prefix}tail_n", "vss"), ip, "vss")]
    sense = [("sense_n", ("vdd", f"{prefix}sp_s"), inp, "vss"),
             ("sense_n", (ctrl, f"{prefix}rp_s"), ref, "vss"),
             ("sense_n", ("vdd", f"{prefix}sn_s"), inn, "vss"),
             ("sense_n", (ctrl, f"{prefix}rn_s"), ref, "vss")]
    diode = [("control_diode_p", (ctrl, "vdd"), ctrl, "vdd")]
    stacks = []
    for branch, source, tail in (("rsp", "sp_s", "tail_p"), ("rrp", "rp_s", "tail_p"),
                                 ("rsn", "sn_s", "tail_n"), ("rrn", "rn_s", "tail_n")):
        ends = [f"{prefix}{source}", f"{prefix}{branch}_1", f"{prefix}{tail}"]
        for k, (top, bottom) in enumerate(zip(ends, ends[1:])):
            nodes = [top] + [f"{prefix}{branch}_{k}_mid_{m}" for m in range(1, 5)] + [bottom]
            stacks.append(series("degen_n", nodes, "vdd", "vss"))
    rows = [Row("cmfb_n", tails + sense), Row("cmfb_p", diode)]
    degeneration = [Row(f"cmfb_degeneration_{k}", stack, gap=1.6) for k, stack in enumerate(stacks)]
    return rows, degeneration


def core_columns(drawing):
    """Floorplan: modulator and capacitor array on the left, OTA and CMFB on the right."""
    upper, lower = modulator_rows()
    cmfb, degeneration = cmfb_rows("xp", "xn", "vocm", "cmc_out", "ip_cmfb1", "cmfb_")
    left = upper + [CapacitorArray(drawing)] + lower + degeneration[:LEFT_STACKS]
    right = ota_rows() + cmfb + degeneration[LEFT_STACKS:]
    return [left, right]


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    check_singles()
    drawing = Drawing(sys.argv[1], "dilvox_core")
    assemble(drawing, core_columns(drawing), PORTS)
    write(drawing, sys.argv[2])


if __name__ == "__main__":
    main()
