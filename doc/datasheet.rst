foretunefilter datasheet
========================

foretunefilter is a single-ended, second-order Butterworth gm-C low-pass with a 1 MHz cut-off,
or 0.5 MHz for a narrower channel, for the baseband of a low-IF receiver on SKY130. It tunes itself at power-up against the
receiver's 4 MHz clock: a replica of the filter's transconductor integrates a known step onto a
matched capacitor, and a 5-bit successive-approximation search sets the current of every
transconductor until the replica's ramp meets a threshold. The receiver can ask for a new search
(recal) while the filter keeps filtering, and can power the filter down (pd) with its code kept.
It runs from 1.7 to 1.9 V over −40 to 85 °C and is built from nfet_01v8, pfet_01v8 and
cap_mim_m3_1 alone.

Every figure below was printed by ``signoff run`` on signoff/foretunefilter.toml, core.toml,
dac.toml and comparator.toml (signoff 1.6c) on 2026-12-26, unless it names a make target or
another run. "Extracted blocks" means Magic's extractions of the three drawn blocks: the core
(biquad, replica and threshold sample), the DAC and the comparator.

Block diagram
-------------

::

  in --[1k]--> OTA1 --> v1 (C1) --> OTA3 --> out (C2) --> 0.1 pF
                ^                              |
                +---- OTA2 <-------------------+
                               OTA4 <----------+   (damping, on its own output)

  vstep --> replica OTA, auto-zeroed on Ch --> ramp (Cr) --+
  vthr ---> sample switch --> vthr_held (Cv) --------------+--> StrongARM --> decision
  iref ---> 5-bit DAC --> tail currents I_u (12 + code); replica I_u (11.25 + trial)
            half: I_u at 2/5, tails I_u (12.5 + code)
  clk, rst_n, recal, range, pd, decision --> calibration logic --> code[4:0], trial[4:0], half,
                                    sleep, autozero, reset, integrate, strobe, busy, done

The four OTAs are one current-mirror cell (K = 1, NMOS input pair, cascoded output). C1, C2, Cr,
Cv and Ch are 29, 12, 17, 17 and 8 tiles of 17 × 17 µm MiM in one common-centroid array.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - analog input
     - signal, biased at vcm; the bench drives it through 1 kΩ
   * - out
     - analog output
     - filtered signal at vcm; rated into 0.1 pF
   * - vcm
     - analog input
     - vdd/2 through 1 kΩ
   * - vstep
     - analog input
     - vcm + 25 mV through 1 kΩ, the replica's step
   * - vthr
     - analog input
     - vcm + 314 mV through 1 kΩ, the replica's threshold; sampled on chip while reset is high
   * - iref
     - current input
     - 10 µA into the DAC's NMOS diode
   * - clk
     - digital input
     - 4 MHz reference clock
   * - rst_n
     - digital input
     - active low; asserting it stops and restarts the calibration
   * - recal
     - digital input
     - a rise while done is high starts a search on the replica alone; synchronised inside
   * - range
     - digital input
     - 0 for 1 MHz, 1 for 0.5 MHz; synchronised inside, and a change starts a new search
   * - pd
     - digital input
     - 1 turns every current off and keeps the code; its fall wakes the filter
   * - done
     - digital output
     - high once a code is found and the filter is awake, until rst_n or pd is asserted
   * - busy
     - digital output
     - high while a search runs
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.7 to 1.9 V
   * - Temperature
     - −40 to 85 °C
   * - Process corners signed off
     - tt (1.8 V, 27 °C); ss at 1.7 V, −40 °C and 85 °C with high MiM; ff at 1.9 V, −40 °C
       with low MiM
   * - Load on out
     - 0.1 pF
   * - Clock
     - 4 MHz, 1 ns edges

Electrical characteristics
--------------------------

Worst and range are over the four corners unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Worst (corner)
     - Range
     - From
   * - Cut-off after calibration
     - 0.95 to 1.05 MHz
     - 1.045 MHz (ff_cold)
     - 0.978 to 1.045 MHz
     - extracted blocks with the logic
   * - Cut-off after calibration, typical
     - 0.95 to 1.05 MHz
     - 0.996 MHz (tt)
     -
     - extracted blocks with the logic
   * - Cut-off error from mismatch, 30 samples at tt
     - ±8 %
     - −4.14 % (sample 1)
     - −4.14 to +2.95 %
     - extracted blocks, replica ramp and biquad at code 10
   * - Output noise, 10 kHz to 1 MHz, code frozen
     - 150 µV rms
     - 91.2 µV rms (85 °C)
     - 82.9 (27 °C) to 91.2
     - extracted blocks, .noise at tt
   * - Output noise, stretch goal
     - 90 µV rms
     - 91.2 µV rms (85 °C), missed
     -
     - extracted blocks, .noise at tt
   * - HD3, 60 mVpp at 200 kHz
     - −38 dBc
     - −44.1 dBc (ff_cold)
     - −51.3 to −44.1 dBc
     - extracted blocks
   * - Error against Butterworth, 10 kHz to 1 MHz (stretch goal)
     - 0.5 dB
     - 0.37 dB (ff_cold)
     - 0.05 to 0.37 dB
     - extracted blocks
   * - Calibration time after rst_n rises
     - 20 µs
     - 16.88 µs
     - 16.88 µs at every corner
     - extracted blocks with the logic
   * - Supply current after calibration, tt
     - 0.3 mA
     - 0.158 mA
     -
     - extracted blocks
   * - Phase margin, biquad loop, damping cell and auto-zero loop, codes 0 and 31
     - 55°
     - 63.9° (ff_cold, code 31)
     - 63.9 to 65.8°
     - schematic OTAs, extracted DAC
   * - Model cut-off against the transistors at the same code
     - ±3 %
     - −0.25 % (ff_cold)
     - −0.25 to −0.04 %
     - model and extracted blocks
   * - Calibrated code
     - 2 to 29
     - 4 (ff_cold)
     - 4 to 20
     - extracted blocks with the logic
   * - Cut-off after a recal that follows a −10 % or +10 % step of iref
     - 0.95 to 1.05 MHz
     - 0.975 MHz (ss_hot, +10 %)
     - 0.975 to 1.013 MHz
     - extracted blocks with the logic
   * - Changes of the filter's code before a recal's search ends
     - 0
     - 0
     -
     - extracted blocks with the logic
   * - Smallest move of the code over the two recals
     - at least 1
     - 1 (ff_cold)
     - 1 to 4
     - extracted blocks with the logic
   * - Step of out at a code change (7 → 8, 15 → 16, 23 → 24), in at vcm
     - 1 mV
     - 0.505 mV (ss_cold)
     - 0.412 to 0.505 mV
     - extracted blocks
   * - vdd current with pd high, iref on its own source, logic apart
     - 1 µA
     - 0.075 µA (ss_hot)
     - 0.054 to 0.075 µA
     - extracted blocks with the logic
   * - Wake, pd's fall to done, v1 and out starting at vdd
     - 8 µs
     - 6.38 µs
     - 6.38 µs at every corner
     - extracted blocks with the logic
   * - Distance of out from its value before pd, 1 µs from done's rise
     - 1 mV
     - 0.045 mV (ff_cold)
     -
     - extracted blocks with the logic
   * - Code after the wake less the code before pd
     - 0
     - 0
     -
     - extracted blocks with the logic
   * - Cut-off after pd in the power-up search and the search it reruns
     - 0.95 to 1.05 MHz
     - 1.045 MHz (ff_cold)
     - 0.978 to 1.045 MHz
     - extracted blocks with the logic
   * - Area of the drawn core
     - reported
     - 119 120 µm²
     -
     - layout
   * - Area of the drawn DAC
     - reported
     - 25 520 µm²
     -
     - layout
   * - Area of the drawn comparator
     - reported
     - 2 895 µm²
     -
     - layout
   * - Area of the three drawn blocks
     - reported
     - 147 530 µm²
     -
     - layout
   * - DAC: smallest step of the filter line between codes, both ranges, 30 samples at tt
     - 0.5 of the mean step
     - 0.83 (sample 23, range 1)
     - 0.83 to 0.99
     - layout
   * - Comparator: input offset, σ over 30 samples at tt
     - 2 mV
     - 1.08 mV
     -
     - layout
   * - Range 1: cut-off after calibration
     - 0.475 to 0.525 MHz
     - 0.490 MHz (ss_hot)
     - 0.490 to 0.504 MHz
     - extracted blocks with the logic
   * - Range 1: calibration time after rst_n rises
     - 35 µs
     - 30.63 µs
     - 30.63 µs at every corner
     - extracted blocks with the logic
   * - Range 1: calibrated code
     - 2 to 29
     - 4 (ff_cold)
     - 4 to 18
     - extracted blocks with the logic
   * - Range 1: supply current after calibration, tt
     - 0.1 mA
     - 0.071 mA
     -
     - extracted blocks
   * - Range 1: output noise, 10 kHz to 500 kHz, code frozen
     - 150 µV rms
     - 88.3 µV rms (85 °C)
     - 80.4 (27 °C) to 88.3
     - extracted blocks, .noise at tt
   * - Range 1: HD3, 60 mVpp at 100 kHz
     - −38 dBc
     - −40.0 dBc (ff_cold)
     - −47.5 to −40.0 dBc
     - extracted blocks
   * - Range 1: wake, pd's fall to done, v1 and out starting at vdd
     - 16 µs
     - 14.38 µs
     - 14.38 µs at every corner
     - extracted blocks with the logic
   * - Range 1: distance of out from its value before pd, 1 µs from done's rise
     - 1 mV
     - 0.027 mV (ff_cold)
     -
     - extracted blocks with the logic
   * - Range 1: code after the wake less the code before pd
     - 0
     - 0
     -
     - extracted blocks with the logic
   * - Range 1: vdd current with pd high
     - 1 µA
     - 0.076 µA (ss_hot)
     - 0.054 to 0.076 µA
     - extracted blocks with the logic
   * - Range 1: phase margin, biquad loop, damping cell and auto-zero loop, codes 0 and 31
     - 55°
     - 64.5° (ff_cold, code 31)
     - 64.5 to 66.3°
     - schematic OTAs, extracted DAC
   * - Range 1: model cut-off against the transistors at the same code
     - ±3 %
     - −0.08 % (ff_cold)
     - −0.08 to +0.00 %
     - model and extracted blocks

The modes' rows and those of range 1 are the project's own, with the budgets of the plan as
limits. The supply
current leaves out the logic, which is not simulated in ngspice. The flow's power
report gives 6.0 and 9.2 µW for it at its two corners, a few µA at 4 MHz.

Cut-off before and after calibration
------------------------------------

While rst_n is low the code is 16. Before calibration is the transistors' response at code 16,
after calibration the calibration bench's response at the code the search found, both on the
extracted blocks. The model column is the real-number model's own search and response.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, code 16 (MHz)
     - Code found
     - After (MHz)
     - Model: code, cut-off (MHz)
   * - tt
     - 1.177
     - 10
     - 0.996
     - 10, 0.994
   * - ss_cold
     - 1.122
     - 11
     - 0.983
     - 11, 0.982
   * - ss_hot
     - 0.904
     - 20
     - 0.978
     - 20, 0.978
   * - ff_cold
     - 1.574
     - 4
     - 1.045
     - 4, 1.042

At range 1 the code is 16 while rst_n is low as well, but half is 0 until the search starts, so
the filter passes signal at the 1 MHz range's code 16 in reset. The column before calibration is
the transistors' response at code 16 with half high.

.. list-table::
   :header-rows: 1

   * - Corner, range 1
     - Before, code 16 (MHz)
     - Code found
     - After (MHz)
     - Model: code, cut-off (MHz)
   * - tt
     - 0.601
     - 10
     - 0.494
     - 10, 0.493
   * - ss_cold
     - 0.583
     - 11
     - 0.498
     - 11, 0.498
   * - ss_hot
     - 0.464
     - 18
     - 0.490
     - 18, 0.490
   * - ff_cold
     - 0.801
     - 4
     - 0.504
     - 4, 0.504

Beyond the four corners the model bench gives, on the extracted blocks (``make
model-corners``), 0.975 to 1.036 MHz after the model's calibration at the crossings ff_hot_low,
ss_cold_lowcap, ff_cold_highcap, ff_cold_low and ff_hot_high, and 0.484 to 0.512 MHz at range 1.
There the model lies within −0.29 to +0.00 % of the transistors at the same code. Two records
predate the replica's quarter unit, the range and the drawn DAC and comparator: at tt from −40 to 85 °C at 1.7, 1.8 and 1.9 V (``make
model-temperature``) 0.980 to 1.009 MHz after calibration against 1.020 to 1.308 MHz before,
and over 300 mismatch draws of the model's parameters at tt (``make model-mismatch``) 0.988 MHz
on average with σ = 2.1 %, 12 draws below 0.95 MHz and one above 1.05 MHz.

.. image:: precal.png

.. image:: response.png

.. image:: precal_range1.png

.. image:: response_range1.png

Noise
-----

The noise is from ngspice's .noise on the extracted blocks with the code frozen at the trim
search's result. ngspice has no periodic noise analysis, so the figure leaves out what the
sampled threshold and the switches would add while the filter runs. The calibration is over
before the filter is used, so they are idle then.

.. image:: noise.png

.. image:: noise_range1.png

Calibration sequence
--------------------

After rst_n rises the logic synchronises it for 2 clocks, then takes 13 clocks for each of the
5 bits: 3 clocks of auto-zero, 1 break clock, 8 clocks in which the replica integrates the
25 mV step onto Cr, and 1 strobe. The bit is cleared if the ramp passed the threshold. done
rises on the 68th rising clock edge after the release, 16.88 µs from it at every corner. The
replica's tail carries three quarters of a DAC unit less than the filter's. Half a unit would
make the search end on the code whose ramp is nearest the threshold if the replica and the
biquad tracked exactly. The replica trips early at most corners (design notes, "Centre of the
search"), and the extra quarter centres the calibrated cut-off over them.

At range 1 every bit takes 24 clocks: 6 clocks of auto-zero, 1 break clock, 16 clocks of
integration and 1 strobe. The replica then measures half the Gm/C with the same step and
threshold. done rises on the 123rd rising clock edge after the release, 30.63 µs from it. range
is read at the search's start. A change of range while done is high starts a search on the
replica, as a recal does, and a change during a search restarts it at the new range.

.. image:: sequence.png

Recalibration
-------------

A calibration holds only at the temperature where it ran. At tt on the three extracted blocks,
the code found at 27 °C (10) gives 0.996 MHz at 27 °C, 1.124 MHz at −40 °C and 0.899 MHz at
85 °C (``make drift-fixed-code``). The model's ramp at tt (``make model-drift``, with the
model's parameters from block runs on the extracted core and the schematic DAC every 10 °C, a
record not run again on the drawn DAC) agrees: held at code 11 the cut-off moves by about 1.7 %
every 10 °C, from +11.6 % at −40 °C to −9.8 % at 85 °C, while a new search every 10 °C keeps it
within 0.974 to 1.008 MHz. The receiver therefore asks for a
new search when the temperature or the supply has moved.

.. list-table::
   :header-rows: 1

   * - Temperature (°C)
     - −40
     - −20
     - 0
     - 20
     - 27
     - 40
     - 60
     - 85
   * - Code 11, calibrated at 27 °C (MHz)
     - 1.116
     - 1.077
     - 1.041
     - 1.006
     - 0.994
     - 0.973
     - 0.940
     - 0.902
   * - After a new search there (MHz)
     - 1.007
     - 1.008
     - 0.974
     - 1.006
     - 0.994
     - 1.003
     - 0.999
     - 0.985
   * - Its code
     - 8
     - 9
     - 9
     - 11
     - 11
     - 12
     - 13
     - 14

A rise of recal while done is high starts a search on the replica's own DAC line (trial). It is
synchronised in two clocks, and the search then runs exactly as at power-up, 65 clocks
(16.25 µs), or 120 clocks (30 µs) at range 1. The filter keeps its code throughout and takes the result on the clock edge after
the last strobe, in one step. done stays high and busy is high during the search. A rise of
recal during a search, while pd is high or while the filter wakes is ignored. rst_n during a
recal restarts the whole calibration, and pd stops the search and keeps the old code. A search
that a change of range started is the exception: its code belongs to the old range, so pd
during it clears the code found, and the wake runs a power-up search at the new range.

Each bit of the DAC steers its current between its line and a dummy diode held near the line's
voltage, so a code change moves out by 0.14 to 0.50 mV at the carries 7 → 8, 15 → 16 and
23 → 24, with in at vcm. The dummies carry the bits that are off, so the DAC draws its full
scale at every code.

Power-down
----------

pd = 1 raises sleep at once, also with the clock stopped. Sleep opens the NMOS copy of iref,
pulls pref and pcas to vdd and nbias, nbias_replica and ncas to vss, so no tail or cascode
conducts. The logic's outputs take autozero = 0, reset = 1, integrate = strobe = 0 and
busy = done = 0 at once, the code and whether one was found are kept, and out floats. The clock
may stop while pd is high.

sleep falls on the second clock edge after pd falls. The logic then counts 24 clocks (56 at
range 1) and raises done with the kept code, 6.38 µs after pd's fall (14.38 µs at range 1).
With no code found yet (pd during the power-up search) it runs the whole search after the same
count. The wake bench starts v1 and out at vdd, where a long power-down leaves them, and out is
back within 1 mV of its value before pd 4.4 to 5.7 µs after pd's fall, and 8.9 to 12.9 µs
after it at range 1.

Modes at the four corners
-------------------------

Every figure is from the recal, power_down and code_step benches of the ``signoff run`` that
made the table of electrical characteristics, with the core, the DAC and the comparator
extracted. In the recal
bench iref steps from 10 to 9 µA after the power-up search, a recal follows, then iref steps to
11 µA and a second recal follows. "Uncorrected" is the power-up code with the stepped iref.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes: power-up, −10 %, +10 %
     - After recal, −10 % / +10 % (MHz)
     - Uncorrected, −10 % / +10 % (MHz)
     - out during a recal (mV)
     - Step at a carry (mV)
     - Current in pd (µA)
     - Wake (µs)
   * - tt
     - 10, 13, 8
     - 1.013 / 0.994
     - 0.923 / 1.064
     - 1.87
     - 0.41
     - 0.065
     - 6.38
   * - ss_cold
     - 11, 14, 9
     - 0.997 / 0.985
     - 0.914 / 1.048
     - 0.84
     - 0.50
     - 0.054
     - 6.38
   * - ss_hot
     - 20, 24, 17
     - 0.986 / 0.975
     - 0.921 / 1.028
     - 1.47
     - 0.43
     - 0.075
     - 6.38
   * - ff_cold
     - 4, 5, 2
     - 1.011 / 1.013
     - 0.964 / 1.123
     - 3.37
     - 0.48
     - 0.055
     - 6.38

The plot shows out and the filter's code at tt through the recal bench (left) and through the
power-down bench (right), where pd comes in the power-up search at 9 µs and after done at
about 34.8 µs, and v1 and out are held at vdd for the last 2 µs of pd.

.. image:: modes.png

Layout
------

Three analog blocks are drawn with klayout.db, and each is clean in DRC (the kit's KLayout deck
and Magic's full rules) and LVS (netgen) in its own configuration. The logic goes through the
stock OpenROAD flow on sky130hd in a 70 × 70 µm die with no routing violation, 6.45 ns of setup
slack and 0.127 ns of hold slack at the slow and fast corners with a 5 % derate.

.. list-table::
   :header-rows: 1

   * - Block
     - Script
     - Size (µm)
     - Area (µm²)
     - Wiring to other nets (fF)
   * - Core: biquad, replica, threshold sample with Cv
     - layout/core.py
     - 638.7 × 186.5
     - 119 120
     - 3 873
   * - DAC
     - layout/dac.py
     - 159.9 × 159.6
     - 25 520
     - 2 831
   * - Comparator
     - layout/comparator.py
     - 46.9 × 61.7
     - 2 895
     - 268
   * - All three
     -
     -
     - 147 530
     -

The DAC's 114 unit current sources (W/L = 2/8) form one array of 11 × 11 places inside a ring of
dummy units, in which every group (the reference diodes, each line's fixed units and fraction,
and each bit of both lines but the replica's single bit-0 unit) has its centroid at the array's
centre. The filter line's smallest
step between codes is 0.83 of its mean step or more at both ranges in every one of 30 mismatch
samples at tt (``signoff run signoff/dac.toml``). The comparator's input pair is split into
eight 8 µm units in the order ABBAABBA, and the latch, precharge devices and set inverters of
each half mirror those of the other about the pair's axis. Its input offset has σ = 1.08 mV over
30 mismatch samples at tt (``signoff run signoff/comparator.toml``).

.. image:: core_layout.png

.. image:: dac_layout.png

.. image:: comparator_layout.png

Integration notes
-----------------

* vcm, vstep and vthr are high-impedance references. Each is rated from a 1 kΩ source, and
  vstep and vthr must stay 25 mV and 314 mV above vcm to within the comparator's offset
  (σ = 1.08 mV at tt over 30 mismatch samples on the extracted comparator,
  ``signoff run signoff/comparator.toml``). 1 mV of error on vstep moves the cut-off by
  about 4 %, 1 mV on vthr by about 0.3 %.
* iref must be 10 µA. The DAC scales every tail from it, and the search absorbs its error only
  while the code stays inside 0 to 31.
* clk must run during the calibration. The search counts clocks, so a clock other than 4 MHz
  scales the cut-off with it.
* rst_n may be asserted at any time. Its release is synchronised inside, so it needs no
  relation to clk. The filter passes signal at code 16 while rst_n is low, at the trial codes
  during the calibration, and at its calibrated code once done is high.
* Ask for a recal between packets. Every bit of its search resets Cr, about 10 pF at
  vcm + 314 mV, onto vcm, which moves out by up to 1.9 mV at tt and 3.4 mV at ff_cold through
  vcm's 1 kΩ source. A code step at a carry moves out by at most 0.50 mV with in at vcm.
* The new code that a recal sets also moves out's dc. The recal bench gives about −0.03 mV a
  code at tt and ss_cold, −0.07 mV a code at ff_cold and +0.10 to +0.22 mV a code at ss_hot,
  where a recal that moves the code by 7 moved out's dc by 1.5 mV.
* range selects the cut-off. It is synchronised inside and read at the start of each search. A
  change while done is high starts a search that takes 65 clocks, or 120 at range 1, with
  the filter at the new range and its old code until the search ends. While rst_n is low the
  filter runs at range 0.
* recal and pd are synchronised inside and need no relation to clk. A recal needs clk for its
  16.75 µs, or 30.5 µs at range 1. While pd is high, out floats toward a rail, and done is low until the wake ends.
* For the chip's simulations, model/foretunefilter.sv is a real-number SystemVerilog model of
  the filter and the calibration logic, with the same clk, rst_n, recal, range, pd, in, vcm,
  vstep, vthr, out, busy and done. Its parameters are read at start-up from the files named by
  ``+parameters=FILE`` (range 0) and ``+parameters_half=FILE`` (range 1).
  model/parameters/tt.txt and tt_half.txt hold those of tt, written by the model bench
  (``make model-parameters``), which writes them at any corner. The model takes no supply, iref
  or noise, and has none of the replica's auto-zero dynamics beyond what the ramp's block runs
  hold.
