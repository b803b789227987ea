stability of the biquad loop, the damping cell and the replica in auto-zero

* INCLUDES
* The loops are broken inside biquad_loop and replica_loop, which the flat extracted core does
* not have, so this bench runs on the schematic OTAs.
.include circuit/ota.spice
.include circuit/biquad.spice
.include circuit/replica.spice
.param range=0
.param code=0
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)} b4={floor(code/16)}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm_source vcm_s 0 {vdd/2}
rcm vcm_s vcm 1k
iref vdd iref 10u
riref vdd iref 10meg
vcode0 code0 0 {b0*vdd}
vcode1 code1 0 {b1*vdd}
vcode2 code2 0 {b2*vdd}
vcode3 code3 0 {b3*vdd}
vcode4 code4 0 {b4*vdd}
vhalf half 0 {range*vdd}  $ range 1: every DAC current at 2/5
xdac iref code0 code1 code2 code3 code4 code0 code1 code2 code3 code4 half 0 nbias nbias_replica ncas pcas vdd 0 dac

* BIQUAD LOOP, BROKEN AT OTA3'S INPUT
* The inductor closes the loop at dc and the capacitor injects the test signal above it.
vin_a in_a 0 {vdd/2}
xloop_a in_a out_a vcm v1_a test_a out_a nbias ncas pcas vdd 0 biquad_loop
lbreak_a v1_a test_a 1e6
cbreak_a test_a drive_a 1
vdrive_a drive_a 0 dc 0 ac 1
xload_a out_a 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* DAMPING LOOP, BROKEN AT OTA4'S INPUT
vin_b in_b 0 {vdd/2}
xloop_b in_b out_b vcm v1_b v1_b test_b nbias ncas pcas vdd 0 biquad_loop
lbreak_b out_b test_b 1e6
cbreak_b test_b drive_b 1
vdrive_b drive_b 0 dc 0 ac 1
xload_b out_b 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* REPLICA AUTO-ZERO LOOP, BROKEN AT THE OTA'S INVERTING INPUT
* Auto-zero and reset asserted, integrate low: the output drives Ch through xsa and Cr is off.
vstep_c step_c 0 {vdd/2 + 0.025}
xloop_c step_c vcm ramp_c vdd vdd 0 hold_c test_c nbias_replica ncas pcas vdd 0 replica_loop
lbreak_c hold_c test_c 1e6
cbreak_c test_c drive_c 1
vdrive_c drive_c 0 dc 0 ac 1

* CONTROL
.control
set num_threads=1
ac dec 50 10k 1g
let loop_a = -v(v1_a)/v(test_a)
let loop_b = -v(out_b)/v(test_b)
let loop_c = -v(hold_c)/v(test_c)
let gain_a = abs(loop_a)
let gain_b = abs(loop_b)
let gain_c = abs(loop_c)
* The damping loop's gain peaks at the biquad's resonance, where its phase steps by 180 deg
* either way, so the margins use the wrapped phase.
let phase_a = ph(loop_a)*180/pi
let phase_b = ph(loop_b)*180/pi
let phase_c = ph(loop_c)*180/pi
meas ac unity_a when gain_a=1 fall=last
meas ac unity_b when gain_b=1 fall=last
meas ac unity_c when gain_c=1 fall=last
meas ac angle_a find phase_a at=unity_a
meas ac angle_b find phase_b at=unity_b
meas ac angle_c find phase_c at=unity_c
let margin_a = 180 - abs(angle_a)
let margin_b = 180 - abs(angle_b)
let margin_c = 180 - abs(angle_c)
let worst = min(min(margin_a, margin_b), margin_c)
echo "biquad_margin_deg = $&margin_a"
echo "damping_margin_deg = $&margin_b"
echo "autozero_margin_deg = $&margin_c"
echo "phase_margin_deg = $&worst"
.endc
.end
