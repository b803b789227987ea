import sys

import klayout.db as db

from rows import LAYER, draw_cell, dummies, snap, write_gds

# SIZES
# Whole-device width and length in um, as in the schematic.
SIZES = {
    "unit": (2, 8),
    "tail": (12, 2),
    "reference": (4, 4),
    "steer": (0.5, 0.15),
    "pcas": (4.5, 3),
    "ncas": (1, 9),
    "sleep_series": (2, 0.15),
    "inverter_p": (1, 0.15),
    "inverter_n": (0.5, 0.15),
    "pull_p": (1, 0.15),
    "pull_n": (1, 0.15),
}
SINGLE = ["unit"]  # one finger a unit, drain on the left, each in a group of its own

# UNIT ARRAY
# One symbol a unit, top row first: R reference diodes, F and G the fixed units of the filter
# and replica lines, T and Q their series fractions, 0 to 4 the filter's bits, a to e the
# replica's bits, and . a dummy. Every group is placed point-symmetrically about the centre,
# except the three-unit sets of R and G around it and the replica's bit 0 beside it.
ARRAY = """
44eeRRRee44
44eeR.Ree44
33ddGRGdd33
2cFFFRFFFc2
RGQT.GRQGR.
.1bRR0GRb1.
.RGQGRaTQGR
2cFFFRFFFc2
33ddGRGdd33
44eeR.Ree44
44eeRRRee44
"""
OFF_CENTRE = ".a"  # dummies and the replica's single bit-0 unit


def unit(drain, source="vdd"):
    return ("p", "unit", drain, "pref", source, "vdd")


def series(name, output, count):
    """Units in series from vdd into output: 1/count of a unit."""
    nodes = ["vdd"] + [f"fraction_{name}_{index}" for index in range(count - 1)] + [output]
    return [unit(nodes[index + 1], nodes[index]) for index in range(count)]


UNITS = {
    "R": "pref", "F": "nbias", "G": "nbias_replica",
    **{str(bit): f"b{bit}_filter" for bit in range(5)},
    **{"abcde"[bit]: f"b{bit}_replica" for bit in range(5)},
}
SERIES = {"T": series("trimfilter", "trim_filter", 2), "Q": series("replica", "nbias_replica", 4)}

# LINE SWITCHES
# name: (type, size, drain, gate, source, body)
def line_switches(name, output, select):
    devices = {}
    for bit in range(5):
        on, off = f"{select}{bit}_on_{name}", f"{select}{bit}_off_{name}"
        devices.update({
            f"xi{bit}{name}_p": ("p", "inverter_p", off, f"{select}{bit}", "vdd", "vdd"),
            f"xi{bit}{name}_n": ("n", "inverter_n", off, f"{select}{bit}", "vss", "vss"),
            f"xj{bit}{name}_p": ("p", "inverter_p", on, off, "vdd", "vdd"),
            f"xj{bit}{name}_n": ("n", "inverter_n", on, off, "vss", "vss"),
            f"xms{bit}{name}": ("n", "steer", output, on, f"b{bit}_{name}", "vss"),
            f"xmsd{bit}{name}": ("n", "steer", f"dummy_{name}", off, f"b{bit}_{name}", "vss"),
        })
    return devices


def line_row(name, flip):
    """One slice a bit, inverters and switch pair, with the PMOS of every two bits in one well."""
    groups = []
    for bit in range(5):
        nmos = [[f"xi{bit}{name}_n", f"xj{bit}{name}_n", f"xms{bit}{name}", f"xmsd{bit}{name}"]]
        pmos = [[f"xi{bit}{name}_p", f"xj{bit}{name}_p"]]
        groups += pmos + nmos if (bit + flip) % 2 else nmos + pmos
    return groups


# BIAS, REFERENCE AND SLEEP
BIAS = {
    "xmdnbias_0": ("n", "tail", "nbias", "nbias", "vss", "vss"),
    "xmdnbias_1": ("n", "tail", "nbias", "nbias", "vss", "vss"),
    "xmdnbias_2": ("n", "tail", "nbias", "nbias", "vss", "vss"),
    "xmdnbias_3": ("n", "tail", "nbias", "nbias", "vss", "vss"),
    "xmdnbias_replica_0": ("n", "tail", "nbias_replica", "nbias_replica", "vss", "vss"),
    "xmdnbias_replica_1": ("n", "tail", "nbias_replica", "nbias_replica", "vss", "vss"),
    "xmdnbias_replica_2": ("n", "tail", "nbias_replica", "nbias_replica", "vss", "vss"),
    "xmdnbias_replica_3": ("n", "tail", "nbias_replica", "nbias_replica", "vss", "vss"),
    "xmdgfilter_0": ("n", "tail", "dummy_filter", "dummy_filter", "vss", "vss"),
    "xmdgfilter_1": ("n", "tail", "dummy_filter", "dummy_filter", "vss", "vss"),
    "xmdgreplica_0": ("n", "tail", "dummy_replica", "dummy_replica", "vss", "vss"),
    "xmdgreplica_1": ("n", "tail", "dummy_replica", "dummy_replica", "vss", "vss"),
    "xmpc0": ("n", "tail", "pcas", "nbias", "vss", "vss"),
    "xmpc1": ("n", "tail", "pcas", "nbias", "vss", "vss"),
    "xmpcd": ("p", "pcas", "pcas", "pcas", "vdd", "vdd"),
    "xmnc": ("p", "pcas", "ncas", "pcas", "vdd", "vdd"),
    "xmncd": ("n", "ncas", "ncas", "ncas", "vss", "vss"),
    "xoff_pref": ("p", "pull_p", "pref", "sleep_n", "vdd", "vdd"),
    "xoff_pcas": ("p", "pull_p", "pcas", "sleep_n", "vdd", "vdd"),
    "xoff_nbias": ("n", "pull_n", "nbias", "sleep", "vss", "vss"),
    "xoff_nbias_replica": ("n", "pull_n", "nbias_replica", "sleep", "vss", "vss"),
    "xoff_ncas": ("n", "pull_n", "ncas", "sleep", "vss", "vss"),
    "xmr_0": ("n", "reference", "iref", "iref", "vss", "vss"),
    "xmr_1": ("n", "reference", "iref", "iref", "vss", "vss"),
    "xmr_2": ("n", "reference", "iref", "iref", "vss", "vss"),
    "xmr_3": ("n", "reference", "iref", "iref", "vss", "vss"),
    "xmr_4": ("n", "reference", "iref", "iref", "vss", "vss"),
    "xmc_0": ("n", "reference", "copy", "iref", "vss", "vss"),
    "xmc_1": ("n", "reference", "copy", "iref", "vss", "vss"),
    "xmcf_0": ("n", "reference", "copy_full", "iref", "vss", "vss"),
    "xmcf_1": ("n", "reference", "copy_full", "iref", "vss", "vss"),
    "xmcf_2": ("n", "reference", "copy_full", "iref", "vss", "vss"),
    "xmcs": ("n", "sleep_series", "pref", "sleep_n", "copy", "vss"),
    "xmch": ("n", "sleep_series", "copy", "half_n", "copy_full", "vss"),
    "xhalf_p": ("p", "inverter_p", "half_n", "half", "vdd", "vdd"),
    "xhalf_n": ("n", "inverter_n", "half_n", "half", "vss", "vss"),
    "xsleep_p": ("p", "inverter_p", "sleep_n", "sleep", "vdd", "vdd"),
    "xsleep_n": ("n", "inverter_n", "sleep_n", "sleep", "vss", "vss"),
    "xmstfilter": ("n", "steer", "nbias", "half", "trim_filter", "vss"),
    "xmsdtfilter": ("n", "steer", "dummy_filter", "half_n", "trim_filter", "vss"),
}
DUMMY = dummies({
    "xtail_dummy_0": BIAS["xmdnbias_0"], "xtail_dummy_1": BIAS["xmdnbias_0"],
    "xreference_dummy_0": BIAS["xmr_0"], "xreference_dummy_1": BIAS["xmr_0"],
})
BIAS_ROWS = [
    [
        # Line diodes interleaved, dummy diodes and pcas copies about their own centre
        ["xtail_dummy_0", "xmdnbias_0", "xmdnbias_replica_0", "xmdnbias_replica_1", "xmdnbias_1",
         "xmdnbias_2", "xmdnbias_replica_2", "xmdnbias_replica_3", "xmdnbias_3", "xtail_dummy_1"],
        ["xmdgfilter_0", "xmdgreplica_0", "xmpc0", "xmpc1", "xmdgreplica_1", "xmdgfilter_1"],
        ["xmncd"], ["xoff_nbias", "xoff_nbias_replica", "xoff_ncas"],
        ["xmpcd", "xmnc"], ["xoff_pcas", "xoff_pref"],
    ],
    [
        ["xreference_dummy_0", "xmc_0", "xmr_0", "xmcf_0", "xmr_1", "xmcf_1", "xmr_2", "xmr_3", "xmcf_2",
         "xmr_4", "xmc_1", "xreference_dummy_1"],
        ["xmcs", "xmch"], ["xmstfilter", "xmsdtfilter"], ["xhalf_n", "xsleep_n"], ["xhalf_p", "xsleep_p"],
    ],
]

PORTS = ["iref"] + [f"code{bit}" for bit in range(5)] + [f"trial{bit}" for bit in range(5)]
PORTS += ["half", "sleep", "nbias", "nbias_replica", "ncas", "pcas", "vdd", "vss"]


def array_rows():
    """Device table and rows of the unit array, with the dummy ring, bottom row first."""
    grid = ARRAY.split()
    rows, columns = len(grid), len(grid[0])
    if any(len(row) != columns for row in grid):
        sys.exit("dac: the unit array is not rectangular")

    # CENTROIDS
    places = {}
    for row, symbols in enumerate(grid):
        for column, symbol in enumerate(symbols):
            places.setdefault(symbol, []).append((2 * column - columns + 1, rows - 1 - 2 * row))
    for symbol, spots in places.items():
        if symbol not in OFF_CENTRE and (sum(x for x, y in spots), sum(y for x, y in spots)) != (0, 0):
            sys.exit(f"dac: units {symbol} are not centred in the array")

    devices = {"xunit_dummy": ("p", "unit", "vdd", "vdd", "vdd", "vdd")}
    chains = {symbol: iter(units) for symbol, units in SERIES.items()}
    ring = [["xunit_dummy"]] * (columns + 2)
    drawn = [ring]
    for row, symbols in enumerate(reversed(grid)):
        groups = [["xunit_dummy"]]
        for column, symbol in enumerate(symbols):
            name = f"xunit_{row}_{column}"
            if symbol == ".":
                name = "xunit_dummy"
            elif symbol in SERIES:
                devices[name] = next(chains[symbol])
            else:
                devices[name] = unit(UNITS[symbol])
            groups.append([name])
        drawn.append(groups + [["xunit_dummy"]])
    return devices, drawn + [ring]


def draw_dac():
    devices, unit_rows = array_rows()
    devices.update(BIAS)
    devices.update(DUMMY)
    devices.update(line_switches("filter", "nbias", "code"))
    devices.update(line_switches("replica", "nbias_replica", "trial"))
    switches = line_row("filter", 0) + line_row("replica", 1)  # the filter's bit 4 and replica's bit 0 share a well
    rows = BIAS_ROWS + [switches] + unit_rows
    top, spines = draw_cell("dac", rows, devices, SIZES, PORTS, single=SINGLE, spine_pitch=0.7, shared=True)

    # PORT LABELS
    for net, x in spines:
        top.shapes(LAYER["met3_label"]).insert(db.Text(net, db.Trans(snap(x), snap(0.5))))
    return top


if __name__ == "__main__":
    draw_dac()
    write_gds("build/layout/dac.gds")
