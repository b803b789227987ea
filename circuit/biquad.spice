.subckt biquad in out vcm nbias ncas pcas vdd vss
xloop in out vcm v1 v1 out nbias ncas pcas vdd vss biquad_loop
.ends biquad

* The loops of OTA3 and OTA4 close outside this level, so a stability bench can break them.
.subckt biquad_loop in out vcm v1 ota3_in ota4_in nbias ncas pcas vdd vss

* INTEGRATORS
* sqrt(C1*C2) = 17.03 tiles = Cr, so the replica sets omega0 = gm/C.
xota1 in vcm v1 nbias ncas pcas vdd vss ota
xota2 vcm out v1 nbias ncas pcas vdd vss ota
xota3 ota3_in vcm out nbias ncas pcas vdd vss ota
xota4 vcm ota4_in out nbias ncas pcas vdd vss ota  $ damping, the same unit cell

* C1, 29 TILES
xc1_0 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17  $ 0.59 pF tiles; C1 larger than sqrt(2)*C keeps v1 below out
xc1_1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_2 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_3 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_4 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_5 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_6 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_7 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_8 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_9 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_10 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_11 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_12 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_13 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_14 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_15 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_16 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_17 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_18 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_19 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_20 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_21 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_22 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_23 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_24 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_25 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_26 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_27 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc1_28 v1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* C2, 12 TILES
xc2_0 out vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17  $ sqrt(C2/C1) = 0.643 offsets the Q rise from the OTAs' lag and the node parasitics
xc2_1 out vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc2_2 out vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc2_3 out vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc2_4 out vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc2_5 out vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc2_6 out vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc2_7 out vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc2_8 out vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc2_9 out vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc2_10 out vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xc2_11 out vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

.ends biquad_loop
