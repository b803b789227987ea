.subckt replica step vcm ramp autozero reset integrate nbias ncas pcas vdd vss
xloop step vcm ramp autozero reset integrate hold hold nbias ncas pcas vdd vss replica_loop
.ends replica

* The auto-zero loop closes at the OTA's inverting input outside this level, so a stability
* bench can break it.
.subckt replica_loop step vcm ramp autozero reset integrate hold ota_inn nbias ncas pcas vdd vss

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
xota drive ota_inn out nbias ncas pcas vdd vss ota

* AUTO-ZERO
* Both bodies sit on hold, the lowest node once the ramp rises, so no junction on hold is
* forward-biased while integrating. Cr stays off this loop, so it settles with tau = Ch/gm.
xsa hold autozero out hold sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ small: its charge lands on Ch
xsd hold autozero_n hold hold sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ sized in simulation to cancel xsa's charge on hold

* CH, 8 TILES
* 4.7 pF holds the step's coupling through xm2's Cgs to about 0.5 mV and lowers the auto-zero
* loop's crossing for 75 deg of margin.
xch_0 hold vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17  $ Ch
xch_1 hold vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xch_2 hold vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xch_3 hold vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xch_4 hold vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xch_5 hold vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xch_6 hold vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xch_7 hold vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* RAMP CAPACITOR
* The ramp ends 0.3 V above vcm, where an nfet alone is off at ss_cold, so the join is a
* transmission gate.
xsj ramp reset_n out out sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ joins Cr to the output
xsk ramp reset out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ carries the top of the ramp
xsr ramp reset vcm vcm sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ clears Cr within the reset phase at ss_cold
xcr_0 ramp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17  $ Cr, 17 tiles: with the extracted wiring the search lands near code 11 at tt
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

.ends replica_loop
