* An OTA tail unit as the core draws it, for benches that load a DAC line as the OTAs do.
.subckt tail_unit drain gate vss
x1 drain gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
x2 drain gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends tail_unit
