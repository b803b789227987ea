Calibration logic smoke test

* SUPPLIES
.param vdd=1.8
.param target=21
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../rtl/cosim/calibration_logic.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK, RESET, RECAL, RANGE AND POWER-DOWN
* The first clock edge comes at 125 ns, so the reset state is seen before it.
* rst_n is released at 1.1 us, pulled low mid-search at 7.6 us and released
* again at 8.1 us. recal rises at 26.1 us, after done, and pd is high from
* 44.1 to 46.1 us, after the recal's search. range rises at 54.1 us, after
* the wake.
Vclk clk_src 0 PULSE(0 {vdd} 125n 1n 1n 124n 250n)
Rclk clk_src clk 1k
Vrst rst_src 0 PWL(0 0 1.1u 0 1.101u {vdd} 7.6u {vdd} 7.601u 0 8.1u 0 8.101u {vdd})
Rrst rst_src rst_n 1k
Vrecal recal_src 0 PWL(0 0 26.1u 0 26.101u {vdd})
Rrecal recal_src recal 1k
Vrange range_src 0 PWL(0 0 54.1u 0 54.101u {vdd})
Rrange range_src range 1k
Vpd pd_src 0 PWL(0 0 44.1u 0 44.101u {vdd} 46.1u {vdd} 46.101u 0)
Rpd pd_src pd 1k

* DUT
Xlogic clk rst_n decision recal range pd code0 code1 code2 code3 code4 trial0 trial1 trial2 trial3
+ trial4 half sleep autozero reset integrate strobe busy done vdd vss calibration_logic

* LOADS
Ccode0 code0 vss 20f          $ estimate: trim switches and wire
Ccode1 code1 vss 20f          $ estimate: trim switches and wire
Ccode2 code2 vss 20f          $ estimate: trim switches and wire
Ccode3 code3 vss 20f          $ estimate: trim switches and wire
Ccode4 code4 vss 20f          $ estimate: trim switches and wire
Cautozero autozero vss 20f    $ estimate: switch gates and wire
Creset reset vss 20f          $ estimate: switch gates and wire
Cintegrate integrate vss 20f  $ estimate: switch gates and wire
Cstrobe strobe vss 20f        $ estimate: comparator clock and wire
Ctrial0 trial0 vss 20f        $ estimate: trim switches and wire
Ctrial1 trial1 vss 20f        $ estimate: trim switches and wire
Ctrial2 trial2 vss 20f        $ estimate: trim switches and wire
Ctrial3 trial3 vss 20f        $ estimate: trim switches and wire
Ctrial4 trial4 vss 20f        $ estimate: trim switches and wire
Chalf half vss 20f            $ estimate: range switches and wire
Csleep sleep vss 20f          $ estimate: sleep switches and wire
Cbusy busy vss 20f            $ estimate: wire
Cdone done vss 20f            $ estimate: wire

* COMPARATOR MODEL
* The binary-weighted sum sits at vdd*trial/31, so the latched decision is
* trial > target. The resistors are large to keep the buffer drop well under
* half a step (29 mV).
Rsum4 trial4 sum 100k
Rsum3 trial3 sum 200k
Rsum2 trial2 sum 400k
Rsum1 trial1 sum 800k
Rsum0 trial0 sum 1.6meg

.model above_threshold adc_bridge in_low={vdd*(target+0.5)/31} in_high={vdd*(target+0.5)/31}
.model strobe_threshold adc_bridge in_low={vdd/2} in_high={vdd/2}
.model latch d_dff
.model decision_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

Aabove [sum] [above_d] above_threshold
Astrobe [strobe] [strobe_d] strobe_threshold
Alatch above_d strobe_d null null decision_d decision_n latch
Adecision [decision_d] [decision_src] decision_out
Rdecision decision_src decision 1k

* EXPECTED VALUES
* Read back by the control block, so target is set in one place.
Vexpected expected 0 {target}
Rexpected expected 0 1meg

* CONTROL
.control
set num_threads=1
tran 2n 86u

let failures = 0
meas tran vdd_v find v(vdd) at=1u
meas tran code_expected find v(expected) at=1u

* reset state before the first clock edge, after release, and during the restart
foreach at 100n 1u 7.8u
  meas tran c4 find v(code4) at=$at
  meas tran c3 find v(code3) at=$at
  meas tran c2 find v(code2) at=$at
  meas tran c1 find v(code1) at=$at
  meas tran c0 find v(code0) at=$at
  meas tran az find v(autozero) at=$at
  meas tran rs find v(reset) at=$at
  meas tran ig find v(integrate) at=$at
  meas tran st find v(strobe) at=$at
  meas tran dn find v(done) at=$at
  meas tran sl find v(sleep) at=$at
  meas tran bs find v(busy) at=$at
  meas tran hf find v(half) at=$at
  let low = vdd_v/10
  let high = vdd_v - low
  if c4 > high & c3 < low & c2 < low & c1 < low & c0 < low & rs > high & az < low & ig < low & st < low & dn < low & sl < low & bs < low & hf < low
    echo "check reset state at $at ok"
  else
    echo "check reset state at $at FAILED"
    let failures = failures + 1
  end
end

* mid-search just before the restart: bit 3 on trial and integrating
meas tran c3 find v(code3) at=7.5u
meas tran t3 find v(trial3) at=7.5u
meas tran ig find v(integrate) at=7.5u
meas tran bs find v(busy) at=7.5u
if c3 > high & t3 > high & ig > high & bs > high
  echo "check search running at 7.5u ok"
else
  echo "check search running at 7.5u FAILED"
  let failures = failures + 1
end

* final code, every bit at a rail
let code = 0
let weight = 1
let levels_ok = 1
foreach bit code0 code1 code2 code3 code4
  meas tran level find v($bit) at=25.4u
  if level > high
    let code = code + weight
  else
    if level > low
      let levels_ok = 0
    end
  end
  let weight = 2*weight
end
echo "code = $&code"
if code = code_expected & levels_ok = 1
  echo "check code ok"
else
  echo "check code FAILED (expected $&code_expected, rails ok $&levels_ok)"
  let failures = failures + 1
end

* done after the last release: 67 clock periods plus 150 ns of phase
let mid = vdd_v/2
meas tran release when v(rst_n)=mid rise=2
meas tran done_at when v(done)=mid rise=1
let done_us = (done_at - release)*1e6
echo "done_us = $&done_us"
if done_us > 16.775 & done_us < 16.79
  echo "check done time ok"
else
  echo "check done time FAILED (expected 16.775 to 16.79)"
  let failures = failures + 1
end

* recal after done: the search starts on the third clock edge after the rise and runs
* 65 clocks, while done stays high and the filter keeps its code
meas tran recal_at when v(recal)=mid rise=1
meas tran busy_from when v(busy)=mid rise=3
meas tran busy_to when v(busy)=mid fall=3
let recal_start_us = (busy_from - recal_at)*1e6
let recal_us = (busy_to - busy_from)*1e6
echo "recal_start_us = $&recal_start_us"
echo "recal_us = $&recal_us"
meas tran done_low when v(done)=mid fall=1 from=25u to=44u
if recal_start_us > 0.525 & recal_start_us < 0.54 & recal_us > 16.24 & recal_us < 16.26
  echo "check recal timing ok"
else
  echo "check recal timing FAILED (expected 0.525 to 0.54 and 16.24 to 16.26)"
  let failures = failures + 1
end

let held = 1
foreach at 27u 30u 35u 40u 42.8u 43u
  let code_now = 0
  let weight = 1
  foreach bit code0 code1 code2 code3 code4
    meas tran level find v($bit) at=$at
    if level > high
      let code_now = code_now + weight
    end
    let weight = 2*weight
  end
  meas tran dn find v(done) at=$at
  if code_now <> code_expected | dn < high
    let held = 0
    echo "code $&code_now done $&dn at $at"
  end
end
if held = 1
  echo "check code held through recal ok"
else
  echo "check code held through recal FAILED"
  let failures = failures + 1
end

* pd: sleep rises at once and falls on the second clock edge after pd, and done comes back
* 24 clocks later with the code kept
meas tran pd_on when v(pd)=mid rise=1
meas tran pd_off when v(pd)=mid fall=1
meas tran sleep_on when v(sleep)=mid rise=1
meas tran sleep_off when v(sleep)=mid fall=1
meas tran wake_done when v(done)=mid rise=2
let sleep_on_ns = (sleep_on - pd_on)*1e9
let sleep_off_ns = (sleep_off - pd_off)*1e9
let wake_us = (wake_done - pd_off)*1e6
echo "sleep_on_ns = $&sleep_on_ns"
echo "sleep_off_ns = $&sleep_off_ns"
echo "wake_us = $&wake_us"
meas tran rs find v(reset) at=44.2u
meas tran dn find v(done) at=44.2u
meas tran bs find v(busy) at=44.2u
meas tran az find v(autozero) at=44.2u
if sleep_on_ns < 5 & sleep_off_ns > 275 & sleep_off_ns < 290 & wake_us > 6.275 & wake_us < 6.29 & rs > high & dn < low & bs < low & az < low
  echo "check power-down ok"
else
  echo "check power-down FAILED"
  let failures = failures + 1
end

let code_now = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4
  meas tran level find v($bit) at=53.4u
  if level > high
    let code_now = code_now + weight
  end
  let weight = 2*weight
end
echo "code_after_wake = $&code_now"
if code_now = code_expected
  echo "check code after wake ok"
else
  echo "check code after wake FAILED"
  let failures = failures + 1
end

* range 1 after the wake: a search like a recal at half, 24 clocks a bit, with done high and
* the code kept until it ends
meas tran range_at when v(range)=mid rise=1
meas tran half_at when v(half)=mid rise=1
meas tran busy_from when v(busy)=mid rise=4
meas tran busy_to when v(busy)=mid fall=4
let half_start_us = (half_at - range_at)*1e6
let half_us = (busy_to - busy_from)*1e6
echo "half_start_us = $&half_start_us"
echo "half_us = $&half_us"
if half_start_us > 0.525 & half_start_us < 0.54 & half_us > 29.99 & half_us < 30.01
  echo "check range 1 timing ok"
else
  echo "check range 1 timing FAILED (expected 0.525 to 0.54 and 29.99 to 30.01)"
  let failures = failures + 1
end

let held = 1
foreach at 55u 65u 75u 84.5u 85.9u
  let code_now = 0
  let weight = 1
  foreach bit code0 code1 code2 code3 code4
    meas tran level find v($bit) at=$at
    if level > high
      let code_now = code_now + weight
    end
    let weight = 2*weight
  end
  meas tran dn find v(done) at=$at
  meas tran hf find v(half) at=$at
  if code_now <> code_expected | dn < high | hf < high
    let held = 0
    echo "code $&code_now done $&dn half $&hf at $at"
  end
end
if held = 1
  echo "check code and half held at range 1 ok"
else
  echo "check code and half held at range 1 FAILED"
  let failures = failures + 1
end

rusage time
if failures = 0
  echo "logic_smoke PASS"
  quit 0
end
echo "logic_smoke FAIL ($&failures)"
quit 1
.endc
.end
