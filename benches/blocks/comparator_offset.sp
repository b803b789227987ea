comparator offset, slow ramp on inp against a fixed threshold on inn

* KIT
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuit/comparator.spice
.temp 27
.option seed=1
* The default reltol lets the charge on the ramp node drift by about 0.1 mV over the run and
* makes decisions next to the threshold chatter.
.option reltol=1e-4

.param vsupply=1.8
.param vthr={vsupply/2+0.314}
.param span=10m
.param ramptime=50u

* SUPPLIES
Vdd vdd 0 {vsupply}
Vss vss 0 0

* CLOCK
* One strobe every 250 ns instead of one every 3.25 us keeps the run short. The strobe
* stays high for half the period, which is still far longer than a decision.
Vstrobe strobe vss pulse(0 {vsupply} 100n 1n 1n 124n 250n)
Xclkbuf strobe vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* THRESHOLD INPUT
Vthr thrsource vss {vthr}
Rthr thrsource inn 1k
Xcv inn vss cap10p

* RAMP INPUT
* The replica OTA drives the ramp as a current source, and so does this bench. A current of
* 4 nA into 10 pF moves inp by 0.1 mV a strobe, up by 2*span and then back down. A resistive
* source would recharge the node during each decision and keep part of every kickback
* charge. The 1 GOhm resistor to the start level only sets the operating point.
.param slope={2*span/ramptime}
Vstart startlevel vss {vthr-span}
Rstart startlevel inp 1G
Iramp vss inp pwl(0 0 1u 0 {1u+1n} {slope*10p} {1u+ramptime} {slope*10p}
+ {1u+ramptime+1n} {-slope*10p} {1u+2*ramptime} {-slope*10p} {1u+2*ramptime+1n} 0)
Xcramp inp vss cap10p

* DUT
Xdut inp inn clk decision vdd vss comparator
* estimated wire to the logic
Cwdecision decision vss 5f
Adecision [decision] [decision_logic] decision_bridge
.model decision_bridge adc_bridge(in_low={0.3*vsupply} in_high={0.7*vsupply})

* 10 PF MIM CAPACITOR
* 17 tiles of 17 um by 17 um, 0.59 pF each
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
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(strobe) v(decision) v(inp) v(inn)
tran 1n 101u
wrdata comparator_offset.dat v(strobe) v(decision) v(inp) v(inn)
.endc

.end
