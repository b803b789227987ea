"""Decks around the whole filter, shared by the command benches."""

import dataclasses
import math
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]

CLOCK_PERIOD = 250e-9
RELEASE = 1.0e-6  # rst_n rises between clock edges
CLOCK_DELAY = 125e-9  # first rising clock edge
BITS = 5
SYNC_CLOCKS = 2  # rst_n's release synchroniser
STEP_MV = 25.0
THRESHOLD_MV = 314.0


class BenchError(RuntimeError):
    """A simulation or its environment failed."""


# RANGES
# Range 1 halves the cut-off: half scales every DAC current by 2/5, and the logic auto-zeroes
# and integrates twice as long, so the ramp still meets the same threshold.
@dataclasses.dataclass(frozen=True)
class Range:
    number: int
    cutoff_hz: float
    autozero_clocks: int
    integrate_clocks: int
    wake_clocks: int  # sleep's fall to done with a kept code
    filter_units: float  # the filter line's fixed units: every tail is I_u (filter_units + code)

    @property
    def strobe_phase(self):
        return self.autozero_clocks + 1 + self.integrate_clocks

    @property
    def bit_clocks(self):
        return self.strobe_phase + 1


RANGES = (Range(0, 1e6, 3, 8, 24, 12.0), Range(1, 0.5e6, 6, 16, 56, 12.5))
REPLICA_UNITS = 11.25  # the replica line's fixed units: its tail is I_u (REPLICA_UNITS + trial)


def setting_bit(name, text, default):
    """0 or 1 from the text of the setting SIGNOFF_NAME (signoff writes 1 as 1 or 1.0), or
    `default` when it is unset."""
    if text is None:
        return default
    try:
        number = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name} must be 0 or 1, got {text!r}") from None
    if number not in (0, 1):
        raise BenchError(f"SIGNOFF_{name} must be 0 or 1, got {text!r}")
    return int(number)


def bench_range(text):
    """The range that SIGNOFF_RANGE's text names; 0 when unset."""
    return RANGES[setting_bit("RANGE", text, 0)]


RANGE = bench_range(os.environ.get("SIGNOFF_RANGE"))
BIT_CLOCKS = RANGE.bit_clocks
STROBE_PHASE = RANGE.strobe_phase

# A StrongARM fed a few millivolts can latch the wrong way when the solver steps past its
# regeneration, so every deck that decides holds the step to FINE_STEP for FINE_SPAN after a strobe.
FINE_STEP = 0.1e-9
FINE_SPAN = 20e-9

# Largest step elsewhere, where only the clock's and the phases' edges move the circuit. The
# print step would cap it at 2 ns.
MAX_STEP = 10e-9


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {' '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(env[name]).is_file():
            raise BenchError(f"{name} names no file: {env[name]}")
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["dir"] = pathlib.Path(env["SIGNOFF_DIR"])
    env["dir"].mkdir(parents=True, exist_ok=True)
    return env


# Each schematic file and the cells it instantiates.
HIERARCHY = {
    "filter": ("core", "dac", "comparator"),
    "core": ("biquad", "replica"),
    "biquad": ("ota",),
    "replica": ("ota",),
    "ota": (),
    "dac": (),
    "comparator": (),
}


def schematic_files(netlist_text):
    """Schematic files the filter needs beyond the cells that the netlist defines; a cell that
    the netlist defines (drawn and extracted, or a listed schematic) brings its children."""
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I)}
    files = []

    def need(cell):
        if cell in defined or cell in files:
            return
        files.append(cell)
        for child in HIERARCHY[cell]:
            need(child)

    need("filter")
    return [ROOT / "circuit" / f"{cell}.spice" for cell in reversed(files)]


def includes(env, logic=False):
    lines = [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
    ]
    netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    lines += [f".include {path}" for path in schematic_files(netlist)]
    if logic:
        lines.append(f".include {ROOT}/rtl/cosim/calibration_logic.spice")
    return "\n".join(lines)


def control_block(body):
    """The deck's control block around `body`, one thread, with wrdata's names and one scale."""
    return f"""* CONTROL
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


def references(iref="10u", iref_supply="vdd"):
    """Bench side of the filter's ports: sources with their real impedances. `iref` is the
    reference's current source value (a PWL for a step); a bench that must keep it out of
    i(vdd) feeds it from a supply node of its own, `iref_supply`."""
    supply = "" if iref_supply == "vdd" else f"v{iref_supply} {iref_supply} 0 {{vdd}}\n"
    return f"""* SUPPLY AND REFERENCES
vdd vdd 0 {{vdd}}
{supply}vcm_source vcm_s 0 {{vdd/2}}
rcm vcm_s vcm 1k
vstep_source vstep_s 0 {{vdd/2 + {STEP_MV / 1000}}}
rstep vstep_s vstep 1k
.param threshold_offset=0
vthr_source vthr_s 0 {{vdd/2 + {THRESHOLD_MV / 1000} + threshold_offset}}
rthr vthr_s vthr 1k
iref {iref_supply} iref {iref}
riref {iref_supply} iref 10meg
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 0.1 pF next stage
"""


def half_source():
    """half held at the bench's range, for decks without the logic."""
    return f"vhalf half 0 {{{RANGE.number}*vdd}}\n"


def fine_steps(starts, span=FINE_SPAN, step=FINE_STEP):
    """A source on a node of its own with a corner every `step` for `span` after each start.

    ngspice stops at every corner of a PWL source, so no step there is longer than `step`.
    """
    count = round(span / step)
    if count < 1 or not starts:
        raise BenchError("fine steps need a span longer than the step and at least one start")
    starts = sorted(starts)
    if starts[0] <= step or any(later - earlier <= span + step for earlier, later in zip(starts, starts[1:])):
        raise BenchError(f"fine-step windows start too early or overlap: {starts}")
    points = ["0 0"]
    for start in starts:
        points += [f"{start + index * step:.6e} {index % 2}" for index in range(count + 1)]
        points.append(f"{start + (count + 1) * step:.6e} 0")
    lines = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "vfine fine 0 pwl(" + "\n+ ".join(lines) + ")\nrfine fine 0 1meg\n"


def clock_edge(time):
    """The first rising clock edge at or after `time`."""
    return CLOCK_DELAY + max(0, math.ceil((time - CLOCK_DELAY) / CLOCK_PERIOD - 1e-9)) * CLOCK_PERIOD


def search_strobes(start):
    """Clock edges that raise strobe in a search whose first phase starts on the edge `start`."""
    return [start + (STROBE_PHASE + bit * BIT_CLOCKS) * CLOCK_PERIOD for bit in range(BITS)]


def digital_source(name, edges, high_first=False):
    """A source through 1 kOhm onto node `name` that toggles with 1 ns edges at each time in
    `edges`, starting low (or high)."""
    level = 1 if high_first else 0
    points = [f"0 {{{level}*vdd}}"]
    for edge in sorted(edges):
        points.append(f"{edge:.6e} {{{level}*vdd}}")
        level = 1 - level
        points.append(f"{edge + 1e-9:.6e} {{{level}*vdd}}")
    lines = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    return f"v{name} {name}_s 0 pwl(" + "\n+ ".join(lines) + f")\nr{name} {name}_s {name} 1k\n"


def strobe_checks(vdd, edges):
    """Control lines that print how late each strobe rose after its expected edge."""
    lines = []
    for number, edge in enumerate(edges, start=1):
        lines.append(f"meas tran strobe{number} when v(strobe)={vdd / 2} rise={number}")
        lines.append(f"let strobe_late{number} = (strobe{number} - {edge:.6e}) * 1e9")
        lines.append(f'echo "strobe_late{number}_ns = $&strobe_late{number}"')
    return "\n".join(lines) + "\n"


def check_strobes(log, count):
    """Every strobe must rise inside its fine-step window, or the decision rests on the solver."""
    for number in range(1, count + 1):
        late = value(log, f"strobe_late{number}_ns")
        if not 0 <= late <= FINE_SPAN * 1e9 / 4:
            raise BenchError(f"strobe {number} rose {late:.3g} ns after its clock edge, outside its fine steps")


LOGIC_PORTS = ("clk rst_n decision recal range pd code0 code1 code2 code3 code4 trial0 trial1 trial2 trial3\n"
               "+ trial4 half sleep autozero reset integrate strobe busy done")


def logic_deck(env, title, stimulus, saves, control, reference_lines=None):
    """The whole filter with the calibration logic from rst_n's release, on the 4 MHz clock.
    `stimulus` holds the sources of recal and pd (digital_source) and the fine steps,
    `reference_lines` replaces the default references()."""
    return f"""{title}
{includes(env, logic=True)}

{reference_lines or references()}
* INPUT AT REST, LOGIC SUPPLY APART
vin_source in_s 0 {{vdd/2}}
rin in_s in 1k
vdig vdig 0 {{vdd}}
vclk clk_s 0 pulse(0 {{vdd}} {CLOCK_DELAY} 1n 1n 124n {CLOCK_PERIOD})
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 {RELEASE} 0 {RELEASE + 1e-9} {{vdd}})
rrst rst_s rst_n 1k
{digital_source("range", [], high_first=RANGE.number == 1)}{stimulus}
* DUT
xfilter in out vcm vstep vthr iref code0 code1 code2 code3 code4 trial0 trial1 trial2 trial3 trial4
+ half sleep autozero reset integrate strobe decision vdd 0 filter
xlogic {LOGIC_PORTS}
+ vdig 0 calibration_logic

.save {saves}
{control_block(control)}"""


def code_sources(code):
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} out of range")
    return "\n".join(f"vcode{bit} code{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(5)) + "\n"


def run(deck_text, name, env):
    """Runs one deck in the bench folder and returns its output; any failure raises."""
    path = env["dir"] / f"{name}.sp"
    path.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=env["dir"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    (env["dir"] / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}")
    bad = re.findall(r"^(?:Error|.*failed!|.*[Ss]imulation interrupted).*$", log, re.M)
    if bad:
        raise BenchError(f"{name}: {bad[0].strip()}")
    return log


def value(log, name):
    """The value of a `name = number` line that a deck printed; raises when absent or garbled."""
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if len(matches) != 1:
        raise BenchError(f"{name}: expected one line, found {len(matches)}")
    try:
        return float(matches[0])
    except ValueError as error:
        raise BenchError(f"{name}: not a number: {matches[0]}") from error


# One bit's phases in phases_deck, as the logic times them at the bench's range: auto-zero from
# the start, reset's fall a clock later, then integration up to the strobe. The logic samples
# the decision at DECIDED.
AUTOZERO_END = RANGE.autozero_clocks * CLOCK_PERIOD
RESET_FALL = AUTOZERO_END + CLOCK_PERIOD
STROBE = RESET_FALL + RANGE.integrate_clocks * CLOCK_PERIOD
DECIDED = STROBE + 0.24e-6

# One bit a transient, as the logic does it: a trial bit stays set unless the comparator finds
# the ramp above vthr at the end of the phases of phases_deck.
TRIM_SEARCH = f"""set code = 0
foreach weight 16 8 4 2 1
  let trial = $code + $weight
  alterparam code = $&trial
  reset
  save v(decision) v(vdd)
  tran 2n {DECIDED + 20e-9:.4g} 0 {MAX_STEP:.4g}
  meas tran decided find v(decision) at={DECIDED:.4g}
  meas tran supply find v(vdd) at={DECIDED:.4g}
  if decided < supply/2
    set code = $&trial
  end
  destroy all
end
echo "code = $code"
"""


def phase_sources():
    """Sources of one bit's phases at the bench's range, with 1 ns edges."""
    def pwl(name, first, edges):
        points, level = [f"0 {{{first}*vdd}}"], first
        for edge in edges:
            points.append(f"{edge:.6g} {{{level}*vdd}}")
            level = 1 - level
            points.append(f"{edge + 1e-9:.6g} {{{level}*vdd}}")
        return f"v{name} {name} 0 pwl(" + " ".join(points) + ")\n"

    return (pwl("autozero", 1, [AUTOZERO_END]) + pwl("reset", 1, [RESET_FALL, STROBE + 0.4e-6])
            + pwl("integrate", 0, [RESET_FALL, STROBE]) + pwl("strobe", 0, [STROBE, STROBE + 0.25e-6]))


def phases_deck(env, title, source, control, code=16):
    """The whole filter, fed at `in` by the SPICE source line `source` (named vin_source) through
    1 kOhm, at the parameter `code`, with one bit's phases of the logic; `control` is the body
    of the control block."""
    return f"""{title}
{includes(env)}
.param code={code}
.param b0={{code - 2*floor(code/2)}} b1={{floor(code/2) - 2*floor(code/4)}}
.param b2={{floor(code/4) - 2*floor(code/8)}} b3={{floor(code/8) - 2*floor(code/16)}}
.param b4={{floor(code/16)}}

{references()}
* CODE AND ONE BIT'S PHASES, 1 NS EDGES
vcode0 code0 0 {{b0*vdd}}
vcode1 code1 0 {{b1*vdd}}
vcode2 code2 0 {{b2*vdd}}
vcode3 code3 0 {{b3*vdd}}
vcode4 code4 0 {{b4*vdd}}
{phase_sources()}{half_source()}{fine_steps([STROBE])}
* INPUT
{source}
rin in_s in 1k

* DUT
xfilter in out vcm vstep vthr iref code0 code1 code2 code3 code4 code0 code1 code2 code3 code4 half 0
+ autozero reset integrate strobe decision vdd 0 filter

{control_block(control)}"""


def trimmed_deck(env, title, source, analysis):
    """phases_deck with its code found by a successive-approximation search on the replica (one
    bit a transient), then `analysis` at that code."""
    control = f"{TRIM_SEARCH}alterparam code = $code\nreset\n{analysis}"
    return phases_deck(env, title, source, control)
