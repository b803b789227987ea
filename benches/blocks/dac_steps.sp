dac steps

.include benches/tail_unit.spice

* CODE
.param range=0
.param code=0
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)} b4={floor(code/16)}

* SUPPLIES AND REFERENCE
* iref has a source of its own, so the vdd current in sleep is the DAC's alone. The trial code
* differs from the code, so each line shows that it follows its own bits.
.param trial={31-code}
.param t0={trial - 2*floor(trial/2)} t1={floor(trial/2) - 2*floor(trial/4)} t2={floor(trial/4) - 2*floor(trial/8)}
.param t3={floor(trial/8) - 2*floor(trial/16)} t4={floor(trial/16)}
vdd vdd 0 {vdd}
vreference reference 0 {vdd}
iref reference iref 10u
riref iref 0 10meg
vc0 code0 0 {b0*vdd}
vc1 code1 0 {b1*vdd}
vc2 code2 0 {b2*vdd}
vc3 code3 0 {b3*vdd}
vc4 code4 0 {b4*vdd}
vt0 trial0 0 {t0*vdd}
vt1 trial1 0 {t1*vdd}
vt2 trial2 0 {t2*vdd}
vt3 trial3 0 {t3*vdd}
vt4 trial4 0 {t4*vdd}
vhalf half 0 {range*vdd}  $ range 1: every DAC current at 2/5
vsleep sleep 0 pwl(0 0 1u 0 1.001u {vdd})

* DUT
xdac iref code0 code1 code2 code3 code4 trial0 trial1 trial2 trial3 trial4 half sleep nbias nbias_replica ncas pcas vdd 0 dac

* TAIL COPIES, DRAIN AT A TYPICAL 0.15 V
vpf tf 0 0.15
vpr tr 0 0.15
xtf1 tf nbias 0 tail_unit
xtf2 tf nbias 0 tail_unit
xtf3 tf nbias 0 tail_unit
xtf4 tf nbias 0 tail_unit
xtr1 tr nbias_replica 0 tail_unit
xtr2 tr nbias_replica 0 tail_unit
xtr3 tr nbias_replica 0 tail_unit
xtr4 tr nbias_replica 0 tail_unit

* CONTROL
* Awake from the operating point; the sleep currents from a transient, because a failed
* operating point would silently turn into a transient one.
.control
set num_threads=1
op
let filter_ua = -i(vpf)*1e6
let replica_ua = -i(vpr)*1e6
let filter_units = filter_ua/0.4
let replica_units = replica_ua/0.4
let dummy_filter_mv = (v(xdac.dummy_filter) - v(nbias))*1000
let dummy_replica_mv = (v(xdac.dummy_replica) - v(nbias_replica))*1000
echo "filter_ua = $&filter_ua"
echo "replica_ua = $&replica_ua"
echo "filter_units = $&filter_units"
echo "replica_units = $&replica_units"
echo "dummy_filter_mv = $&dummy_filter_mv"
echo "dummy_replica_mv = $&dummy_replica_mv"
echo "pcas_v = $&v(pcas)"
echo "ncas_v = $&v(ncas)"
echo "pref_v = $&v(xdac.pref)"
tran 10n 4u
meas tran supply_a avg i(vdd) from=3u to=4u
meas tran filter_a avg i(vpf) from=3u to=4u
meas tran replica_a avg i(vpr) from=3u to=4u
let sleep_supply_na = -supply_a*1e9
let sleep_filter_na = -filter_a*1e9
let sleep_replica_na = -replica_a*1e9
echo "sleep_supply_na = $&sleep_supply_na"
echo "sleep_filter_na = $&sleep_filter_na"
echo "sleep_replica_na = $&sleep_replica_na"
.endc
.end
