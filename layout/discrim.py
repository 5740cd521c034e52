"""Discriminator layout."""

import devices as dv
from integ import SENSITIVE, Floor, build, finish, read_devices

# comparator pair, each half of W = 8 um as two W = 4 um devices: A on ITH, B on RAMP
PAIR = "XABBAX"
PAIR_DEVICES = {"A": ("TAIL", "ITH", "LEFT"), "B": ("TAIL", "RAMP", "DECIDE")}

# the comparator's other devices in the order drawn, beside the pair so that its slow nodes
# stay short: the tail left of the pair, the gain stage and output at the right end
# XMEQ sits last, next to the spines. Placed beside XM3 it put 10 fF more of wire on CLKI,
# whose charge every gap raised the supply current by 3.6 nA at ff_hot.
CORE_LEFT = ["XMPD", "XMTA", "XMTB"]
CORE_RIGHT = ["XMO1P", "XMO2P", "XMGS"]
CORE_N = ["XM3", "XM4", "XM6", "XMHD", "XM5", "XMHF", "XMO1N", "XMO2N", "XMEQ"]
CORE = set(CORE_LEFT + CORE_RIGHT + CORE_N)

# R_th bank, left to right: B base segment in chain order, 2, 1 and 0 the trim segments of
# TRIM2 (two halves), TRIM1 and TRIM0, placed about the centre so that the trim and base
# segments share a centroid; dummies are added at both ends
BANK = "BBBB2BBBB1B0BBBB2BBBB"
TRIM_SEGMENTS = {"2": ["XRT2A", "XRT2B"], "1": ["XRT1"], "0": ["XRT0"]}
DUMMIES = 2


def resistor_bank(cell, floor, chain, x, y, below, above, outside):
    """A bank of vertical res_high_po segments joined head to head by met1, with dummies at both ends.

    chain lists (length, bottom net, top net) in the order drawn. A head that meets the next
    segment's head at the same height is joined by a met1 bar, and every other named node goes
    to a track: the bottom heads in channel below, the top heads in channel above.
    """
    # each end's dummies are as long as their neighbour, so the markers step only one way
    segments = ([(chain[0][0], "VSS", "VSS")] * DUMMIES + chain + [(chain[-1][0], "VSS", "VSS")] * DUMMIES)
    drawn = []
    for index, (length, bottom, top) in enumerate(segments):
        device = cell.resistor(x + index * dv.RES_PITCH, y, length)
        drawn.append((device, bottom, top, length))

    # join heads that share a net and a height with the neighbour
    joined = set()
    for index in range(len(drawn) - 1):
        left, right = drawn[index], drawn[index + 1]
        for side, position in (("bottom", 1), ("top", 2)):
            if left[position] != right[position] or left[position] == "VSS":
                continue
            if side == "top" and left[3] != right[3]:
                continue
            a, b = left[0][side], right[0][side]
            cell.box(dv.MET1, a.left, a.bottom, b.right, a.bottom + 0.5)
            joined.add((index, side))
            joined.add((index + 1, side))

    # the rest reach their tracks, and a joined pair once if its net leaves the bank
    inner = {net for _, bottom, top in chain for net in (bottom, top)} - set(outside)
    taken = set()
    for index, (device, bottom, top, _) in enumerate(drawn):
        for side, net, channel in (("bottom", bottom, below), ("top", top, above)):
            if (index, side) in joined and (net in inner or (net, side) in taken):
                continue
            floor.stub(channel, net, device[side])
            taken.add((net, side))
    outline = drawn[0][0].outline.union(drawn[-1][0].outline)
    for device, *_ in drawn:
        outline = outline.union(device.outline)

    # fill the markers over the shorter segments, whose notches would fail rpm.2
    side = 0.5 * (dv.RES_PITCH - dv.RES_WIDTH)
    cell.box(dv.RPM, outline.left, outline.bottom, outline.right, outline.top)
    cell.box(dv.PSDM, outline.left + 0.46 - side, outline.bottom + 0.09, outline.right - 0.46 + side, outline.top - 0.09)
    return outline


def draw(layout):
    cell = dv.Cell(layout, "discrim")

    # IB runs between VSS shield tracks, because a latch edge coupled into it shows up as a
    # spike of displacement current in the bias line
    floor = Floor(cell, SENSITIVE, shielded={"IB", "SOURCE"})
    floor.rows = []
    parts = read_devices("cells/discrim.spice", "discrim")

    # sort the schematic's devices into the drawn groups
    logic_p, logic_n, mims, chain = [], [], [], []
    core = {}
    for device, nets, model, sizes in parts:
        if model == "cap_mim_m3_1":
            mims.append((device, nets, sizes))
            continue
        if model == "res_high_po":
            chain.append((device, sizes["l"], nets[0], nets[1]))
            continue
        if device in ("XM1", "XM2"):
            continue
        w, l = sizes["w"], sizes["l"]
        drain, gate, source = nets[0], nets[1], nets[2]
        entry = (model, w, l, source, gate, drain)
        if device in CORE:
            core[device] = entry
        else:
            (logic_p if model.startswith("pfet") else logic_n).append(entry)
    logic_p.sort(key=lambda entry: entry[0])

    # orient the chain so that each segment starts where the last one ended, on the same side
    oriented = {}
    node = "ITH"
    for index, (device, length, first, second) in enumerate(chain):
        far = second if first == node else first
        oriented[device] = (length, node, far) if index % 2 == 0 else (length, far, node)
        node = far

    # place the segments by the bank pattern
    trims = {device for names in TRIM_SEGMENTS.values() for device in names}
    base = [device for device, *_ in chain if device not in trims]
    queues = {"B": base, **{code: list(names) for code, names in TRIM_SEGMENTS.items()}}
    if set(BANK) != set(queues) or any(BANK.count(code) != len(names) for code, names in queues.items()):
        raise ValueError("the R_th bank pattern does not match the schematic's segments")
    placed = [oriented[queues[code].pop(0)] for code in BANK]

    pair = [("pfet_01v8_lvt", 4, 8, "VDD", "VDD", "VDD") if code == "X" else
            ("pfet_01v8_lvt", 4, 8) + PAIR_DEVICES[code] for code in PAIR]
    core_p = [core[name] for name in CORE_LEFT] + pair + [core[name] for name in CORE_RIGHT]
    core_n = [core[name] for name in CORE_N]

    # The logic gates of the two rows meet in two channels, one a side, since their stubs
    # leave no track order in one. The comparator rows face each other across one channel.
    plan = [("channel", "C"), ("tap", "p", "C", "VSS"), ("row", logic_n, "top", "C", "BN"),
            ("channel", "BN"), ("channel", "BP"), ("row", logic_p, "bottom", "A", "BP", True),
            ("above", "n", "A", "VDD", True),
            ("channel", "A"), ("tap", "p", "A", "VSS"), ("row", core_n, "top", "K", "K"),
            ("channel", "K"), ("row", core_p, "bottom", "K", "K", True), ("above", "n", "P", "VDD", True),
            ("channel", "P")]
    bottoms = build(cell, floor, plan)

    # R_th above the rows, between its two channels
    below = floor.top
    count = len({bottom for _, bottom, _ in placed}) + 2
    bank = below + 1.2 + count * 0.9 + 2.0
    outline = resistor_bank(cell, floor, placed, 0.0, bank, "R0", "R1", ("ITH", "T2", "T1", "T0", "VSS"))
    floor.rows.append(outline)
    bottoms["R0"] = below
    bottoms["R1"] = outline.top + 0.5
    floor.top = outline.top + 0.5 + 1.2 + 8 * 0.9
    finish(cell, floor, bottoms, mims, ["RAMP", "CLK", "DATA", "TRIM0", "TRIM1", "TRIM2", "ITH", "IB", "HOLD", "VDD", "VSS"])
    return cell
