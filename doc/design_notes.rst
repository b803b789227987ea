Design notes
============

These notes keep each design failure met while sizing and drawing the filter, with its cause and
fix. Every figure is from ngspice with the kit's models and names the command that made it, and
says whether it comes from the schematic or from extracted blocks. Block benches and records
run through ``signoff sim`` on two configurations outside CI. ``records/blocks.toml`` holds the
schematic OTA and the drawn DAC and comparator with their decks, and ``records/filter.toml`` the
cells of the signed-off configuration, all three drawn blocks extracted, with the command
benches of the whole filter. Figures from before the DAC and the comparator were drawn say so,
or stand in sections written before then. Both
carry the four locked corners, the four crossings and the leakage crossing ff_hot_high (ff,
1.9 V, 85 °C), and the blocks' configuration also tt at 85 °C. A figure at range 1 says so.

Operating point
---------------

* Each OTA runs at I_u·(12 + code) of tail current, with I_u near 0.41 µA from iref/23. On the
  three extracted blocks the search lands on code 10 at tt, 11 at ss_cold, 20 at ss_hot and 4
  at ff_cold (``signoff run signoff/foretunefilter.toml``, the calibration bench). On the
  extracted core with the schematic DAC it landed on 11, 13, 21 and 4.
* The drawn DAC's filter line gives 11.95 units of 0.4 µA at code 0 and 42.87 at code 31 at
  tt, into tail units drawn as the core draws them (``make dac-steps``). The replica line is I_u·(11.25 + trial): it sat 0.50 to 0.52 of a unit below
  the filter line with the earlier half unit, and sits 0.75 to 0.77 below it with the quarter
  unit (``signoff sim records/blocks.toml dac_steps --corner tt,ff_cold_highcap --at
  code=15,16``, under "Centre of the search").
* The NMOS mirror (xm7, xm8) is W = 1.5 µm, L = 7 µm, which puts the OTA's mirror pole near
  20.2 MHz at tt and code 10 (``make ota-gm``).
* C1, C2, Cr and Cv are 29, 12, 17 and 17 tiles, and Ch is 8. Fitted to a second-order low-pass
  from 10 kHz to 1.5 MHz, the calibrated response of the extracted core has Q = 0.697 to 0.708
  and ω0/2π = 0.983 to 1.014 MHz over the four corners.
* The replica's residual offset after auto-zero is 0.014 to 0.019 mV over mismatch samples 1 to
  10, and its hold node moves 0.42 to 0.64 mV during integration at every corner and crossing,
  codes 3, 11 and 20, with −6 to +5 µV of charge left on it when auto-zero ends (``make
  replica-offset``, ``make replica-hold``, schematic).
* The drawn comparator's offset has σ = 1.08 mV over 30 mismatch samples at tt, with vthr
  sampled onto Cv (``signoff run signoff/comparator.toml``). The schematic's, with its wire
  load estimates, had σ = 1.11 mV and a mean of +0.59 mV over samples 1 to 20, from −1.08 to
  +3.02 mV (``make comparator-offset``). The drawn comparator decides ±1 mV within 4.23 ns at
  ss_cold, 4.24 ns at ss_hot, 3.04 ns at tt and 2.15 ns at ff_cold, where the schematic took
  1.88, 2.02, 1.49 and 1.06 ns, timed from the second strobe on, since the first only sets the
  latch from its operating point (``make comparator-delay``). Its outputs carry about 29 fF of
  extracted wiring where the schematic had 2 fF estimates. The logic reads the decision
  240 ns after the strobe. The block runner used before signoff's, with its own kit section,
  read σ = 0.60 mV and a mean of −0.09 mV on seeds 1 to 20, and the first cut's offset deck read
  σ = 1.17 mV on those seeds: twenty samples leave σ uncertain, and each way of running drew
  differently.

Failures and fixes
------------------

Cascode bias starved the output mirror
   With pcas at 0.9 V and ncas at 0.75 V the output devices sat in triode and gm read
   8 µS instead of 60 µS. Cause: fixed cascode voltages cannot follow a current that the DAC
   moves by 3.6:1. Fix: pcas and ncas now come from weak diodes fed by the DAC's own current,
   so the mirror keeps its VDS margin at every code.

The ramp stopped near 295 mV at ss_cold
   The replica's swing saturated whatever the code. Cause: the nfet that joins Cr to the OTA
   output is off once the ramp passes about 1.1 V at ss_cold, 1.7 V. Fix: the join is a
   transmission gate, and the swing now follows the code (``make replica-ramp``).

The plan's DAC range missed ss_hot
   With I_u·(14 + code) the ramp reached only 291 mV at code 28 and 310 mV at code 31 at
   ss_hot. Cause: the pair ran in strong inversion at the high currents ss_hot needs, so gm
   grew slowly with current. Fix: the pair is W = 10 µm (was 6), the tail W/L is 24, the
   range is I_u·(12 + code), and I_u was set so that ff_cold lands on code 3 and ss_hot on 20.

Q of 0.86 from the OTAs' phase lag
   With C1 = 24 and C2 = 12 tiles the biquad calibrated to ω0 = 1.00 MHz but peaked, with a
   −3 dB point at 1.23 MHz and 1.66 dB of error against Butterworth at tt. Cause: each OTA lags
   3.8° at 1 MHz through its mirrors, which raises Q in the two-integrator loop. Fix in the
   first cut: C1 = 29 and C2 = 10 tiles. That ratio later proved too low (see below).

Comparator offset spread the mismatch estimate
   A first comparator with a 16 µm² pair and small latch devices gave a threshold spread of
   σ = 11 mV in the mismatch bench and an estimate from −10.3 to +8.8 % over 30 samples.
   Cause: the latch devices' offset reached the input almost undivided. Fix: an input pair of
   W = 32 µm, L = 1 µm ahead of latch nfets of W = 12 µm, with a weak tail so the pair runs at
   low overdrive.

A 2 ns step decided the wrong way
   At ff_cold and code 4, with the ramp 4.4 mV above vthr, the trim search's ``tran 2n`` let
   the StrongARM latch the wrong way. A 2 ns step also decided ±1 mV wrongly in both signs in
   ``comparator_step.sp`` at ff_cold (run with ``--set grid_at=1u``), where outl overshot to
   2.13 V on a 1.9 V supply. Cause: the solver stepped past the regeneration. Fix: every deck that
   decides has breakpoints every 0.1 ns for the first 10 to 20 ns of each strobe, from a source
   on a node of its own. A step of 0.1 ns throughout gave the same decisions but took 33 s
   instead of 4 s for one trial transient.

The hold node moved 2 mV during integration
   The replica's hold node rose 2.0 to 2.5 mV over the 2 µs window, 8 to 10 % of the 25 mV step
   (``make replica-hold``, first cut). Causes: the step lifts the tail and xm2's Cgs couples it
   onto the 1.2 pF Ch, and the auto-zero switch and its dummy had their bodies on the OTA's
   output, so their junctions on hold were forward-biased as the ramp rose. Fix: both bodies on
   hold, the dummy 0.7 µm wide (0.5 µm left −0.06 to −0.09 mV of charge on hold), and Ch 8 tiles.
   The hold now moves 0.41 to 0.63 mV. The swing grew about 7 %, so Cr went to 18 tiles for a
   while (it is 17 now, see below).

The auto-zero loop had 47° of phase margin
   With Ch = 2 tiles the replica, closed on its hold capacitor, had 47.0° at ff_cold and code 31
   (``signoff sim signoff/foretunefilter.toml stability``). Fix: Ch = 8 tiles lowers the loop's
   crossing, and the margin is 76.3° or more at every corner.

The low-gm NMOS mirror fell into triode
   With xm7 and xm8 at W = 1 µm, L = 6 µm, xm8 sat 30 to 120 mV in triode at every corner
   (``make headroom``). Cause: ncas was set for the old 4/4 mirror. Fix: the ncas diode is 1/9
   and xm8c is 6 µm wide. W = 1 µm could not hold 50 mV at ss_hot, code 24, so the mirror is 1.5/7.

The PMOS output stack had no room at the ramp top
   xm6 had 27 to 50 mV of VDS − Vdsat at cold while xm6c sat 12 mV in triode at ss_hot, code 31,
   with the ramp at vcm + 314 mV (``make headroom``). Fix: xm6c is 40 µm wide and the pcas diode
   4.5/3, which moves the cascode's gate up.

Extraction took 13 % off the ramp
   On the first drawing the replica's ramp at tt and code 10 moved 271.5 mV where the schematic
   moved 312.7 mV, and the hold node moved 2.0 mV. Cause: 7.7 fF from ramp and 7.3 fF from the
   replica's output coupled onto hold, 60 fF in all from nodes that move while integrating. Fix:
   hold runs on a met5 strap over a vss plane and beside a vss spine inside the cells, each
   capacitor column holds one node with a vss shield between columns, and the buses are met3
   with vss shields. Hold now couples 1.13 fF to all moving nodes together, and ramp and
   vthr_held have 216 fF and 217 fF of wiring to vss. About 18 mV of the remaining swing loss
   is the kit's binning by finger width: the drawn pair is four 2.5 µm fingers, and a schematic
   with the same fingers moves 305.5 mV instead of 314.0 mV. Both the replica and the biquad see
   it, so the search absorbs it.

Q was 0.62 with C1:C2 = 29:10
   Fitted to a second-order low-pass, the first cut's calibrated response had Q = 0.62 and
   ω0/2π = 1.15 MHz at every corner, and its error against Butterworth was 0.38 to 0.47 dB, of
   which 0.37 to 0.39 dB remained with the cut-off normalised away. Cause: the C1:C2 ratio
   over-corrected the OTAs' lag, and the hold-node drift above made the search set gm about 8 %
   high. Fix: after the hold repair, on the extracted core, C2 = 12 tiles and Cr = Cv = 17 tiles.
   The error against Butterworth is now 0.04 to 0.28 dB.

Layout: devices, wiring and rules
   Gate poly drawn from the wrong diffusion edge gave W = 0.13 µm devices; an OTA cell that
   returned its inner spines with its ports shorted d1, d2, d5 and the tail of all five OTAs;
   fingers of 0.375 µm broke diff/tap.2; contact rows off the 5 nm grid broke ct.1_b and
   met1.5; a via3 under a via4 was cut away by Magic; holes of 0.3 µm in wide met4 broke
   m4.5ab. Each was caught by ``signoff extract signoff/core.toml core`` or the drc check of
   ``signoff run signoff/core.toml`` and mended in layout/core.py.

Crossings
---------

``make crossings`` runs each block's shortest bench and the calibration bench (on the extracted
core) once at the corners that the specification's ranges allow beyond the locked four.
ff_cold_low was added after the review of the revised plan. Headroom is the worst VDS − Vdsat
of the biquad's and the replica's saturated devices at code 16, the first trial of every search.
The table below is from the DAC with the replica's earlier half unit and without half. The
calibration and the modes at both ranges on the schematic DAC that followed, with the leakage
crossing, are under Range, and the same records on the drawn DAC and comparator under "Drawn
DAC and comparator".

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Cut-off (MHz)
     - Error against Butterworth (dB)
     - Headroom at code 16 (mV)
     - Hold movement (mV)
     - Comparator delay, ±1 mV (ns)
   * - ff_hot_low (ff, 1.7 V, 85 °C, low MiM)
     - 10
     - 1.007
     - 0.07
     - 85.5
     - 0.55
     - 1.75
   * - ss_cold_lowcap (ss, 1.7 V, −40 °C, low MiM)
     - 6
     - 1.029
     - 0.25
     - 54.0
     - 0.61
     - 1.88
   * - ff_cold_highcap (ff, 1.9 V, −40 °C, high MiM)
     - 10
     - 0.984
     - 0.13
     - 61.3
     - 0.45
     - 1.06
   * - ff_cold_low (ff, 1.7 V, −40 °C, low MiM)
     - 5
     - 1.027
     - 0.24
     - 48.9
     - 0.60
     - 1.73

Every block works at every crossing, and the comparator's ±1 mV decisions agree between the
fine and the 0.05 ns step at each. At ff_hot_low the operating point left the comparator's latch
low, and the first strobe of the delay bench pulsed the decision to the rail for about 0.3 ns
before it settled low. The delays are therefore timed from the second strobe on. The one miss
is the replica's input device xm1 at ff_cold_low, code 16: 48.9 mV against the 50 mV goal,
while the final code there is 5.

Margins
-------

These are design goals beyond the specification's rows. The figures are from the extracted core
(the noise, hd3 and calibration benches of the last clean-clone ``signoff run``, and the
crossings of ``make crossings``) unless named otherwise. The mismatch and headroom rows predate
the replica's quarter unit.

.. list-table::
   :header-rows: 1

   * - Goal
     - Result
     - Met
   * - Cut-off within ±3 % at every corner and crossing
     - 0.971 (ss_hot) to 1.029 MHz (ss_cold_lowcap) at range 0; 0.483 (ss_hot) to 0.520 MHz
       (ss_cold_lowcap) at range 1
     - yes at range 0 (it was −3.2 % at ss_cold before the replica's quarter unit); no at
       range 1: −3.4 % at ss_hot and ss_cold, +4.0 % at ss_cold_lowcap
   * - Noise at most 90 µV rms at 85 °C, supply at most 0.2 mA at tt
     - 91.1 µV rms, 0.158 mA (0.141 mA before the DAC steered into dummies)
     - no: 1.1 µV over
   * - Error against Butterworth at most 0.35 dB at every corner
     - 0.04 (tt) to 0.24 dB (ss_hot)
     - yes
   * - HD3 at most −44 dBc at every corner
     - −43.8 dBc at ff_cold, −46.2 to −51.3 elsewhere
     - no: 0.2 dB over at ff_cold
   * - Mismatch estimate σ at most 1.5 % over 300 samples
     - σ = 1.72 % (``make mismatch-300``)
     - no
   * - 50 mV of VDS − Vdsat at every code the search reaches
     - met at the four corners and the three crossings of the plan
       (``make headroom``); 48.9 mV at ff_cold_low, code 16
     - no: at one crossing

Three attempts were recorded on the noise goal:

#. xm7 and xm8 from 4/4 to 1.5/7, with the cascode biases rescaled: 98.1 to 87.0 µV rms on
   the schematic. Extraction and the later C1:C2:Cr retune (Q from 0.62 to 0.70, which lifts
   the noise peak near the cut-off) brought it back to 91.2 µV rms.
#. xm7 and xm8 at 1.5/8 (90.4 µV rms on the schematic) or 1.25/7 (90.5 µV rms, but 37.7 mV
   of headroom at ss_hot, code 24): too little for the goal.
#. Every capacitor about 10 % larger (C1:C2:Cr:Cv = 32:13:19:19) with I_u from iref/19:
   86.1 µV rms on the extracted core and 0.159 mA at tt, but the search at ss_hot then ends at
   code 22 and visits code 24, where the headroom is 31.0 mV (37.6 mV at code 22, ``make
   headroom`` on that copy). The headroom goal was kept and this design was not adopted.

The cut-off's spread is mostly quantisation. One code moves the cut-off by about 4 % at
codes 4 to 6 (ff_cold and the cold crossings) and 2 % at code 21 (ss_hot), and the corners'
fitted ω0 differ by 3 % before rounding. No whole-tile change of C1, C2 or Cr moves every corner
inside ±3 %: C1 = 28 lifts the cut-off by about 3.3 % and puts ff_cold over.

Mismatch beyond CI
------------------

Both runs use the extracted core at tt.

* ``make mismatch-300`` (the mismatch bench, 300 samples): the cut-off error has a mean of
  −1.00 %, σ = 1.72 % and runs from −4.98 % (sample 153) to +4.05 %. It ran before the DAC
  steered its bits into dummy diodes (Modes, below) and has not been run again since, so its
  first 30 samples are CI's mismatch row on the DAC of that time, not on the present one.
* ``make mismatch-loop`` (the calibration bench with the logic against the mismatch bench, on
  mismatch samples 1 to 10 of ``records/filter.toml``): the loop's error has a mean of −1.06 %
  and σ = 2.51 %, worst −4.70 % (sample 1); the estimate's has a mean of −0.93 % and
  σ = 2.18 %. The loop minus the estimate has a mean of −0.13 % and σ = 0.97 %, at most 1.55 %
  apart, which is the loop's quantisation (one code is about 3 % of cut-off at code 11).
* The largest contributor to σ is the biquad itself. Split along the bench's two measurements
  over the 300 samples, the biquad's cut-off at the fixed code has σ = 1.66 %, and the point
  where the replica and comparator trip has σ = 1.14 % of the swing. The two are partly
  correlated, because the DAC feeds both, so the total is 1.72 %.

Model
-----

The model bench (``benches/model.py``) takes the model's parameters from block runs on the
extracted core at each corner, lets the model calibrate itself, and runs the transistors' .ac
at the code the model found and at code 16. ``make model-corners`` runs it at the four corners
and the four crossings, ``make model-temperature`` at tt from −40 to 85 °C at 1.7, 1.8 and
1.9 V. At the four corners and the four crossings the model found the same code as the
transistors' calibration bench, and its cut-off lies 0.04 to 0.25 % below the transistors' at
the same code. Over the 18 runs against temperature it lay 0.03 to 0.25 % below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code (model)
     - Cut-off, model (MHz)
     - Cut-off, transistors (MHz)
     - Before calibration, code 16, transistors (MHz)
   * - tt
     - 11
     - 0.994
     - 0.996
     - 1.144
   * - ss_cold
     - 12
     - 0.967
     - 0.968
     - 1.076
   * - ss_hot
     - 21
     - 0.969
     - 0.970
     - 0.876
   * - ff_cold
     - 4
     - 1.012
     - 1.015
     - 1.538
   * - ff_hot_low
     - 10
     - 1.005
     - 1.007
     - 1.196
   * - ss_cold_lowcap
     - 6
     - 1.027
     - 1.029
     - 1.418
   * - ff_cold_highcap
     - 10
     - 0.983
     - 0.984
     - 1.169
   * - ff_cold_low
     - 5
     - 1.025
     - 1.027
     - 1.479

Against temperature at tt (``make model-temperature``) the search ends on codes 7 to 15, the
transistors' cut-off at that code is 0.980 to 1.009 MHz, and before calibration it is 1.020
(85 °C, 1.7 V) to 1.308 MHz (−40 °C, 1.9 V).

``make model-mismatch`` takes the parameters from block runs at tt on mismatch samples 1 to 20
and draws 300 sets that keep those samples' mean and correlations, with the comparator's offset
drawn apart (σ = 1.11 mV, the ``make comparator-offset`` record above; the run before it used
the 0.60 mV of the earlier block runner and found codes 10 to 11, 14 draws below 0.95 MHz and one above
1.05 MHz). Over the 300 draws the code is 10 to 12. Before calibration the cut-off is 1.141 MHz
on average with σ = 1.6 %. After calibration it is 0.988 MHz on average with σ = 2.1 % (0.920
to 1.058 MHz), 12 of the 300 draws fall below 0.95 MHz and one lies above 1.05 MHz. The worst,
−7.4 % from the model's nominal 0.994 MHz, is inside the ±8 % of the mismatch row but outside
the ±5 % that the specification sets at the corners without mismatch. The transistors' own
``make mismatch-300`` estimate (σ = 1.72 %, above) leaves out the search's quantisation, which
the model includes.

``make model-drift`` (``benches/model_drift.py``) asks how far the model's cut-off drifts once
it is calibrated. It takes the parameters from block runs on the extracted core at tt every 10 °C
from −40 to 85 °C, and at 27 °C, each a separate run at that temperature. The model's search at
tt ends on code 8 at −40 °C, 11 at 27 °C and 14 at 85 °C. Held at one of those codes, the
cut-off moves by about 1.7 % every 10 °C, so a calibration at 27 °C leaves +11.6 % at −40 °C
and −9.8 % at 85 °C, and one at an end of the range leaves up to 22 %. With a fresh search at
each temperature, which a recalibration every 10 °C gives, the cut-off stays within 0.974 MHz
(0 °C) and 1.008 MHz.

.. list-table::
   :header-rows: 1

   * - Temperature (°C)
     - Code of a fresh search
     - Cut-off after it (MHz)
     - At code 8, from −40 °C (MHz)
     - At code 11, from 27 °C (MHz)
     - At code 14, from 85 °C (MHz)
   * - −40
     - 8
     - 1.007
     - 1.007
     - 1.116
     - 1.219
   * - −30
     - 8
     - 0.989
     - 0.989
     - 1.096
     - 1.197
   * - −20
     - 9
     - 1.008
     - 0.972
     - 1.077
     - 1.175
   * - −10
     - 9
     - 0.991
     - 0.956
     - 1.059
     - 1.155
   * - 0
     - 9
     - 0.974
     - 0.939
     - 1.041
     - 1.135
   * - 10
     - 10
     - 0.991
     - 0.924
     - 1.023
     - 1.116
   * - 20
     - 11
     - 1.006
     - 0.908
     - 1.006
     - 1.098
   * - 27
     - 11
     - 0.994
     - 0.897
     - 0.994
     - 1.085
   * - 30
     - 11
     - 0.989
     - 0.892
     - 0.989
     - 1.079
   * - 40
     - 12
     - 1.003
     - 0.877
     - 0.973
     - 1.061
   * - 50
     - 12
     - 0.986
     - 0.862
     - 0.956
     - 1.044
   * - 60
     - 13
     - 0.999
     - 0.848
     - 0.940
     - 1.027
   * - 70
     - 13
     - 0.982
     - 0.833
     - 0.925
     - 1.010
   * - 80
     - 14
     - 0.993
     - 0.819
     - 0.909
     - 0.993
   * - 85
     - 14
     - 0.985
     - 0.812
     - 0.902
     - 0.985

A step of iref scales every tail current alike, so the driver reads each table at the
fractional code (12 + k)·s − 12 for a step s, on the filter line and on the replica line, and
lets the model search again. After a step of −10 % or +10 % the search moves the code by 1 to 4
at every corner and crossing, and the cut-off is 0.969 (ss_hot, +10 %) to 1.027 MHz
(ss_cold_lowcap, −10 %). The worst, −3.1 %, is no worse than at ss_hot without the step. The
stepped tables reach beyond the measured codes at codes 0 and 1 (−10 %) and 28 to 31 (+10 %),
where they are extended along their end segments, but no search tried those codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Cut-off (MHz)
     - Code, iref −10 %
     - Cut-off, iref −10 % (MHz)
     - Code, iref +10 %
     - Cut-off, iref +10 % (MHz)
   * - tt
     - 11
     - 0.994
     - 13
     - 0.978
     - 9
     - 0.997
   * - ss_cold
     - 12
     - 0.967
     - 15
     - 0.975
     - 10
     - 0.972
   * - ss_hot
     - 21
     - 0.969
     - 25
     - 0.974
     - 18
     - 0.969
   * - ff_cold
     - 4
     - 1.012
     - 6
     - 1.022
     - 2
     - 0.982
   * - ff_hot_low
     - 10
     - 1.005
     - 13
     - 1.022
     - 8
     - 1.005
   * - ss_cold_lowcap
     - 6
     - 1.027
     - 8
     - 1.027
     - 4
     - 1.009
   * - ff_cold_highcap
     - 10
     - 0.983
     - 12
     - 0.970
     - 8
     - 0.983
   * - ff_cold_low
     - 5
     - 1.025
     - 6
     - 0.987
     - 3
     - 1.001

The transistors' recal bench (``signoff sim signoff/foretunefilter.toml recal`` and ``make
modes-crossings``, extracted core) ends on the same codes as the model at ff_cold, ff_hot_low
and ss_cold_lowcap, and one code apart elsewhere: one code higher after −10 % at tt, ss_cold,
ss_hot and ff_cold_low, and one code lower after +10 % at ff_cold_highcap, where its code 7
gave 0.947 MHz and the model's code 8 gives 0.983 MHz. The model's step scales every tail
alike, and its search rounds on the tables of one block run, so a search that lies near the
middle between two codes can end on either. The held code's cascode bias, which the model does
not hold, is the rest (under "Centre of the search"). These model figures predate the replica's
quarter unit, and ``make model-drift`` was not run again after it.

The parameters of the extracted core also give the loops' margins without the stability
bench's schematic OTAs. With each OTA's one-pole fit from the model bench at tt (7.5 MHz at code
0 to 14.7 MHz at code 31), the node equations give 63.8 to 64.7° for the biquad loop and 81.9 to
83.4° for the damping loop at codes 0, 11 and 31. This is a calculation from
model/parameters/tt.txt, not a run of the stability row.

Failures met while building the model bench:

Cr read 2.4 % high
   With vcm fed only through its 1 kΩ, the ramp node's capacitance read 10.547 pF instead of
   10.305 pF at tt, code 16. Cause: in reset the switch ties the ramp to vcm, so vcm's own
   capacitance was part of the reading. Fix: the small-signal deck holds vcm with a bench source.

A hold on a missing node passed silently
   A bench source on a node name that the netlist lacks makes ngspice create a new, unconnected
   node, and gm1 read 0 without an error. Fix: the bench finds v1's flattened name in the
   netlist (xfilter.xcore.xbiquad_v1 extracted, xfilter.xcore.xbiquad.v1 schematic) and fails
   on neither, and every fit refuses a gm that is not positive.

The replica's ramp leaked through gr
   Taking gmr as Cr·swing/(step·(T − τ)) ignored the load gr on the ramp, so the model's swing
   fell short of the transistors' by gr·T/(2·Cr): 0.06 to 0.13 % at tt and 0.34 % at ss_hot,
   code 31. Fix: gmr solves Cr·dv/dt = gmr·step·(1 − exp(−t/τ)) − gr·v exactly.

Logic and flow
--------------

The logic bench (``benches/logic/bench.sv``, 249 cases) and the Icarus reset test pass on the
RTL. The 105 cases of the modes compare every output at every clock edge with a sequence built
from the timing alone: recal at every edge of a power-up search, during a recal, while pd is
high and during a wake, recals to new codes, rst_n and pd during a recal, wakes with and without
a code, pd at seven points of the power-up search, and six cases with the clock stopped in pd.
Nine mutations of the RTL, tried on copies while the first 53 cases were written, each gave
between 7 and 1108 failures. The 91 cases of the range run searches at range 1 from reset
(every code, the DAC's limits, rst_n restarts) and change range at 13 points of a range-0 search
and 8 of a range-1 search, the first and last bit and both sides of the edge where done rises
among them, inside a recal, while pd is high, during a wake and in reset. Each range's tables
end the search on a different code, so a search at the wrong range fails. Six mutations of the
range logic on copies (no restart, the range-0 wake count at range 1, a one-flop synchroniser,
a synchroniser reset by rst_n and two more) were each caught. The planted faults give 1204
failures (one integrate clock less at both ranges) and 50 (the filter's code following trial
during a recal), in the clean-clone run. The flow places and routes the logic, range and half
included, in a 70 × 70 µm die.

The range synchroniser has no reset and takes two edges, like rst_n's, so a range set before
rst_n's release is the range of the power-up search and needs no restart. half is 0 while
rst_n is low and takes the synchronised range at each search start. A change during a search
restarts it at the new range, keeping its kind. pd during a search that a change of range
started clears the code found, because the kept code belongs to the old range, so the wake runs
a power-up search.

Failures met:

The derate in one command
   ``set_timing_derate -early 0.95 -late 1.05`` stops OpenSTA with STA-0110. Fix: one command
   for each side.

Per-corner slack
   ``report_worst_slack -corner`` is refused by this OpenROAD build (STA-0562). Fix: the flow
   bench reads ``sta::worst_slack -max|-min -corner NAME`` from the final database through the
   flow's own run target, and checks its worst against the flow's 6_report.json.

The slow corner is cold
   At 1.60 V the sky130hd cells are slower at −40 °C than at 100 °C (about 9 % at the median
   of the delay tables), so the slow corner is ss_n40C_1v60. Timing the routed block at ss and
   ff at 100 °C gave 7.14 ns of setup and 0.115 ns of hold slack against 6.65 and 0.102 ns at
   the chosen corners.

Verilator and $abs
   Verilator 5.046 stops on ``$abs`` as an unknown system call. The logic bench compares both
   signs instead.

Modes
-----

Recalibration and power-down act through the DAC and the logic. The drawn core did not change.

* The DAC's replica line follows its own code, trial, and the filter line follows code. At
  code 16 and trial 15 the lines gave 27.87 and 26.36 units, at code 0 and trial 31 11.93 and
  42.26 units, at tt, with the replica's earlier half unit (``make dac-steps``, schematic).
* Each bit steers its units between its line and a dummy diode of two tail units, half the
  line's diode, through two 0.5/0.15 nfets whose gates come from two inverters on the bit. The
  dummy sits 3.4 mV from the line at code 16 and about 47 mV from it at codes 7, 8, 23 and 24
  (tt). At a carry the bits that move each way carry almost the same charge, so that error
  cancels. The bits that are off flow in the dummies, so the DAC draws its full scale at every
  code and the supply after calibration rose from 0.141 to 0.158 mA at tt.
* A code change moves out by 0.18 to 0.36 mV at the four corners and 0.18 to 0.41 mV at the
  crossings, against 1 mV (``signoff sim signoff/foretunefilter.toml code_step``,
  ``make modes-crossings``). What is left has the same sign at every carry and peaks 55 to
  90 ns after the edge: it is the filter's own response to every tail rising by about 1/27.
* In sleep the DAC alone draws 0.7 to 11 nA and the whole filter 0.05 to 0.08 µA from vdd at
  the four corners, with iref on its own source (power_down bench).
* The logic waits 24 clocks after sleep falls before done, or before the search when no code was
  found. From v1 and out at vdd, out is back within 1 mV of its value before pd 4.3 to 5.8 µs
  after pd's fall, and done rises at 6.38 µs at every corner. Range 1 waits 56 clocks (under
  Range).
* Recal after iref steps by −10 % and then to +10 % moves the code by 2 to 5 and brings the
  cut-off back to 0.970 to 1.028 MHz, where the power-up code would give 0.913 to 1.093 MHz.
  During a recal out moves by 0.6 to 3.4 mV (ff_cold), from the resets of Cr onto vcm.
* At the end of a recal the filter takes the new code in one step. out's dc moves by about
  −0.02 mV a code at tt and ss_cold, −0.06 mV at ff_cold and +0.10 to +0.22 mV at ss_hot,
  where the −10 % recal moves 5 codes (+0.51 mV) and the +10 % recal 8 codes (−1.77 mV).
  Measured from out's dc before the recal, its largest excursion after the code change is 0.9
  to 3.2 mV, most of it from the search's last reset of Cr, which the recal bench's window
  over the search leaves out (the recal bench's out_step and out_end_excursion figures, at
  every corner).
* At tt the code found at 27 °C gives 1.119 MHz at −40 °C and 0.903 MHz at 85 °C on the
  extracted core (``make drift-fixed-code``), so the cut-off leaves ±5 % without a recal. The
  model's ramp (under Model) gives +11.6 % and −9.8 % there, and 0.974 to 1.008 MHz with a
  recal every 10 °C.

``make modes-crossings`` runs the code_step, power_down and recal benches at the four crossings
on the extracted core.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Codes: power-up, −10 %, +10 %
     - After recal, −10 % / +10 % (MHz)
     - Step at a carry (mV)
     - Current in pd (µA)
     - out settled after pd's fall (µs)
   * - ff_hot_low
     - 10, 13, 8
     - 1.025 / 1.006
     - 0.41
     - 0.443
     - 4.36
   * - ss_cold_lowcap
     - 6, 8, 4
     - 1.031 / 1.011
     - 0.30
     - 0.051
     - 5.31
   * - ff_cold_highcap
     - 10, 12, 7
     - 0.972 / 0.947
     - 0.22
     - 0.051
     - 5.37
   * - ff_cold_low
     - 5, 7, 3
     - 1.033 / 1.003
     - 0.27
     - 0.051
     - 5.37

Every wake ends at 6.38 µs with the kept code, and the search rerun after pd in the power-up
search ends on the power-up code at each crossing. One figure misses its limit: at
ff_cold_highcap the recal after iref steps to +10 % ends on code 7 with 0.947 MHz, 5.3 % low.
The power-up calibration there is already 1.6 % low (0.984 MHz), and one code moves the
cut-off by 3 to 4 % at these low codes (see Margins). The case is listed in signoff/pending. A sixth bit would halve the quantisation
(finding 18 of the design review), and was left for later because it lengthens every search.

Failures met:

A code change moved out by 4.3 mV
   The first code-step bench gave 2.09, 4.31 and 2.26 mV at the carries 7 → 8, 15 → 16 and
   23 → 24 at tt with the old DAC. Cause: an off unit's drain rests at vdd, and turning the bit
   on dumps about 1.2 V of its drain's charge into nbias. The spike at out peaked 20 to 30 ns
   after the edge. Fix: steering into dummy diodes, as above.

A heavier dummy than needed
   The first dummy had 12 extra fixed units and a full four-unit diode. A two-unit diode with no
   extra units gave the same steps to 1 µV at tt and ss_hot and saves 9.6 µA, so it was kept.

The logic bench ran 16 times slower
   Verilator re-evaluated every inlined ``wait (expr)`` at each 0.1 ns step of the model, and
   the bench took 153 s. Fix: a named event from the bench's edge counter, 6 s. Driving each
   kind of sequence from one loop over a table of cases brought the build from about 100 s to
   42 s.

The reset test could miss a dropped reset
   Sampled after four clock edges, X handling had made some outputs known, so deleting strobe's
   reset went unseen. Fix: the test samples before the first clock edge, and has a case for a
   sleep that waits for the clock.

Range
-----

The 0.5 MHz range acts through the DAC and the logic. The drawn core did not change. Unless a
figure names another command, it is from ``signoff run signoff/foretunefilter.toml`` (the rows
at range 1, extracted core with the DAC and the comparator as schematics).

* The DAC's copy of iref is five units of the reference diode's size, three of them behind an
  nfet that half opens, so pref carries 2/5 of iref at range 1. Every tail, both cascode biases
  and the replica line scale together. gm/ID rises at the lower current, so 2/5 of the current
  gives about half the gm, and the search lands on codes 11, 12, 19 and 5 at tt, ss_cold,
  ss_hot and ff_cold, against 11, 13, 21 and 4 at range 0.
* The logic auto-zeroes for 6 clocks and integrates for 16 at range 1. 16 clocks at half the
  Gm/C reach the same 314 mV from the same 25 mV step, and τ = Ch/gm of the auto-zero loop
  doubles. A bit takes 24 clocks and done rises 30.63 µs after rst_n's release at every corner.
* The calibrated cut-off is 0.492, 0.483, 0.483 and 0.513 MHz at tt, ss_cold, ss_hot and
  ff_cold (−3.4 to +2.5 %), with 0.13 to 0.28 dB of error against a 0.5 MHz Butterworth up to
  the cut-off. The supply at tt is 0.071 mA against the plan's 0.1 mA.
* Noise from 10 kHz to 500 kHz is 80.5 µV rms at 27 °C and 88.3 µV rms at 85 °C. It is kT/C
  noise and hardly moves with the range, since the capacitors did not change.
* HD3 for 60 mVpp at 100 kHz is −40.3 dBc at ff_cold and −41.2 to −47.3 dBc at the other
  corners, where the review of the modes plan expected about −40 dBc: at 2/5 of the current
  the pair runs at a higher gm/ID.
* The loops keep 64.6 to 66.4° of phase margin at range 1, codes 0 and 31, on the schematic
  OTAs (range1_stability), against 63.9 to 65.9° at range 0.
* The wake count is 56 clocks at range 1, and done rises 14.38 µs after pd's fall. From v1
  and out at vdd, out is back within 1 mV of its value before pd 8.9 to 12.4 µs after pd's
  fall. The count leaves room for the differential filter that shares this logic, whose wake
  from vss took up to 12.6 µs at iref = 4 µA in the review of its plan.

Failures met:

The cut-off sat 3 to 5 % low at range 1
   With the filter line at I_u·(12 + code) at both ranges, the first range-1 calibration gave
   0.483, 0.475, 0.477 and 0.500 MHz at tt, ss_cold, ss_hot and ff_cold (``signoff sim
   signoff/foretunefilter.toml calibration --at range=1``, replica at I_u·(11.5 + trial)), with
   up to 0.40 dB of error against Butterworth, where range 0 gives 0.04 to 0.24 dB. Cause: Q
   is set below 0.707 so that the OTAs' lag lifts it back at range 0. At range 1 the OTAs'
   poles fall less than ω0 (4.3 to 9.3 MHz at tt against 7.5 to 14.7 MHz at range 0, ``signoff
   sim records/filter.toml model_parameters --corner tt --at range=1``), so the lag lifts Q less and the
   −3 dB point sits lower. The core keeps its capacitor ratio. Fix: half steers half a unit
   more into the filter line, which runs at I_u·(12.5 + code) at range 1. A quarter unit, with
   the replica's quarter unit of "Centre of the search", gave 0.488, 0.496, 0.480 and
   0.506 MHz, and half a unit the figures above, whose worst error is smaller.

Both ranges at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make modes-crossings`` and the calibration of ``make crossings`` at both ranges, on the
schematic DAC and comparator before they were drawn (``signoff sim records/filter.toml recal``, ``power_down`` and ``calibration`` at the
five crossings with ``--at range=0,1``). Each cell of the recal columns gives the codes at
power-up, after iref steps by −10 % and after it steps to +10 %, then the cut-off after each
recal.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Range 0: code, cut-off (MHz)
     - Range 0: recal
     - Range 0: current in pd (µA)
     - Range 1: code, cut-off (MHz)
     - Range 1: recal
     - Range 1: current in pd (µA)
   * - ff_hot_low
     - 10, 1.010
     - 10, 13, 8: 1.028 / 1.008
     - 0.443
     - 11, 0.508
     - 11, 13, 8: 0.499 / 0.489
     - 0.528
   * - ss_cold_lowcap
     - 6, 1.029
     - 6, 8, 4: 1.030 / 1.010
     - 0.051
     - 7, 0.520
     - 7, 9, 5: 0.517 / 0.513
     - 0.051
   * - ff_cold_highcap
     - 10, 0.986
     - 10, 13, 8: 1.004 / 0.984
     - 0.051
     - 10, 0.487
     - 10, 13, 8: 0.496 / 0.487
     - 0.051
   * - ff_cold_low
     - 5, 1.027
     - 5, 7, 3: 1.033 / 1.003
     - 0.051
     - 6, 0.518
     - 6, 8, 4: 0.518 / 0.509
     - 0.051
   * - ff_hot_high
     - 9, 1.004
     - 9, 12, 7: 1.027 / 0.999
     - 0.693
     - 10, 0.503
     - 10, 13, 8: 0.512 / 0.503
     - 0.657

Every figure is inside its row's limits at both ranges. The case that missed before the
replica's quarter unit, the recal at ff_cold_highcap after iref steps to +10 %, ends on code 8
with 0.984 MHz. The calibrated cut-off at the crossings is 0.986 to 1.029 MHz at range 0 and
0.487 to 0.520 MHz (−2.6 to +4.0 %) at range 1, on codes 5 to 11. The leakage crossing draws the
most in pd, 0.693 µA at range 0 and 0.657 µA at range 1, against 1 µA. Every wake ends on its kept code, 6.38 µs
after pd's fall at range 0 and 14.38 µs at range 1, and out is back within 1 mV of its value
before pd 4.4 to 5.4 µs (range 0) and 9.1 to 12.1 µs (range 1) after pd's fall.

From v1 and out at vss (``signoff sim records/filter.toml power_down --corner
tt,ss_cold,ss_hot,ff_cold --at rail=0 --at range=0,1``), out is back within 1 mV of its value
before pd 3.2 to 5.3 µs after pd's fall at range 0 and 8.0 to 11.3 µs at range 1, sooner than
from vdd at each corner, with done at 6.38 and 14.38 µs and the code kept.

Centre of the search
--------------------

The search compares the replica's ramp with vthr at each trial and keeps the last trial whose
ramp stays below it. The filter line carries I_u·(12 + code) and the replica line carried
I_u·(11.5 + trial) before the change below. If the replica's ramp reached vthr exactly at the
current where the biquad gives 1 MHz, the half unit would make the search round to the nearest
code. Every other term that moves the ramp against the biquad's ω0 shifts that centre. The runs
of this section were made on the DAC before it took half; the signed-off figures under Range
below come from the DAC as it now stands.

We call c* the fractional code at which the filter gives 1 MHz and t* the fractional trial at
which the ramp meets vthr_held at the strobe. The centre error is e = t* − (c* + 0.5) in codes.
The search ends on the integer part of t*, so a negative e lands the code low.

At ff_cold_highcap (ff, 1.9 V, −40 °C, high MiM) ``make modes-crossings`` ended the recal after
iref steps to +10 % on code 7 with 0.947 MHz, 5.3 % low. These notes give the terms behind it
and the change that brings it back.

How the figures were taken
~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~

* The spread of e over the corners, 1.6 codes, stays. A quarter unit only centres it.
* ff_cold keeps the least room. Its centre now sits 0.40 of a code high, so when c* lies just
  above a whole code the search there ends up to 0.9 of a code high, 4.7 % of cut-off.
* The held-code term of a recal comes from the shared cascode biases, 0.27 of a code in both
  cases measured. It is why this case missed, and it stays.

Drawn DAC and comparator
------------------------

The DAC and the comparator are drawn like the core, each by a short klayout.db script that
shares the device rows of layout/rows.py with the core's. Every analog row of
signoff/foretunefilter.toml now runs on the extractions of all three blocks, and the DAC's and
the comparator's own configurations judge DRC, LVS, extraction and one row on each block alone.
Unless said otherwise, the figures below are from the ``make test`` run on the final blocks,
which ran the four configurations, and the mismatch row's from ``signoff sim
signoff/foretunefilter.toml mismatch`` after its bench last changed.

The DAC (layout/dac.py) places its 114 unit PMOS sources (W/L = 2/8, one finger each) on an
11 × 11 map inside a ring of dummy units tied to vdd. Every group's centroid is at the array's
centre: the reference diodes, each line's fixed units, the filter line's half-unit trim and the
replica line's quarter unit, and each bit of both lines but the replica's bit 0, a single unit
beside the filter's bit 0, which takes the centre. The script checks this and stops when a
group is off centre. Bit 4 takes the two outer rows on each side, so the bit lines' channels
stay short. The bias diodes have the OTA tail's unit geometry (two 6 µm fingers) and are
interleaved ABBAABBA for nbias and nbias_replica with a dummy at each end. The iref diode and
its copy units share one row, the switches of both lines another, one slice a bit. The block
is 159.9 × 159.6 µm (25 520 µm²) with 2 831 fF of wiring. The extraction puts 577 fF on pref,
140 fF on nbias, 160 fF on nbias_replica, 30 fF on pcas and 24 fF on ncas, where the schematic
carried estimates of 20, 50, 20, 50 and 50 fF.

The comparator (layout/comparator.py) reads its devices and sizes from circuit/comparator.spice.
The input pair is split into eight 8 µm units in the order ABBAABBA. The latch, the precharge
devices and the set inverters mirror about the pair's axis, each half's nets have mirrored
spines, and the shared nets (vss, clk, tail, vdd, decision) have a spine at each side. outl and
outr, dl and dr, and inp and inn each run as a pair of tracks between vss tracks. The block is
46.9 × 61.7 µm (2 895 µm²) with 268 fF of wiring. dl and dr carry 27.79 and 27.75 fF, outl and
outr 28.94 and 29.11 fF. The remaining difference is in the set inverters, whose single-finger
PMOS cannot be mirrored.

Rows on each block alone
   The DAC's filter line, read through four drawn tail units at every code of both ranges,
   steps by at least 0.83 of its mean step between any two codes in every one of 30 mismatch
   samples at tt (sample 23 at range 1), and by 0.998 without mismatch. The comparator's input
   offset, with a ramp of 0.2 mV a strobe on Cr against vthr sampled onto Cv, has σ = 1.08 mV
   over 30 samples at tt, a mean of +0.03 mV and a range of −2.46 to +2.77 mV, and reads
   −0.22 mV without mismatch where the schematic read +0.03 mV.

Area
   Core 119 120 µm², DAC 25 520 µm² and comparator 2 895 µm², 147 530 µm² in all (signoff's
   area rows and the goal that sums them).

Figures that moved
   The table compares the last clean-clone ``.ci/run`` before the DAC and the comparator were
   drawn with this run. The codes move down by up to two because the drawn DAC's
   bias diodes now match the core's drawn tails (below), which raises every tail's current by
   about 4 % at a given code. At ff_cold the search still ends on code 4, so the cut-off rises
   to 1.045 MHz, near the top of a 4 % code step.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic DAC and comparator
     - Three extracted blocks
   * - Codes at tt, ss_cold, ss_hot, ff_cold
     - 11, 13, 21, 4
     - 10, 11, 20, 4
   * - Cut-off after calibration
     - 0.971 to 1.017 MHz
     - 0.978 to 1.045 MHz
   * - Cut-off at code 16 before calibration, tt
     - 1.146 MHz
     - 1.177 MHz
   * - Cut-off error from mismatch
     - −4.24 to +3.04 % (code 11)
     - −4.14 to +2.95 % (code 10)
   * - Noise at 27 / 85 °C
     - 82.8 / 91.1 µV rms
     - 82.9 / 91.2 µV rms
   * - HD3, worst
     - −43.8 dBc
     - −44.1 dBc
   * - Error against Butterworth, worst
     - 0.24 dB (ss_hot)
     - 0.37 dB (ff_cold)
   * - Model against transistors
     - −0.23 to −0.03 %
     - −0.25 to −0.04 %
   * - Smallest rise of the loop's gm between codes
     - 0.78 %
     - 0.59 %
   * - Cut-off after the two recals
     - 0.970 to 1.028 MHz
     - 0.975 to 1.013 MHz
   * - Step of out at a carry
     - 0.24 to 0.36 mV
     - 0.41 to 0.50 mV
   * - Current in pd
     - 0.051 to 0.080 µA
     - 0.054 to 0.075 µA
   * - Range 1: cut-off, codes
     - 0.483 to 0.513 MHz, 5 to 19
     - 0.490 to 0.504 MHz, 4 to 18
   * - Range 1: HD3, worst
     - −40.3 dBc
     - −40.0 dBc

The carry step grows because the extracted DAC couples each bit's switch gates onto the lines
and their dummies (2 831 fF of wiring against the schematic's five estimates). It stays half
the 1 mV limit. Stability runs on the schematic OTAs, now with the extracted DAC, and moved by
0.1° at most.

Crossings on the three blocks
   ``make crossings`` (with ``JOBS=5``, which runs ``make modes-crossings`` too) and ``make
   drift-fixed-code`` ran again on the drawn DAC and comparator. Each cell of the recal columns
   gives the codes at power-up, after iref steps by −10 % and after it steps to +10 %, then the
   cut-off after each recal. Headroom is the block bench's worst VDS − Vdsat at code 16 and
   range 0, on the schematic OTA.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Range 0: code, cut-off (MHz)
     - Range 0: recal
     - Range 1: code, cut-off (MHz)
     - Range 1: recal
     - Current in pd, range 0 / 1 (µA)
     - Headroom (mV)
     - Comparator delay, ±1 mV (ns)
   * - ff_hot_low
     - 10, 1.024
     - 10, 12, 8: 1.013 / 1.023
     - 10, 0.499
     - 10, 13, 8: 0.508 / 0.499
     - 0.218 / 0.228
     - 82.7
     - 2.92
   * - ss_cold_lowcap
     - 5, 1.039
     - 5, 7, 3: 1.045 / 1.015
     - 5, 0.507
     - 5, 7, 4: 0.509 / 0.523
     - 0.055 / 0.055
     - 32.8
     - 4.23
   * - ff_cold_highcap
     - 9, 0.975
     - 9, 12, 7: 0.998 / 0.971
     - 9, 0.484
     - 9, 12, 7: 0.496 / 0.482
     - 0.054 / 0.054
     - 40.8
     - 2.15
   * - ff_cold_low
     - 4, 1.007
     - 4, 6, 3: 1.017 / 1.029
     - 5, 0.511
     - 5, 7, 3: 0.513 / 0.499
     - 0.055 / 0.055
     - 40.0
     - 2.90
   * - ff_hot_high
     - 9, 1.019
     - 9, 11, 7: 1.010 / 1.014
     - 9, 0.492
     - 9, 12, 7: 0.505 / 0.490
     - 0.345 / 0.357
     - 84.1
     - 2.33

Every figure of a specification or mode row is inside its limits at both ranges: the cut-off
after calibration or a recal is 0.971 to 1.045 MHz at range 0 and 0.482 to 0.523 MHz at
range 1, each recal moves the code by 2 or more and leaves the filter's code alone until its
search ends, every wake ends on its kept code at 6.38 µs (14.38 µs at range 1) with out back
within 1 mV of its value before pd 4.4 to 5.6 µs (9.5 to 12.4 µs) after pd's fall, and the
largest step of out at a carry is 0.22 to 0.64 mV. The leakage crossing draws 0.345 µA in pd at range 0, half of the
0.693 µA on the schematic DAC. At tt the code found at 27 °C (10) gives 1.124 MHz at −40 °C and
0.899 MHz at 85 °C (``make drift-fixed-code``). The comparator's ±1 mV decisions agree between
the fine and the 0.05 ns step at every crossing. The headroom goal of 50 mV is missed at the
three cold crossings by the replica's xm6 at the top of its ramp. With the schematic OTA's
tails split into two 6 µm fingers, as drawn, the bench reads 41.4, 45.2 and 46.1 mV there
(a copy with that change, not committed), so about 6 to 9 mV of the drop is the bench's tail
geometry and the rest is real: the earlier table under Crossings, from the DAC before the
range, read 54.0 and 48.9 mV at ss_cold_lowcap and ff_cold_low. The searches there end on
codes 4 to 9 and the calibration is met.

Failures met:

The drawn comparator read −3.5 mV with no mismatch
   Cause: outr carried 4.9 fF more than outl, mostly from the clk spine beside it and the order
   of the tracks in its channel. Fix: mirrored spines for the halves, clk and the other shared
   nets at both sides, and each sensitive pair side by side between vss tracks with equal
   stubs. It now reads −0.22 mV.

The drawn DAC's lines carried 4 % more into the tails
   The schematic DAC's bias diodes were single 12 µm devices, while the core draws each tail
   unit as two 6 µm fingers. The kit bins its models by finger width, and a 12 µm device
   carries about 4 % more than two 6 µm fingers at the same gate voltage (the DAC line bench
   with either kind of tail copy on the drawn DAC: 0.42 to 0.44 µA a unit against 0.40 to
   0.42 µA). Before the DAC was drawn the extracted tails therefore ran about 4 % below the
   lines that set them. The drawn diodes have the tail's geometry, so the tails now follow the
   lines, and the DAC benches load each line with tail units drawn the same way
   (benches/tail_unit.spice). The schematic OTA still has single 12 µm tails, so the block
   benches that pair it with the extracted DAC run its tail about 4 % high.

Whole-filter transients ran 42 % longer
   The calibration bench at tt took 146 s with the schematic DAC and comparator, 208 s with
   the DAC extracted and 222 s with both (two runs at a time on an idle machine). The extracted
   DAC has 333 devices (its fingers and dummies) where the schematic has 214, and 939
   capacitors. The whole filter's ``signoff run`` took 37 minutes. Fix: the logic and phase transients step at up to 10 ns
   outside the strobes' fine windows, where the print step had held them to 2 ns, and the
   model bench's ramp does the same. At tt that moved no code, done time or supply current.
   out's excursions during a recal moved by 0.03 mV at most, the other recal and power-down
   figures by less than 0.1 %, one mismatch sample's trip by one bisection step (0.6 mV), and
   the model's replica tables by 0.002 %. One calibration
   transient fell from 99 s to 58 s. The mismatch bench also starts its bisection from the
   ramp's distance to the held threshold, ±5 mV, which takes five transients a sample instead
   of seven, and runs at code 10, where the search now lands at tt.

A merge of two drawing options dropped the comparator's shields
   One option let tracks share a level of a channel, keyed by net, and another added a second
   vss shield track to a channel. Together they put both vss tracks on one level. Comparing each
   block's GDS with the one drawn before the merge found it. Fix: a level per track, not per net.

Open points
-----------

* Code 31 has 13 mV of headroom at ss_cold, 31 mV at ss_hot and 25 mV at ff_hot_low
  (``make headroom``). The searches there end at codes 12, 21 and 10 and visit at most code 24,
  so the calibration is not affected. At ss_cold the pair and tail have about 0.28 V under the
  PMOS loads' 1.4 V of VSG, and only new PMOS loads would give more.
* The stability bench breaks the loops inside biquad_loop and replica_loop, which the flat
  extracted core lacks, so its margins come from the schematic OTAs without wiring.
* The block benches simulate the schematic OTA, whose devices are single wide fingers, with the
  drawn DAC and comparator. The kit bins its models by finger width, so the drawn four-finger
  pair moves the replica's ramp about 3 % less than the schematic at a fixed code, and the
  schematic's single 12 µm tails carry about 4 % more than the drawn DAC's two-finger diodes
  set.
* Run again on the drawn DAC and comparator: ``make crossings`` with ``make modes-crossings``,
  ``make drift-fixed-code``, ``make dac-steps``, ``make comparator-delay``, ``make
  model-parameters`` (model/parameters/tt.txt and tt_half.txt) and ``make model-corners``: the
  model's cut-off after its own calibration is 0.975 to 1.036 MHz at the five crossings and
  0.484 to 0.512 MHz at range 1, within −0.29 to +0.00 % of the transistors at the same code at
  every corner and crossing. Its search ends on the transistors' code everywhere but at
  ff_hot_high at range 1, where it ends one code higher (10 against 9).
* Not run again on them: ``make model-drift`` (at either range), ``make model-temperature``,
  ``make model-mismatch``, ``make mismatch-300``, ``make mismatch-loop``, ``make headroom``,
  ``make ota-gm``, ``make replica-ramp``, ``make replica-offset``, ``make replica-hold`` and
  ``make comparator-offset`` at the four corners, so the figures quoted from them under
  Operating point, Model, Margins and Mismatch beyond CI come from earlier DACs and the
  schematic comparator. The comparator's own configuration measures its offset on the drawn
  block in CI.
* The recal's held-code term (under "Centre of the search") stays: the cascode biases come
  from the filter's line, so the replica's trip moves by about 0.27 of a code when the held
  code lies 2 to 5 codes from the trials.
