#!/usr/bin/env python3
"""Calibration from rst_n release to done, then the filter's response at the code found."""

import sys

import filterbench as fb
import measure

AVERAGE = 2e-6  # supply current is averaged over this long after done
# rst_n's release, the synchroniser, the search and the edge that raises done, then the average
STOP = fb.RELEASE + (fb.SYNC_CLOCKS + fb.BITS * fb.BIT_CLOCKS + 1) * fb.CLOCK_PERIOD + AVERAGE + 1e-6


def strobe_edges():
    """Clock edges that raise strobe: the search starts one edge after the synchroniser's two,
    and each bit strobes in its last phase. The deck checks every strobe against them."""
    return fb.search_strobes(fb.clock_edge(fb.RELEASE) + fb.SYNC_CLOCKS * fb.CLOCK_PERIOD)


def transient_deck(env):
    stimulus = fb.digital_source("recal", []) + fb.digital_source("pd", []) + fb.fine_steps(strobe_edges())
    # The ramp and the held threshold are saved for the datasheet's plot of the sequence only.
    saves = ("v(done) v(strobe) v(code0) v(code1) v(code2) v(code3) v(code4) i(vdd) v(xfilter.ramp) "
             "v(xfilter.vthr_held)")
    control = f"""tran 2n {STOP} 0 {fb.MAX_STEP:.4g}
let ramp = v(xfilter.ramp)
let vthr_held = v(xfilter.vthr_held)
let code_value = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)) / {env["vdd"]}
wrdata sequence.txt ramp vthr_held code_value
{fb.strobe_checks(env["vdd"], strobe_edges())}meas tran done_at when v(done)={env["vdd"] / 2} rise=1
let done_us = (done_at - {fb.RELEASE}) * 1e6
echo "done_us = $&done_us"
let average_from = done_at
let average_to = done_at + {AVERAGE}
meas tran supply_a avg i(vdd) from=$&average_from to=$&average_to
let supply_ma = -supply_a * 1e3
echo "supply_ma = $&supply_ma"
meas tran bit0 find v(code0) at={STOP - 10e-9}
meas tran bit1 find v(code1) at={STOP - 10e-9}
meas tran bit2 find v(code2) at={STOP - 10e-9}
meas tran bit3 find v(code3) at={STOP - 10e-9}
meas tran bit4 find v(code4) at={STOP - 10e-9}"""
    return fb.logic_deck(env, "calibration transient", stimulus, saves, control)


def ac_deck(env, code, iref="10u", name="response"):
    control = f"ac dec 40 1k 10meg\nlet response = v(out)\nwrdata {name}.txt response"
    return f"""filter response at a fixed code
{fb.includes(env)}

{fb.references(iref=iref)}
* INPUT AND CODE
vin_source in_s 0 dc {{vdd/2}} ac 1
rin in_s in 1k
{fb.code_sources(code)}{fb.half_source()}
* DUT
vhigh high 0 {{vdd}}
xfilter in out vcm vstep vthr iref code0 code1 code2 code3 code4 code0 code1 code2 code3 code4 half 0 0 high 0 0
+ decision vdd 0 filter

{fb.control_block(control)}"""


def bits(log, vdd):
    code = 0
    for bit in range(5):
        level = fb.value(log, f"bit{bit}")
        if abs(level) < 0.1 * vdd:
            continue
        if abs(level - vdd) < 0.1 * vdd:
            code |= 1 << bit
            continue
        raise fb.BenchError(f"code{bit} sits at {level} V, between the rails")
    return code


def cutoff_mhz(env, code, iref="10u", name="response"):
    """The filter's cut-off at a fixed code; its response stays in NAME.txt."""
    fb.run(ac_deck(env, code, iref, name), name, env)
    data = measure.read_wrdata(env["dir"] / f"{name}.txt")
    return measure.cutoff_hz(data["frequency"], data["response"]) / 1e6


def main():
    env = fb.environment()
    log = fb.run(transient_deck(env), "transient", env)
    fb.check_strobes(log, fb.BITS)
    done_us = fb.value(log, "done_us")
    supply_ma = fb.value(log, "supply_ma")
    code = bits(log, env["vdd"])

    fb.run(ac_deck(env, code), "response", env)
    data = measure.read_wrdata(env["dir"] / "response.txt")
    freq, response = data["frequency"], data["response"]
    measure.print_figure("cutoff_mhz", measure.cutoff_hz(freq, response) / 1e6)
    error_db = measure.butterworth_error_db(freq, response, f0=fb.RANGE.cutoff_hz, fmax=fb.RANGE.cutoff_hz)
    measure.print_figure("butterworth_error_db", error_db)
    measure.print_figure("done_us", done_us)
    measure.print_figure("supply_ma", supply_ma)
    measure.print_figure("code", code)


if __name__ == "__main__":
    try:
        main()
    except (fb.BenchError, measure.MeasureError) as error:
        sys.exit(f"calibration: {error}")
