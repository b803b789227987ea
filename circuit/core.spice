.subckt core in out vcm step vthr ramp autozero reset integrate nbias nbias_replica ncas pcas vdd vss

xbiquad in out vcm nbias ncas pcas vdd vss biquad
xreplica step vcm ramp autozero reset integrate nbias_replica ncas pcas vdd vss replica

* CV, 17 TILES
* Equal to Cr, so the comparator's kickback is common mode.
xcv_0 vthr vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17  $ Cv = Cr
xcv_1 vthr vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_2 vthr vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_3 vthr vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_4 vthr vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_5 vthr vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_6 vthr vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_7 vthr vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_8 vthr vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_9 vthr vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_10 vthr vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_11 vthr vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_12 vthr vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_13 vthr vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_14 vthr vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_15 vthr vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcv_16 vthr vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

.ends core
