`timescale 1ns / 1ps

module bench;

  localparam int  Codes = 32;
  localparam int  Bits = 5;
  localparam real Pi = 3.141592653589793;
  localparam real StepNs = 0.1;
  localparam real PeriodNs = 250.0;
  localparam real Vcm = 0.9;  // V, half of 1.8 V at tt
  localparam real StepV = 0.025;
  localparam real ThresholdV = 0.314;
  localparam real TieV = 0.05e-3;  // the model's fixed step lifts its ramp by about 10 uV

  localparam int SyncClocks = 2;
  localparam int BitClocks = 13;
  localparam int AutozeroClocks = 3;
  localparam int BreakClocks = 1;
  localparam int IntegrateClocks = 8;
  localparam int DoneEdge = SyncClocks + Bits * BitClocks + 1;
  localparam int Edges = DoneEdge + 12;
  localparam int ResetCode = 16;

  // rst_n pulled low this long after these edges of a search, the last one after done
  localparam int  Stops = 9;
  localparam int  StopEdge [Stops] = '{1, 2, 4, 10, 15, 16, 40, 67, 75};
  localparam real StopNs [Stops] = '{60.0, 200.0, 125.0, 30.0, 125.0, 5.0, 240.0, 125.0, 125.0};

  typedef enum int {Autozero, Reset, Integrate, Strobe, Done, Signals} signal_t;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic done;
  real  in = Vcm, vcm = Vcm, vstep = Vcm + StepV, vthr = Vcm + ThresholdV, out;

  foretunefilter #(.STEP_NS(StepNs)) dut (
    .clk, .rst_n, .in, .vcm, .vstep, .vthr, .out, .done
  );

  // 4 MHz, first rising edge at 125 ns
  always #125 clk = ~clk;

  // NOMINAL TABLES
  real nominal_gmr [Codes];
  real nominal_gm [4][Codes];
  real nominal_ramp [Codes];  // V, after the integration window at factor 1
  real offset;
  real target;                // V, ramp above which the comparator decides high

  // RESULTS
  int    cases = 0;
  int    failures = 0;
  string label;
  logic [4:0] seen_code [Edges + 1];
  logic       seen [Signals][Edges + 1];

  function automatic void fail(input string what);
    failures++;
    $display("FAIL %s: %s", label, what);
  endfunction

  // REFERENCE SEARCH
  // Replica current rises through its one pole from zero at the fall of reset, and the load
  // leaks Cr:  v = I/Cr (F - G),  F = (1 - e^-aT)/a,  G = (e^-bT - e^-aT)/(a - b),
  // with a = gr/Cr and b = 2 pi fpr.
  function automatic real ramp_after(input real gm, input real pole_hz, input real load, input real cap);
    real window, leak, lag, charge, delay;
    window = IntegrateClocks * PeriodNs * 1e-9;
    leak   = load / cap;
    lag    = 2.0 * Pi * pole_hz;
    if (leak * window < 1e-6) charge = window * (1.0 - leak * window / 2.0);
    else                      charge = (1.0 - $exp(-leak * window)) / leak;
    if (lag - leak < 1e-9 * lag && leak - lag < 1e-9 * lag) delay = window * $exp(-leak * window);
    else delay = ($exp(-lag * window) - $exp(-leak * window)) / (leak - lag);
    return gm * StepV / cap * (charge - delay);
  endfunction

  // Largest code whose ramp stays below the threshold, 0 if none.
  function automatic int search_end(input real factor, input real margin);
    int found = 0;
    for (int c = 0; c < Codes; c++)
      if (factor * nominal_ramp[c] - ThresholdV < offset + margin) found = c;
    return found;
  endfunction

  // STIMULUS
  task automatic scale(input real factor);
    for (int c = 0; c < Codes; c++) begin
      dut.gmr[c] = factor * nominal_gmr[c];
      dut.gm1[c] = factor * nominal_gm[0][c];
      dut.gm2[c] = factor * nominal_gm[1][c];
      dut.gm3[c] = factor * nominal_gm[2][c];
      dut.gm4[c] = factor * nominal_gm[3][c];
    end
  endtask

  // Releases between clock edges, at one of three points of the period.
  task automatic release_reset();
    real after_edge_ns [3] = '{125.0, 20.0, 230.0};
    @(posedge clk);
    #(after_edge_ns[cases % 3]);
    rst_n = 1'b1;
  endtask

  task automatic watch();
    for (int n = 1; n <= Edges; n++) begin
      @(posedge clk);
      #1;
      seen_code[n]       = dut.code;
      seen[Autozero][n]  = dut.autozero;
      seen[Reset][n]     = dut.reset;
      seen[Integrate][n] = dut.integrate;
      seen[Strobe][n]    = dut.strobe;
      seen[Done][n]      = done;
    end
  endtask

  // CHECKS
  function automatic string outputs_now();
    return $sformatf("code %0d autozero %b reset %b integrate %b strobe %b done %b",
                     dut.code, dut.autozero, dut.reset, dut.integrate, dut.strobe, done);
  endfunction

  function automatic bit at_reset_values();
    return dut.code === 5'(ResetCode) && dut.autozero === 1'b0 && dut.reset === 1'b1
           && dut.integrate === 1'b0 && dut.strobe === 1'b0 && done === 1'b0;
  endfunction

  function automatic void check_reset_values(input string when);
    if (!at_reset_values())
      fail($sformatf("%s: %s, expected code 16 autozero 0 reset 1 integrate 0 strobe 0 done 0",
                     when, outputs_now()));
  endfunction

  function automatic int pulse_count(input signal_t signal);
    int count = 0;
    for (int n = 1; n <= Edges; n++)
      if (seen[signal][n] && (n == 1 || !seen[signal][n - 1])) count++;
    return count;
  endfunction

  // First edge of the pulse numbered index (from 0), 0 if there is none.
  function automatic int pulse_start(input signal_t signal, input int index);
    int count = 0;
    for (int n = 1; n <= Edges; n++)
      if (seen[signal][n] && (n == 1 || !seen[signal][n - 1])) begin
        if (count == index) return n;
        count++;
      end
    return 0;
  endfunction

  function automatic int pulse_length(input signal_t signal, input int start);
    int length = 0;
    for (int n = start; n <= Edges && seen[signal][n]; n++) length++;
    return length;
  endfunction

  function automatic void check_pulses(input signal_t signal, input string name, input int offset_edge,
                                       input int clocks);
    int count, start, length, expected_start;
    count = pulse_count(signal);
    if (count != Bits) fail($sformatf("%s pulses %0d, expected %0d", name, count, Bits));
    for (int index = 0; index < Bits && index < count; index++) begin
      start = pulse_start(signal, index);
      length = pulse_length(signal, start);
      expected_start = SyncClocks + 1 + index * BitClocks + offset_edge;
      if (start != expected_start || length != clocks)
        fail($sformatf("bit %0d: %s high from edge %0d for %0d clocks, expected from edge %0d for %0d",
                       Bits - 1 - index, name, start, length, expected_start, clocks));
    end
  endfunction

  function automatic void judge(input int lowest, input int highest, output int ended);
    int first_done, trial, wrong, first_wrong;

    // SYNCHRONISER
    for (int n = 1; n <= SyncClocks; n++)
      if (seen_code[n] !== 5'(ResetCode) || seen[Autozero][n] !== 1'b0 || seen[Reset][n] !== 1'b1
          || seen[Integrate][n] !== 1'b0 || seen[Strobe][n] !== 1'b0 || seen[Done][n] !== 1'b0) begin
        fail($sformatf("edge %0d after the release: code %0d autozero %b reset %b integrate %b strobe %b done %b, expected the reset values",
                       n, seen_code[n], seen[Autozero][n], seen[Reset][n], seen[Integrate][n],
                       seen[Strobe][n], seen[Done][n]));
        break;
      end

    // PHASES OF EACH BIT
    check_pulses(Autozero, "autozero", 0, AutozeroClocks);
    check_pulses(Integrate, "integrate", AutozeroClocks + BreakClocks, IntegrateClocks);
    check_pulses(Strobe, "strobe", AutozeroClocks + BreakClocks + IntegrateClocks, 1);

    wrong = 0;
    first_wrong = 0;
    for (int n = 1; n <= Edges; n++)
      if (seen[Reset][n] !== !(seen[Integrate][n] || seen[Strobe][n])) begin
        if (wrong == 0) first_wrong = n;
        wrong++;
      end
    if (wrong > 0)
      fail($sformatf("reset is %b at edge %0d with integrate %b and strobe %b, expected %b (%0d edges differ)",
                     seen[Reset][first_wrong], first_wrong, seen[Integrate][first_wrong],
                     seen[Strobe][first_wrong], !seen[Reset][first_wrong], wrong));

    // DONE
    first_done = 0;
    for (int n = Edges; n >= 1; n--) if (seen[Done][n]) first_done = n;
    ended = int'(seen_code[DoneEdge]);
    if (first_done == 0)
      fail($sformatf("done never rose within %0d edges, expected at edge %0d", Edges, DoneEdge));
    else if (first_done != DoneEdge)
      fail($sformatf("done rose on edge %0d, expected %0d", first_done, DoneEdge));
    for (int n = first_done + 1; first_done > 0 && n <= Edges; n++)
      if (!seen[Done][n]) begin
        fail($sformatf("done fell at edge %0d, expected it to stay high", n));
        break;
      end

    // CODE
    for (int n = 1; n <= Edges; n++)
      if ($isunknown(seen_code[n]) || int'(seen_code[n]) > Codes - 1) begin
        fail($sformatf("code %b at edge %0d is not a code from 0 to %0d", seen_code[n], n, Codes - 1));
        break;
      end

    // Each trial holds the bits already decided and sets its own.
    for (int index = 0; index < Bits; index++) begin
      int bit_number, first;
      bit_number = Bits - 1 - index;
      trial = (ended & ~((1 << (bit_number + 1)) - 1)) | (1 << bit_number);
      first = SyncClocks + 1 + index * BitClocks;
      for (int n = first; n < first + BitClocks; n++)
        if (int'(seen_code[n]) != trial) begin
          fail($sformatf("bit %0d: code %0d at edge %0d, expected the trial %0d", bit_number,
                         seen_code[n], n, trial));
          break;
        end
    end

    if (ended < lowest || ended > highest)
      fail(lowest == highest
           ? $sformatf("ended on code %0d, expected %0d", ended, lowest)
           : $sformatf("ended on code %0d, expected %0d to %0d", ended, lowest, highest));
    for (int n = DoneEdge + 1; n <= Edges; n++)
      if (seen_code[n] !== seen_code[DoneEdge]) begin
        fail($sformatf("code moved from %0d to %0d at edge %0d, after done", seen_code[DoneEdge],
                       seen_code[n], n));
        break;
      end

    $display("%s: code %0d, expected %0d to %0d, done at edge %0d", label, ended, lowest, highest,
             first_done);
  endfunction

  // CASE
  // A case holds rst_n low, scales the replica's and the biquad's transconductance by one
  // factor at every code, releases, and judges the whole search. With stop_edge > 0, rst_n
  // is pulled low stop_ns after that edge and the search must start again from the top.
  task automatic run_case(input real factor, input int stop_edge, input real stop_ns, output int ended);
    int lowest, highest;
    cases++;
    label = stop_edge == 0
            ? $sformatf("case %0d (factor %.4f)", cases, factor)
            : $sformatf("case %0d (factor %.4f, rst_n low %0.0f ns after edge %0d)", cases, factor,
                        stop_ns, stop_edge);

    @(negedge clk);
    rst_n = 1'b0;
    scale(factor);
    repeat (3) @(posedge clk);

    lowest  = search_end(factor, -TieV);
    highest = search_end(factor, TieV);
    if (lowest != highest)
      $display("note: %s: a ramp lies within 0.05 mV of the threshold, so codes %0d to %0d are accepted",
               label, lowest, highest);

    release_reset();

    // RESTART
    if (stop_edge > 0) begin
      repeat (stop_edge) @(posedge clk);
      #(stop_ns);
      rst_n = 1'b0;
      #1;
      check_reset_values("at once after rst_n fell");
      for (int n = 1; n <= 3; n++) begin
        @(posedge clk);
        #1;
        check_reset_values($sformatf("edge %0d with rst_n low", n));
      end
      release_reset();
    end

    watch();
    judge(lowest, highest, ended);
  endtask

  // CASES
  initial begin
    real edge_factor [3];
    int  ended, sweep_code [Codes], plain_code [3];

    wait (dut.loaded);
    offset = dut.offset;
    target = ThresholdV + offset;
    if (!(target > 0.0)) $fatal(1, "bench: threshold plus offset is %g V", target);
    for (int c = 0; c < Codes; c++) begin
      nominal_gmr[c]   = dut.gmr[c];
      nominal_gm[0][c] = dut.gm1[c];
      nominal_gm[1][c] = dut.gm2[c];
      nominal_gm[2][c] = dut.gm3[c];
      nominal_gm[3][c] = dut.gm4[c];
      nominal_ramp[c]  = ramp_after(dut.gmr[c], dut.fpr[c], dut.gr[c], dut.cr);
      if (!(nominal_ramp[c] > 0.0)) $fatal(1, "bench: ramp at code %0d is %g V", c, nominal_ramp[c]);
    end
    $display("ramp %.3f mV at code 0 to %.3f mV at code 31, threshold %.3f mV, offset %.3f mV",
             nominal_ramp[0] * 1e3, nominal_ramp[Codes - 1] * 1e3, ThresholdV * 1e3, offset * 1e3);
    for (int c = 0; c < Codes - 1; c++)
      if (nominal_ramp[c + 1] <= nominal_ramp[c])
        $display("note: the ramp does not rise from code %0d to %0d", c, c + 1);

    // EVERY CODE
    // Threshold midway between the ramps of each code and the next.
    for (int c = 0; c < Codes - 1; c++) begin
      run_case(target / $sqrt(nominal_ramp[c] * nominal_ramp[c + 1]), 0, 0.0, ended);
      sweep_code[c] = ended;
    end

    // FIXED FACTORS
    for (int n = -4; n <= 4; n++) begin
      run_case(2.0 ** (n / 4.0), 0, 0.0, ended);
      if (n == 0) plain_code[0] = ended;
    end

    // BEYOND THE DAC'S REACH
    run_case(1.2 * target / nominal_ramp[0], 0, 0.0, ended);
    run_case(2.0 * target / nominal_ramp[0], 0, 0.0, ended);
    run_case(0.8 * target / nominal_ramp[Codes - 1], 0, 0.0, ended);
    run_case(0.5 * target / nominal_ramp[Codes - 1], 0, 0.0, ended);

    // RESET DURING A SEARCH
    edge_factor[0] = 1.0;
    edge_factor[1] = target / $sqrt(nominal_ramp[21] * nominal_ramp[22]);
    edge_factor[2] = target / $sqrt(nominal_ramp[4] * nominal_ramp[5]);
    plain_code[1] = sweep_code[21];
    plain_code[2] = sweep_code[4];
    for (int index = 0; index < Stops; index++) begin
      run_case(edge_factor[index % 3], StopEdge[index], StopNs[index], ended);
      if (ended != plain_code[index % 3])
        fail($sformatf("ended on code %0d after the restart, %0d without it", ended,
                       plain_code[index % 3]));
    end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
