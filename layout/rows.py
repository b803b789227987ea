import os
import sys

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "met3_label": (70, 5),
}

TRACK_PITCH = 0.7    # met2 tracks in a row's channel
SPINE_PITCH = 1.0    # met3 spines at a cell's sides

layout = db.Layout()
layout.dbu = 0.001
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return int(round(value * 200)) * 5


def on_grid(value):
    return round(value * 200) / 200


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """Centred array of square cuts inside a box."""
    nx = max(1, int((x2 - x1 - size) / (size + space) + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / (size + space) + 1e-6) + 1)
    x0 = on_grid((x1 + x2 - nx * size - (nx - 1) * space) / 2)
    y0 = on_grid((y1 + y2 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


# DEVICE ROWS

def strip(cell, net, cx, y1, y2, stubs, strapped=None):
    """Contacted source or drain strip with the foot of its met1 stub.

    A strip on the strapped net reaches the body tap row below on li instead, so no met1 stub
    of it runs beside the gate stubs.
    """
    count = max(1, int((y2 - y1 - 0.29) / 0.36 + 1e-6) + 1)
    span = (count - 1) * 0.36 + 0.17
    bottom = on_grid((y1 + y2 - span) / 2)
    for i in range(count):
        y = bottom + i * 0.36
        rect(cell, "licon", cx - 0.085, y, cx + 0.085, y + 0.17)
    if net == strapped:
        rect(cell, "li", cx - 0.125, -0.6, cx + 0.125, bottom + span + 0.08)
        return

    # The met1 stub starts at the top contact only, so it runs beside no gate over the diffusion.
    rect(cell, "li", cx - 0.125, bottom - 0.08, cx + 0.125, bottom + span + 0.08)
    rect(cell, "mcon", cx - 0.085, bottom + span - 0.17, cx + 0.085, bottom + span)
    stubs.append((net, cx, bottom + span - 0.23))


def gate_contact(cell, net, cx, length, bottom, top, stubs):
    half = max(length / 2, 0.135)
    contact = top + 0.25
    rect(cell, "poly", cx - length / 2, bottom - 0.13, cx + length / 2, contact)
    rect(cell, "poly", cx - half, contact - 0.08, cx + half, contact + 0.25)
    rect(cell, "licon", cx - 0.085, contact, cx + 0.085, contact + 0.17)
    rect(cell, "mcon", cx - 0.085, contact, cx + 0.085, contact + 0.17)
    rect(cell, "li", cx - 0.085, contact - 0.08, cx + 0.085, contact + 0.3)
    stubs.append((net, cx, contact - 0.06))


def units(group, devices, sizes, single):
    """Each unit as (strip nets, gate net, finger width, length)."""
    result = []
    for name in group:
        kind, size, drain, gate, source, body = devices[name]
        width, length = sizes[size]
        count = group.count(name)
        half = width / (2 * count)
        fingers = 2 if half >= 0.42 and on_grid(half) == half and size not in single else 1
        nets = [source, drain, source][:fingers + 1]
        result.append((nets, gate, on_grid(width / (count * fingers)), length))
    return result


def draw_group(cell, group, devices, sizes, x, y, stubs, single=(), strapped=None):
    """Fingers of one group from x rightwards, diffusion bottom at y; returns the right edge."""
    segments = []
    for nets, gate, width, length in units(group, devices, sizes, single):
        space = max(0.5, 0.8 - length)
        last = segments[-1] if segments else None
        if last and (last["width"], last["length"]) == (width, length) and last["net"] in (nets[0], nets[-1]):
            if last["net"] != nets[0]:
                nets = nets[::-1]
        else:
            left = last["right"] + 0.6 if last else x
            nets = nets[::-1]  # a single finger ends on its source, which the next unit can share
            last = {"left": left, "right": left + space, "width": width, "length": length, "gates": []}
            segments.append(last)
            strip(cell, nets[0], left + space / 2, y, y + width, stubs, strapped)
        for net in nets[1:]:
            cx = last["right"] + length / 2
            gate_contact(cell, gate, cx, length, y, y + width, stubs)
            last["gates"].append(cx)
            last["right"] += length + space
            strip(cell, net, last["right"] - space / 2, y, y + width, stubs, strapped)
        last["net"] = nets[-1]

    for segment in segments:
        rect(cell, "diff", segment["left"], y, segment["right"], y + segment["width"])
        contact = y + segment["width"] + 0.25
        rect(cell, "npc", segment["gates"][0] - 0.2, contact - 0.1, segment["gates"][-1] + 0.2, contact + 0.27)
    return segments[-1]["right"], max(y + s["width"] for s in segments)


def well(device):
    kind, size, drain, gate, source, body = device
    if kind == "p":
        return ("nwell", body)
    return ("sub", "vss") if body == "vss" else ("iso", body)


def draw_section(cell, groups, devices, sizes, x, stubs, single=(), strapped=()):
    """Groups sharing one well, with a body tap row below; returns the outer box and well."""
    kind, body = well(devices[groups[0][0]])
    tap_x = x + 0.5
    right = tap_x
    top = 0
    for group in groups:
        own = body if kind == "iso" and body in strapped else None
        right, group_top = draw_group(cell, group, devices, sizes, right + 0.6, 0, stubs, single, own)
        top = max(top, group_top)
        right += 0.4

    # BODY TAP ROW
    diff_implant, tap_implant = ("psdm", "nsdm") if kind == "nwell" else ("nsdm", "psdm")
    rect(cell, "tap", tap_x - 0.3, -0.85, right, -0.4)
    cuts(cell, "licon", tap_x - 0.24, -0.85, right - 0.06, -0.4, 0.17, 0.19)
    rect(cell, "li", tap_x - 0.3, -0.79, right, -0.46)
    rect(cell, "mcon", tap_x - 0.085, -0.71, tap_x + 0.085, -0.54)
    stubs.append((body, tap_x, -0.77))
    rect(cell, diff_implant, tap_x + 0.3, -0.2, right + 0.2, top + 0.2)
    rect(cell, tap_implant, tap_x - 0.5, -1.05, right + 0.2, -0.2)
    box = [tap_x - 0.5, -1.05, right + 0.2, top + 0.6]

    # WELLS
    if kind == "nwell":
        box = [box[0] - 0.2, box[1] - 0.2, box[2] + 0.2, box[3] + 0.2]
        rect(cell, "nwell", *box)
    elif kind == "iso":
        x1, y1, x2, y2 = box[0] - 0.3, box[1] - 0.3, box[2] + 0.3, box[3] + 0.3
        rect(cell, "dnwell", x1 - 1.03, y1 - 1.03, x2 + 1.03, y2 + 1.03)
        ring = 1.43
        rect(cell, "nwell", x1 - ring, y1 - ring, x1, y2 + ring)
        rect(cell, "nwell", x2, y1 - ring, x2 + ring, y2 + ring)
        rect(cell, "nwell", x1, y1 - ring, x2, y1)
        rect(cell, "nwell", x1, y2, x2, y2 + ring)
        rect(cell, "tap", x1 - 0.95, y1, x1 - 0.5, y2)
        rect(cell, "nsdm", x1 - 1.1, y1 - 0.15, x1 - 0.35, y2 + 0.15)
        strip(cell, "vdd", x1 - 0.725, y1, y2, stubs)
        box = [x1 - ring, y1 - ring, x2 + ring, y2 + ring]
    return box, kind


MARGIN = {"sub": 0, "nwell": 0.2, "iso": 1.73}  # outer edge to the tap row


def gap(kind_a, kind_b):
    """Space between outer edges: deep n-wells 6.3 um apart, 4.5 um from any other n-well."""
    kinds = {kind_a, kind_b}
    if kinds == {"iso"}:
        return 6.0
    if kinds == {"iso", "nwell"}:
        return 4.6
    return 1.5


def draw_row(name, groups, devices, sizes, single=(), strapped=()):
    """Sections of one row in their own cell; returns the cell, stubs, outer box and well kinds."""
    cell = layout.create_cell(name)
    stubs = []

    # A group whose devices sit in different wells is split, and runs in one well share a section.
    runs = []
    for group in groups:
        runs.append([group[0]])
        for device in group[1:]:
            if well(devices[device]) == well(devices[runs[-1][-1]]):
                runs[-1].append(device)
            else:
                runs.append([device])
    sections = []
    for run in runs:
        if sections and well(devices[sections[-1][-1][0]]) == well(devices[run[0]]):
            sections[-1].append(run)
        else:
            sections.append([run])
    x = 0
    boxes = []
    kinds = []
    for section in sections:
        kind = well(devices[section[0][0]])[0]
        if kinds:
            x = boxes[-1][2] + gap(kinds[-1], kind)
        box, kind = draw_section(cell, section, devices, sizes, x + MARGIN[kind], stubs, single, strapped)
        boxes.append(box)
        kinds.append(kind)
    outer = [min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes)]
    return cell, stubs, outer, kinds


# CELLS

def channel_order(nets, sensitive, pairs=()):
    """Tracks bottom-up; each sensitive net, or pair side by side, goes next to the row with a vss
    track above. A pair next to the row gets one below as well, so both its tracks see vss once."""
    order = sorted(net for net in nets if net not in sensitive and net != "vss")
    paired = {net for pair in pairs for net in pair}
    places = [[net] for net in sensitive - paired if net in nets]
    places += [[net for net in pair if net in nets] for pair in pairs]
    for place in sorted(place for place in places if place):
        order = place + ["vss"] + order
    if order[0] in paired:
        order = ["vss"] + order
    return order


def shared_levels(tracks, stubs, spine_x):
    """Level of each track in its channel; tracks more than 1 um apart can share one."""
    spans = {}
    for net in tracks:
        xs = [x for stub_net, x, foot in stubs if stub_net == net] + ([spine_x[net]] if net in spine_x else [])
        spans[net] = (min(xs), max(xs))
    ends = []
    levels = {}
    for net in sorted(tracks, key=lambda net: spans[net]):
        start, end = spans[net]
        free = [level for level, reach in enumerate(ends) if reach + 1.0 < start]
        levels[net] = free[0] if free else len(ends)
        if not free:
            ends.append(end)
        ends[levels[net]] = end
    return [levels[net] for net in tracks]


def draw_cell(name, rows, devices, sizes, ports, left=(), sensitive=(), single=(), strapped=(),
              spine_pitch=SPINE_PITCH, shared=False, centred=False, both=()):
    """Rows stacked bottom-up, each with a channel of met2 tracks above it, joined by met3 spines.

    Nets in left get spines at the cell's left side, so only their own tracks run there. A net
    listed twice in ports or left (vss) adds a shield spine. sizes maps a device's size name to
    its whole width and length; a size in single is drawn as one finger, and an isolated body in
    strapped joins its tap row on li. With shared set, tracks that do not overlap share a level of
    a channel that holds no sensitive net.

    With centred set, every row sits in the middle of the widest. A net in both, listed in ports
    and in left, has a spine at each side and its tracks run from one to the other. A pair of
    nets (a tuple) in sensitive gets two tracks side by side along the whole channel.
    """
    cell = layout.create_cell(name)
    pairs = [group for group in sensitive if isinstance(group, tuple)]
    sensitive = {net for group in sensitive for net in (group if isinstance(group, tuple) else (group,))}
    partners = {net: pair for pair in pairs for net in pair}
    drawn = [draw_row(f"{name}_row{index}", groups, devices, sizes, single, strapped) for index, groups in enumerate(rows)]
    rows_of = {}
    for index, (row, stubs, outer, kinds) in enumerate(drawn):
        for net, x, y in stubs:
            rows_of.setdefault(net, set()).add(index)
    inner = sorted(net for net in rows_of if len(rows_of[net]) > 1 and net not in ports and net not in left)
    right = max(outer[2] for row, stubs, outer, kinds in drawn)
    spines = [(net, right + 1.0 + index * spine_pitch) for index, net in enumerate(list(ports) + inner)]
    spines += [(net, -1.0 - index * spine_pitch) for index, net in enumerate(left)]
    spine_x = {}
    for net, x in spines:
        spine_x.setdefault(net, x)
    far = {net: x for net, x in spines if net in both and x != spine_x[net]}

    spine_top = {}
    offset = 0.5 - drawn[0][2][1]
    previous = None
    for row, stubs, outer, kinds in drawn:
        if previous:
            clearance = max(gap(a, b) for a in previous[1] for b in kinds)
            offset = max(previous[2] + 0.5, previous[0] + clearance) - outer[1]
        shift = on_grid((right - outer[2]) / 2) if centred else 0
        stubs = [(net, x + shift, y) for net, x, y in stubs]
        cell.insert(db.CellInstArray(row.cell_index(), db.Trans(snap(shift), snap(offset))))

        # CHANNEL
        nets = sorted({net for net, x, y in stubs})
        base = outer[3] + offset + 0.6
        tracks = [net for net in nets if net in spine_x or sum(s[0] == net for s in stubs) > 1]
        for net in nets:
            if net not in tracks:
                sys.exit(f"{name}: {net} has one terminal and no port")
        if sensitive & set(tracks):
            tracks = channel_order(tracks, sensitive, pairs)
        levels = list(range(len(tracks)))  # vss can stand more than once, as a shield
        if shared and not sensitive & set(tracks):
            levels = shared_levels(tracks, stubs, spine_x)
        reach = [min(x for net, x, y in stubs) - 0.2, max(x for net, x, y in stubs) + 0.2]
        for net, level in zip(tracks, levels):
            y = base + level * TRACK_PITCH
            xs = []

            # The stubs and spines of a pair rise to its upper track, so both nets carry equal metal.
            rise = max([y] + [base + levels[tracks.index(other)] * TRACK_PITCH
                              for other in partners.get(net, ()) if other in tracks])
            for stub_net, x, foot in stubs:
                if stub_net == net:
                    rect(cell, "met1", x - 0.13, foot + offset, x + 0.13, rise + 0.16)
                    rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                    xs.append(x)
            if net == "vss" and sensitive & set(tracks) or net in partners:
                xs += reach  # shield along the whole channel, and paired tracks of equal length
            if net in spine_x:
                for x in [spine_x[net]] + ([far[net]] if net in far else []):
                    xs.append(x)
                    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                spine_top[net] = rise
            if net in sensitive:
                # A narrow track with pads at its vias keeps the crossing stubs small.
                rect(cell, "met2", min(xs) - 0.2, y - 0.07, max(xs) + 0.2, y + 0.07)
                for x in xs:
                    rect(cell, "met2", x - 0.2, y - 0.15, x + 0.2, y + 0.15)
            else:
                rect(cell, "met2", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
        previous = (outer[3] + offset, kinds, base + (max(levels) + 1) * TRACK_PITCH)

    # Shield spines run as high as the highest spine.
    top = max(spine_top.values())
    for net, x in spines:
        rect(cell, "met3", x - 0.2, 0, x + 0.2, (spine_top[net] if x in (spine_x[net], far.get(net)) else top) + 0.2)
    return cell, [(net, x) for net, x in spines if net in ports or net in left]


def dummies(devices):
    """The same devices with every terminal on the rail of their type."""
    return {name: (kind, size) + ("vss" if kind == "n" else "vdd",) * 4
            for name, (kind, size, *nets) in devices.items()}


def write_gds(default):
    """Write the layout to the path given on the command line, or to `default`."""
    path = sys.argv[1] if len(sys.argv) > 1 else default
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
