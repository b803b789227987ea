Recalibration at the cold fast crossing
=======================================

The search compares the replica's ramp with vthr at each trial and keeps the last trial whose
ramp stays below it. The filter line carries I_u·(12 + code) and the replica line carried
I_u·(11.5 + trial) before the change below. If the replica's ramp reached vthr exactly at the current where the biquad
gives 1 MHz, the half unit would make the search round to the nearest code. Every other term that
moves the ramp against the biquad's ω0 shifts that centre.

We call c* the fractional code at which the filter gives 1 MHz and t* the fractional trial at
which the ramp meets vthr_held at the strobe. The centre error is e = t* − (c* + 0.5) in codes.
The search ends on the integer part of t*, so a negative e lands the code low.

At ff_cold_highcap (ff, 1.9 V, −40 °C, high MiM) ``make modes-crossings`` ended the recal after
iref steps to +10 % on code 7 with 0.947 MHz, 5.3 % low. These notes give the terms behind it
and the change that brings it back.

How the figures were taken
--------------------------

All figures are from the extracted core with the DAC and the comparator as schematics.

* c* is interpolated in log frequency between two codes of
  ``signoff sim records/filter.toml response --corner C --at code=...``.
* t* comes from a deck of the whole filter with one bit's phases (the phases deck of the
  calibration benches), run by hand on the netlist that the response runs wrote at each corner.
  It holds the trial and reads ramp − vthr_held 1 ns before the strobe at three to five trials,
  and t* is where that difference crosses zero. The filter's code follows the trial, as in the
  power-up search, unless a held code is named.
* The split uses the tables of the model parameter bench:
  ``signoff sim records/filter.toml model_parameters --corner ff_cold_highcap,ff_cold``, and
  the same decks run by hand on the tt netlist.

Centre error at the four corners and the crossing
-------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - c*
     - t*
     - e (codes)
     - One code (% of cut-off)
     - e (% of cut-off)
   * - ff_cold
     - 3.71
     - 4.358
     - +0.15
     - 5.2
     - +0.8
   * - tt
     - 11.13
     - 11.386
     - −0.24
     - 3.1
     - −0.7
   * - ss_cold
     - 13.14
     - 12.950
     - −0.69
     - 2.7
     - −1.9
   * - ss_hot
     - 22.85
     - 21.898
     - −1.45
     - 1.6
     - −2.4
   * - ff_cold_highcap
     - 10.50
     - 10.154
     - −0.85
     - 3.3
     - −2.8

At ff_cold_highcap the filter gives 0.8105, 0.8471, 0.8824, 0.9168, 0.9511, 0.9839, 1.0163,
1.0483 and 1.0791 MHz at codes 5 to 13, so one code is 3.0 % of cut-off at code 12 and 4.5 % at
code 5. At every corner the comparator decided as the sign of ramp − vthr_held said, down to
+0.45 mV (ss_cold, trial 13) and −1.12 mV (ff_cold at iref −10 %, trial 6). Its own offset and
kickback therefore lie between −1.12 and +0.45 mV, under 0.1 of a code. This bound is not a
measurement of the offset.

Terms behind the centre
-----------------------

The ramp at the ideal centre (trial c* + 0.5) against vthr_held is the product of the terms
below. Each is given in percent of the ramp (the natural logarithm of its factor), and a positive
term makes the replica trip early. The sum agrees with the trip deck to 0.1 %. Divided by the
ramp's rise per code (4.9 %, 3.1 % and 3.3 %), the trip deck's figure gives e of the table above
within 0.02 of a code.

.. list-table::
   :header-rows: 1

   * - Term
     - ff_cold, code 3.7
     - tt, code 11.1
     - ff_cold_highcap, code 10.5
     - How
   * - Cr against √(C1·C2), 17 tiles against 29 and 12
     - +11.47
     - +11.30
     - +11.18
     - measured (node admittances)
   * - Replica's gm at the 25 mV step against the biquad OTAs' small-signal gm at equal current,
       hold-node movement and the ramp's load included
     - −5.25
     - −4.44
     - −4.22
     - measured (ramp transients)
   * - Replica's lag over the 2 µs window, from its fitted pole (10.2, 10.8, 12.4 MHz)
     - −0.79
     - −0.74
     - −0.65
     - estimated
   * - Biquad's cut-off above √(gm2·gm3/(C1·C2)), from the OTAs' lag
     - −6.24
     - −5.36
     - −3.60
     - measured (response against the fitted gm)
   * - 2π·1 MHz·T·25 mV / 314 mV
     - +0.05
     - +0.05
     - +0.05
     - exact
   * - Sum
     - −0.75
     - +0.81
     - +2.77
     -
   * - Trip deck
     - −0.70
     - +0.73
     - +2.75
     - measured

Every other term we could read is below 0.05 %. vthr_held sits 313.92 to 313.96 mV above vcm at
the strobe, so the sample switch's charge on Cv costs 0.02 %. The ramp starts within 1 µV of
vcm, and vthr_held moves by 0.05 to 0.09 mV while the replica integrates.

* Cr is about 11 % below √(C1·C2) by design, and the two loss terms of the replica and the biquad's
  lag take most of it back. The capacitor term changes by only 0.3 % over the corners.
* The biquad's lag term sets the spread. The OTAs' pole rises with tail current (10.2 MHz at code
  3.7, 12.4 MHz at code 10.5), so the lag lifts the cut-off less at the high codes, and the
  replica trips earlier there. The same lag costs the replica's ramp only 0.7 to 0.8 %.
* The replica's gm at 25 mV reads 1 % lower at ff_cold than at ff_cold_highcap at the same
  currents. The two differ only in the MiM corner. We have not split this further, and take it
  to be the part of the ramp's load and of the hold node's movement that does not scale with the
  tiles, which weighs more on the smaller Cr.

A recal adds one term that the power-up search does not have. The cascode biases pcas and ncas
come from the filter's line and are the only path from the filter's code to the replica. While
the filter holds its code, the replica's output stage is biased for that code rather than for
the trial. At ff_cold_highcap after the step to +10 % the
filter holds code 12 while the search tries 7 to 9: t* falls from 8.219 (code following the
trial) to 7.950, and c* at 11 µA is 8.45. e is −1.00 and the search ends on code 7. At ff_cold
after the step to −10 % the filter holds code 4 under trials 6 and 7, and t* rises from 6.083 to
6.356. Both shifts are 0.27 of a code, with the held code 2 to 5 codes from the trials. At
iref −10 % at ff_cold_highcap, with the code following the trial, t* is 12.513 against
c* = 13.00.

Attempts
--------

Attempt 1: replica line I_u·(11.25 + trial)
   The half unit of two units in series became a quarter unit of four units in series, so the
   replica line has 11 fixed units and the quarter (``circuit/gen_dac.py``). The bits, the filter
   line and every other device are unchanged.

   The DAC steps block bench (``signoff sim records/blocks.toml dac_steps --corner
   tt,ff_cold_highcap --at code=15,16``, schematic) puts the replica line 0.75 to 0.77 of a unit
   below the filter line at equal code and trial, where the half unit gave 0.50 to 0.52.

   The reason is the spread of e in the table above, not the one case. In percent of cut-off the
   centre lies from +0.8 % (ff_cold) to −2.8 % (ff_cold_highcap). A fixed shift in units moves
   every corner by the same part of a code, which is 5.2 % at ff_cold and 1.6 % at ss_hot. A
   quarter of a code puts the centre at +2.1 % at ff_cold, 0.0 % at tt, −1.2 % at ss_cold,
   −2.0 % at ss_hot and −2.0 % at ff_cold_highcap, about even on both sides. Half a code would
   put ff_cold's centre 0.65 of a code high and leave its power-up search 0.14 of a code from
   code 5, which gives 1.064 MHz.

   ``signoff sim records/filter.toml recal --corner ff_cold_highcap`` gave code 10 at power-up
   (0.984 MHz from the response run above), code 13 with 1.002 MHz after −10 % and code 8 with
   0.983 MHz after +10 %. The case is met.

   At the four locked corners:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Code
        - Cut-off (MHz)
        - Codes after −10 % / +10 %
        - After recal, −10 % / +10 % (MHz)
        - Before the change: code, cut-off (MHz)
      * - tt
        - 11
        - 0.996
        - 14 / 9
        - 1.010 / 0.998
        - 11, 0.996
      * - ss_cold
        - 13
        - 0.996
        - 16 / 10
        - 1.003 / 0.972
        - 12, 0.968
      * - ss_hot
        - 22
        - 0.986
        - 26 / 18
        - 0.991 / 0.968
        - 21, 0.970
      * - ff_cold
        - 4
        - 1.015
        - 6 / 2
        - 1.026 / 0.983
        - 4, 1.015

   The calibrated cut-offs are from ``signoff sim signoff/foretunefilter.toml calibration
   --corner tt,ss_cold,ss_hot,ff_cold -j 2`` and the recals from the same command with
   ``recal``. Every row of those benches is met. The calibration ends 16.88 µs after the
   release, the calibrated codes run from 4 to 22 and the recals move the code by 2 to 4, with
   no change of the filter's code during a search. The error against Butterworth is 0.04 to
   0.13 dB. The calibrated cut-off now lies within ±1.5 % at the four corners, where it was
   −3.2 to +1.5 %. The worst recal is still 0.968 MHz at ss_hot after +10 %.

   The DAC's bits and the filter line did not change, and the steps of out at a code change are
   0.24 to 0.36 mV (``signoff sim signoff/foretunefilter.toml code_step --corner
   tt,ss_cold,ss_hot,ff_cold``). The power-down rows are met as well (``signoff sim
   signoff/foretunefilter.toml power_down --corner tt,ss_cold,ss_hot,ff_cold -j 2``): 0.05 to
   0.08 µA in pd, done at 6.38 µs after the wake with the kept code, out within 0.09 mV, and the
   rerun search ends on the power-up codes with 0.986 to 1.015 MHz.

   At the other three crossings the recals end on the same codes as before the change
   (``signoff sim records/filter.toml recal --corner ff_cold_low,ss_cold_lowcap,ff_hot_low
   -j 2``): 5, 7 and 3 with 1.033 and 1.003 MHz at ff_cold_low, 6, 8 and 4 with 1.031 and
   1.011 MHz at ss_cold_lowcap, and 10, 13 and 8 with 1.025 and 1.006 MHz at ff_hot_low.

   The mismatch row reads the replica's swing at each sample's code, so it follows the quarter
   unit. Its 30 samples at tt now give −4.41 % (sample 17) to +2.81 % with σ = 1.82 %, against
   −4.98 to +1.83 % before, inside ±8 % (``signoff sim signoff/foretunefilter.toml mismatch
   --corner tt --samples 30 -j 2``).

   Verdict: adopted.

What the change leaves open
---------------------------

* The spread of e over the corners, 1.6 codes, stays. A quarter unit only centres it.
* ff_cold keeps the least room. Its centre now sits 0.40 of a code high, so when c* lies just
  above a whole code the search there ends up to 0.9 of a code high, 4.7 % of cut-off.
* The held-code term of a recal comes from the shared cascode biases, 0.27 of a code in both
  cases measured. It is why this case missed, and it stays.
