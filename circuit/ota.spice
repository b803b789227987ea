* Current-mirror OTA, K = 1, NMOS pair, cascoded output

.subckt ota inp inn out nbias ncas pcas vdd vss

* INPUT PAIR
* Each pair device sits in its own isolated p-well with its body at the tail, so no body effect
* eats the tail's headroom at ss_cold (vcm = 0.85 V).
xm1 d1 inp tail tail sky130_fd_pr__nfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ gm/ID 12 to 18 over the corners; L=3 for flicker noise
xm2 d2 inn tail tail sky130_fd_pr__nfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ matched to xm1

* TAIL
* Four units, each a copy of the DAC's bias diode unit.
xmt1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ W/L 24 in all keeps Vdsat near 0.1 V at ss_hot
xmt2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xmt3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
xmt4 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit

* PMOS LOADS AND MIRRORS
* Strong inversion (gm/ID about 7.5) buys matching at a fixed mirror pole. VSG reaches 1.42 V
* at ss_cold and code 31, where the pair still keeps 56 mV of VDS margin.
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ sigma(K) about 1.4 %; mirror pole 15 to 37 MHz
xm4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matched to xm3
xm5 d5 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ K = 1 copy of xm4
xm6 d6 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ K = 1 copy of xm3
xm6c out pcas d6 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, low Vdsat

* NMOS MIRROR
xm7 d5 d5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ strong inversion; L=4 for matching and flicker
xm8 d8 d5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ matched to xm7
xm8c out ncas d8 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ cascode, low Vdsat

* WIRE LOAD ESTIMATES
cw_out out vss 10f  $ estimate
cw_d1 d1 vss 5f     $ estimate
cw_d2 d2 vss 5f     $ estimate
cw_d5 d5 vss 5f     $ estimate

.ends ota
