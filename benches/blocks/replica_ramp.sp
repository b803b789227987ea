replica ramp against code

* INCLUDES
.include circuit/replica.spice
.param range=0
.param code=12
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)} b4={floor(code/16)}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcms vcm_s 0 {vdd/2}
rcm vcm_s vcm 1k
vsts step_s 0 {vdd/2 + 0.025}
rst step_s step 1k
iref vdd iref 10u
riref iref 0 10meg

* CODE AND PHASES
vc0 code0 0 {b0*vdd}
vc1 code1 0 {b1*vdd}
vc2 code2 0 {b2*vdd}
vc3 code3 0 {b3*vdd}
vc4 code4 0 {b4*vdd}
vhalf half 0 {range*vdd}  $ range 1: every DAC current at 2/5
* 4 MHz clock: autozero 0 to 750 ns, reset until 1 us, integrate 1 us to 3 us
vaz autozero 0 pwl 0 {vdd} 750n {vdd} 751n 0
vrs reset 0 pwl 0 {vdd} 1u {vdd} 1.001u 0
vin integrate 0 pwl 0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0

* DUT
xdac iref code0 code1 code2 code3 code4 code0 code1 code2 code3 code4 half 0 nbias nbias_replica ncas pcas vdd 0 dac
xrep step vcm ramp autozero reset integrate nbias_replica ncas pcas vdd 0 replica
cv ramp 0 0.1f

* CONTROL
.control
set num_threads=1
tran 1n 3.2u
meas tran ramp_mv find v(ramp) at=3.05u
meas tran start_mv find v(ramp) at=0.99u
let swing = (ramp_mv - start_mv)*1000
echo "swing_mv = $&swing"
meas tran hold_v find v(xrep.hold) at=0.99u
.endc
.end
