#!/usr/bin/env python3
"""Cut-off error from mismatch: the replica ramp with its comparator and the biquad at one code."""

import math
import sys

import filterbench as fb
import measure

CODE = 11  # the code that the calibration finds at the typical corner
SPAN_MV = 40.0  # the threshold offset is searched within +/- this
HALVINGS = 7  # 0.6 mV of threshold resolution
RAMP_START = 0.99e-6  # reset still high, just before integration
RAMP_END = 3.0e-6  # integration ends, strobe rises


def control(code):
    """The response at `code` and `code - 1`, then a bisection of the threshold offset at which
    this sample's replica and comparator decide "ramp > vthr" after the full phases."""
    if not 1 <= code <= 31:
        raise fb.BenchError(f"code {code} leaves no code below it")
    return f"""ac dec 100 1k 10meg
let response = v(out)
wrdata response_fixed.txt response
alterparam code = {code - 1}
reset
ac dec 100 1k 10meg
let response = v(out)
wrdata response_lower.txt response
alterparam code = {code}

* Each tran opens a new plot, so the bounds live in shell variables.
set low = {-SPAN_MV / 1000}
set high = {SPAN_MV / 1000}
repeat {HALVINGS}
  let middle = ($low + $high)/2
  set middle = $&middle
  alterparam threshold_offset = $middle
  reset
  save v(decision) v(vdd) v(xfilter.ramp)
  tran 2n {fb.DECIDED + 20e-9:.4g} 0 {fb.MAX_STEP:.4g}
  meas tran decided find v(decision) at={fb.DECIDED:.4g}
  meas tran supply find v(vdd) at={fb.DECIDED:.4g}
  if decided > supply/2
    set low = $middle
  else
    set high = $middle
  end
end
let trip_mv = ($low + $high)/2*1000
meas tran ramp_start find v(xfilter.ramp) at={RAMP_START:.4g}
meas tran ramp_end find v(xfilter.ramp) at={RAMP_END:.4g}
let swing_mv = (ramp_end - ramp_start)*1000
echo "trip_mv = $&trip_mv"
echo "swing_mv = $&swing_mv"
"""


def calibrated_cutoff_hz(fixed_hz, lower_hz, trip_mv, swing_mv):
    """The cut-off that this sample's loop would settle on, without quantisation.

    The search moves the replica until its ramp swing is the one at which the comparator trips,
    swing - trip, and the cut-off follows gm, so in proportion. The search keeps the last trial
    whose ramp stays below the threshold, so on average the filter's code sits half a code below
    the replica's balance: the geometric mean of the cut-offs at the code and the code below takes
    that out.
    """
    fixed_hz = measure._positive(fixed_hz, "fixed_hz")
    lower_hz = measure._positive(lower_hz, "lower_hz")
    trip_mv = measure._scalar(trip_mv, "trip_mv")
    swing_mv = measure._positive(swing_mv, "swing_mv")
    if lower_hz >= fixed_hz:
        raise measure.MeasureError(f"the code below gives {lower_hz:g} Hz, not less than {fixed_hz:g} Hz")
    if trip_mv >= swing_mv:
        raise measure.MeasureError(f"trip point {trip_mv:g} mV is past the whole swing {swing_mv:g} mV")
    return fixed_hz * (1 - trip_mv / swing_mv) * math.sqrt(lower_hz / fixed_hz)


def main():
    env = fb.environment()
    source = "vin_source in_s 0 dc {vdd/2} ac 1"
    deck = fb.phases_deck(env, "cut-off error from mismatch", source, control(CODE), code=CODE)
    log = fb.run(deck, "mismatch", env)
    cutoffs = {}
    for name in ("fixed", "lower"):
        data = measure.read_wrdata(env["dir"] / f"response_{name}.txt")
        cutoffs[name] = measure.cutoff_hz(data["frequency"], data["response"])
    trip_mv = fb.value(log, "trip_mv")
    swing_mv = fb.value(log, "swing_mv")
    if abs(trip_mv) >= SPAN_MV * (1 - 0.5 ** HALVINGS):
        raise fb.BenchError(f"the threshold offset ran to the end of its span: {trip_mv:g} mV")
    calibrated = calibrated_cutoff_hz(cutoffs["fixed"], cutoffs["lower"], trip_mv, swing_mv)
    measure.print_figure("cutoff_error_pct", (calibrated / 1e6 - 1) * 100)
    measure.print_figure("fixed_code_cutoff_mhz", cutoffs["fixed"] / 1e6)
    measure.print_figure("trip_mv", trip_mv)
    measure.print_figure("swing_mv", swing_mv)


if __name__ == "__main__":
    try:
        main()
    except (fb.BenchError, measure.MeasureError) as error:
        sys.exit(f"mismatch: {error}")
