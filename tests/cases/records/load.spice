.subckt load node vss
r1 node vss 1k
.ends load
