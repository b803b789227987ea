* Ideal filter with known parameters, in the extracted core's node names
* gm = 40u*(1 + code/16) S at every OTA, poles 10, 8, 12 and 12 MHz, C1 = 17.5 pF,
* C2 = 7.5 pF plus the bench's load, Cr = 10 pF, 20 nS at v1 and out, the replica at
* 0.97 times the OTAs' gm at code - 0.75 with their mean pole, 10 MHz

.subckt sky130_fd_pr__cap_mim_m3_1 top bottom w=1 l=1
c0 top bottom {2e-15*w*l}
.ends sky130_fd_pr__cap_mim_m3_1

.subckt filter in out vcm vstep vthr iref code0 code1 code2 code3 code4 trial0 trial1 trial2 trial3
+ trial4 half sleep autozero reset integrate strobe decision vdd vss
bcode code 0 v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4))/v(vdd)
xcore in out vcm vstep ramp code reset integrate vdd vss core
.ends filter

.subckt ota inp inn out code vss pole=1meg
ginput vss lag inp inn 1
rlag lag vss 1
clag lag vss {1/(2*3.14159265358979*pole)}
bout vss out i = 40u*(1 + v(code)/16)*v(lag)
.ends ota

.subckt core in out vcm step ramp code reset integrate vdd vss
xota1 in vcm xbiquad_v1 code vss ota pole=10meg
xota2 vcm out xbiquad_v1 code vss ota pole=8meg
xota3 xbiquad_v1 vcm out code vss ota pole=12meg
xota4 vcm out out code vss ota pole=12meg
c1 xbiquad_v1 vss 17.5p
c2 out vss 7.5p
r1 xbiquad_v1 vcm 50meg
r2 out vcm 50meg

* REPLICA
bdrive drive vss v = (v(step) - v(vcm))*v(integrate)/v(vdd)
bcode_replica code_replica vss v = v(code) - 0.75
xreplica drive vss ramp code_replica vss ota_replica
cr ramp vss 10p
breset ramp vcm i = 1m*(v(ramp) - v(vcm))*v(reset)/v(vdd)
rleak ramp vcm 100meg  $ gr = g1 / 2
.ends core

.subckt ota_replica inp inn out code vss
ginput vss lag inp inn 1
rlag lag vss 1
clag lag vss {1/(2*3.14159265358979*10meg)}
bout vss out i = 0.97*40u*(1 + v(code)/16)*v(lag)
.ends ota_replica
