cut-off error from mismatch, replica ramp with comparator and biquad at a fixed code

* The estimate of the calibrated cut-off. At code 10 (the typical corner's result) a bisection
* on vthr finds vthr_trip, the threshold at which this sample's replica and comparator decide
* "ramp > vthr" after the full auto-zero and integration sequence. With the real threshold the
* search would instead move the ramp swing s0 to s0 + (vthr_nominal - vthr_trip), and the cut-off
* follows the swing in proportion, so
*     fc_calibrated = fc(code 10) * (1 + (vthr_nominal - vthr_trip) / s0)
* with fc(code 10) from the .ac of this sample's biquad. The estimate leaves out quantisation.

* INCLUDES
.include circuit/biquad.spice
.include circuit/replica.spice
.include circuit/core.spice
.include circuit/filter.spice
.param offset=0

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm_source vcm_s 0 {vdd/2}
rcm vcm_s vcm 1k
vstep_source vstep_s 0 {vdd/2 + 0.025}
rstep vstep_s vstep 1k
vthr_source vthr_s 0 {vdd/2 + 0.314 + offset}
rthr vthr_s vthr 1k
iref vdd iref 10u
riref vdd iref 10meg
vin_source in_s 0 dc {vdd/2} ac 1
rin in_s in 1k
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* CODE 10 AND ONE BIT'S PHASES, 1 NS EDGES
vcode0 code0 0 0
vcode1 code1 0 {vdd}
vcode2 code2 0 0
vcode3 code3 0 {vdd}
vcode4 code4 0 0
vautozero autozero 0 pwl(0 {vdd} 750n {vdd} 751n 0)
vreset reset 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 3.4u 0 3.401u {vdd})
vintegrate integrate 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
vstrobe strobe 0 pwl(0 0 3u 0 3.001u {vdd} 3.25u {vdd} 3.251u 0)

* DUT
xfilter in out vcm vstep vthr iref code0 code1 code2 code3 code4 autozero reset integrate strobe
+ decision vdd 0 filter

* CONTROL
.save v(decision) v(xfilter.ramp) v(vdd) v(out)
.control
set num_threads=1
ac dec 200 1k 3meg
meas ac dc_db find vdb(out) at=1k
let corner_db = dc_db - 3.0103
meas ac cutoff_hz when vdb(out)=$&corner_db fall=1

set fixed_hz = $&cutoff_hz

* bisection of the threshold offset, 0.6 mV resolution
* Each tran opens a new plot, so the bounds live in shell variables.
set low = -0.04
set high = 0.04
repeat 7
  let middle = ($low + $high)/2
  set middle = $&middle
  alterparam offset = $middle
  reset
  tran 2n 3.45u
  meas tran decided find v(decision) at=3.4u
  meas tran supply find v(vdd) at=3.4u
  if decided > supply/2
    set low = $middle
  else
    set high = $middle
  end
end
let trip = ($low + $high)/2
meas tran ramp_start find v(xfilter.ramp) at=0.99u
meas tran ramp_end find v(xfilter.ramp) at=3u
let swing = ramp_end - ramp_start
let calibrated_hz = $fixed_hz*(1 - trip/swing)
let cutoff_error_pct = (calibrated_hz/1e6 - 1)*100
let fixed_mhz = $fixed_hz/1e6
echo "fixed_code_cutoff_mhz = $&fixed_mhz"
let trip_mv = trip*1000
let swing_mv = swing*1000
echo "trip_mv = $&trip_mv"
echo "swing_mv = $&swing_mv"
echo "cutoff_error_pct = $&cutoff_error_pct"
.endc
.end
