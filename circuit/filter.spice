.subckt filter in out vcm vstep vthr iref code0 code1 code2 code3 code4 trial0 trial1 trial2 trial3 trial4 half
+ sleep autozero reset integrate strobe decision vdd vss

xcore in out vcm vstep vthr vthr_held ramp autozero reset integrate nbias nbias_replica ncas pcas vdd vss core
xdac iref code0 code1 code2 code3 code4 trial0 trial1 trial2 trial3 trial4 half sleep nbias nbias_replica ncas pcas
+ vdd vss dac
xcomparator ramp vthr_held strobe decision vdd vss comparator

.ends filter
