# foretunefilter

foretunefilter is the baseband channel filter of a low-IF receiver on SKY130: a single-ended,
second-order Butterworth gm-C low-pass with a cut-off of 1 MHz, or 0.5 MHz for a narrower
channel, that tunes itself at power-up against the receiver's 4 MHz clock. It runs from 1.7 to 1.9 V over −40 to 85 °C and uses only
nfet_01v8, pfet_01v8 and cap_mim_m3_1.

Four identical current-mirror OTAs (K = 1, NMOS pair) and two MiM capacitors form a Tow-Thomas
biquad with ω0 = gm/C and Q set by the capacitor ratio. A 5-bit current DAC sets every OTA's
tail to I_u·(12 + code). At power-up a replica of the unit OTA, auto-zeroed on a hold capacitor,
integrates a 25 mV step onto Cr for eight clock periods, and a StrongARM comparator asks
whether the ramp passed vthr = vcm + 314 mV, which the core samples onto Cv before each strobe.
The calibration logic runs a successive approximation over the code, one bit every 13 clocks,
and is done after 68 clocks (17 µs).

range selects the 0.5 MHz cut-off. The DAC's copy of iref then passes 2/5 of it, so every current
scales together and the codes stay near those of the 1 MHz range, and the filter line gets half a
unit more than at range 0 (I_u·(12.5 + code)). The replica auto-zeroes for 6 clocks and
integrates for 16, so the same 25 mV step and 314 mV threshold measure half the Gm/C: 24 clocks
a bit and 123 clocks (30.75 µs) in all. A change of range starts a new search on the replica
while the filter keeps its code, as a recal does.

The replica has a DAC line of its own (trial), so the receiver can ask for a new search with
recal while the filter keeps its code, and the filter takes the result in one step when the
search ends. Each DAC bit steers its current between its line and a dummy diode, so a code
change moves out by at most 0.50 mV at the four corners. pd turns every current off and keeps
the code, and its fall wakes the filter with that code after 24 clocks (56 at range 1).

Three analog blocks are drawn with klayout.db. `layout/core.py` draws the biquad, the replica
and the threshold sample with Cv as one matched core: the five OTAs in one row, and C1, C2, Cr,
Cv and Ch in one array of 17 µm MiM tiles with a ring of dummies. `layout/dac.py` draws the DAC
with all 114 unit current sources in one common-centroid array inside a ring of dummies, and
`layout/comparator.py` draws the StrongARM with a common-centroid input pair and mirrored
halves. Every analog row of the specification runs on the three extractions, and the logic
stays RTL. The logic goes through the
stock OpenROAD flow on sky130hd, and `model/foretunefilter.sv` is a real-number SystemVerilog
model of the whole filter for the chip's simulations, with its parameters taken from block runs
at each corner. doc/datasheet.rst is the datasheet.

```
  +----------------------------- drawn core ------------------------------+
  | in --[1k]--> OTA1 --.                 .--> out --> 0.1 pF             |
  |                     v1 --C1-- vss     |                               |
  |             OTA2 --'   '--> OTA3 -----+--C2-- vss                     |
  |                                       |                               |
  |                               OTA4 <--'  (damping)                    |
  |                                                                       |
  | vstep --> replica OTA, auto-zeroed on Ch --> ramp (Cr)                |
  | vthr --> sample switch --> vthr_held (Cv)                             |
  +--------------------------------|------------------|-------------------+
  iref --> DAC --> nbias, ncas, pcas, nbias_replica   |                   |
                                   ramp --> StrongARM <-- vthr_held
  clk, rst_n, recal, range, pd --> calibration logic <-- decision
      calibration logic --> code[4:0], trial[4:0], half, sleep, autozero, reset, integrate,
                            strobe, busy, done
```

## Interface

| Signal | Direction | Domain | Description |
|---|---|---|---|
| in | input | analog | signal, dc at vcm, from a 1 kΩ source |
| out | output | analog | filtered signal, drives 0.1 pF |
| vcm | input | analog | vdd/2 through 1 kΩ |
| vstep, vthr | input | analog | vcm + 25 mV and vcm + 314 mV through 1 kΩ; the core samples vthr while reset is high |
| iref | input | analog | 10 µA into an NMOS diode |
| clk | input | digital | 4 MHz reference clock |
| rst_n | input | digital | active low; calibration restarts on every release |
| recal | input | digital | a rise while done is high starts a search on the replica alone |
| range | input | digital | 0 for 1 MHz, 1 for 0.5 MHz; synchronised, and a change starts a new search |
| pd | input | digital | 1 turns every current off and keeps the code; its fall wakes the filter |
| done | output | digital | calibration finished and the filter awake |
| busy | output | digital | a search is running |
| vdd, vss | supply | | 1.7 to 1.9 V |

## Results

Every figure below was printed by `signoff run` on the four configurations under `.ci/run` on
a clean clone, on 2026-12-26, with signoff 1.6c. The corners are tt (1.8 V, 27 °C), ss_cold
(1.7 V, −40 °C, high MiM), ss_hot (1.7 V, 85 °C, high MiM) and ff_cold (1.9 V, −40 °C, low MiM).
In every analog row but stability the core, the DAC and the comparator are Magic's extractions
of their layouts, so signoff reads these netlists as "configured". Stability breaks loops inside
the biquad and the replica, which only the schematic has, so it runs on the schematic OTAs with
the extracted DAC.

| Row | Limit | Worst (where) | Range over the run | Netlist | Status |
|---|---|---|---|---|---|
| Cut-off after calibration, typical | 0.95 to 1.05 MHz | 0.996 MHz (tt) | | extracted blocks | met |
| Cut-off after calibration, every corner | 0.95 to 1.05 MHz | 1.045 MHz (ff_cold) | 0.978 to 1.045 | extracted blocks | met |
| Calibration time after rst_n release | ≤ 20 µs | 16.88 µs | | extracted blocks | met |
| Supply current after calibration, tt | ≤ 0.3 mA | 0.158 mA | | extracted blocks | met |
| Cut-off error from mismatch, 30 samples at tt | ±8 % | −4.14 % (sample 1) | −4.14 to +2.95 | extracted blocks | met |
| Output noise, 10 kHz to 1 MHz, tt | ≤ 150 µV rms | 91.2 µV (85 °C) | 82.9 (27 °C) to 91.2 | extracted blocks | met |
| Output noise, stretch goal | ≤ 90 µV rms | 91.2 µV (85 °C) | | extracted blocks | missed (stretch) |
| HD3, 60 mVpp at 200 kHz | ≤ −38 dBc | −44.1 dBc (ff_cold) | −51.3 to −44.1 | extracted blocks | met |
| Error against Butterworth, stretch goal | ≤ 0.5 dB | 0.37 dB (ff_cold) | 0.05 to 0.37 | extracted blocks | met (stretch) |
| Phase margin, three loops, codes 0 and 31 | ≥ 55° | 63.9° (ff_cold, code 31) | 63.9 to 65.8 | schematic OTAs | met |
| Calibrated code | 2 to 29 | 4 (ff_cold) | 4 (ff_cold) to 20 (ss_hot) | extracted blocks | met |
| Core: DRC (KLayout deck, Magic's full rules), LVS (netgen) | clean | clean | | layout | met |
| Core: output noise (analog configuration) | ≤ 150 µV rms | 91.1 µV (85 °C) | 82.8 to 91.1 | layout | met |
| DAC: DRC (KLayout deck, Magic's full rules), LVS (netgen) | clean | clean | | layout | met |
| DAC: smallest step of the filter line between codes, both ranges, 30 samples at tt | ≥ 0.5 of the mean step | 0.83 (sample 23, range 1) | 0.83 to 0.99 | layout | met |
| Comparator: DRC (KLayout deck, Magic's full rules), LVS (netgen) | clean | clean | | layout | met |
| Comparator: input offset, σ over 30 samples at tt | ≤ 2 mV | 1.08 mV | | layout | met |
| Area of the drawn core | reported | 119 120 µm² | | layout | |
| Area of the drawn DAC | reported | 25 520 µm² | | layout | |
| Area of the drawn comparator | reported | 2 895 µm² | | layout | |
| Area of the three drawn blocks | reported | 147 530 µm² | | layout | |
| Model's cut-off against the transistors' at the same code | ±3 % | −0.25 % (ff_cold) | −0.25 to −0.04 | model, extracted blocks | met |
| Tuning monotonic: smallest step of the loop's gm between codes | ≥ 0 % | 0.59 % (ss_hot) | 0.59 to 1.40 | extracted blocks | met |
| Logic bench around the model: failures | 0 | 0 (249 cases) | | RTL and model | met |
| Reset test in Icarus: unknown outputs | 0 | 0 | | RTL | met |
| Flow on sky130hd: routing and antenna violations | 0 | 0 | | routed logic | met |
| Flow: worst setup slack, slow and fast corners, 5 % derate | ≥ 0 ns | 6.45 ns | | routed logic | met |
| Flow: worst hold slack, slow and fast corners, 5 % derate | ≥ 0 ns | 0.127 ns | | routed logic | met |
| Cut-off after a recal that follows a −10 % step of iref | 0.95 to 1.05 MHz | 0.986 MHz (ss_hot) | 0.986 to 1.013 | extracted blocks | met |
| Cut-off after a recal that follows a +10 % step of iref | 0.95 to 1.05 MHz | 0.975 MHz (ss_hot) | 0.975 to 1.013 | extracted blocks | met |
| Smallest move of the code over the two recals | ≥ 1 | 1 (ff_cold) | 1 to 4 | extracted blocks | met |
| Changes of the filter's code before a recal's search ends | 0 | 0 | | extracted blocks | met |
| Step of out at a code change (7 → 8, 15 → 16, 23 → 24), in at vcm | ≤ 1 mV | 0.505 mV (ss_cold) | 0.412 to 0.505 | extracted blocks | met |
| vdd current with pd high, iref on its own source, logic apart | ≤ 1 µA | 0.075 µA (ss_hot) | 0.054 to 0.075 | extracted blocks | met |
| Wake, pd's fall to done, v1 and out starting at vdd | ≤ 8 µs | 6.38 µs | 6.38 at every corner | extracted blocks | met |
| Distance of out from its value before pd, after the wake | ≤ 1 mV | 0.045 mV (ff_cold) | | extracted blocks | met |
| Code after the wake less the code before pd | 0 | 0 | | extracted blocks | met |
| Cut-off after pd in the power-up search and the search it reruns | 0.95 to 1.05 MHz | 1.045 MHz (ff_cold) | 0.978 to 1.045 | extracted blocks | met |
| Range 1: cut-off after calibration | 0.475 to 0.525 MHz | 0.490 MHz (ss_hot) | 0.490 to 0.504 | extracted blocks | met |
| Range 1: calibration time after rst_n release | ≤ 35 µs | 30.63 µs | | extracted blocks | met |
| Range 1: calibrated code | 2 to 29 | 4 (ff_cold) | 4 to 18 (ss_hot) | extracted blocks | met |
| Range 1: supply current after calibration, tt | ≤ 0.1 mA | 0.071 mA | | extracted blocks | met |
| Range 1: output noise, 10 kHz to 500 kHz, tt | ≤ 150 µV rms | 88.3 µV (85 °C) | 80.4 (27 °C) to 88.3 | extracted blocks | met |
| Range 1: HD3, 60 mVpp at 100 kHz | ≤ −38 dBc | −40.0 dBc (ff_cold) | −47.5 to −40.0 | extracted blocks | met |
| Range 1: wake, pd's fall to done, v1 and out starting at vdd | ≤ 16 µs | 14.38 µs | 14.38 at every corner | extracted blocks | met |
| Range 1: distance of out from its value before pd, after the wake | ≤ 1 mV | 0.027 mV (ff_cold) | | extracted blocks | met |
| Range 1: code after the wake less the code before pd | 0 | 0 | | extracted blocks | met |
| Range 1: vdd current with pd high | ≤ 1 µA | 0.076 µA (ss_hot) | 0.054 to 0.076 | extracted blocks | met |
| Range 1: phase margin, three loops, codes 0 and 31 | ≥ 55° | 64.5° (ff_cold, code 31) | 64.5 to 66.3 | schematic OTAs | met |
| Range 1: model's cut-off against the transistors' at the same code | ±3 % | −0.08 % (ff_cold) | −0.08 to +0.00 | model, extracted blocks | met |

The rows from the recal after a −10 % step of iref on are the project's own, for the modes and
the 0.5 MHz range: their limits are the budgets of the architecture plan, section "Modes".
Every other row is the specification's.

All six planted faults are caught: the comparator's swapped inputs fail cutoff_typical, the
DAC's two top code bits swapped at the analog top fail tuning_monotonic, a replica that
integrates for one clock less (seven instead of eight, fifteen instead of sixteen at range 1)
fails the logic bench (1204 failures), a filter code that follows trial during a recal fails it
too (50 failures), the crossed drains of the input pair in the core's layout fail the core's LVS,
and two units of the filter line's bit 4 drawn on bit 3 in the DAC's layout fail the DAC's LVS.

![Calibrated response at the four corners, extracted core](doc/response.png)

The plot shows the response after calibration at each corner of that run against the ideal
1 MHz Butterworth response. doc/datasheet.rst has the same at range 1, the response before
calibration, the noise density and the calibration sequence as well (`make datasheet-plots`).

![The drawn core](doc/core_layout.png)

The plot shows the core's layout: the OTA row with the switch cells at the top, the buses, and
the capacitor array with its dummy ring below.

![The drawn DAC](doc/dac_layout.png) ![The drawn comparator](doc/comparator_layout.png)

The DAC (left) has its unit array with the dummy ring at the top and the bias diodes, the
switches and the reference below. The comparator (right) has its tail at the bottom, the input
pair, the latch, the precharge devices, the set inverters and the output logic above it, with
each half's wiring mirrored about the pair's axis.

## Use

```
make          # builds the co-simulated logic and the three layouts, and runs the calibration at tt
make test     # unit tests, the logic smoke test, the comparator step test and `signoff run` on
              # each configuration in signoff/
make flow     # the logic through the stock OpenROAD flow alone
```

`signoff` is the project's sign-off tool and must be on PATH (it is not part of this
repository). Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the list in `signoff/pending`, which CI prints.

`make layout` writes build/layout/core.gds, dac.gds and comparator.gds. `signoff extract
signoff/dac.toml dac` (or core, comparator) matches one against its schematic in seconds and
writes build/extracted/dac.spice. `python3 doc/plot_layout.py build/layout/dac.gds
doc/dac_layout.png` draws the plots above, with the Python that has the klayout module.

Block benches for sizing are make targets outside CI, on the schematic OTA with the extracted
DAC and comparator: `ota-gm`, `headroom`,
`dac-steps`, `replica-ramp`, `replica-offset`, `replica-hold`, `comparator-offset`,
`comparator-offset-direct`, `comparator-delay`, `comparator-step` and `logic-smoke`. Records too
long for CI are `crossings` (every block, the calibration and the modes at both ranges at the
corners beyond the locked four, the leakage crossing ff, 1.9 V, 85 °C among them;
`modes-crossings` runs the modes alone), `drift-fixed-code`, `mismatch-300` and
`mismatch-loop`, and on the model `model-corners` and `model-drift` (both at both ranges),
`model-temperature` and `model-mismatch`; doc/design_notes.rst quotes what they
printed. Every one runs through `signoff sim` on a configuration in records/, which carries the
crossings as corners and gates nothing, two simulations at a time unless JOBS says otherwise
(`make crossings JOBS=6`). `make model-parameters` rewrites
model/parameters/tt.txt and tt_half.txt, the model's parameters at tt at each range, which the
logic bench reads.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block: ota, biquad, replica, core, dac (generated by gen_dac.py), comparator, filter |
| layout/ | core.py, dac.py and comparator.py, which draw the three analog blocks, and rows.py, their device rows |
| rtl/ | calibration.sv and its d_cosim wrapper |
| model/ | foretunefilter.sv, the real-number model, and its parameters at tt (written by benches/model_parameters.py) |
| flow/ | the stock OpenROAD flow's configuration, constraints and run script for the logic |
| benches/ | signoff benches and their measurement code; blocks/ holds the block benches, model/, logic/ and reset/ the SystemVerilog testbenches |
| signoff/ | the configurations, the locked limits and the pending list |
| records/ | configurations for the block benches and the records outside CI, with the crossings |
| tests/ | unit tests of the measurement code, their cases and the planted faults |
| doc/ | datasheet, design review, design notes, and the plots with their scripts |

Tools used: ngspice 45 with d_cosim, Verilator, Icarus Verilog, KLayout's Python module, Magic and
netgen (through signoff), the OpenROAD flow scripts with Yosys and OpenROAD, Python 3 with NumPy
and pytest (matplotlib for the plots), GNU make.
