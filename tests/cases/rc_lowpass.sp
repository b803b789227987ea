RC low-pass reference for the wrdata reader tests
* Generates rc_lowpass_ac.txt, rc_lowpass_noise.txt and rc_lowpass_tran.txt in the
* working folder; tests/test_measure.py runs it in a temporary folder.

* SOURCE
V1 in 0 dc 0 ac 1 pulse(0 1 10n 1n 1n 2u 4u)

* DUT
R1 in out 1k $ source impedance of the benches
C1 out 0 159.155p $ pole at 1 MHz with R1

* CONTROL
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1e4 1e8
wrdata rc_lowpass_ac.txt v(out) v(in)
noise v(out) V1 dec 20 1e3 1e8
setplot noise1
wrdata rc_lowpass_noise.txt onoise_spectrum
tran 2n 1u
wrdata rc_lowpass_tran.txt v(out) v(in)
.endc

.end
