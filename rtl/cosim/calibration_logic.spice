* BUILD OUTPUTS
* Written by make: the d_cosim model with the absolute path of the
* Verilated library, and the standard-cell library of the PDK.
.include ../../build/cosim/calibration_logic.inc

.subckt calibration_logic clk rst_n decision recal range pd code0 code1 code2 code3 code4
+ trial0 trial1 trial2 trial3 trial4 half sleep autozero reset integrate strobe busy done vdd vss

* BRIDGES
.model calibration_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model calibration_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

Cclk clk vss 5f            $ estimate: clock pins and wire
Crst_n rst_n vss 5f        $ estimate: synchroniser pin and wire
Cdecision decision vss 5f  $ estimate: flop pin and wire
Crecal recal vss 5f        $ estimate: synchroniser pin and wire
Crange range vss 5f        $ estimate: synchroniser pin and wire
Cpd pd vss 5f              $ estimate: synchroniser pins and wire

Ainputs [clk rst_n decision recal range pd] [clk_d rst_n_d decision_d recal_d range_d pd_d] calibration_in

* LOGIC
* d_cosim hands the first node of each list to the most significant bit of
* the wrapper vector. Use one instance a simulation, because the Verilator
* shim keeps its output history in static storage.
Alogic [clk_d rst_n_d decision_d recal_d range_d pd_d]
+ [code4_d code3_d code2_d code1_d code0_d trial4_d trial3_d trial2_d trial1_d trial0_d
+ half_d sleep_d autozero_d reset_d integrate_d strobe_d busy_d done_d]
+ calibration_rtl

Aoutputs [code4_d code3_d code2_d code1_d code0_d trial4_d trial3_d trial2_d trial1_d trial0_d
+ half_d sleep_d autozero_d reset_d integrate_d strobe_d busy_d done_d]
+ [code4_a code3_a code2_a code1_a code0_a trial4_a trial3_a trial2_a trial1_a trial0_a
+ half_a sleep_a autozero_a reset_a integrate_a strobe_a busy_a done_a]
+ calibration_out

* OUTPUT BUFFERS
* buf_2 from the standard-cell library for real edges and drive
Xcode0 code0_a vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
Xcode1 code1_a vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
Xcode2 code2_a vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
Xcode3 code3_a vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
Xcode4 code4_a vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
Xtrial0 trial0_a vss vss vdd vdd trial0 sky130_fd_sc_hd__buf_2
Xtrial1 trial1_a vss vss vdd vdd trial1 sky130_fd_sc_hd__buf_2
Xtrial2 trial2_a vss vss vdd vdd trial2 sky130_fd_sc_hd__buf_2
Xtrial3 trial3_a vss vss vdd vdd trial3 sky130_fd_sc_hd__buf_2
Xtrial4 trial4_a vss vss vdd vdd trial4 sky130_fd_sc_hd__buf_2
Xhalf half_a vss vss vdd vdd half sky130_fd_sc_hd__buf_2
Xsleep sleep_a vss vss vdd vdd sleep sky130_fd_sc_hd__buf_2
Xautozero autozero_a vss vss vdd vdd autozero sky130_fd_sc_hd__buf_2
Xreset reset_a vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
Xintegrate integrate_a vss vss vdd vdd integrate sky130_fd_sc_hd__buf_2
Xstrobe strobe_a vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
Xbusy busy_a vss vss vdd vdd busy sky130_fd_sc_hd__buf_2
Xdone done_a vss vss vdd vdd done sky130_fd_sc_hd__buf_2

.ends calibration_logic
