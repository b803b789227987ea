import sys
from pathlib import Path

import klayout.db as db

from rows import LAYER, draw_cell, snap, write_gds

# DEVICES
SCHEMATIC = Path(__file__).resolve().parent.parent / "circuit/comparator.spice"
MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}


def schematic_devices(path):
    """Devices as rows.py takes them, each its own size, read from the subcircuit's instance lines."""
    devices, sizes = {}, {}
    with open(path) as netlist:
        for line in netlist:
            words = line.split("$")[0].split()
            if not words or words[0][0] not in "xX":
                continue
            name, drain, gate, source, body, model = words[:6]
            if model not in MODELS:
                sys.exit(f"{path}: {name} is a {model}, which the comparator layout does not draw")
            values = dict(word.split("=") for word in words[6:])
            devices[name] = (MODELS[model], name, drain, gate, source, body)
            sizes[name] = (float(values["w"]), float(values["l"]))
    return devices, sizes


# ROWS
# Bottom row first, every row centred on the pair's axis. The pair is split ABBAABBA into units
# of 8 um. The latch, the precharge devices and the set inverters mirror about the axis with the
# outl half on the left, and the logic takes the top row.
ROWS = [
    [["xtail"]],
    [["xinp", "xinn", "xinn", "xinp", "xinp", "xinn", "xinn", "xinp"]],
    [["xlatchnl", "xlatchnr"]],
    [["xpredl", "xprel"], ["xlatchpl", "xlatchpr"], ["xprer", "xpredr"]],
    [["xsetlp"], ["xsetln"], ["xsetrn"], ["xsetrp"]],
    [["xnorqp1", "xnorqp2"], ["xnorbp1", "xnorbp2"], ["xdrvp"], ["xnorqn1", "xnorqn2"], ["xnorbn1", "xnorbn2"],
     ["xdrvn"]],
]

# SPINES
# The halves take mirrored spines, nearest the cell first, and every other net has a spine at
# each side with its tracks running across. So outl and outr, dl and dr, inp and inn see the
# same neighbours and the same crossings.
LEFT = ["inp", "vss", "dl", "outl", "setl", "clk", "tail", "vdd", "decision"]
RIGHT = ["inn", "vss", "dr", "outr", "setr", "clk", "tail", "vdd", "decision"]
BOTH = ["vss", "clk", "tail", "vdd", "decision"]
SENSITIVE = [("inp", "inn"), ("dl", "dr"), ("outl", "outr")]  # each pair between vss tracks
PORTS = ["inp", "inn", "clk", "decision", "vdd", "vss"]


def draw_comparator():
    devices, sizes = schematic_devices(SCHEMATIC)
    top, spines = draw_cell("comparator", ROWS, devices, sizes, RIGHT, LEFT, SENSITIVE, centred=True, both=BOTH)

    # PORT LABELS
    for net in PORTS:
        x = next(x for name, x in spines if name == net)
        top.shapes(LAYER["met3_label"]).insert(db.Text(net, db.Trans(snap(x), snap(0.2))))
    return top


if __name__ == "__main__":
    draw_comparator()
    write_gds("build/layout/comparator.gds")
