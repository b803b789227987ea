headroom of the ota stack

* INCLUDES
.include header.spice
.include ROOT/circuit/ota.spice
.include ROOT/circuit/dac.spice
.param code=31
.param offset=0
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
xdac iref code0 code1 code2 code3 code4 nbias nbias_replica ncas pcas vdd 0 dac

* DUT, OUTPUT HELD AT VCM PLUS OFFSET
vout out 0 {vdd/2 + offset}
xa vcm vcm out nbias ncas pcas vdd 0 ota

* CONTROL
* Each figure is VDS - Vdsat of one device; the ramp's top (offset=0.314) is the worst case
* for the output devices.
.control
set num_threads=1
op
let margin_m1 = (abs(@m.xa.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xa.xm1.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "margin_m1_mv = $&margin_m1"
let margin_m2 = (abs(@m.xa.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xa.xm2.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "margin_m2_mv = $&margin_m2"
let margin_mt1 = (abs(@m.xa.xmt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xa.xmt1.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "margin_mt1_mv = $&margin_mt1"
let margin_m3 = (abs(@m.xa.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa.xm3.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "margin_m3_mv = $&margin_m3"
let margin_m4 = (abs(@m.xa.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa.xm4.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "margin_m4_mv = $&margin_m4"
let margin_m5 = (abs(@m.xa.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa.xm5.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "margin_m5_mv = $&margin_m5"
let margin_m6 = (abs(@m.xa.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa.xm6.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "margin_m6_mv = $&margin_m6"
let margin_m6c = (abs(@m.xa.xm6c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa.xm6c.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "margin_m6c_mv = $&margin_m6c"
let margin_m7 = (abs(@m.xa.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xa.xm7.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "margin_m7_mv = $&margin_m7"
let margin_m8 = (abs(@m.xa.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xa.xm8.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "margin_m8_mv = $&margin_m8"
let margin_m8c = (abs(@m.xa.xm8c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xa.xm8c.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "margin_m8c_mv = $&margin_m8c"
.endc
.end
