comparator decision at 1 mV against the largest time step

* INCLUDES
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/core.spice
.param overdrive=1m
.param grid_at=250n
.param vthr={vdd/2+0.314}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* PHASES
* Both inputs are sampled while reset is high and held from 200 ns. The strobe rises at 250 ns.
Vreset reset vss pwl(0 {vdd} 200n {vdd} 201n 0)
Vstrobe strobe vss pwl(0 0 250n 0 251n {vdd})
Xclkbuf strobe vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* THRESHOLD ON CV
Vthr thrsource vss {vthr}
Rthr thrsource thr 1k
Xthrsample thr inn reset vdd vss vthr_sample
Xcv inn vss cap10p

* RAMP ON CR
* The ramp is held on Cr by a copy of the same switch, so the two inputs differ by the
* overdrive alone and both are left floating during the decision.
Vramp rampsource vss {vthr+overdrive}
Rramp rampsource ramptrack 1k
Xrampsample ramptrack inp reset vdd vss vthr_sample
Xcr inp vss cap10p

* FINE STEP OVER THE STROBE
* ngspice has no maximum step for one window, so breakpoints every 0.1 ns over the first
* 10 ns of the strobe hold the step there. The rest of the run keeps the step of the tran line.
* grid_at past the stop time removes them.
Vgrid grid vss pwl(0 0 {grid_at} 0 {grid_at+0.1n} 0 {grid_at+0.2n} 0 {grid_at+0.3n} 0
+ {grid_at+0.4n} 0 {grid_at+0.5n} 0 {grid_at+0.6n} 0 {grid_at+0.7n} 0 {grid_at+0.8n} 0
+ {grid_at+0.9n} 0 {grid_at+1n} 0 {grid_at+1.1n} 0 {grid_at+1.2n} 0 {grid_at+1.3n} 0
+ {grid_at+1.4n} 0 {grid_at+1.5n} 0 {grid_at+1.6n} 0 {grid_at+1.7n} 0 {grid_at+1.8n} 0
+ {grid_at+1.9n} 0 {grid_at+2n} 0 {grid_at+2.1n} 0 {grid_at+2.2n} 0 {grid_at+2.3n} 0
+ {grid_at+2.4n} 0 {grid_at+2.5n} 0 {grid_at+2.6n} 0 {grid_at+2.7n} 0 {grid_at+2.8n} 0
+ {grid_at+2.9n} 0 {grid_at+3n} 0 {grid_at+3.1n} 0 {grid_at+3.2n} 0 {grid_at+3.3n} 0
+ {grid_at+3.4n} 0 {grid_at+3.5n} 0 {grid_at+3.6n} 0 {grid_at+3.7n} 0 {grid_at+3.8n} 0
+ {grid_at+3.9n} 0 {grid_at+4n} 0 {grid_at+4.1n} 0 {grid_at+4.2n} 0 {grid_at+4.3n} 0
+ {grid_at+4.4n} 0 {grid_at+4.5n} 0 {grid_at+4.6n} 0 {grid_at+4.7n} 0 {grid_at+4.8n} 0
+ {grid_at+4.9n} 0 {grid_at+5n} 0 {grid_at+5.1n} 0 {grid_at+5.2n} 0 {grid_at+5.3n} 0
+ {grid_at+5.4n} 0 {grid_at+5.5n} 0 {grid_at+5.6n} 0 {grid_at+5.7n} 0 {grid_at+5.8n} 0
+ {grid_at+5.9n} 0 {grid_at+6n} 0 {grid_at+6.1n} 0 {grid_at+6.2n} 0 {grid_at+6.3n} 0
+ {grid_at+6.4n} 0 {grid_at+6.5n} 0 {grid_at+6.6n} 0 {grid_at+6.7n} 0 {grid_at+6.8n} 0
+ {grid_at+6.9n} 0 {grid_at+7n} 0 {grid_at+7.1n} 0 {grid_at+7.2n} 0 {grid_at+7.3n} 0
+ {grid_at+7.4n} 0 {grid_at+7.5n} 0 {grid_at+7.6n} 0 {grid_at+7.7n} 0 {grid_at+7.8n} 0
+ {grid_at+7.9n} 0 {grid_at+8n} 0 {grid_at+8.1n} 0 {grid_at+8.2n} 0 {grid_at+8.3n} 0
+ {grid_at+8.4n} 0 {grid_at+8.5n} 0 {grid_at+8.6n} 0 {grid_at+8.7n} 0 {grid_at+8.8n} 0
+ {grid_at+8.9n} 0 {grid_at+9n} 0 {grid_at+9.1n} 0 {grid_at+9.2n} 0 {grid_at+9.3n} 0
+ {grid_at+9.4n} 0 {grid_at+9.5n} 0 {grid_at+9.6n} 0 {grid_at+9.7n} 0 {grid_at+9.8n} 0
+ {grid_at+9.9n} 0 {grid_at+10n} 0)
Rgrid grid vss 1k

* DUT
Xdut inp inn clk decision vdd vss comparator
Cwdecision decision vss 5f  $ estimated wire to the logic

* 10 PF MIM CAPACITOR
.subckt cap10p top bottom
X1 top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17
X2 top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17
X3 top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17
X4 top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17
X5 top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17
X6 top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17
X7 top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17
X8 top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17
X9 top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17
X10 top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17
X11 top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17
X12 top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17
X13 top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17
X14 top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17
X15 top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17
X16 top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17
X17 top bottom sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ends cap10p

* CONTROL
* The same decision twice, with the largest step at 2 ns and at 0.05 ns outside the strobe.
.control
set num_threads=1
set numdgt=6
save v(inp) v(inn) v(decision) v(vdd) v(xdut.outl) v(xdut.outr)
tran 2n 300n 0 2n
meas tran ramp find v(inp) at=249n
meas tran threshold find v(inn) at=249n
meas tran level find v(decision) at=299n
meas tran supply find v(vdd) at=299n
meas tran left find v(xdut.outl) at=280n
meas tran right find v(xdut.outr) at=280n
let difference_mv = (ramp - threshold)*1000
let split = abs(left - right)/supply
echo "difference_coarse_mv = $&difference_mv"
echo "split_coarse = $&split"
if level > supply/2
  echo "decision_coarse = 1"
else
  echo "decision_coarse = 0"
end
tran 0.05n 300n 0 0.05n
meas tran ramp find v(inp) at=249n
meas tran threshold find v(inn) at=249n
meas tran level find v(decision) at=299n
meas tran supply find v(vdd) at=299n
meas tran left find v(xdut.outl) at=280n
meas tran right find v(xdut.outr) at=280n
let difference_mv = (ramp - threshold)*1000
let split = abs(left - right)/supply
echo "difference_fine_mv = $&difference_mv"
echo "split_fine = $&split"
if level > supply/2
  echo "decision_fine = 1"
else
  echo "decision_fine = 0"
end
.endc
.end
