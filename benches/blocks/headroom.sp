headroom of the ota stack in the biquad and in the replica

* CODE, SWING AND RAMP LEVELS
.param range=0
.param code=31
.param swing=0.03
.param ramp_top=0.314
.param step=0.025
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

* BIQUAD CELLS AT THE TOP AND BOTTOM OF THE SWING
* Inputs and output move together, so the pair and the PMOS output see the top and the tail
* and the NMOS output see the bottom.
vhigh high 0 {vdd/2 + swing}
vlow low 0 {vdd/2 - swing}
xhigh high high high nbias ncas pcas vdd 0 ota
xlow low low low nbias ncas pcas vdd 0 ota

* REPLICA AT THE START AND THE TOP OF THE RAMP
* Only the ramp below vthr has to be linear, so the top is vcm plus the 314 mV threshold.
vdrive drive 0 {vdd/2 + step}
vstart start 0 {vdd/2}
vtop top 0 {vdd/2 + ramp_top}
xstart drive vcm start nbias_replica ncas pcas vdd 0 ota
xtop drive vcm top nbias_replica ncas pcas vdd 0 ota

* CONTROL
* Each figure is VDS - Vdsat in mV, the worst of the four cells for a device and the worst of
* the devices for a cell.
.control
set num_threads=1
op
let worst = 1e6
foreach cell xhigh xlow xstart xtop
  let worst_$cell = 1e6
end
* ngspice takes a dot or a bracket after a variable as part of its name, so the device paths
* are joined through $dot and the model fields sit in variables of their own.
set dot = .
set suffix = _mv
set drain = msky130_fd_pr__nfet_01v8[vds]
set saturation = msky130_fd_pr__nfet_01v8[vdsat]
foreach device xm1 xm2 xmt1 xmt2 xmt3 xmt4 xm7 xm8 xm8c
  let device_worst = 1e6
  foreach cell xhigh xlow xstart xtop
    let margin = (abs(@m$dot$cell$dot$device$dot$drain) - abs(@m$dot$cell$dot$device$dot$saturation))*1000
    let device_worst = min(device_worst, margin)
    let worst_$cell = min(worst_$cell, margin)
  end
  let worst = min(worst, device_worst)
  echo "margin_$device$suffix = $&device_worst"
end

set drain = msky130_fd_pr__pfet_01v8[vds]
set saturation = msky130_fd_pr__pfet_01v8[vdsat]
foreach device xm3 xm4 xm5 xm6 xm6c
  let device_worst = 1e6
  foreach cell xhigh xlow xstart xtop
    let margin = (abs(@m$dot$cell$dot$device$dot$drain) - abs(@m$dot$cell$dot$device$dot$saturation))*1000
    let device_worst = min(device_worst, margin)
    let worst_$cell = min(worst_$cell, margin)
  end
  let worst = min(worst, device_worst)
  echo "margin_$device$suffix = $&device_worst"
end

echo "biquad_high_mv = $&worst_xhigh"
echo "biquad_low_mv = $&worst_xlow"
echo "replica_start_mv = $&worst_xstart"
echo "replica_top_mv = $&worst_xtop"
echo "worst_margin_mv = $&worst"
.endc
.end
