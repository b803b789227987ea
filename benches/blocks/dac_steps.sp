dac steps

* CODE
.param code=0
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)} b4={floor(code/16)}

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 10u
riref iref 0 10meg
vc0 code0 0 {b0*vdd}
vc1 code1 0 {b1*vdd}
vc2 code2 0 {b2*vdd}
vc3 code3 0 {b3*vdd}
vc4 code4 0 {b4*vdd}

* DUT
xdac iref code0 code1 code2 code3 code4 code0 code1 code2 code3 code4 0 nbias nbias_replica ncas pcas vdd 0 dac

* TAIL COPIES, DRAIN AT A TYPICAL 0.15 V
vpf tf 0 0.15
vpr tr 0 0.15
xtf1 tf nbias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtf2 tf nbias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtf3 tf nbias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtf4 tf nbias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtr1 tr nbias_replica 0 0 sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtr2 tr nbias_replica 0 0 sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtr3 tr nbias_replica 0 0 sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtr4 tr nbias_replica 0 0 sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* CONTROL
.control
set num_threads=1
op
let filter_ua = -i(vpf)*1e6
let replica_ua = -i(vpr)*1e6
let units = filter_ua/0.4
let half = (filter_ua - replica_ua)/0.4
echo "filter_ua = $&filter_ua"
echo "replica_ua = $&replica_ua"
echo "filter_units = $&units"
echo "replica_short_units = $&half"
echo "pcas_v = $&v(pcas)"
echo "ncas_v = $&v(ncas)"
echo "pref_v = $&v(xdac.pref)"
.endc
.end
