ota transconductance, gain and mirror pole against code

* CODE
.param range=0
.param code=10
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)} b4={floor(code/16)}

* SUPPLY, REFERENCE AND CODE
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iref vdd iref 10u
riref vdd iref 10meg
vc0 code0 0 {b0*vdd}
vc1 code1 0 {b1*vdd}
vc2 code2 0 {b2*vdd}
vc3 code3 0 {b3*vdd}
vc4 code4 0 {b4*vdd}
vhalf half 0 {range*vdd}  $ range 1: every DAC current at 2/5
xdac iref code0 code1 code2 code3 code4 code0 code1 code2 code3 code4 half 0 nbias nbias_replica ncas pcas vdd 0 dac

* SMALL SIGNAL: INPUT DRIVEN, OUTPUT HELD AT VCM
vsmall inp_a vcm dc 0 ac 1
vout_a out_a 0 {vdd/2}
xa inp_a vcm out_a nbias ncas pcas vdd 0 ota

* LARGE SIGNAL: THE REPLICA'S 25 MV STEP
vlarge inp_b vcm dc 0.025
vout_b out_b 0 {vdd/2}
xb inp_b vcm out_b nbias ncas pcas vdd 0 ota
vzero inp_c vcm dc 0
vout_c out_c 0 {vdd/2}
xc inp_c vcm out_c nbias ncas pcas vdd 0 ota

* OUTPUT CONDUCTANCE
vout_d out_d 0 dc {vdd/2} ac 1
xd vcm vcm out_d nbias ncas pcas vdd 0 ota

* CONTROL
.control
set num_threads=1
op
let large_us = abs(i(vout_b) - i(vout_c))/0.025*1e6
ac dec 20 10k 1g
let gm = abs(i(vout_a))
let gout = abs(i(vout_d))
meas ac gm_us find gm at=10k
meas ac gout_ns find gout at=10k
let gm_us = gm_us*1e6
let a0_db = 20*log10(gm_us*1e3/gout_ns/1e9)
let corner = gm_us/1.41421356e6
meas ac fp2_mhz when gm=$&corner fall=1
let fp2_mhz = fp2_mhz/1e6
let phase = abs(ph(i(vout_a)))*180/pi
meas ac lag_deg_1mhz find phase at=1meg

let large_error_pct = (op1.large_us/gm_us - 1)*100
echo "gm_us = $&gm_us"
echo "large_signal_error_pct = $&large_error_pct"
echo "a0_db = $&a0_db"
echo "fp2_mhz = $&fp2_mhz"
echo "phase_lag_1mhz_deg = $&lag_deg_1mhz"
.endc
.end
