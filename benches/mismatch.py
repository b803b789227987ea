#!/usr/bin/env python3
"""Cut-off error from mismatch: the replica ramp with its comparator and the biquad at one code."""

import math
import sys

import filterbench as fb
import measure

CODE = 10  # the code that the calibration finds at the typical corner
BRACKET_MV = 5.0  # the comparator's offset, more than 4 sigma, either side of the ramp's distance
HALVINGS = 4  # 0.6 mV of threshold resolution
RAMP_START = 0.99e-6  # reset still high, just before integration
RAMP_END = 3.0e-6  # integration ends, strobe rises


def control(code):
    """The response at `code` and `code - 1`, then a bisection of the threshold offset at which
    this sample's replica and comparator decide "ramp > vthr" after the full phases.

    A first transient at no offset gives the ramp's distance from the held threshold at the
    strobe. The trip lies within the comparator's offset of it, so the bisection starts from a
    bracket of BRACKET_MV about that distance."""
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

alterparam threshold_offset = 0
reset
save v(xfilter.ramp) v(xfilter.vthr_held)
tran 2n {RAMP_END + 20e-9:.4g} 0 {fb.MAX_STEP:.4g}
meas tran ramp_at_strobe find v(xfilter.ramp) at={RAMP_END:.4g}
meas tran held_at_strobe find v(xfilter.vthr_held) at={RAMP_END:.4g}
let distance = ramp_at_strobe - held_at_strobe
let distance_mv = distance*1000
echo "distance_mv = $&distance_mv"

* Each tran opens a new plot, so the bounds live in shell variables.
let low = distance - {BRACKET_MV / 1000}
let high = distance + {BRACKET_MV / 1000}
set low = $&low
set high = $&high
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


def bracketed_trip(log):
    """The trip point from the log, which must lie inside its bracket: a bisection that only ever
    moved one bound has not found it."""
    trip_mv = fb.value(log, "trip_mv")
    distance_mv = fb.value(log, "distance_mv")
    if abs(trip_mv - distance_mv) >= BRACKET_MV * (1 - 0.5 ** HALVINGS):
        raise fb.BenchError(f"the trip at {trip_mv:g} mV ran to the end of its bracket about {distance_mv:g} mV")
    return trip_mv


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
    trip_mv = bracketed_trip(log)
    swing_mv = fb.value(log, "swing_mv")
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
