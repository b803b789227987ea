replica residual offset after auto-zero

* INCLUDES
.include circuit/replica.spice
.param range=0
.param step=0.025

* SUPPLIES, REFERENCES AND CODE 10
vdd vdd 0 {vdd}
vcms vcm_s 0 {vdd/2}
rcm vcm_s vcm 1k
vsts step_s 0 {vdd/2 + step}
rst step_s step 1k
iref vdd iref 10u
riref vdd iref 10meg
vc0 code0 0 0
vc1 code1 0 {vdd}
vc2 code2 0 0
vc3 code3 0 {vdd}
vc4 code4 0 0
vhalf half 0 {range*vdd}  $ range 1: every DAC current at 2/5

* ONE BIT'S PHASES
vaz autozero 0 pwl 0 {vdd} 750n {vdd} 751n 0
vrs reset 0 pwl 0 {vdd} 1u {vdd} 1.001u 0
vin integrate 0 pwl 0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0

* DUT
xdac iref code0 code1 code2 code3 code4 code0 code1 code2 code3 code4 half 0 nbias nbias_replica ncas pcas vdd 0 dac
xrep step vcm ramp autozero reset integrate nbias_replica ncas pcas vdd 0 replica

* CONTROL
* With no step the ramp moves by the residual offset alone; its ratio to the 25 mV ramp refers
* it to the input.
.control
set num_threads=1
tran 2n 3.05u
meas tran start find v(ramp) at=0.99u
meas tran end find v(ramp) at=3u
let swing = end - start
set swing = $&swing
alterparam step = 0
reset
tran 2n 3.05u
meas tran start find v(ramp) at=0.99u
meas tran end find v(ramp) at=3u
let drift = end - start
let residual_mv = 25*drift/$swing
echo "residual_offset_mv = $&residual_mv"
.endc
.end
