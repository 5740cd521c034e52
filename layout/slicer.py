"""Slicer layout."""

import re

import devices

NETLIST = "cells/slicer.spice"
PORTS = ["INP", "INN", "OUT", "IB", "HOLD", "VDD", "VSS"]

# Rows from the bottom, each device named as in the schematic.
# NAME*2 draws the device as two parallel halves, whose parts are NAME.1 and NAME.2.
# Dummies are "dummy:KIND:W:L", with every terminal on the bulk net.
N_PAIR = ["dummy:nfet_01v8_lvt:2:2", "XMN1", "XMN7", "XMN8", "XMN2", "dummy:nfet_01v8_lvt:2:2"]
P_PAIR = ["dummy:pfet_01v8_lvt:4:4", "XMP3", "XMP4", "XMP5", "XMP6", "XMP7", "XMP1", "XMP8", "XMP2",
          "XMP9", "XMP10", "XMP11", "XMP12", "XMP13", "dummy:pfet_01v8_lvt:4:4"]
ROWS = [
    ["XMS9.1", "XMS10.1", "XMS10.2", "XMS9.2", "XMB1", "XMB3", "XMB18", "XMB0", "XMB2", "XMB4", "XMB5", "XMH1",
     "XMK4", "XMK5", "XMY2", "XMY4", "XMY7"],
    N_PAIR + ["XMB15", "XMB16", "XMB11", "XMB17"],
    ["XMS7", "XMS6", "riser", "group", "schmitt", "XMT7", "XMT3", "XMD1", "XMD3", "XMK1", "XMT2"],
    ["XMS1", "XMS2", "XMK7", "XMS3", "XMS5", "riser", "group", "schmitt", "XMK12", "XMT8", "XMT6", "XMD2", "XMD4", "XMD5",
     "XMT5"],
    P_PAIR,
    ["XMH2", "XMK8", "XMK9", "XMK10", "XMY3", "XMY5", "XMY6", "XMY1", "XMB7", "XMB8", "XMB6", "XMB19", "XMB9",
     "XMB10", "XMB13", "XMB14", "XMB12"],
]
OUTPUT_ROWS = (2, 3)

# The mirror branch and Schmitt nets have no spine. Each has a met1 strap in the channels
# between the two output rows, as long as its own terminals, and its straps meet on a
# met2 riser in one of two columns: "riser" after the mirror branch and "schmitt" before
# the Schmitt stage. Offsets are from the column's left edge.
RISERS = {"ml": ("riser", 0.4), "bl": ("riser", 0.9), "z": ("schmitt", 0.4), "y": ("schmitt", 1.4),
          "x": ("schmitt", 2.4)}
STRAPPED = list(RISERS)
RISER_COLUMN = {"riser": 1.3, "schmitt": 2.8}

# Class-AB output group, hand-placed between the mirror branch and the Schmitt stage
# NMOS devices sit on the NMOS output row with their bars up, PMOS devices on a short row
# of their own just above with their bars down, and A, B, OAB, CM and X run on met1 lines
# in the gap between the bars. Each entry is (device, flipped); a flipped device has its
# drain on the left.
GROUP_NMOS = [("XMK3", False), ("XMC2", True), ("XMS8", False), ("XMA2", False), ("XMO2", False), ("XMK2", True),
              ("XMW1", False), ("XMT1", True)]
GROUP_PMOS = [("XMS4", False), ("XMA1", True), ("XMC3", True), ("XMC1", True), ("XMO1", False), ("XMW2", False),
              ("XMK6", True), ("XMT4", False)]
# Gap lines from the NMOS side up; an empty lane keeps OAB off the nets that swing against it
GROUP_LINES = ["oab", "", "b", "a", "cm", "x"]
GROUP_PITCH = 0.5
GROUP_MARGIN = 0.5

# Nets that swing against each other never share a boundary, because a full-swing edge
# coupled into OAB or B kicks the slow node back and OUT chatters at the trip.
STRAP_ORDER = ["a", "b", "ml", "oab", "bl", "x", "y", "z"]
OPPOSITE = {("a", "oab"), ("b", "oab"), ("ml", "oab"), ("oab", "x"), ("bl", "x"), ("x", "y"), ("y", "z")}


def between_rows(index, terminal, net, fingers, length):
    """True where a terminal of an output row leaves on the other side from usual.

    Strapped nets join the channels between the two output rows and every other net the
    channels outside them, so the rows sit close together.
    """
    if index not in OUTPUT_ROWS:
        return False
    inner = "above" if index == OUTPUT_ROWS[0] else "below"
    usual = "above" if terminal == "gate" else "below"
    wanted = inner if net in STRAPPED else ("below" if inner == "above" else "above")
    # Short gates leave no room for a met2 drop beside the gate via, and an even finger
    # count puts the gate via on a diffusion column.
    return wanted != usual and fingers % 2 == 1 and length >= 0.5


# Folded nodes and tails take their spines beside their devices, not at the left.
LOCAL_SPINES = ["brf", "blf", "tlf", "trf", "tailp", "tailn"]

# Nets that carry the signal get the tracks and spines nearest the devices.
CRITICAL = ["a", "b", "oab", "ml", "bl", "blf", "brf", "tlf", "trf", "x", "y", "z", "sn", "sp", "tailp", "tailn",
            "INP", "INN"]
SPLIT = {"XMS9": 2, "XMS10": 2}
# Wide devices of the output rows are folded, so those rows and their wires stay short.
FINGERS = {"XMT2": 3, "XMT5": 4, "XMD3": 2, "XMD4": 4, "XMD5": 4}

DIFF_GAP = 0.38
KIND_GAP = 0.8
TAP_GAP = 0.45
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.17
CHANNEL_MARGIN = 0.6
SPINE_PITCH = 0.9
LEFT = 2.0


def read_netlist(path):
    """Devices of the slicer subcircuit: name to (drain, gate, source, bulk, kind, W, L)."""
    found, inside = {}, False
    for line in open(path):
        if line.startswith(".subckt slicer "):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        if not inside:
            continue
        match = re.match(r"(XM\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w+)\s+W=([\d.]+)\s+L=([\d.]+)", line)
        if match:
            name, drain, gate, source, bulk, kind, width, length = match.groups()
            found[name] = (drain, gate, source, bulk, kind, float(width), float(length))
        match = re.match(r"(XC\w+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)", line)
        if match:
            name, top, bottom, width, length = match.groups()
            found[name] = (top, bottom, float(width), float(length))
    return found


def expand(entry, netlist):
    """Kind, W, L and the nets of sd0, gate and sd1 for one entry of a row."""
    if entry.startswith("dummy:"):
        _, kind, width, length = entry.split(":")
        net = "VDD" if kind.startswith("pfet") else "VSS"
        return kind, float(width), float(length), (net, net, net), 1
    name = entry.split(".")[0]
    drain, gate, source, _, kind, width, length = netlist[name]
    return kind, width / SPLIT.get(name, 1), length, (source, gate, drain), FINGERS.get(name, 1)


class Channel:
    """Horizontal met1 tracks between two rows, one a net."""

    def __init__(self):
        self.nets = []
        self.spans = {}
        self.bottom = 0.0
        self.minimum = 0.0

    def add(self, net):
        if net not in self.nets:
            self.nets.append(net)

    def order(self, row_above):
        """Put the signal nets on the tracks next to the row, each between two quiet nets where it can."""
        rank = {net: index for index, net in enumerate(CRITICAL)}
        signal = sorted((net for net in self.nets if net in rank and net not in STRAPPED), key=rank.get)
        quiet = [net for net in self.nets if net not in rank]

        # Strap nets next to the row, with a quiet track or an empty lane between opposite swings
        nets = []
        for net in (net for net in STRAP_ORDER if net in self.nets):
            if nets and (nets[-1], net) in OPPOSITE:
                nets.append(quiet.pop(0) if quiet else "")
            nets.append(net)
        while signal or quiet:
            if quiet:
                nets.append(quiet.pop(0))
            if signal:
                nets.append(signal.pop(0))

        # Keep OUT on the far side behind a supply track, off the folded nodes
        if "OUT" in nets:
            nets.remove("OUT")
            for supply in ("VSS", "VDD"):
                if supply in nets:
                    nets.remove(supply)
                    nets.append(supply)
            nets.append("OUT")
        self.nets = nets[::-1] if row_above else nets

    @property
    def height(self):
        return max(self.minimum, 2 * CHANNEL_MARGIN + max(0, len(self.nets) - 1) * TRACK_PITCH)

    def y(self, net):
        return self.bottom + CHANNEL_MARGIN + self.nets.index(net) * TRACK_PITCH


LOCAL_NETS = [net for net in GROUP_LINES if net]


def group_devices(netlist, entries):
    """Name, kind, W, L and the nets of sd0, gate and sd1 for each device of the output group."""
    found = []
    for name, flipped in entries:
        drain, gate, source, _, kind, width, length = netlist[name]
        found.append((name, kind, width, length, (drain, gate, source) if flipped else (source, gate, drain)))
    return found


def group_columns(group, left):
    """Left edge of each device and the x of each terminal, packed from left."""
    x, previous, placed = left, None, []
    for name, kind, width, length, nets in group:
        if previous is not None:
            x += DIFF_GAP if kind == previous else KIND_GAP
        columns = {"sd0": x + devices.SD_WIDTH / 2, "gate": x + devices.SD_WIDTH + length / 2,
                   "sd1": x + 1.5 * devices.SD_WIDTH + length}
        placed.append((name, kind, width, length, nets, x, columns))
        x += 2 * devices.SD_WIDTH + length
        previous = kind
    return placed, x


def group_terminals(placed, row_y, pmos):
    """(x, y, net, terminal, device) of each terminal, y at its via."""
    found = []
    for name, kind, width, length, nets, x, columns in placed:
        for terminal, net in zip(("sd0", "gate", "sd1"), nets):
            if terminal == "gate":
                y = row_y - 0.325 if pmos else row_y + width + 0.325
            else:
                y = row_y + width / 2
            found.append((columns[terminal], y, net, terminal, name))
    return found


def group_geometry(nmos, pmos):
    """Heights above the NMOS row of the gap lines, the PMOS row and the top of its tap."""
    tallest = max(width for _, _, width, _, _ in nmos)
    first_line = tallest + devices.BAR_GAP + 0.28 + 0.3
    lines = {net: first_line + index * GROUP_PITCH for index, net in enumerate(GROUP_LINES) if net}
    top_line = first_line + (len(GROUP_LINES) - 1) * GROUP_PITCH
    pmos_y = top_line + 0.3 + 0.44
    tap_y = pmos_y + max(width for _, _, width, _, _ in pmos) + TAP_GAP
    return lines, pmos_y, tap_y


def group_conflicts(nmos_terms, pmos_terms, lines):
    """Pairs of met2 drops of different nets in the gap that come too close."""
    drops = [(x, min(y, lines[net]), max(y, lines[net]), net) for x, y, net, _, _ in nmos_terms + pmos_terms
             if net in lines]
    found = []
    for index, (x1, low1, high1, net1) in enumerate(drops):
        for x2, low2, high2, net2 in drops[index + 1:]:
            if net1 != net2 and abs(x1 - x2) < 0.36 and low1 < high2 + 0.35 and low2 < high1 + 0.35:
                found.append((net1, net2, x1, x2))
    return found


def place_group(netlist, left):
    """Place the output group from left, shifting the PMOS row for the shortest clean gap lines."""
    nmos = group_devices(netlist, GROUP_NMOS)
    pmos = group_devices(netlist, GROUP_PMOS)
    lines, pmos_y, _ = group_geometry(nmos, pmos)
    nmos_placed, nmos_right = group_columns(nmos, left)
    nmos_terms = group_terminals(nmos_placed, 0.0, False)
    best = None
    for step in range(-40, 41):
        shift = devices.snap(step * 0.05)
        pmos_placed, pmos_right = group_columns(pmos, left + shift)
        pmos_terms = group_terminals(pmos_placed, pmos_y, True)
        if group_conflicts(nmos_terms, pmos_terms, lines):
            continue
        length = 0.0
        for net in LOCAL_NETS:
            xs = [x for x, _, other, _, _ in nmos_terms + pmos_terms if other == net]
            if net == "x":
                xs.append(max(x for x, *_ in nmos_terms + pmos_terms) + 0.9)
            length += max(xs) - min(xs)
        if best is None or length < best[0]:
            best = (length, shift)
    if best is None:
        raise ValueError("no PMOS offset gives clean drops in the output group")
    shift = best[1]
    nmos_placed, nmos_right = group_columns(nmos, left - min(shift, 0.0))
    pmos_placed, pmos_right = group_columns(pmos, left + max(shift, 0.0))
    return nmos, pmos, nmos_placed, pmos_placed, max(nmos_right, pmos_right)


def widen(spans, key, x):
    """Stretch the span of a track to reach x."""
    low, high = spans.get(key, (x, x))
    spans[key] = (min(low, x), max(high, x))


def drop(cell, stubs, x, y, track, net):
    """A met2 stub from a terminal's via at (x, y) down or up to its track."""
    cell.via(x, y, "met1", "met2")
    cell.wire("met2", x, y, x, track)
    stubs.append((x, min(y, track), max(y, track), net))
    cell.via(x, track, "met1", "met2")


def draw(layout):
    netlist = read_netlist(NETLIST)
    used = [entry.split(".")[0] for row in ROWS for entry in row if entry.startswith("XM")]
    used += [name for name, _ in GROUP_NMOS + GROUP_PMOS]
    missing = sorted(set(name for name in netlist if name.startswith("XM")) - set(used))
    if missing or len(used) != len(set(used)) + sum(count - 1 for count in SPLIT.values()):
        raise ValueError(f"rows and schematic disagree: missing {missing}")
    cell = devices.Cell(layout, "slicer")

    # Line up the riser column of the output rows
    # The mirror branch of each row ends at the column, so its straps stay short.
    column, branch = 0.0, {}
    for index in OUTPUT_ROWS:
        x, previous = LEFT, None
        for entry in ROWS[index][:ROWS[index].index("riser")]:
            kind, width, length, nets, fingers = expand(entry, netlist)
            if previous is not None:
                x += DIFF_GAP if kind == previous else KIND_GAP
            x += (fingers + 1) * devices.SD_WIDTH + fingers * length
            previous = kind
        branch[index] = x - LEFT
        column = max(column, x + 0.4)

    # Place the output group after the riser column and the Schmitt column after it
    group_left = column + RISER_COLUMN["riser"] + GROUP_MARGIN
    nmos, pmos, nmos_placed, pmos_placed, group_right = place_group(netlist, group_left)
    group_lines, group_pmos_y, group_tap_y = group_geometry(nmos, pmos)
    exit_x = group_right + 0.6
    columns = {"riser": column, "schmitt": group_right + 1.2}

    # Plan rows and channels
    plans = []
    for index, row in enumerate(ROWS):
        x, previous, items = LEFT, None, []
        if index in OUTPUT_ROWS:
            x = column - 0.4 - branch[index]
        for entry in row:
            if entry in columns:
                x, previous = columns[entry] + RISER_COLUMN[entry], None
                continue
            if entry == "group":
                continue
            kind, width, length, nets, fingers = expand(entry, netlist)
            if index not in OUTPUT_ROWS and set(nets) & set(STRAPPED):
                raise ValueError(f"{entry} carries a strapped net outside the output rows")
            if previous is not None:
                x += DIFF_GAP if kind == previous else KIND_GAP
            items.append((entry, kind, width / fingers, length, nets, x, fingers))
            x += (fingers + 1) * devices.SD_WIDTH + fingers * length
            previous = kind
        below, above = Channel(), Channel()
        for _, kind, _, length, nets, _, fingers in items:
            for terminal, net, channel in (("sd0", nets[0], below), ("sd1", nets[2], below), ("gate", nets[1], above)):
                if between_rows(index, terminal, net, fingers, length):
                    channel = above if channel is below else below
                channel.add(net)
        tap_net = "VDD" if items[0][1].startswith("pfet") else "VSS"
        below.add(tap_net)

        # Send the output group's outer terminals to the channel below each of its rows
        if index in OUTPUT_ROWS:
            entries = GROUP_NMOS if index == OUTPUT_ROWS[0] else GROUP_PMOS
            for _, _, _, _, nets in group_devices(netlist, entries):
                for net in nets:
                    if net not in LOCAL_NETS:
                        below.add(net)
            if index == OUTPUT_ROWS[0]:
                above.add("x")
            else:
                below.add("VDD")
        below.order(row_above=True)
        above.order(row_above=False)
        plans.append((items, below, above, tap_net, x))

    # Make the channel above the NMOS output row tall enough for the group
    # The gap lines and the group's PMOS row sit in its height, and no track of that
    # channel crosses the group.
    items, below, above, tap_net, right = plans[OUTPUT_ROWS[0]]
    tallest = max(width for _, _, width, _, _, _, _ in items)
    above.minimum = group_tap_y + 0.41 + 0.9 - (tallest + devices.BAR_GAP + devices.BAR_HEIGHT + 0.4) - 0.4

    # Stack channels and rows from the bottom
    y = 0.0
    placed = []
    for items, below, above, tap_net, right in plans:
        below.bottom = y
        y += below.height + TAP_GAP
        tap_y = y
        y += 0.41 + TAP_GAP + 0.2
        row_y = y
        tallest = max(width for _, _, width, _, _, _, _ in items)
        y += tallest + devices.BAR_GAP + devices.BAR_HEIGHT + 0.4
        above.bottom = y
        y += above.height + 0.4
        placed.append((items, below, above, tap_net, right, tap_y, row_y))
    top = y
    cell_right = max(right for *_, right, _, _ in placed) + 1.0

    # Draw devices, taps and the vertical met2 stubs to their tracks
    channels = []
    drops, stubs = {}, []
    local, group_base = {}, 0.0
    for index, (items, below, above, tap_net, right, tap_y, row_y) in enumerate(placed):
        channels.extend([below, above])
        kind = items[0][1]
        tap = cell.tap("n" if kind.startswith("pfet") else "p", LEFT - 1.2, tap_y, right - LEFT + 2.4)
        strip = tap["tap"]
        spans = {}
        for x in (LEFT - 0.9, right + 0.9):
            cell.via(x, strip.center[1], "met1", "met2")
            cell.wire("met2", x, strip.center[1], x, below.y(tap_net))
            cell.via(x, below.y(tap_net), "met1", "met2")
            widen(spans, (id(below), tap_net), x)
        if kind.startswith("pfet"):
            tallest = max(width for _, _, width, _, _, _, _ in items)
            cell.box(devices.NWELL, LEFT - 1.2 - devices.WELL_ENCLOSURE, tap_y - devices.WELL_ENCLOSURE,
                     right + 1.2 + devices.WELL_ENCLOSURE, row_y + tallest + devices.WELL_ENCLOSURE)
        for entry, kind, width, length, nets, x, fingers in items:
            device = cell.mos(kind, x, row_y, width, length, fingers=fingers)
            terminals = [("gate", nets[1], above)]
            terminals += [(f"sd{column}", nets[0] if column % 2 == 0 else nets[2], below) for column in range(fingers + 1)]
            for terminal, net, channel in terminals:
                if between_rows(index, terminal, net, fingers, length):
                    channel = above if channel is below else below
                box = device[terminal]
                tx, ty = box.center
                drop(cell, stubs, tx, ty, channel.y(net), net)
                drops.setdefault((id(channel), net), []).append(tx)
                widen(spans, (id(channel), net), tx)

        # Draw the output group's devices on their rows
        if index in OUTPUT_ROWS:
            pmos_side = index == OUTPUT_ROWS[1]
            if pmos_side:
                base = placed[OUTPUT_ROWS[0]][6]
                group_y = base + group_pmos_y
                group_placed = pmos_placed
            else:
                base = row_y
                group_y = row_y
                group_placed = nmos_placed
            for name, kind, width, length, nets, x, _ in group_placed:
                device = cell.mos(kind, x, group_y, width, length, gate="bottom" if pmos_side else "top",
                                  well=not pmos_side)
                for terminal, net in zip(("sd0", "gate", "sd1"), nets):
                    tx, ty = device[terminal].center
                    if net in LOCAL_NETS:
                        local.setdefault(net, []).append((tx, ty))
                        continue
                    drop(cell, stubs, tx, ty, below.y(net), net)
                    widen(spans, (id(below), net), tx)

            if pmos_side:
                # Tie the PMOS row's own well to VDD through a tap above it
                tap_left = min(x for *_, x, _ in pmos_placed) - 0.3
                tap = cell.tap("n", tap_left, base + group_tap_y, group_right - tap_left + 0.6)
                cell.box(devices.NWELL, tap_left - devices.WELL_ENCLOSURE, group_y - devices.WELL_ENCLOSURE,
                         group_right + 0.6 + devices.WELL_ENCLOSURE, base + group_tap_y + 0.41 + devices.WELL_ENCLOSURE)
                tx, ty = group_right + 0.1, tap["tap"].center[1]
                cell.wire("met1", tap["tap"].right - 0.2, ty, tx, ty)
                drop(cell, stubs, tx, ty, below.y("VDD"), "VDD")
                widen(spans, (id(below), "VDD"), tx)
            else:
                # Take X out to its strap in the channel above on met1
                # No other track of that channel reaches this far, so the jog crosses nothing.
                tx, ty, track = exit_x, base + group_lines["x"], above.y("x")
                local.setdefault("x", []).append((tx, None))
                for other in above.nets:
                    if other and other != "x" and group_left - 0.3 < spans.get((id(above), other), (0, 0))[1] \
                            and spans.get((id(above), other), (1e9, 0))[0] < exit_x + 0.6:
                        raise ValueError(f"track {other} of the channel above crosses the output group")
                cell.wire("met1", tx, ty, tx, track, TRACK_WIDTH)
                drops.setdefault((id(above), "x"), []).append(tx)
                widen(spans, (id(above), "x"), tx)
                group_base = base

        for channel in (below, above):
            for net in channel.nets:
                channel.spans[net] = spans.get((id(channel), net), (LEFT, LEFT))

    # Join the output group's terminals on their gap lines
    for net in LOCAL_NETS:
        y = group_base + group_lines[net]
        points = sorted(local[net])
        vias = []
        for tx, ty in points:
            if ty is None:
                continue
            cell.via(tx, ty, "met1", "met2")
            cell.wire("met2", tx, ty, tx, y)
            stubs.append((tx, min(ty, y), max(ty, y), net))
            # Two drops of one net this close share the first one's via.
            if not any(abs(tx - other) < 0.32 for other in vias):
                cell.via(tx, y, "met1", "met2")
                vias.append(tx)

        # Fill between close drops, so their pads leave no notch
        xs = [tx for tx, _ in points]
        for left, right in zip(xs, xs[1:]):
            if right - left < 0.6:
                crossing = [stub for stub in stubs if stub[3] != net and left - 0.3 < stub[0] < right + 0.3
                            and stub[1] < y + 0.4 and stub[2] > y - 0.4]
                if crossing:
                    raise ValueError(f"{net} drops at {left:.2f} and {right:.2f} straddle {crossing}")
                cell.box(devices.MET1, left, y - 0.16, right, y + 0.16)
                cell.box(devices.MET2, left, y - 0.16, right, y + 0.16)
        low, high = min(xs), max(xs)
        if high - low < 0.5:
            high = low + 0.5
        cell.wire("met1", low, y, high, y, TRACK_WIDTH)

    # Ready capacitor at the right of the top channel
    top_plate, bottom_plate, cap_w, cap_l = netlist["XCY"]
    last = channels[-1]
    cap_x = cell_right + 2.0
    mim = cell.mim(cap_x, last.bottom, cap_w, cap_l)
    for net in (top_plate, bottom_plate):
        last.add(net)
    cap_ends = {top_plate: cap_x - 2.5, bottom_plate: mim["plate"].right + 1.0}
    top = max(top, mim.outline.top + 0.5)

    # Spines on met3 for nets that run in more than one channel
    where = {}
    for index, channel in enumerate(channels):
        for net in filter(None, channel.nets):
            where.setdefault(net, []).append(index)
    rank = {net: index for index, net in enumerate(CRITICAL)}
    spined = sorted((net for net in where if net not in STRAPPED and (len(where[net]) > 1 or net in PORTS)),
                    key=lambda net: rank.get(net, len(CRITICAL)))
    spine_x, x = {}, LEFT - 1.5
    for net in spined:
        spine_x[net] = x
        x -= 2 * SPINE_PITCH if net in rank else SPINE_PITCH
    left_edge = min(spine_x.values()) - 1.0

    # Move the folded and tail spines next to their devices
    # Each starts at the middle of its tracks and steps right until its vias clear every
    # other net's drop and riser.
    blocked = [(x, low, high) for x, low, high, net in stubs]
    blocked += [(columns[name] + offset, -1e9, 1e9) for name, offset in RISERS.values()]
    for net in LOCAL_SPINES:
        ys = [channels[index].y(net) for index in where[net]]
        spans = [channels[index].spans[net] for index in where[net]]
        x = devices.snap(sorted(0.5 * (low + high) for low, high in spans)[len(spans) // 2])
        while any(abs(x - other) < 0.55 and low < y + 0.4 and high > y - 0.4
                  for other, low, high in blocked for y in ys):
            x = devices.snap(x + 0.1)
        spine_x[net] = x
        blocked.append((x, min(ys) - 1.0, max(ys) + 1.0))
        blocked.append((x - 0.4, min(ys) - 1.0, max(ys) + 1.0))
        blocked.append((x + 0.4, min(ys) - 1.0, max(ys) + 1.0))

    # Tracks, with their ends at the spine and the capacitor
    for channel in channels:
        for net in channel.nets:
            if not net or net in STRAPPED:
                continue
            y = channel.y(net)
            low, high = channel.spans.get(net, (cap_x, cap_x))
            if net in spine_x:
                low, high = min(low, spine_x[net]), max(high, spine_x[net])
                cell.via(spine_x[net], y, "met1", "met3")
            if channel is last and net in cap_ends:
                high = cap_ends[net]
            if high - low < 0.5:
                high = low + 0.5
            cell.wire("met1", low, y, high, y, TRACK_WIDTH)

    for net, x in spine_x.items():
        ys = [channels[index].y(net) for index in where[net]]
        cell.wire("met3", x, min(ys), x, max(ys) + (0.5 if len(ys) == 1 else 0), 0.3)

    # Strap the output nets and join them on their risers
    for net in STRAPPED:
        name, offset = RISERS[net]
        riser = columns[name] + offset
        lanes = [channel.y(net) for channel in channels if net in channel.spans]
        for channel in channels:
            if net not in channel.spans:
                continue
            y = channel.y(net)
            low, high = channel.spans[net]
            if len(lanes) > 1:
                low, high = min(low, riser), max(high, riser)
                cell.via(riser, y, "met1", "met2")
            if high - low < 0.5:
                high = low + 0.5
            cell.wire("met1", low, y, high, y, TRACK_WIDTH)

            # Fill between close drops of one net, so their pads leave no notch
            xs = sorted(drops.get((id(channel), net), []))
            for left, right in zip(xs, xs[1:]):
                if right - left < 0.6:
                    cell.box(devices.MET1, left, y - 0.16, right, y + 0.16)
                    crossing = [stub for stub in stubs if stub[3] != net and left - 0.4 < stub[0] < right + 0.4
                                and stub[1] < y + 0.4 and stub[2] > y - 0.4]
                    if crossing:
                        raise ValueError(f"{net} drops at {left:.2f} and {right:.2f} straddle {crossing}")
                    cell.box(devices.MET2, left, y - 0.16, right, y + 0.16)
        if len(lanes) > 1:
            cell.wire("met2", riser, min(lanes), riser, max(lanes))

    # Tie both plates on met4
    y = last.y(top_plate)
    tx, ty = mim["top"].center
    cell.via(cap_ends[top_plate], y, "met1", "met4")
    cell.wire("met4", cap_ends[top_plate], y, tx, y, 0.3)
    cell.wire("met4", tx, y, tx, ty, 0.3)
    y = last.y(bottom_plate)
    strip = mim["bottom"]
    cell.via(cap_ends[bottom_plate], y, "met1", "met4")
    cell.wire("met4", cap_ends[bottom_plate], y, strip.center[0], y, 0.3)
    if not strip.bottom < y < strip.top:
        cell.wire("met4", strip.center[0], y, strip.center[0], strip.center[1], 0.3)

    # Label the ports on their spines
    for net in PORTS:
        x = spine_x[net]
        y = channels[where[net][0]].y(net)
        box = devices.Box(x - 0.15, y + 0.3, x + 0.15, y + 0.6)
        cell.pin("met3", net, box)

    cell.boundary(devices.Box(left_edge, -0.5, cap_ends[bottom_plate] + 1.0, top))
    return cell
