"""Integrator layout."""

import devices as dv

TRACK_PITCH = 0.9
SPINE_PITCH = 0.9
ROW_GAP = 0.38
KIND_GAP = 0.8
CHANNEL_MARGIN = 0.6

# PMOS array, five rows of seven: D diode, R ramp, T threshold, X dummy
# The ramp units sit on a diagonal through the centre, so I_r and I_t share one centroid.
ARRAY = [
    "XTTTTTX",
    "XTRTTTX",
    "XTTDTTX",
    "XTTTRTX",
    "XTTRTTX",
]
ARRAY_NETS = {"D": "GATE", "R": "OUTER", "T": "TDRAIN"}

# NMOS units on IB: B diode, F feed, S boost sink, X dummy
UNITS = [
    "XBBSSSFSSSSBBX",
    "XSSSSSSSSSSSBX",
]
UNIT_NETS = {"B": "IB", "F": "FEED", "S": "BOOSTSINK"}


class Floor:
    """Rows of devices, a channel of met3 tracks over each, met4 spines on the right."""

    def __init__(self, cell):
        self.cell = cell
        self.stubs = {}
        self.spines = {}
        self.spine_ends = {}
        self.y = 0.0

    def spine(self, net, x):
        self.spines[net] = x

    def stub(self, channel, net, box, x=None):
        """Record a terminal that reaches its net's track in a channel."""
        self.stubs.setdefault(channel, []).append((net, box, x))

    def channel(self, name, bottom, order=None):
        """Lay the tracks of one channel from bottom up; return its top."""
        nets = []
        for net, _, _ in self.stubs.get(name, []):
            if net not in nets:
                nets.append(net)
        if order:
            nets.sort(key=lambda net: order.index(net) if net in order else len(order))
        tracks = {net: bottom + CHANNEL_MARGIN + index * TRACK_PITCH for index, net in enumerate(nets)}
        spans = {}
        for net, box, x in self.stubs.get(name, []):
            column = box.center[0] if x is None else x
            track = tracks[net]
            start = box.center[1]
            if box.metal == "met1":
                self.cell.via(column, start, "met1", "met2")
            self.cell.wire("met2", column, start, column, track)
            self.cell.via(column, track, "met2", "met3")
            low, high = spans.get(net, (column, column))
            spans[net] = (min(low, column), max(high, column))
        for net, (low, high) in spans.items():
            track = tracks[net]
            if net not in self.spines:
                self.cell.wire("met3", low - 0.1, track, high + 0.1, track, 0.3)
                continue
            spine = self.spines[net]
            self.cell.wire("met3", low - 0.1, track, spine, track, 0.3)
            self.cell.via(spine, track, "met3", "met4")
            low_end, high_end = self.spine_ends.get(net, (track, track))
            self.spine_ends[net] = (min(low_end, track), max(high_end, track))
        return bottom + 2 * CHANNEL_MARGIN + max(0, len(nets) - 1) * TRACK_PITCH

    def reach(self, net, y):
        """Extend a net's spine to a height, for a plate or a port."""
        low, high = self.spine_ends.get(net, (y, y))
        self.spine_ends[net] = (min(low, y), max(high, y))

    def finish(self):
        for net, (low, high) in self.spine_ends.items():
            x = self.spines[net]
            self.cell.wire("met4", x, low - 0.25, x, high + 0.25, 0.3)


def place_row(cell, floor, entries, y, gate, up, down, well=None):
    """Devices left to right from x = 0; sd terminals go to channel up, gates to down.

    Each entry is (kind, w, l, sd0 net, gate net, sd1 net). Returns the row's outline.
    """
    x = 0.0
    previous = None
    outline = None
    for kind, w, l, first, gate_net, second in entries:
        if previous is not None:
            x += ROW_GAP if previous == kind else KIND_GAP
        device = cell.mos(kind, x, y, w, l, gate=gate, well=False)
        floor.stub(up, first, device["sd0"])
        floor.stub(up, second, device["sd1"])
        floor.stub(down, gate_net, device["gate"])
        outline = device.outline if outline is None else outline.union(device.outline)
        x = device.outline.right - dv.IMPLANT_SIDE
        previous = kind
    return outline


def tap_row(cell, floor, kind, outline, y, channel, net):
    """A tap strip along a row, its met1 tied to the net's track."""
    tap = cell.tap(kind, outline.left + 0.2, y, outline.right - outline.left - 0.4)
    floor.stub(channel, net, tap["tap"])
    return tap


def read_devices(path, subckt):
    """The MOSFETs and MIMs of one subcircuit, as (name, nets, model, sizes)."""
    found, inside = [], False
    with open(path) as handle:
        for line in handle:
            line = line.split(";")[0].strip()
            if line.lower().startswith(".subckt") and line.split()[1] == subckt:
                inside = True
                continue
            if line.lower().startswith(".ends"):
                inside = False
            if not inside or not line.upper().startswith("X"):
                continue
            words = line.split()
            sizes = {key.lower(): float(value) for key, value in
                     (word.split("=") for word in words if "=" in word)}
            model = next(word for word in words[1:] if word.startswith("sky130_fd_pr__"))
            nets = words[1:words.index(model)]
            found.append((words[0], nets, model.replace("sky130_fd_pr__", ""), sizes))
    return found


def channel_height(count):
    return 2 * CHANNEL_MARGIN + max(0, count - 1) * TRACK_PITCH


def build(cell, floor, plan):
    """Place a plan of channels, taps and rows from y = 0 up; return the channel bottoms."""
    nets = {}
    for step in plan:
        if step[0] == "row":
            _, entries, gate, up, down = step[:5]
            for _, _, _, first, gate_net, second in entries:
                nets.setdefault(up, set()).update((first, second))
                nets.setdefault(down, set()).add(gate_net)
        elif step[0] == "tap":
            nets.setdefault(step[2], set()).add(step[3])
    bottoms = {}
    cursor = 0.0
    pending_taps = []
    for step in plan:
        if step[0] == "channel":
            bottoms[step[1]] = cursor
            cursor += channel_height(len(nets.get(step[1], ())))
        elif step[0] == "tap":
            pending_taps.append(step)
        elif step[0] == "row":
            _, entries, gate, up, down = step[:5]
            well = step[5] if len(step) > 5 else False
            taps_below = [tap for tap in pending_taps]
            pending_taps = []
            base = cursor + 0.2 + (1.4 if taps_below else 0)
            if well:
                base += 0.4
            y = base + (dv.BAR_GAP + dv.BAR_HEIGHT if gate == "bottom" else dv.ENDCAP)
            outline = place_row(cell, floor, entries, y, gate, up, down, well)
            for _, kind, channel, net in taps_below:
                tap_row(cell, floor, kind, outline, base - 1.4 + 0.2, channel, net)
            if well:
                cell.box(dv.NWELL, outline.left - 0.4, base - 1.6, outline.right + 0.4, outline.top + 0.2)
            cursor = outline.top + 0.3 + (0.4 if well else 0)
            floor.rows.append(outline)
        elif step[0] == "above":
            # a tap strip just above the last row
            _, kind, channel, net, well = step
            outline = floor.rows[-1]
            tap_row(cell, floor, kind, outline, cursor + 0.3, channel, net)
            if well:
                cell.box(dv.NWELL, outline.left - 0.4, outline.bottom, outline.right + 0.4, cursor + 0.3 + 0.41 + 0.4)
            cursor += 1.5
    floor.top = cursor
    return bottoms


def draw(layout, name="integ", array=ARRAY, units=UNITS):
    cell = dv.Cell(layout, name)
    floor = Floor(cell)
    floor.rows = []
    parts = read_devices("cells/integ.spice", "integ")

    # sort the schematic's devices into the drawn groups
    logic_p, logic_n, mims = [], [], []
    for device, nets, model, sizes in parts:
        if model == "cap_mim_m3_1":
            mims.append((device, nets, sizes))
            continue
        w, l = sizes["w"], sizes["l"]
        drain, gate, source = nets[0], nets[1], nets[2]
        if model == "pfet_01v8" and (w, l) == (2.5, 20):
            continue
        if model == "nfet_01v8" and (w, l) == (1, 8):
            continue
        entry = (model, w, l, source, gate, drain)
        (logic_p if model.startswith("pfet") else logic_n).append(entry)
    logic_p.sort(key=lambda entry: entry[0])

    # array rows and unit rows from their patterns
    array_rows = [[("pfet_01v8", 2.5, 20, "VDD", "VDD" if code == "X" else "GATE",
                    "VDD" if code == "X" else ARRAY_NETS[code]) for code in row] for row in array]
    unit_rows = [[("nfet_01v8", 1, 8, "VSS", "VSS" if code == "X" else "IB",
                   "VSS" if code == "X" else UNIT_NETS[code]) for code in row] for row in units]

    plan = [("channel", "C"), ("tap", "p", "C", "VSS"), ("row", logic_n, "top", "C", "B"),
            ("channel", "B"), ("row", logic_p, "bottom", "A", "B", True), ("above", "n", "A", "VDD", True),
            ("channel", "A")]
    for index, row in enumerate(unit_rows):
        plan += [("tap", "p", "A" if index == 0 else f"N{index}", "VSS"), ("row", row, "top", f"N{index + 1}", f"N{index + 1}"),
                 ("channel", f"N{index + 1}")]
    last = f"N{len(unit_rows)}"
    for index, row in enumerate(array_rows):
        plan += [("tap", "n", last if index == 0 else f"P{index}", "VDD"),
                 ("row", row, "top", f"P{index + 1}", f"P{index + 1}", True), ("channel", f"P{index + 1}")]
    bottoms = build(cell, floor, plan)
    finish(cell, floor, bottoms, mims, ["CLK", "RAMP", "ITH", "IB", "HOLD", "VDD", "VSS"])
    return cell


def finish(cell, floor, bottoms, mims, ports):
    """Spines right of the rows, MIMs under their own spines below the rows, ports on top."""
    channels = {}
    for channel, stubs in floor.stubs.items():
        for net, _, _ in stubs:
            channels.setdefault(net, set()).add(channel)
    right = max(outline.right for outline in floor.rows)

    # MIMs side by side below the rows, each top plate under its own spine
    x = right + 3.0
    vss_spine = x
    x += 2.0
    reserved = []
    plates = []
    for device, nets, sizes in mims:
        width, length = sizes["w"], sizes["l"]
        mim = cell.mim(x, -3.0 - length - 0.4, width, length)
        top_net, bottom_net = nets
        floor.spine(top_net, mim["top"].center[0])
        floor.reach(top_net, mim["top"].center[1])
        reserved.append(mim["top"].center[0])
        plates.append((mim["plate"], bottom_net))
        x = mim["plate"].right + 1.5
    mim_right = x

    # one spine a net that spans channels, is a port, or meets a plate
    floor.spine("VSS", vss_spine)
    column = right + 3.0
    for net in sorted(channels):
        if net in floor.spines or (len(channels[net]) < 2 and net not in ports):
            continue
        while any(abs(column - taken) < SPINE_PITCH for taken in reserved + [vss_spine]):
            column += SPINE_PITCH
        floor.spine(net, column)
        reserved.append(column)
        column += SPINE_PITCH

    for name, bottom in bottoms.items():
        floor.channel(name, bottom)

    # plate rail to VSS below the MIMs
    rail = min(plate.bottom for plate, _ in plates) - 1.0 if plates else -2.0
    for plate, net in plates:
        cell.wire("met3", plate.center[0], plate.bottom, plate.center[0], rail, 0.5)
    if plates:
        cell.wire("met3", vss_spine, rail, max(plate.center[0] for plate, _ in plates), rail, 0.5)
        cell.via(vss_spine, rail, "met3", "met4")
        floor.reach("VSS", rail)

    # ports at the top of their spines
    top = floor.top + 1.0
    for net in ports:
        floor.reach(net, top)
    floor.finish()
    for net in ports:
        x = floor.spines[net]
        cell.pin("met4", net, dv.Box(x - 0.15, top - 0.2, x + 0.15, top + 0.25))
