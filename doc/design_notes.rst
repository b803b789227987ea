Design notes
============

These notes keep each design failure met while sizing the first cut, with its cause and fix.
Every figure is from the schematic, simulated in ngspice with the kit's models, and names the
command that made it. Block benches run through ``benches/blocks/run.py``, which writes the
kit section, temperature and supply of the corner it is given.

Operating point
---------------

* Each OTA runs at I_u·(12 + code) of tail current, with I_u near 0.40 µA from iref/23. The
  search lands on code 10 at tt, 11 at ss_cold, 20 at ss_hot and 3 at ff_cold
  (``signoff sim signoff/foretunefilter.toml calibration --corner CORNER``).
* The DAC's filter line gives 4.77 µA at code 0 and 17.1 µA at code 31 at tt, and the replica
  line sits 0.52 of a unit below it at both ends (``make dac-steps``).
* gm runs from 45 µS at code 0 to 107 µS at code 31 at tt, A0 from 74 to 78 dB and the mirror
  pole from 15 to 37 MHz over code and corner (``make ota-gm``).
* The replica's residual offset after auto-zero is 0.03 to 0.08 mV over seeds 1 to 3
  (``make replica-offset``).
* The comparator's offset has σ = 1.17 mV over seeds 1 to 20 at tt, with vthr through 1 kΩ and
  Cv, and it decides ±1 mV within 1.91 ns at ss_cold and 2.03 ns at ss_hot
  (``make comparator-offset``, ``make comparator-delay``). Its kickback, about 13 mV, lands on
  both inputs alike.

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
   3.8° at 1 MHz through its mirrors, which raises Q in the two-integrator loop. Fix:
   C1 = 29 and C2 = 10 tiles, whose ratio offsets the lag at tt while sqrt(C1·C2) stays at
   17 tiles, equal to Cr. The cut-off then reads 0.989 MHz at tt.

Comparator offset spread the mismatch estimate
   A first comparator with a 16 µm² pair and small latch devices gave a threshold spread of
   σ = 11 mV in the mismatch bench and an estimate from −10.3 to +8.8 % over 30 samples.
   Cause: the latch devices' offset reached the input almost undivided. Fix: an input pair of
   W = 32 µm, L = 1 µm ahead of latch nfets of W = 12 µm, with a weak tail so the pair runs at
   low overdrive.

Open points
-----------

* At ss_hot with code 31 and the ramp at its top, the output cascode sits 14 mV into triode
  (``make headroom``, run at ss_hot by hand). The search ends at code 20 there, so the
  calibration is not affected, but the margin is thin.
