.subckt core in out vcm step vthr vthr_held ramp autozero reset integrate nbias nbias_replica ncas pcas vdd vss

xbiquad in out vcm nbias ncas pcas vdd vss biquad
xreplica step vcm ramp autozero reset integrate nbias_replica ncas pcas vdd vss replica

* THRESHOLD SAMPLE
* Cv holds vthr from the fall of reset until after the strobe, so the kickback stays on Cv
* as it stays on Cr instead of recovering through the bench's 1 kOhm.
xvthr_sample vthr vthr_held reset vdd vss vthr_sample

* CV, 17 TILES
* Equal to Cr, so the comparator's kickback is common mode.
xcv_0 vthr_held vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17  $ Cv = Cr
xcv_1 vthr_held vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_2 vthr_held vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_3 vthr_held vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_4 vthr_held vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_5 vthr_held vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_6 vthr_held vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_7 vthr_held vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_8 vthr_held vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_9 vthr_held vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_10 vthr_held vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_11 vthr_held vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_12 vthr_held vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_13 vthr_held vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_14 vthr_held vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_15 vthr_held vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_16 vthr_held vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

.ends core

.subckt vthr_sample vthr vthr_held reset vdd vss

* RESET INVERTER
xinvp reset_n reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ drives two small gates only
xinvn reset_n reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SWITCH
* vthr sits about 0.3 V above vcm, where an nfet is nearly off at ss_cold, so a pfet passes it.
xswitch vthr reset_n vthr_held vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ settles Cv within the reset phase at ss_cold
xdummy vthr_held reset vthr_held vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy takes back the switch's charge

.ends vthr_sample
