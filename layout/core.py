import sys

import klayout.db as db

from rows import LAYER, cuts, draw_cell, dummies, gap, layout, rect, snap, write_gds

# SIZES
# Whole-device width and length in um, as in the schematic. A device listed more than once in a
# row group is split into that many units.
SIZES = {
    "pair": (10, 3),
    "tail": (12, 2),
    "pmirror": (8, 3),
    "pcascode": (40, 0.5),
    "nmirror": (1.5, 7),
    "ncascode": (6, 0.5),
    "inverter_p": (1, 0.15),
    "inverter_n": (0.5, 0.15),
    "select": (1, 0.15),
    "autozero": (1, 0.15),
    "autozero_dummy": (0.7, 0.15),
    "join": (4, 0.15),
    "clear": (4, 0.15),
    "sample_inverter_p": (1, 0.15),
    "sample_inverter_n": (0.5, 0.15),
    "sample": (2, 0.15),
    "sample_dummy": (1, 0.15),
}
STRAPPED = ["hold"]  # isolated bodies whose own strips join the tap row on li
SINGLE = ["autozero"]  # one finger, so one gate and one drain strip face hold

# DEVICES
# name: (type, size, drain, gate, source, body)
OTA = {
    "xm1": ("n", "pair", "d1", "inp", "tail", "tail"),
    "xm2": ("n", "pair", "d2", "inn", "tail", "tail"),
    "xmt1": ("n", "tail", "tail", "nbias", "vss", "vss"),
    "xmt2": ("n", "tail", "tail", "nbias", "vss", "vss"),
    "xmt3": ("n", "tail", "tail", "nbias", "vss", "vss"),
    "xmt4": ("n", "tail", "tail", "nbias", "vss", "vss"),
    "xm3": ("p", "pmirror", "d1", "d1", "vdd", "vdd"),
    "xm4": ("p", "pmirror", "d2", "d2", "vdd", "vdd"),
    "xm5": ("p", "pmirror", "d5", "d2", "vdd", "vdd"),
    "xm6": ("p", "pmirror", "d6", "d1", "vdd", "vdd"),
    "xm6c": ("p", "pcascode", "out", "pcas", "d6", "vdd"),
    "xm7": ("n", "nmirror", "d5", "d5", "vss", "vss"),
    "xm8": ("n", "nmirror", "d8", "d5", "vss", "vss"),
    "xm8c": ("n", "ncascode", "out", "ncas", "d8", "vss"),
}
OTA_ROWS = [  # bottom row first, each a list of groups in unit order
    [["xmt1", "xmt2", "xmt3", "xmt4"], ["xm7", "xm8", "xm8", "xm7"], ["xm8c"]],
    [["xm1", "xm2", "xm2", "xm1"]],
    [["xm3", "xm4", "xm5", "xm6", "xm6", "xm5", "xm4", "xm3"], ["xm6c"] * 4],
]
# Spines at the right side, with vdd and vss between the moving nets and the biases. inn has
# its own spine at the left side, so no other net's track crosses it.
OTA_PORTS = ["inp", "vdd", "out", "vss", "nbias", "ncas", "pcas"]
OTA_LEFT = ["inn", "vss"]

# REPLICA SWITCHES
SWITCHES = {
    "xia": ("p", "inverter_p", "autozero_n", "autozero", "vdd", "vdd"),
    "xib": ("n", "inverter_n", "autozero_n", "autozero", "vss", "vss"),
    "xir": ("p", "inverter_p", "reset_n", "reset", "vdd", "vdd"),
    "xis": ("n", "inverter_n", "reset_n", "reset", "vss", "vss"),
    "xii": ("p", "inverter_p", "integrate_n", "integrate", "vdd", "vdd"),
    "xij": ("n", "inverter_n", "integrate_n", "integrate", "vss", "vss"),
    "xsv": ("n", "select", "drive", "integrate_n", "vcm", "vcm"),
    "xss": ("n", "select", "drive", "integrate", "step", "step"),
    "xsa": ("n", "autozero", "hold", "autozero", "out", "hold"),
    "xsd": ("n", "autozero_dummy", "hold", "autozero_n", "hold", "hold"),
    "xsj": ("n", "join", "ramp", "reset_n", "out", "out"),
    "xsk": ("p", "join", "ramp", "reset", "out", "vdd"),
    "xsr": ("n", "clear", "ramp", "reset", "vcm", "vcm"),
}
SWITCH_ROWS = [
    [["xib"], ["xis"], ["xij"], ["xia"], ["xir"], ["xii"], ["xsk"]],
    [["xsv", "xsr"], ["xss"], ["xsj"]],
    [["xsd", "xsa"]],  # hold alone in its row and channel
]
SWITCH_PORTS = ["autozero", "reset", "integrate", "vss", "vcm", "step", "drive", "vdd", "out", "vss", "ramp"]

# THRESHOLD SAMPLE
SAMPLE = {
    "xinvp": ("p", "sample_inverter_p", "reset_n", "reset", "vdd", "vdd"),
    "xinvn": ("n", "sample_inverter_n", "reset_n", "reset", "vss", "vss"),
    "xswitch": ("p", "sample", "vthr", "reset_n", "vthr_held", "vdd"),
    "xdummy": ("p", "sample_dummy", "vthr_held", "reset", "vthr_held", "vdd"),
}
SAMPLE_ROWS = [[["xinvn"], ["xinvp"], ["xswitch", "xdummy"]]]
SAMPLE_PORTS = ["reset", "vdd", "vthr", "vss", "vthr_held"]

# CAPACITOR ARRAY
# Unit tiles per node. Every column of the array holds one node, so a node's met5 line only
# crosses its own tiles. The columns are placed point-symmetrically inside a ring of dummies.
TILES = {"v1": 29, "out": 12, "ramp": 17, "vthr_held": 17, "hold": 8}
CENTRED = ["hold"]  # unmatched, in the middle columns
ARRAY_ROWS = 3

# CORE
# (cell, port map) from left to right; the replica's OTA sits in the middle.
ROW = [
    ("ota_dummy", {}),
    ("ota", {"inp": "in", "inn": "vcm", "out": "v1"}),
    ("ota", {"inp": "vcm", "inn": "out", "out": "v1"}),
    ("ota", {"inp": "drive", "inn": "hold", "out": "replica_out", "nbias": "nbias_replica"}),
    ("ota", {"inp": "v1", "inn": "vcm", "out": "out"}),
    ("ota", {"inp": "vcm", "inn": "out", "out": "out"}),
    ("ota_dummy", {}),
    ("switches", {"out": "replica_out"}),
    ("vthr_sample", {}),
]
PLATES = ["v1", "out", "ramp", "vthr_held"]  # buses next to the array, bottom first
BIASES = ["vdd", "nbias", "nbias_replica", "ncas", "pcas"]  # buses next to the cells
CORE_PORTS = ["in", "out", "vcm", "step", "vthr", "vthr_held", "ramp", "autozero", "reset", "integrate",
              "nbias", "nbias_replica", "ncas", "pcas", "vdd", "vss"]

BUS_PITCH = 1.0      # met3 buses between the array and the cells, vss every other one
PLATE_PITCH = 1.5    # next to the plate buses
TILE = 17.0
TILE_PITCH = 19.0

# CAPACITOR ARRAY

def column_map():
    """Node of every column, point-symmetric about the middle, and the tiles of each column."""
    rows = ARRAY_ROWS
    count = {net: -(-tiles // rows) for net, tiles in TILES.items()}
    for net in count:
        if net not in CENTRED and count[net] % 2:
            count[net] += 1
    columns = sum(count.values())
    if sum(count[net] % 2 for net in CENTRED) > 1:
        sys.exit("only one centred node can have an odd number of columns")
    mirror = lambda column: columns - 1 - column

    # Centred nodes take the middle columns, the others spread evenly over the outer ones.
    half = [None] * (columns // 2)
    centred = [net for net in CENTRED for _ in range(count[net] // 2)]
    for index, net in enumerate(centred):
        half[len(half) - 1 - index] = net
    spread = sorted(((index + 0.5) / (count[net] // 2), net)
                    for net in count if net not in CENTRED for index in range(count[net] // 2))
    for index, (position, net) in enumerate(spread):
        half[index] = net
    nodes = half + [net for net in CENTRED if count[net] % 2] + half[::-1]

    # Spare places become dummies in point-symmetric pairs; an odd one goes to the middle row.
    grid = [[net] * rows for net in nodes]  # grid[column][row], bottom row first
    for net in count:
        spare = count[net] * rows - TILES[net]
        own = [column for column in range(columns // 2) if nodes[column] == net]
        for index in range(spare // 2):
            column = own[index % len(own)]
            row = index // len(own) % rows
            grid[column][row] = grid[mirror(column)][rows - 1 - row] = "dummy"
        if spare % 2:
            column = columns // 2 if nodes[columns // 2] == net and columns % 2 else own[-1]
            grid[column][rows // 2] = "dummy"
    for net, tiles in TILES.items():
        if sum(column.count(net) for column in grid) != tiles:
            sys.exit(f"{net}: no symmetric place for {tiles} tiles")
    return nodes, grid


def draw_array(top, left):
    """Tiles with the dummy ring, bottom at y = 0; returns the met5 lines (net, x, bottom) and the extent."""
    nodes, inner = column_map()
    grid = [["dummy"] * (ARRAY_ROWS + 2)] + [["dummy"] + column + ["dummy"] for column in inner]
    grid += [["dummy"] * (ARRAY_ROWS + 2)]
    columns = len(grid)
    rows = ARRAY_ROWS + 2
    width = (columns - 1) * TILE_PITCH + TILE
    height = (rows - 1) * TILE_PITCH + TILE
    rect(top, "met3", left - 2.5, -2.5, left + width + 2.5, height + 2.5)
    lines = []
    for column, tiles in enumerate(grid):
        x = left + column * TILE_PITCH
        line = x + TILE / 2
        for row, net in enumerate(tiles):
            y = row * TILE_PITCH
            middle = y + TILE / 2
            rect(top, "capm", x, y, x + TILE, y + TILE)

            # The top plate is reached through one small met4 pad, because met4 over the tile
            # is extracted as extra capacitance to the bottom plate. Magic drops cap contacts
            # under a via4, so the two cuts sit side by side.
            if net == "dummy":
                cuts(top, "via3", x + 0.6, middle - 0.8, x + 1.8, middle + 0.8, 0.2, 0.2)
                cuts(top, "via3", x - 1.1, middle - 0.8, x - 0.7, middle + 0.8, 0.2, 0.2)
                rect(top, "met4", x - 1.2, middle - 1.0, x + 1.9, middle + 1.0)
            else:
                cuts(top, "via3", line - 0.8, middle - 2.4, line + 0.8, middle - 0.8, 0.2, 0.2)
                rect(top, "met4", line - 1.0, middle - 2.6, line + 1.0, middle + 0.6)
                rect(top, "via4", line - 0.4, middle - 0.4, line + 0.4, middle + 0.4)
        nets = set(tiles) - {"dummy"}
        if nets:
            net = nets.pop()
            lines.append((net, line, tiles.index(net) * TILE_PITCH + 7.5))

        # A vss met5 shield in every gap between line columns, tied to the plane above.
        if 0 < column < columns - 2:
            shield = x + TILE + (TILE_PITCH - TILE) / 2
            rect(top, "met5", shield - 0.8, -2.0, shield + 0.8, height + 2.6)
            rect(top, "via4", shield - 0.4, height + 1.2, shield + 0.4, height + 2.0)
    return lines, (left, width, height)


# CORE

def island(top, x, y, holes):
    """met4 landing from a met5 line at (x, y + 0.9) to met3 at (x, y), cut out of the plane."""
    rect(top, "met4", x - 0.6, y - 0.3, x + 0.6, y + 1.5)
    rect(top, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(top, "via4", x - 0.4, y + 0.5, x + 0.4, y + 1.3)
    holes.append((x - 1.05, y - 0.75, x + 1.05, y + 1.95))


def draw_core():
    top = layout.create_cell("core")
    cells = {
        "ota": draw_cell("ota", OTA_ROWS, OTA, SIZES, OTA_PORTS, OTA_LEFT, {"inn", "out"}),
        "ota_dummy": draw_cell("ota_dummy", OTA_ROWS, dummies(OTA), SIZES, ["vdd", "vss"]),
        "switches": draw_cell("switches", SWITCH_ROWS, SWITCHES, SIZES, SWITCH_PORTS, ["hold", "vss"], {"hold"},
                              SINGLE, STRAPPED),
        "vthr_sample": draw_cell("vthr_sample", SAMPLE_ROWS, SAMPLE, SIZES, SAMPLE_PORTS),
    }

    # PLACEMENT
    spines = []
    x = 0
    places = []
    for name, ports in ROW:
        cell, cell_spines = cells[name]
        box = cell.dbbox()
        places.append((cell, x - box.left))
        spines += [(ports.get(net, net), x - box.left + spine) for net, spine in cell_spines]
        x += box.width() + 2
    row_width = x - 2
    columns = len(column_map()[0]) + 2
    array_width = (columns - 1) * TILE_PITCH + TILE
    lines, (left, width, height) = draw_array(top, (row_width - array_width) / 2)
    xmin = min(0, left - 2.5)
    xmax = max(row_width, left + width + 2.5)

    # BUS ORDER
    # Plates next to the array, biases next to the cells, a vss shield between every two buses.
    nets = list(dict.fromkeys(net for net, spine in spines if net not in ("vss", "hold")))
    others = sorted(net for net in nets if net not in PLATES and net not in BIASES)
    order = [net for net in PLATES + others + BIASES if net in nets or net in PLATES]
    stack = ["vss"]
    for net in order:
        stack += [net, "vss"]
    # Plate buses are narrower and further from their shields, for less load on the plates.
    heights = [height + 3.3]
    for below, net in zip(stack, stack[1:]):
        heights.append(heights[-1] + (PLATE_PITCH if below in PLATES or net in PLATES else BUS_PITCH))
    bus_y = {net: y for net, y in zip(stack, heights) if net != "vss"}
    shields = [y for net, y in zip(stack, heights) if net == "vss"]
    y_strap = shields[-1] + 3.0
    y_plane = y_strap + 2.0
    y_drop = y_plane + 1.0
    row_y = y_plane + 2.2
    holes = []
    taps = {net: [] for net in bus_y}

    # CELLS AND DROPS
    # Each spine leaves the cell on met3 and reaches its bus on met2, under the other buses.
    hold_x = []
    for cell, x in places:
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(snap(x), snap(row_y))))
    for net, x in spines:
        if net == "vss":
            rect(top, "met3", x - 0.2, y_plane - 0.9, x + 0.2, row_y + 1)
            rect(top, "via3", x - 0.1, y_plane - 0.7, x + 0.1, y_plane - 0.5)
        elif net == "hold":
            rect(top, "met3", x - 0.2, y_strap - 1.3, x + 0.2, row_y + 1)
            island(top, x, y_strap - 0.9, holes)
            hold_x.append(x)
        else:
            y = bus_y[net]
            rect(top, "met3", x - 0.2, y_drop - 0.2, x + 0.2, row_y + 1)
            rect(top, "via2", x - 0.1, y_drop - 0.1, x + 0.1, y_drop + 0.1)
            rect(top, "met2", x - 0.15, y - 0.2, x + 0.15, y_drop + 0.2)
            rect(top, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            taps[net].append(x)

    # ARRAY LINES
    # The ramp lines run as high as those of vthr_held, so both see the same plane.
    for net, x, bottom in lines:
        if net == "hold":
            rect(top, "met5", x - 0.8, bottom, x + 0.8, y_strap + 0.8)
            hold_x.append(x)
        else:
            end = bus_y["vthr_held" if net in ("ramp", "vthr_held") else net] + 1.7
            rect(top, "met5", x - 0.8, bottom, x + 0.8, end)
            island(top, x, bus_y[net], holes)
            taps[net].append(x)
    rect(top, "met5", min(hold_x) - 0.8, y_strap - 0.8, max(hold_x) + 0.8, y_strap + 0.8)

    # BUSES
    # The plate buses share one length, to keep ramp and vthr_held equal to vss.
    plate_reach = [left, left + width] + [x for net in PLATES for x in taps[net]]
    for net, y in bus_y.items():
        reach = plate_reach if net in PLATES else taps[net]
        half = 0.2 if net in PLATES else 0.3
        rect(top, "met3", min(reach) - 1, y - half, max(reach) + 1, y + half)
        if net in CORE_PORTS:
            top.shapes(LAYER["met3_label"]).insert(db.Text(net, db.Trans(snap(min(reach) - 0.5), snap(y))))
    for y in shields:
        rect(top, "met3", xmin, y - 0.3, xmax, y + 0.3)
    top.shapes(LAYER["met3_label"]).insert(db.Text("vss", db.Trans(snap(xmin + 0.5), snap(shields[0]))))
    rect(top, "met3", left - 2.5, height, left + width + 2.5, shields[0])

    # VSS PLANE
    # met4 over the bus field keeps the met5 lines off the buses they cross. Over the plate
    # buses it covers only the line crossings, to keep the plates' load low.
    split = bus_y[PLATES[-1]] + PLATE_PITCH
    plane = db.Region(db.Box(snap(xmin), snap(split - 0.35), snap(xmax), snap(y_plane)))
    plane += db.Region(db.Box(snap(xmin), snap(height + 0.5), snap(xmax), snap(shields[0] + 0.5)))
    for net, x, bottom in lines:
        plane += db.Region(db.Box(snap(x - 2.6), snap(height + 0.5), snap(x + 2.6), snap(split)))
    for hole in holes:
        plane -= db.Region(db.Box(*[snap(value) for value in hole]))
    top.shapes(LAYER["met4"]).insert(plane.merged())

    # PLANE TIES
    clear = lambda x: all(abs(x - (hole[0] + hole[2]) / 2) > 2.0 for hole in holes)
    ties = [xmin + 1 + index * 5.0 for index in range(int((xmax - xmin - 2) / 5.0) + 1)]
    spots = [(x, height + 0.9) for x in ties if left - 2 < x < left + width + 2]
    spots += [(x, y) for y in shields if y >= split or y == shields[0] for x in ties if clear(x)]
    spots += [(x + side, y) for y in shields if shields[0] < y < split for net, x, bottom in lines for side in (-2, 2)]
    for x, y in spots:
        rect(top, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    return top


if __name__ == "__main__":
    draw_core()
    write_gds("build/layout/core.gds")
