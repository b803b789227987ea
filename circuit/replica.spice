.subckt replica step vcm ramp autozero reset integrate nbias ncas pcas vdd vss

* PHASE INVERTERS
xia autozero_n autozero vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib autozero_n autozero vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xir reset_n reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xis reset_n reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xii integrate_n integrate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xij integrate_n integrate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT SELECT
* The switches at vcm sit in isolated p-wells with the body on the driven side, so body effect
* can't turn them off at ss_cold.
xsv drive integrate_n vcm vcm sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives a gate only
xss drive integrate step step sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to xsv

* INTEGRATOR
xota drive hold out nbias ncas pcas vdd vss ota

* AUTO-ZERO
* Cr stays off this loop, so it settles with tau = Ch/gm, about 20 ns.
xsa hold autozero out out sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ small: its charge lands on Ch
xsd hold autozero_n hold out sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-size dummy takes back the charge of xsa
xch0 hold vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17  $ Ch, two tiles: 1.2 pF keeps the injection residue under 0.1 mV
xch1 hold vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* RAMP CAPACITOR
* The ramp ends 0.3 V above vcm, where an nfet alone is off at ss_cold, so the join is a
* transmission gate.
xsj ramp reset_n out out sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ joins Cr to the output
xsk ramp reset out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ carries the top of the ramp
xsr ramp reset vcm vcm sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ clears Cr within the reset phase at ss_cold
xcr_0 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17  $ Cr = C = sqrt(C1*C2), 17 tiles
xcr_1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcr_2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcr_3 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcr_4 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcr_5 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcr_6 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcr_7 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcr_8 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcr_9 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcr_10 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcr_11 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcr_12 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcr_13 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcr_14 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcr_15 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcr_16 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* WIRE LOAD ESTIMATES
cw_out out vss 10f    $ estimate
cw_hold hold vss 5f   $ estimate
cw_ramp ramp vss 20f  $ estimate, includes the comparator's route

.ends replica
