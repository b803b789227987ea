comparator delay, clk edge to decision with 1 mV overdrive

* INCLUDES
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vthr={vdd/2+0.314}
.param overdrive=1m
.param vlow={vthr-overdrive}
.param vhigh={vthr+overdrive}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK
* Strobes rise at 100 ns + k*500 ns and stay high for 250 ns like the logic strobe.
Vstrobe strobe vss pulse(0 {vdd} 100n 1n 1n 249n 500n)
Xclkbuf strobe vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* THRESHOLD INPUT
Vthr thrsource vss {vthr}
Rthr thrsource inn 1k
Xcv inn vss cap10p

* RAMP INPUT
* The overdrive sign alternates from strobe to strobe (-, +, -, +, -), so every strobe after
* the first moves the decision. Each step comes 200 ns before its strobe and settles through
* 1 kOhm into 10 pF, a 10 ns time constant.
Vramp rampsource vss pwl(0 {vlow} 400n {vlow} 401n {vhigh} 900n {vhigh} 901n {vlow}
+ 1400n {vlow} 1401n {vhigh} 1900n {vhigh} 1901n {vlow})
Rramp rampsource inp 1k
Xcramp inp vss cap10p

* DUT
Xdut inp inn clk decision vdd vss comparator
* estimated wire to the logic
Cwdecision decision vss 5f
Adecision [decision] [decision_logic] decision_bridge
.model decision_bridge adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})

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
save v(strobe) v(clk) v(decision) v(inp) v(inn)
tran 100p 2500n 0 100p
wrdata comparator_delay.dat v(strobe) v(clk) v(decision) v(inp) v(inn)
.endc

.end
