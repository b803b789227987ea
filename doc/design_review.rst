Design review
=============

The plan went through a design review before any circuit existed. Each finding below was
shown by a concrete case. The last column names the run that covers it in this project.
Figures quoted there come from the schematic (no block is drawn yet).

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The replica's own input offset adds to the 25 mV step. With σVos near 1 mV the
       calibrated cut-off spreads by about 4 % (σ) and ff_cold can ask for a code below 0.
     - serious
     - Replica auto-zeroed in its reset clocks on a hold capacitor Ch (two tiles); Cr kept off
       that loop; a half-size dummy on the auto-zero switch.
     - cutoff_mismatch (30 samples); ``make replica-offset`` prints the residual per seed
   * - 2
     - StrongARM kickback reaches vthr through the bench's 1 kΩ but the ramp through Cr,
       worth about 20 mV of threshold error.
     - serious
     - Cv = Cr (17 tiles) on vthr inside the core.
     - cutoff_typical, cutoff; ``make comparator-offset`` with vthr through 1 kΩ and Cv
   * - 3
     - The replica measures gm at 25 mV, below small-signal gm, so the cut-off lands high,
       worst at ff_cold.
     - serious
     - Pair sized for moderate inversion, typical part absorbed at tt, spread budgeted.
     - cutoff at every corner; ``make ota-gm`` prints the large-signal error
   * - 4
     - HD3 taken for one OTA, while v1 swings 1.43 times out and four cells add.
     - serious
     - Node scaling by C1 > C2, four identical cells.
     - hd3 at every corner
   * - 5
     - Mirror matching and a high mirror pole cannot coexist.
     - serious
     - Mirrors sized for matching (fp2 15 to 37 MHz over code and corner); the Q rise from
       their phase lag is offset at tt in the C1/C2 ratio.
     - stability at codes 0 and 31; cutoff_mismatch; ``make ota-gm`` prints fp2
   * - 6
     - pfet_01v8 needs 1.0 to 1.25 V of VSG; a PMOS pair cannot conduct at vcm.
     - serious
     - NMOS pair in isolated p-wells with body at the tail; stack checked at ss_cold.
     - every row at ss_cold; ``make headroom`` prints VDS − Vdsat of each device
   * - 7
     - The reset switch at vcm is nearly off at ss_cold.
     - minor
     - Switches at vcm with body at their source; the ramp's join is a transmission gate.
     - cutoff at ss_cold and ss_hot
   * - 8
     - Finite replica gain raises the cut-off by 6.28/A0.
     - minor
     - A0 is 74 to 78 dB in ``make ota-gm``, so the term is below 0.15 %.
     - cutoff at every corner
   * - 9
     - Flicker noise with the kit's model exceeds the first budget at short lengths.
     - minor
     - L = 3 µm on the pair, L = 4 µm on the NMOS mirror, C = 10 pF.
     - noise at 27 and 85 C
   * - 10
     - The tuning range I_u·(16 + code) leaves no room at ff_cold.
     - minor
     - Superseded by the second review's case 1 below.
     - cutoff at ff_cold and ss_hot; calibration prints the code

Cases of the second review
--------------------------

Both cases held for the plan as written.

* **DAC range.** With the plan's I_u·(14 + code) and iref/25, the first cut of the replica could
  not reach the threshold at ss_hot even at code 31 (291 mV at code 28 in that cut's ``make replica-ramp``, schematic).
  The DAC is now I_u·(12 + code) with I_u near 0.40 µA, and the input pair is wider, so the
  search lands on code 3 at ff_cold and 20 at ss_hot. The project's own row code_range holds
  the code within 2 to 29 at every corner.
* **Replica bias line.** A shared nbias cannot make the replica's tail half a unit smaller at
  every code. The DAC now has a second output, nbias_replica, carrying I_u·(11.5 + code) from
  an array of its own with a half unit made of two units in series. The filter and the core
  route it to the replica's tail only.

Findings of the review of the first cut
---------------------------------------

A reviewer read the first cut, its benches and a clean CI run, and ran short decks built from
those benches. Each finding below was shown by such a run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - With ``tran 2n`` the StrongARM, fed 4.4 mV at ff_cold and code 4, latched the wrong way;
       with a 0.1 ns step it latched the right way.
     - serious
     - Every bench that decides holds the step to 0.1 ns for 20 ns after each strobe, by
       breakpoints of a source on a node of its own. The calibration bench checks that every
       strobe of the logic rises inside its window.
     - ``make comparator-step`` (±1 mV at 2 ns and 0.05 ns, four corners); the calibration rows
       at every corner
   * - 12
     - The hold node moved 1.4 to 3.2 mV during integration, through xm2's Cgs and through the
       auto-zero switch and dummy, whose bodies sat on the ramp.
     - serious
     - Bodies of the switch and dummy on hold, the dummy 0.7 µm wide, Ch 8 tiles, Cr 18 tiles
       to keep the swing. In the layout hold is shielded from the ramp.
     - ``make replica-hold`` at every corner and crossing; cutoff at every corner
   * - 13
     - The mismatch estimate kept the replica's half unit, so it was centred about 1.6 % high.
     - minor
     - The estimate now takes the geometric mean of the sample's cut-offs at the code and the
       code below, which is half a code lower.
     - cutoff_mismatch; ``make mismatch-loop`` on the same seeds
   * - 14
     - The kickback recovered on vthr through 1 kΩ but not on the ramp, which biased decisions
       toward "ramp below vthr" by 1 to 3 mV.
     - minor
     - vthr is sampled onto Cv while reset is high, so during the strobe both inputs sit on
       equal capacitors with no resistive path.
     - ``make comparator-offset`` against ``make comparator-offset-direct``
   * - 15
     - The replica in auto-zero had 49.3° of phase margin at ff_cold, code 31.
     - serious
     - The loop is in the stability bench. The larger Ch lowers its crossing.
     - stability at codes 0 and 31 on every corner
   * - 16
     - With the systematic error, quantisation and mismatch the corner distributions reached
       about −9 % at ss_hot. The specification judges mismatch at tt only, so no row failed.
     - minor
     - The spread is recorded in the design notes, and the systematic terms of findings 11, 12
       and 14 are removed before drawing.
     - ``make crossings``; ``make mismatch-300``; ``make mismatch-loop``

Findings of the review of the revised plan
------------------------------------------

The lower-gm NMOS mirror, the wider output cascodes, the rescaled cascode biases, the larger Ch,
the threshold sample and the new capacitor ratio changed the OTA, the DAC and C, so the revised
plan went to a reviewer who had only the specification and that plan. The reviewer rebuilt the
plan's circuits as decks of their own and ran them. The plan then had C2 near 13 tiles and Cr
and Cv at 18; the core was later tuned on its extraction to C2 = 12 and Cr = Cv = 17.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 17
     - Cr's clear switch, read as an nfet with its body on vss, leaves Cr uncleared at ss,
       1.7 V, −40 °C: every ramp after the first starts about 200 mV high and the search ends
       at code 0 (0.634 MHz in the reviewer's deck).
     - serious
     - None needed in the circuit: the clear switch already sits in an isolated p-well with
       its body on vcm (finding 7), which the plan's text left out. It clears Cr within the
       reset phase at ss_cold.
     - cutoff at ss_cold (extracted core); ``make crossings`` (ss_cold_lowcap)
   * - 18
     - At ff, 1.7 V, −40 °C and low MiM, a corner outside the locked four, the reviewer's
       deck calibrated to 1.049 MHz: quantisation alone spends ±2.6 % there, and C2 cannot
       recentre the cut-off.
     - serious
     - The corner is now a crossing (ff_cold_low). The core was centred with C1, C2 and Cr
       together on the extracted netlist, and calibrates to 1.027 MHz there. A sixth bit
       (75 clocks, 18.75 µs) would halve the quantisation and was not adopted.
     - ``make crossings``
   * - 19
     - A model replica built from small-signal gm ramps 3.0 % faster than the transistors
       (321.2 mV against 311.5 mV at tt, code 10), which would stop its search one code low.
     - minor
     - The model takes its ramp from transient block runs of the replica on the extracted core
       at five codes (gmr/gm is 0.948 to 0.969 against the filter OTAs' gm at the replica's
       current), interpolated in between within 0.1 %. The model's search ends on the
       transistors' code at every corner and crossing.
     - the model row; ``make model-corners``
   * - 20
     - I_u is 10 µA/23 = 0.435 µA, not 0.40 µA.
     - minor
     - None: the reference diodes run at a larger VSD than the array's units, so a unit gives
       0.40 µA in simulation (``make dac-steps``). The DAC's netlist says so beside the
       reference.
     - ``make dac-steps``

Findings of the review of the modes plan
----------------------------------------

The plan for the modes first tracked temperature with a check every 16 µs. A reviewer read the
specification and that plan, with the landed circuit for facts, and ran short schematic decks
at the four corners (no mismatch, 1 ns code edges, vcm and in through 1 kΩ). Finding 24
replaced tracking with recalibration on request.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - With pref pulled to vdd and the bias lines to vss, power-down still drew about 10 µA at
       tt: the iref diode stays biased, so its NMOS copy sinks iref from vdd through the
       pull-up.
     - serious
     - A series nfet driven by sleep opens the copy's drain, so iref flows only in its own
       diode. The same copy, in five units with three behind a switch, sets the 0.5 MHz
       range.
     - power_down_current and range1_power_down_current at every corner, the bench's iref on
       its own source; the leakage crossing (ff, 1.9 V, 85 °C) in ``make modes-crossings``
   * - 22
     - Waking from v1 and out 50 mV below vdd took 4.07 µs at tt, 5.03 µs at ff_cold and
       9.56 µs at the planned second range. A done after 16 clocks rose while out still moved,
       and a bench that holds pd for a few µs starts from a state that passes.
     - serious
     - The wake bench clamps v1 and out to a rail for the last 2 µs of pd. The logic waits a
       fixed count after pd falls, set from those runs: 24 clocks at range 0 and 56 at
       range 1, which leaves room for the differential filter's slower wake from vss.
     - wake_time and wake_settled at every corner, and range1_wake_time and
       range1_wake_settled at range 1, from vdd; the same bench from vss
       (SIGNOFF_RAIL = 0) at the four corners and both ranges, quoted in the design notes
   * - 23
     - A code change moved out by about 3 mV (15 → 16: +3.17 / −2.21 mV at tt) because an off
       unit's drain rests at a rail and switching it on dumps that charge into the line.
     - serious
     - Each bit steers its current between its line and a dummy diode at the line's voltage,
       so no unit's drain swings.
     - code_step (7 → 8, 15 → 16, 23 → 24) at every corner
   * - 24
     - Each tracking check moved out by about 1.8 mV with no code change: the reset of Cr
       (10 pF at vcm + 314 mV) lifts vcm through its 1 kΩ source. Twice per check every 16 µs,
       that is a spur comb at 62.5 kHz in the channel.
     - serious
     - Tracking is replaced by recalibration on request, run between packets, with the
       filter's code held until the search ends. Continuous tracking needs the replica's
       switches on a reference of their own, a change to the drawn core left for later.
     - recal_code_held at every corner; the recal bench prints out's excursion during a recal
   * - 25
     - The tracking record at ss_hot needed about 305 µs of whole-circuit transient, against
       CI's 30 minutes.
     - serious
     - On transistors, one transient with a recal after each iref step. The ±10 % records at
       every corner and crossing and the temperature ramp run on the model.
     - recal rows at every corner; ``make model-drift`` at both ranges

Two minor notes of that review are covered too. The logic's clock may stop in pd, and the pd
rows exclude the logic's supply, as the logic bench's stopped-clock cases show. One cell's HD3
at ±30 mV was expected to rise to about −40 dBc at ff_cold at range 1: range1_hd3 holds it at
every corner against −38 dBc.

Each "Covered by" entry names rows of ``signoff run signoff/foretunefilter.toml``, which
``.ci/run`` runs whole on every landing, or a make target outside CI whose figures the design
notes quote.
