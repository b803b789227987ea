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
* Strong inversion (gm/ID about 7.5) buys matching at a fixed mirror pole. Their VSG at ss_cold
* leaves the pair 57 mV of VDS margin at code 16, the highest code the search tries there.
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ sigma(K) about 1.4 %; mirror pole 15 to 37 MHz
xm4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matched to xm3
xm5 d5 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ K = 1 copy of xm4
xm6 d6 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ K = 1 copy of xm3
xm6c out pcas d6 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode; wide, so xm6 and xm6c both fit under the ramp's top at ss_hot

* NMOS MIRROR
xm7 d5 d5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58      $ low W/L keeps its gm and noise low; L=7 for flicker
xm8 d8 d5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=7 ad=0.435 as=0.435 pd=3.58 ps=3.58      $ matched to xm7
xm8c out ncas d8 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ cascode, low Vdsat

.ends ota
