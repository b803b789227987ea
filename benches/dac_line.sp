dac filter line at every code of both ranges

.include benches/tail_unit.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vreference reference 0 {vdd}
iref reference iref 10u
riref iref 0 10meg
vsleep sleep 0 0

* CODE
* The trial code runs the other way, so the replica line moves while the filter line is read.
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vt0 trial0 0 {vdd}
vt1 trial1 0 {vdd}
vt2 trial2 0 {vdd}
vt3 trial3 0 {vdd}
vt4 trial4 0 {vdd}
vhalf half 0 0
.csparam supply={vdd}

* DUT
xdac iref code0 code1 code2 code3 code4 trial0 trial1 trial2 trial3 trial4 half sleep nbias nbias_replica ncas pcas vdd 0 dac

* OTA TAILS
* Four tail units on each line, as one OTA's tail, with the drain where the pair's source sits.
vtail tail 0 0.3
vtailr tailr 0 0.3
xt1 tail nbias 0 tail_unit
xt2 tail nbias 0 tail_unit
xt3 tail nbias 0 tail_unit
xt4 tail nbias 0 tail_unit
xr1 tailr nbias_replica 0 tail_unit
xr2 tailr nbias_replica 0 tail_unit
xr3 tailr nbias_replica 0 tail_unit
xr4 tailr nbias_replica 0 tail_unit

* CONTROL
* One operating point a code; dac_line.py reads the table and prints the steps.
.control
set num_threads=1
set numdgt=10
echo "range code tail_ua" > dac_line.dat
let range = 0
while range < 2
  alter vhalf dc = range*supply
  let code = 0
  while code < 32
    alter vc0 dc = supply*(code - 2*floor(code/2))
    alter vc1 dc = supply*(floor(code/2) - 2*floor(code/4))
    alter vc2 dc = supply*(floor(code/4) - 2*floor(code/8))
    alter vc3 dc = supply*(floor(code/8) - 2*floor(code/16))
    alter vc4 dc = supply*floor(code/16)
    alter vt0 dc = supply*(1 - code + 2*floor(code/2))
    alter vt1 dc = supply*(1 - floor(code/2) + 2*floor(code/4))
    alter vt2 dc = supply*(1 - floor(code/4) + 2*floor(code/8))
    alter vt3 dc = supply*(1 - floor(code/8) + 2*floor(code/16))
    alter vt4 dc = supply*(1 - floor(code/16))
    op
    let tail_ua = -i(vtail)*1e6
    echo "$&range $&code $&tail_ua" >> dac_line.dat
    let code = code + 1
  end
  let range = range + 1
end
.endc
.end
