supply divider at the corner's vdd
.param ratio=0.5
v1 a 0 {vdd}
r1 a b {1k*(1-ratio)/ratio}
x1 b 0 load
x2 b 0 nothing
.control
set num_threads=1
op
let half = v(b)
echo "half = $&half"
.endc
.end
