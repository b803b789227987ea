// Response of the model by lock-in, held in reset at code 16 and then after its calibration.
`timescale 1ns / 1ps

module response;

  localparam real Pi = 3.141592653589793;
  localparam real StepNs = 0.1;
  localparam real Amplitude = 0.01;  // V; the biquad model is linear
  localparam real SettleNs = 5000.0;
  localparam real ReleaseNs = 1000.0;  // between clock edges

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic recal = 1'b0;
  logic range;
  logic pd = 1'b0;
  logic busy, done;
  real  in, out, vcm, vstep, vthr, vdd;

  foretunefilter #(.STEP_NS(StepNs)) dut (
    .clk, .rst_n, .recal, .range, .pd, .in, .vcm, .vstep, .vthr, .out, .busy, .done
  );

  // 4 MHz, first rising edge at 125 ns
  always #125 clk = ~clk;

  // LOCK-IN
  // Settles for whole periods of at least SettleNs, then correlates out with the input's
  // sine and cosine over as many periods again.
  task automatic lock_in(input string tag, input real frequency);
    real    period_ns, phase, in_phase, quadrature;
    longint measure_steps, index;
    period_ns     = 1e9 / frequency;
    measure_steps = longint'($ceil(SettleNs / period_ns) * period_ns / StepNs);
    in_phase   = 0.0;
    quadrature = 0.0;

    for (index = 0; index < 2 * measure_steps; index++) begin
      phase = 2.0 * Pi * frequency * index * StepNs * 1e-9;
      in = vcm + Amplitude * $sin(phase);
      #(StepNs);
      if (index >= measure_steps) begin
        in_phase   += (out - vcm) * $sin(phase);
        quadrature += (out - vcm) * $cos(phase);
      end
    end
    in = vcm;

    // h = (in_phase + j quadrature) scaled to the input's amplitude
    $display("%s %.9e %.9e %.9e", tag, frequency,
             2.0 * in_phase / (measure_steps * Amplitude),
             2.0 * quadrature / (measure_steps * Amplitude));
  endtask

  // 0.4 to 2.5 MHz, or 0.2 to 1.25 MHz at range 1
  task automatic sweep(input string tag);
    lock_in(tag, 1e4);
    for (int n = 0; n <= 64; n++) lock_in(tag, (range ? 0.2e6 : 0.4e6) * 10.0 ** (n / 80.0));
  endtask

  initial begin
    real   release_ns;
    string range_text;
    if (!$value$plusargs("vdd=%g", vdd)) $fatal(1, "response: no +vdd=VOLTS");
    if (!$value$plusargs("range=%s", range_text)) $fatal(1, "response: no +range=0|1");
    if (range_text == "0") range = 1'b0;
    else if (range_text == "1") range = 1'b1;
    else $fatal(1, "response: +range=%s is neither 0 nor 1", range_text);

    // The logic holds half low in reset, but the sweep at code 16 must be at the range being
    // calibrated.
    if (range) force dut.logic_core.half = 1'b1;
    vcm   = vdd / 2.0;
    vstep = vcm + 0.025;
    vthr  = vcm + 0.314;
    in    = vcm;
    wait (dut.ready);

    // BEFORE CALIBRATION
    sweep("precal");

    // CALIBRATION
    #(ReleaseNs + 250.0 * $ceil($realtime / 250.0) - $realtime);
    rst_n = 1'b1;
    release_ns = $realtime;

    // The search loads half from range on the edge that raises busy, so the force ends there.
    wait (busy);
    release dut.logic_core.half;
    wait (done);
    $display("code = %0d", dut.code);
    $display("done_us = %.4f", ($realtime - release_ns) / 1000.0);

    // AFTER CALIBRATION
    sweep("calibrated");
    $finish;
  end

endmodule
