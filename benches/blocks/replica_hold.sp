replica hold node during integration

* INCLUDES
.include circuit/replica.spice
.param range=0
.param code=10
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)} b4={floor(code/16)}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcms vcm_s 0 {vdd/2}
rcm vcm_s vcm 1k
vsts step_s 0 {vdd/2 + 0.025}
rst step_s step 1k
vths vthr_s 0 {vdd/2 + 0.314}
rth vthr_s vthr 1k
iref vdd iref 10u
riref vdd iref 10meg

* CODE AND PHASES
vc0 code0 0 {b0*vdd}
vc1 code1 0 {b1*vdd}
vc2 code2 0 {b2*vdd}
vc3 code3 0 {b3*vdd}
vc4 code4 0 {b4*vdd}
vhalf half 0 {range*vdd}  $ range 1: every DAC current at 2/5
vaz autozero 0 pwl 0 {vdd} 750n {vdd} 751n 0
vrs reset 0 pwl 0 {vdd} 1u {vdd} 1.001u 0
vin integrate 0 pwl 0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0

* DUT
xdac iref code0 code1 code2 code3 code4 code0 code1 code2 code3 code4 half 0 nbias nbias_replica ncas pcas vdd 0 dac
xrep step vcm ramp autozero reset integrate nbias_replica ncas pcas vdd 0 replica
vclk clk 0 0
xcomp ramp vthr clk decision vdd 0 comparator  $ idle load on the ramp

* CONTROL
* The reference is hold just before integration starts, after the auto-zero switch has opened,
* so the figures are the movement of hold while the ramp runs.
.control
set num_threads=1
save v(xrep.hold) v(ramp)
tran 1n 3.05u
meas tran before find v(xrep.hold) at=740n
meas tran reference find v(xrep.hold) at=0.99u
meas tran highest max v(xrep.hold) from=1u to=3u
meas tran lowest min v(xrep.hold) from=1u to=3u
meas tran final find v(xrep.hold) at=3u
meas tran ramp_start find v(ramp) at=0.99u
meas tran ramp_end find v(ramp) at=3u
let injection_mv = (reference - before)*1000
let rise_mv = (highest - reference)*1000
let fall_mv = (reference - lowest)*1000
let drift_max_mv = max(rise_mv, fall_mv)
let drift_end_mv = (final - reference)*1000
let swing_mv = (ramp_end - ramp_start)*1000
echo "hold_injection_mv = $&injection_mv"
echo "hold_drift_max_mv = $&drift_max_mv"
echo "hold_drift_end_mv = $&drift_end_mv"
echo "swing_mv = $&swing_mv"
.endc
.end
