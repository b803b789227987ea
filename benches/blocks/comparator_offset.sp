comparator offset, slow ramp on Cr against the threshold on Cv

* INCLUDES
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/core.spice
* The default reltol lets the charge on the ramp node drift by about 0.1 mV over the run and
* makes decisions next to the threshold chatter.
.option reltol=1e-4
.param held=1
.param vthr={vdd/2+0.314}
.param span=10m
.param ramptime=25u

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* PHASES
* One strobe every 250 ns instead of one every 3.25 us keeps the run short. Reset falls 20 ns
* before each strobe and rises 10 ns after it, as it brackets the decision in the core.
Vstrobe strobe vss pulse(0 {vdd} 100n 1n 1n 59n 250n)
Xclkbuf strobe vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Vreset reset vss pulse({vdd} 0 80n 1n 1n 89n 250n)

* THRESHOLD ON CV
* held=1 samples vthr onto Cv with the core's switch. held=0 shorts the switch, which leaves
* vthr on Cv through 1 kOhm during the strobe.
Vthr thrsource vss {vthr}
Rthr thrsource thr 1k
Xthrsample thr inn reset vdd vss vthr_sample
Rbypass thr inn {held > 0.5 ? 1e15 : 1m}
Xcv inn vss cap10p

* RAMP ON CR
* The replica OTA drives the ramp as a current source, and so does this bench. A current of
* 8 nA into 10 pF moves inp by 0.2 mV a strobe, up by 2*span and then back down. A resistive
* source would recharge the node during each decision and keep part of every kickback
* charge. The 1 GOhm resistor to the start level only sets the operating point.
.param slope={2*span/ramptime}
Vstart startlevel vss {vthr-span}
Rstart startlevel inp 1G
Iramp vss inp pwl(0 0 1u 0 {1u+1n} {slope*10p} {1u+ramptime} {slope*10p}
+ {1u+ramptime+1n} {-slope*10p} {1u+2*ramptime} {-slope*10p} {1u+2*ramptime+1n} 0)
Xcr inp vss cap10p

* FINE STEP OVER THE STROBE
* ngspice has no maximum step for one window, so breakpoints every 0.1 ns over the first
* 10 ns of each strobe hold the step there. The rest of the run steps at up to 5 ns, which
* reads the same offset as 1 ns in under three quarters of the time.
Vgrid grid vss pwl(0 0 100n 0 100.1n 0 100.2n 0 100.3n 0 100.4n 0 100.5n 0 100.6n 0 100.7n 0
+ 100.8n 0 100.9n 0 101n 0 101.1n 0 101.2n 0 101.3n 0 101.4n 0 101.5n 0 101.6n 0 101.7n 0
+ 101.8n 0 101.9n 0 102n 0 102.1n 0 102.2n 0 102.3n 0 102.4n 0 102.5n 0 102.6n 0 102.7n 0
+ 102.8n 0 102.9n 0 103n 0 103.1n 0 103.2n 0 103.3n 0 103.4n 0 103.5n 0 103.6n 0 103.7n 0
+ 103.8n 0 103.9n 0 104n 0 104.1n 0 104.2n 0 104.3n 0 104.4n 0 104.5n 0 104.6n 0 104.7n 0
+ 104.8n 0 104.9n 0 105n 0 105.1n 0 105.2n 0 105.3n 0 105.4n 0 105.5n 0 105.6n 0 105.7n 0
+ 105.8n 0 105.9n 0 106n 0 106.1n 0 106.2n 0 106.3n 0 106.4n 0 106.5n 0 106.6n 0 106.7n 0
+ 106.8n 0 106.9n 0 107n 0 107.1n 0 107.2n 0 107.3n 0 107.4n 0 107.5n 0 107.6n 0 107.7n 0
+ 107.8n 0 107.9n 0 108n 0 108.1n 0 108.2n 0 108.3n 0 108.4n 0 108.5n 0 108.6n 0 108.7n 0
+ 108.8n 0 108.9n 0 109n 0 109.1n 0 109.2n 0 109.3n 0 109.4n 0 109.5n 0 109.6n 0 109.7n 0
+ 109.8n 0 109.9n 0 110n 0 250n 0) r=0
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
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(strobe) v(decision) v(inp) v(inn)
tran 1n 51u 0 5n
wrdata comparator_offset.dat v(strobe) v(decision) v(inp) v(inn)
.endc

.end
