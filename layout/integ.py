"""Integrator layout."""

import devices as dv

TRACK_PITCH = 0.9
SPINE_PITCH = 0.9
ROW_GAP = 0.38
KIND_GAP = 0.8
CHANNEL_MARGIN = 0.6
STUB_CLEARANCE = 0.41

# nets that decide the crossing: a free track and a free spine slot on each side keep the
# clock and latch edges off them
SENSITIVE = {"RAMP", "ITH", "TDRAIN"}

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
    "XSSSSSBFBSSSSSSX",
    "XSSSSSBBBSSSSSXX",
]
UNIT_NETS = {"B": "IB", "F": "FEED", "S": "BOOSTSINK"}


class Floor:
    """Rows of devices, a channel of met3 tracks over each, met4 spines on the right."""

    def __init__(self, cell, sensitive=SENSITIVE, shielded=()):
        self.cell = cell
        self.sensitive = set(sensitive) | set(shielded)
        self.shielded = set(shielded)
        self.stubs = {}
        self.spines = {}
        self.spine_ends = {}
        self.y = 0.0
        self.heights = {}

    def spine(self, net, x):
        self.spines[net] = x

    def stub(self, channel, net, box, x=None):
        """Record a terminal that reaches its net's track in a channel."""
        self.stubs.setdefault(channel, []).append((net, box, x))

    def channel(self, name, bottom):
        """Lay the tracks of one channel from bottom up; return its top.

        Nets reached only from below take the lower tracks and nets reached only from above
        the upper ones, so stubs from the two sides never run past each other on one column.
        """
        stubs = self.stubs.get(name, [])
        sides = {}
        for net, box, _ in stubs:
            sides.setdefault(net, set()).add("below" if box.center[1] < bottom else "above")
        rank = {frozenset({"below"}): 0, frozenset({"below", "above"}): 1, frozenset({"above"}): 2}

        # a net met from above must lie over any net met from below on a nearby column
        under = {net: set() for net in sides}
        for net, box, x in stubs:
            if box.center[1] < bottom:
                continue
            column = box.center[0] if x is None else x
            for other, other_box, other_x in stubs:
                other_column = other_box.center[0] if other_x is None else other_x
                if other != net and other_box.center[1] < bottom and abs(other_column - column) < STUB_CLEARANCE:
                    under[net].add(other)
        nets, placed = [], set()
        while len(nets) < len(sides):
            ready = [net for net in sides if net not in placed and under[net] <= placed]
            if not ready:
                raise ValueError(f"{name}: no track order keeps the stubs apart")
            first = min(ready, key=lambda net: (rank[frozenset(sides[net])], net))
            nets.append(first)
            placed.add(first)
        tracks, slot = {}, 0
        for net in nets:
            if net in self.sensitive and slot:
                slot += 1
            tracks[net] = bottom + CHANNEL_MARGIN + slot * TRACK_PITCH
            slot += 2 if net in self.sensitive else 1
        self.heights[name] = 2 * CHANNEL_MARGIN + max(0, slot - 1) * TRACK_PITCH

        # every stub is a met2 column from its terminal to its track
        columns = []
        for net, box, x in stubs:
            column = box.center[0] if x is None else x
            start, end = box.center[1], tracks[net]
            for other_net, other_x, low, high in columns:
                if other_net != net and abs(other_x - column) < STUB_CLEARANCE and min(start, end) < high and low < max(start, end):
                    raise ValueError(f"{name}: stubs of {net} and {other_net} cross at x = {column:.2f}, {other_x:.2f}, y {start:.2f} to {end:.2f} against {low:.2f} to {high:.2f}")
            columns.append((net, column, min(start, end) - 0.25, max(start, end) + 0.25))

        spans = {}
        for net, box, x in stubs:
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
                self.cell.wire("met3", low - 0.1, track, high + 0.1, track, 0.49)
                continue
            spine = self.spines[net]
            self.cell.wire("met3", low - 0.1, track, spine, track, 0.49)
            self.cell.via(spine, track, "met3", "met4")
            low_end, high_end = self.spine_ends.get(net, (track, track))
            self.spine_ends[net] = (min(low_end, track), max(high_end, track))

        # VSS tracks in the free slots beside a shielded net, as long as its own track
        taken = set(round(track, 3) for track in tracks.values())
        shields = {}
        for net in self.shielded & set(spans):
            low, high = spans[net]
            end = self.spines.get(net, high + 0.1)
            for y in (tracks[net] - TRACK_PITCH, tracks[net] + TRACK_PITCH):
                if round(y, 3) in taken or y < bottom + CHANNEL_MARGIN - 0.01:
                    continue
                left, right = shields.get(round(y, 3), (low - 0.1, end))
                shields[round(y, 3)] = (min(left, low - 0.1), max(right, end))
        for y, (left, right) in shields.items():
            spine = self.spines["VSS"]
            self.cell.wire("met3", min(left, spine), y, max(right, spine), y, 0.49)
            self.cell.via(spine, y, "met3", "met4")
            self.reach("VSS", y)
        return bottom + 2 * CHANNEL_MARGIN + max(0, len(nets) - 1) * TRACK_PITCH

    def reach(self, net, y):
        """Extend a net's spine to a height, for a plate or a port."""
        low, high = self.spine_ends.get(net, (y, y))
        self.spine_ends[net] = (min(low, y), max(high, y))

    def finish(self):
        for net, (low, high) in self.spine_ends.items():
            x = self.spines[net]
            self.cell.wire("met4", x, low - 0.25, x, high + 0.25, 0.3)


def row_width(entries):
    width, previous = 0.0, None
    for kind, w, l, *_ in entries:
        if previous is not None:
            width += ROW_GAP if previous == kind else KIND_GAP
        width += 2 * dv.SD_WIDTH + l
        previous = kind
    return width


def place_row(cell, floor, entries, y, gate, up, down, right):
    """Devices left to right, ending at x = right; sd terminals go to channel up, gates to down.

    Each entry is (kind, w, l, sd0 net, gate net, sd1 net). Rows end on one line next to the
    spines, so the nets that leave a row have short tracks. Returns the row's outline.
    """
    x = right - row_width(entries)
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
    """A tap strip along a row, tied to the net's track from its left end, clear of every device stub."""
    tap = cell.tap(kind, outline.left - 1.6, y, outline.right - outline.left + 1.4)
    count = sum(1 for stub in floor.stubs.get(channel, []) if stub[2] is not None)
    floor.stub(channel, net, tap["tap"], tap["tap"].left + 0.3 + 0.6 * count)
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
    floor.right = max(row_width(step[1]) for step in plan if step[0] == "row")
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
            guards = 2 * len(nets.get(step[1], set()) & floor.sensitive)
            cursor += channel_height(len(nets.get(step[1], ())) + guards)
        elif step[0] == "tap":
            pending_taps.append(step)
        elif step[0] == "row":
            _, entries, gate, up, down = step[:5]
            well = step[5] if len(step) > 5 else False
            shift = step[6] if len(step) > 6 else 0.0
            taps_below = [tap for tap in pending_taps]
            pending_taps = []
            base = cursor + 0.2 + (1.4 if taps_below else 0)
            if well:
                base += 0.4
            y = base + (dv.BAR_GAP + dv.BAR_HEIGHT if gate == "bottom" else dv.ENDCAP)
            outline = place_row(cell, floor, entries, y, gate, up, down, floor.right - shift)
            for _, kind, channel, net in taps_below:
                tap_row(cell, floor, kind, outline, base - 1.4 + 0.2, channel, net)
            if well:
                cell.box(dv.NWELL, outline.left - 2.0, base - 1.6, outline.right + 0.4, outline.top + 0.2)
            cursor = outline.top + 0.3 + (0.4 if well else 0)
            floor.rows.append(outline)
        elif step[0] == "above":
            # a tap strip just above the last row
            _, kind, channel, net, well = step
            outline = floor.rows[-1]
            tap_row(cell, floor, kind, outline, cursor + 0.3, channel, net)
            if well:
                cell.box(dv.NWELL, outline.left - 2.0, outline.bottom, outline.right + 0.4, cursor + 0.3 + 0.41 + 0.4)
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
    # RAMP's devices at the right end, next to C_i and the spines
    logic_p.sort(key=lambda entry: (entry[0], "RAMP" in entry[3:]))
    logic_n.sort(key=lambda entry: "RAMP" in entry[3:])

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
    reserved = []
    for _, nets, _ in mims:
        if nets[1] not in floor.spines:
            floor.spine(nets[1], x)
            reserved.append(x)
            x += SPINE_PITCH
    x += 1.1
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
    column = right + 3.0
    guarded = [floor.spines[net] for net in floor.sensitive if net in floor.spines]
    for net in sorted(channels):
        if net in floor.spines or (len(channels[net]) < 2 and net not in ports):
            continue
        clearance = 2 * SPINE_PITCH if net in floor.sensitive else SPINE_PITCH
        while (any(abs(column - taken) < clearance - 0.01 for taken in reserved)
               or any(abs(column - taken) < 2 * SPINE_PITCH - 0.01 for taken in guarded)):
            column += SPINE_PITCH
        floor.spine(net, column)
        reserved.append(column)
        if net in floor.sensitive:
            guarded.append(column)
        column += SPINE_PITCH

    for name, bottom in bottoms.items():
        floor.channel(name, bottom)

    # one plate rail a bottom-plate net below the MIMs, each plate left at its right end,
    # 1.34 um clear of the capm edge
    rails = {}
    low = min(plate.bottom for plate, _ in plates) if plates else 0.0
    for plate, net in plates:
        rail = rails.setdefault(net, low - 1.8 - 1.0 * len(rails))
        cell.wire("met3", plate.right - 0.15, plate.top, plate.right - 0.15, rail, 0.3)
    for net, rail in rails.items():
        ends = [plate.right - 0.15 for plate, plate_net in plates if plate_net == net]
        spine = floor.spines[net]
        cell.wire("met3", min(ends + [spine]), rail, max(ends + [spine]), rail, 0.5)
        cell.via(spine, rail, "met3", "met4")
        floor.reach(net, rail)

    # ports at the upper end of their spines, which keeps RAMP and ITH short
    floor.finish()
    for net in ports:
        x = floor.spines[net]
        top = floor.spine_ends[net][1]
        cell.pin("met4", net, dv.Box(x - 0.15, top - 0.2, x + 0.15, top + 0.25))
