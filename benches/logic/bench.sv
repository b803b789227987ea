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

  // by half
  localparam int SyncClocks = 2;
  localparam int BitClocks [2] = '{13, 24};
  localparam int AutozeroClocks [2] = '{3, 6};
  localparam int BreakClocks = 1;
  localparam int IntegrateClocks [2] = '{8, 16};
  localparam int SearchClocks [2] = '{Bits * 13, Bits * 24};
  localparam int DoneEdge [2] = '{SyncClocks + Bits * 13 + 1, SyncClocks + Bits * 24 + 1};
  localparam int WakeClocks [2] = '{24, 56};
  localparam int Edges = SyncClocks + Bits * 24 + 1 + 12;
  localparam int ResetCode = 16;

  // rst_n pulled low this long after these edges of a search, the last one after done
  localparam int  Stops = 9;
  localparam int  StopEdge [Stops] = '{1, 2, 4, 10, 15, 16, 40, 67, 75};
  localparam real StopNs [Stops] = '{60.0, 200.0, 125.0, 30.0, 125.0, 5.0, 240.0, 125.0, 125.0};

  // rst_n pulled low after these edges of a search at range 1, the last one after done
  localparam int HalfStops = 6;
  localparam int HalfStopEdge [HalfStops] = '{1, 2, 40, 100, 122, 130};

  // range moving before these edges of a power-up search at range 0 and at range 1: across the
  // search, its first and last bit, and the edge where done rises
  localparam int RangeFirst [13] = '{1, 2, 3, 4, 10, 20, 36, 55, 58, 64, 66, 67, 70};
  localparam int HalfRangeFirst [8] = '{1, 9, 47, 101, 119, 121, 122, 125};

  // range moving this many edges into a recal's search at range 0 and at range 1
  localparam int RecalOffset [5] = '{0, 1, 30, 65, 66};
  localparam int HalfRecalOffset [3] = '{12, 120, 121};

  // pd raised after these edges of a power-up search, the last one after done
  localparam int PowerDownEdge [7] = '{1, 2, 3, 20, 45, 67, 68};

  // recal from one code to another, recal high this many clocks, or held high for 0
  localparam int RecalFrom [9] = '{11, 12, 15, 16, 4, 21, 0, 31, 20};
  localparam int RecalTo [9] = '{12, 11, 16, 15, 21, 4, 31, 0, 20};
  localparam int RecalClocks [9] = '{2, 1, 2, 0, 0, 1, 2, 2, 2};

  // edges of a recal's search at which further rises are acted on, the first of each row
  // alone when it follows the search
  localparam int RecalSeen [3][4] = '{'{80, 92, 112, 141}, '{142, 0, 0, 0}, '{143, 0, 0, 0}};

  // rst_n or pd raised after these edges of a recal's search
  localparam int RecalStopEdge [4] = '{0, 5, 30, 64};

  // {in_search, stop_first, fall_stopped} of each stopped clock
  localparam bit [2:0] ClockStops [6] = '{3'b000, 3'b001, 3'b010, 3'b011, 3'b101, 3'b110};

  typedef enum int {Autozero, Reset, Integrate, Strobe, Busy, Sleep, Done, Half, Signals} signal_t;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic rst_n = 1'b0;
  logic recal = 1'b0;
  logic range = 1'b0;
  logic pd = 1'b0;
  logic busy, done;
  real  in = Vcm, vcm = Vcm, vstep = Vcm + StepV, vthr = Vcm + ThresholdV, out;

  foretunefilter #(.STEP_NS(StepNs)) dut (
    .clk, .rst_n, .recal, .range, .pd, .in, .vcm, .vstep, .vthr, .out, .busy, .done
  );

  // 4 MHz, first rising edge at 125 ns; a stopped clock rests low and restarts on the same grid
  always #125 clk = clock_on ? ~clk : 1'b0;

  // NOMINAL TABLES
  // Each set of tables, for half low and high, is scaled by a factor of its own.
  real nominal_gmr [2][Codes];
  real nominal_gm [2][4][Codes];
  real nominal_ramp [2][Codes];  // V, after the integration window at factor 1
  real offset [2];
  real target [2];               // V, ramp above which the comparator decides high
  int  plain;                    // the search's end at factor 1, or the nearest code inside

  // RESULTS
  int    cases = 0;
  int    failures = 0;
  string label;
  logic [4:0] seen_code [Edges + 1];
  logic [4:0] seen_trial [Edges + 1];
  logic       seen [Signals][Edges + 1];
  int         watched;                   // edges after the release

  function automatic void fail(input string what);
    failures++;
    $display("FAIL %s: %s", label, what);
  endfunction

  // REFERENCE SEARCH
  // Replica current rises through its one pole from zero at the fall of reset, and the load
  // leaks Cr:  v = I/Cr (F - G),  F = (1 - e^-aT)/a,  G = (e^-bT - e^-aT)/(a - b),
  // with a = gr/Cr and b = 2 pi fpr.
  function automatic real ramp_after(input bit h, input real gm, input real pole_hz, input real load,
                                    input real cap);
    real window, leak, lag, charge, delay;
    window = IntegrateClocks[h] * PeriodNs * 1e-9;
    leak   = load / cap;
    lag    = 2.0 * Pi * pole_hz;
    if (leak * window < 1e-6) charge = window * (1.0 - leak * window / 2.0);
    else                      charge = (1.0 - $exp(-leak * window)) / leak;
    if (lag - leak < 1e-9 * lag && leak - lag < 1e-9 * lag) delay = window * $exp(-leak * window);
    else delay = ($exp(-lag * window) - $exp(-leak * window)) / (leak - lag);
    return gm * StepV / cap * (charge - delay);
  endfunction

  // Largest code whose ramp stays below the threshold, 0 if none.
  function automatic int search_end(input bit h, input real factor, input real margin);
    int found = 0;
    for (int c = 0; c < Codes; c++)
      if (factor * nominal_ramp[h][c] - ThresholdV < offset[h] + margin) found = c;
    return found;
  endfunction

  // STIMULUS
  task automatic scale(input real factor, input real factor_half = 1.0);
    real factors [2] = '{factor, factor_half};
    for (int h = 0; h < 2; h++)
      for (int c = 0; c < Codes; c++) begin
        dut.gmr[h][c] = factors[h] * nominal_gmr[h][c];
        dut.gm1[h][c] = factors[h] * nominal_gm[h][0][c];
        dut.gm2[h][c] = factors[h] * nominal_gm[h][1][c];
        dut.gm3[h][c] = factors[h] * nominal_gm[h][2][c];
        dut.gm4[h][c] = factors[h] * nominal_gm[h][3][c];
      end
  endtask

  // Releases between clock edges, at one of three points of the period.
  task automatic release_reset();
    real after_edge_ns [3] = '{125.0, 20.0, 230.0};
    @(posedge clk);
    #(after_edge_ns[cases % 3]);
    rst_n = 1'b1;
  endtask

  task automatic watch(input bit h);
    watched = DoneEdge[h] + 12;
    for (int n = 1; n <= watched; n++) begin
      @(posedge clk);
      #1;
      seen_code[n]       = dut.code;
      seen_trial[n]      = dut.trial;
      seen[Half][n]      = dut.half;
      seen[Autozero][n]  = dut.autozero;
      seen[Reset][n]     = dut.reset;
      seen[Integrate][n] = dut.integrate;
      seen[Strobe][n]    = dut.strobe;
      seen[Busy][n]      = busy;
      seen[Sleep][n]     = dut.sleep;
      seen[Done][n]      = done;
    end
  endtask

  // CHECKS
  function automatic string outputs_now();
    return $sformatf("code %0d trial %0d half %b sleep %b autozero %b reset %b integrate %b strobe %b busy %b done %b",
                     dut.code, dut.trial, dut.half, dut.sleep, dut.autozero, dut.reset, dut.integrate,
                     dut.strobe, busy, done);
  endfunction

  function automatic bit at_reset_values();
    return dut.code === 5'(ResetCode) && dut.trial === 5'(ResetCode) && dut.half === 1'b0
           && dut.sleep === 1'b0 && dut.autozero === 1'b0 && dut.reset === 1'b1 && dut.integrate === 1'b0
           && dut.strobe === 1'b0 && busy === 1'b0 && done === 1'b0;
  endfunction

  function automatic void check_reset_values(input string when);
    if (!at_reset_values())
      fail($sformatf("%s: %s, expected code 16 trial 16 half 0 sleep 0 autozero 0 reset 1 integrate 0 strobe 0 busy 0 done 0",
                     when, outputs_now()));
  endfunction

  function automatic int pulse_count(input signal_t signal);
    int count = 0;
    for (int n = 1; n <= watched; n++)
      if (seen[signal][n] && (n == 1 || !seen[signal][n - 1])) count++;
    return count;
  endfunction

  // First edge of the pulse numbered index (from 0), 0 if there is none.
  function automatic int pulse_start(input signal_t signal, input int index);
    int count = 0;
    for (int n = 1; n <= watched; n++)
      if (seen[signal][n] && (n == 1 || !seen[signal][n - 1])) begin
        if (count == index) return n;
        count++;
      end
    return 0;
  endfunction

  function automatic int pulse_length(input signal_t signal, input int start);
    int length = 0;
    for (int n = start; n <= watched && seen[signal][n]; n++) length++;
    return length;
  endfunction

  function automatic void check_pulses(input bit h, input signal_t signal, input string name,
                                       input int offset_edge, input int clocks);
    int count, start, length, expected_start;
    count = pulse_count(signal);
    if (count != Bits) fail($sformatf("%s pulses %0d, expected %0d", name, count, Bits));
    for (int index = 0; index < Bits && index < count; index++) begin
      start = pulse_start(signal, index);
      length = pulse_length(signal, start);
      expected_start = SyncClocks + 1 + index * BitClocks[h] + offset_edge;
      if (start != expected_start || length != clocks)
        fail($sformatf("bit %0d: %s high from edge %0d for %0d clocks, expected from edge %0d for %0d",
                       Bits - 1 - index, name, start, length, expected_start, clocks));
    end
  endfunction

  function automatic void judge(input bit h, input int lowest, input int highest, output int ended);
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

    // TRIAL, BUSY, SLEEP AND HALF
    for (int n = 1; n <= watched; n++)
      if (seen_trial[n] !== seen_code[n]) begin
        fail($sformatf("trial %0d at edge %0d differs from code %0d in a power-up search", seen_trial[n], n,
                       seen_code[n]));
        break;
      end
    for (int n = 1; n <= watched; n++)
      if (seen[Busy][n] !== (n > SyncClocks && n < DoneEdge[h])) begin
        fail($sformatf("busy is %b at edge %0d, expected high from edge %0d to %0d", seen[Busy][n], n,
                       SyncClocks + 1, DoneEdge[h] - 1));
        break;
      end
    for (int n = 1; n <= watched; n++)
      if (seen[Sleep][n] !== 1'b0) begin
        fail($sformatf("sleep is %b at edge %0d with pd low", seen[Sleep][n], n));
        break;
      end
    for (int n = 1; n <= watched; n++)
      if (seen[Half][n] !== (h && n > SyncClocks)) begin
        fail($sformatf("half is %b at edge %0d at range %0d", seen[Half][n], n, h));
        break;
      end

    // PHASES OF EACH BIT
    check_pulses(h, Autozero, "autozero", 0, AutozeroClocks[h]);
    check_pulses(h, Integrate, "integrate", AutozeroClocks[h] + BreakClocks, IntegrateClocks[h]);
    check_pulses(h, Strobe, "strobe", AutozeroClocks[h] + BreakClocks + IntegrateClocks[h], 1);

    wrong = 0;
    first_wrong = 0;
    for (int n = 1; n <= watched; n++)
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
    for (int n = watched; n >= 1; n--) if (seen[Done][n]) first_done = n;
    ended = int'(seen_code[DoneEdge[h]]);
    if (first_done == 0)
      fail($sformatf("done never rose within %0d edges, expected at edge %0d", watched, DoneEdge[h]));
    else if (first_done != DoneEdge[h])
      fail($sformatf("done rose on edge %0d, expected %0d", first_done, DoneEdge[h]));
    for (int n = first_done + 1; first_done > 0 && n <= watched; n++)
      if (!seen[Done][n]) begin
        fail($sformatf("done fell at edge %0d, expected it to stay high", n));
        break;
      end

    // CODE
    for (int n = 1; n <= watched; n++)
      if ($isunknown(seen_code[n]) || int'(seen_code[n]) > Codes - 1) begin
        fail($sformatf("code %b at edge %0d is not a code from 0 to %0d", seen_code[n], n, Codes - 1));
        break;
      end

    // Each trial holds the bits already decided and sets its own.
    for (int index = 0; index < Bits; index++) begin
      int bit_number, first;
      bit_number = Bits - 1 - index;
      trial = (ended & ~((1 << (bit_number + 1)) - 1)) | (1 << bit_number);
      first = SyncClocks + 1 + index * BitClocks[h];
      for (int n = first; n < first + BitClocks[h]; n++)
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
    for (int n = DoneEdge[h] + 1; n <= watched; n++)
      if (seen_code[n] !== seen_code[DoneEdge[h]]) begin
        fail($sformatf("code moved from %0d to %0d at edge %0d, after done", seen_code[DoneEdge[h]],
                       seen_code[n], n));
        break;
      end

    $display("%s: code %0d, expected %0d to %0d, done at edge %0d", label, ended, lowest, highest,
             first_done);
  endfunction

  // CASE
  // A case holds rst_n low with range at h, scales the replica's and the biquad's
  // transconductance by one factor at every code, releases, and judges the whole search. The
  // tables of the other range are scaled to end far from it. With stop_edge > 0, rst_n is
  // pulled low stop_ns after that edge and the search must start again from the top.
  task automatic run_case(input bit h, input real factor, input int stop_edge, input real stop_ns,
                          output int ended);
    int  lowest, highest;
    real decoy;
    cases++;
    label = $sformatf("case %0d (%sfactor %.4f%s)", cases, optional(h, "range 1, "), factor,
                      optional(stop_edge > 0, $sformatf(", rst_n low %0.0f ns after edge %0d", stop_ns,
                                                        stop_edge)));

    lowest  = search_end(h, factor, -TieV);
    highest = search_end(h, factor, TieV);
    decoy = factor_for(lowest < ResetCode ? 27 : 4, !h);

    @(negedge clk);
    rst_n = 1'b0;
    range = h;
    if (h) scale(decoy, factor);
    else scale(factor, decoy);
    repeat (3) @(posedge clk);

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

    watch(h);
    judge(h, lowest, highest, ended);
  endtask

  // SEQUENCE RECORD
  // Later cases follow one scripted sequence of rst_n, recal, range, pd and the clock, and
  // compare every output at every edge with the sequence expected from the timing alone.
  localparam int Record = 400;
  typedef logic [17:0] word_t;  // {code, trial, half, sleep, autozero, reset, integrate, strobe, busy, done}
  localparam word_t Every = '1;
  localparam word_t NoTrial = {5'h1f, 5'h00, 8'hff};
  localparam int    FieldCount = 10;
  localparam string Fields [FieldCount] = '{"code", "trial", "half", "sleep", "autozero", "reset", "integrate",
                                            "strobe", "busy", "done"};

  int    edge_count = 0;  // rising clock edges since time 0
  real   edge_time = 0.0;
  int    base = 0;        // the edge numbered 0 in the sequence
  bit    recording = 1'b0;
  word_t got [Record + 1];
  word_t want [Record + 1];
  word_t care [Record + 1];

  function automatic word_t outputs_word();
    return {dut.code, dut.trial, dut.half, dut.sleep, dut.autozero, dut.reset, dut.integrate, dut.strobe, busy,
            done};
  endfunction

  event  counted;

  always @(posedge clk) begin
    edge_count++;
    edge_time = $realtime;
    -> counted;
    #1;
    if (recording && edge_count - base <= Record) got[edge_count - base] = outputs_word();
  end

  function automatic string optional(input bit present, input string text);
    return present ? text : "";
  endfunction

  function automatic word_t word(input int code, input int trial, input bit sleep, input bit autozero,
                                 input bit reset, input bit integrate, input bit strobe, input bit busy_level,
                                 input bit done_level, input bit h = 1'b0);
    return {5'(code), 5'(trial), h, sleep, autozero, reset, integrate, strobe, busy_level, done_level};
  endfunction

  function automatic int code_of(input int n);
    return int'(want[n][17:13]);
  endfunction

  function automatic bit half_of(input int n);
    return want[n][7];
  endfunction

  function automatic string field_text(input word_t value, input int field);
    case (field)
      0: return $sformatf("%0d", value[17:13]);
      1: return $sformatf("%0d", value[12:8]);
      default: return $sformatf("%b", value[FieldCount - 1 - field]);
    endcase
  endfunction

  function automatic word_t field_mask(input int field);
    case (field)
      0: return {5'h1f, 13'h0000};
      1: return {5'h00, 5'h1f, 8'h00};
      default: return word_t'(1) << (FieldCount - 1 - field);
    endcase
  endfunction

  // EXPECTED SEQUENCE
  // No search running: the replica in reset, trial on code, and trial free while asleep.
  function automatic void expect_quiet(input int from, input int to, input int code, input bit sleep,
                                       input bit done_level, input bit h = 1'b0);
    for (int n = from; n <= to; n++) begin
      want[n] = word(code, code, sleep, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, done_level, h);
      care[n] = sleep ? NoTrial : Every;
    end
  endfunction

  // A search at half h from edge start that ends on result; a recal holds the filter's code
  // and done.
  function automatic void expect_search(input int start, input int result, input bit recal_search,
                                        input int held, input bit h = 1'b0);
    for (int index = 0; index < Bits; index++) begin
      int bit_number, trial;
      bit_number = Bits - 1 - index;
      trial = (result & ~((1 << (bit_number + 1)) - 1)) | (1 << bit_number);
      for (int phase = 0; phase < BitClocks[h]; phase++) begin
        int n;
        n = start + index * BitClocks[h] + phase;
        want[n] = word(recal_search ? held : trial, trial, 1'b0, phase < AutozeroClocks[h],
                       phase < AutozeroClocks[h] + BreakClocks,
                       phase >= AutozeroClocks[h] + BreakClocks && phase < BitClocks[h] - 1,
                       phase == BitClocks[h] - 1, 1'b1, recal_search, h);
        care[n] = Every;
      end
    end
  endfunction

  // rst_n released between edges after and after + 1: the search starts two edges later.
  function automatic int expect_power_up(input int after, input int result, input bit h = 1'b0);
    expect_quiet(after + 1, after + SyncClocks, ResetCode, 1'b0, 1'b0);
    expect_search(after + SyncClocks + 1, result, 1'b0, 0, h);
    return after + SyncClocks + 1 + SearchClocks[h];
  endfunction

  // A recal that rises between edges first - 1 and first is acted on two edges later.
  function automatic int expect_recal(input int first, input int result);
    int held;
    bit h;
    held = code_of(first + 1);
    h = half_of(first + 1);
    expect_search(first + SyncClocks, result, 1'b1, held, h);
    return first + SyncClocks + SearchClocks[h];
  endfunction

  // pd high from between edges rise - 1 and rise to between edges fall - 1 and fall; returns
  // the edge where done rises or the search starts.
  function automatic int expect_power_down(input int rise, input int fall, input int code, input bit h = 1'b0);
    expect_quiet(rise, fall, code, 1'b1, 1'b0, h);
    expect_quiet(fall + 1, fall + WakeClocks[h], code, 1'b0, 1'b0, h);
    return fall + WakeClocks[h] + 1;
  endfunction

  // STIMULUS
  // Waits for the edge numbered n in the sequence and then ns more.
  task automatic after_edge(input int n, input real ns);
    while (edge_count - base < n) @(counted);
    if (edge_count - base != n || edge_time + ns < $realtime)
      $fatal(1, "bench: %s: edge %0d plus %.0f ns has passed", label, n, ns);
    #(edge_time + ns - $realtime);
  endtask

  task automatic recal_pulse(input int n, input real ns, input int clocks);
    after_edge(n, ns);
    recal = 1'b1;
    after_edge(n + clocks, ns);
    recal = 1'b0;
  endtask

  // Holds rst_n low at the factors and range, then numbers the next edge 0; rst_n rises 20 ns
  // after it.
  task automatic begin_sequence(input string name, input real factor, input real factor_half = 1.0,
                                input bit range_level = 1'b0);
    cases++;
    label = $sformatf("case %0d (%s)", cases, name);
    @(negedge clk);
    rst_n = 1'b0;
    recal = 1'b0;
    pd = 1'b0;
    range = range_level;
    scale(factor, factor_half);
    repeat (3) @(posedge clk);
    #2;
    base = edge_count;
    for (int n = 0; n <= Record; n++) begin
      got[n] = 'x;
      want[n] = '0;
      care[n] = '0;
    end
    recording = 1'b1;
    #18;
    rst_n = 1'b1;
  endtask

  function automatic void check_now(input word_t expected, input word_t mask, input string when);
    word_t now;
    now = outputs_word();
    if (((now ^ expected) & mask) != 0 || $isunknown(now & mask))
      fail($sformatf("%s: %s, expected code %0d half %b sleep %b autozero %b reset %b integrate %b strobe %b busy %b done %b",
                     when, outputs_now(), expected[17:13], expected[7], expected[6], expected[5], expected[4],
                     expected[3], expected[2], expected[1], expected[0]));
  endfunction

  // Compares every edge to last and reports the first difference in each output.
  task automatic end_sequence(input int last);
    after_edge(last, 2.0);
    recording = 1'b0;
    for (int field = 0; field < FieldCount; field++) begin
      int first, count;
      word_t mask;
      mask = field_mask(field);
      first = 0;
      count = 0;
      for (int n = 1; n <= last; n++)
        if ((care[n] & mask) != 0
            && (((got[n] ^ want[n]) & mask & care[n]) != 0 || $isunknown(got[n] & mask & care[n]))) begin
          if (count == 0) first = n;
          count++;
        end
      if (count > 0)
        fail($sformatf("%s is %s at edge %0d, expected %s (%0d edge%s differ)", Fields[field],
                       field_text(got[first], field), first, field_text(want[first], field), count,
                       optional(count > 1, "s")));
    end
    $display("%s: %0d edges compared", label, last);
  endtask

  // Scale factor whose search at half h ends on code c, with no ramp near the threshold.
  function automatic real factor_for(input int c, input bit h = 1'b0);
    if (c == 0) return 1.2 * target[h] / nominal_ramp[h][0];
    if (c == Codes - 1) return 0.8 * target[h] / nominal_ramp[h][Codes - 1];
    return target[h] / $sqrt(nominal_ramp[h][c] * nominal_ramp[h][c + 1]);
  endfunction

  function automatic void check_factor(input int c, input bit h = 1'b0);
    real factor;
    factor = factor_for(c, h);
    if (search_end(h, factor, -TieV) != c || search_end(h, factor, TieV) != c)
      $fatal(1, "bench: the factor for code %0d at range %0d ends the reference search on %0d to %0d", c, h,
             search_end(h, factor, -TieV), search_end(h, factor, TieV));
  endfunction

  // SEQUENCES
  // recal rising between edges first - 1 and first of a power-up search; held high past done
  // or dropped after two clocks, it must be ignored either way.
  task automatic recal_in_power_up(input int first, input bit held);
    int finish;
    begin_sequence($sformatf("recal rises before edge %0d of the power-up search%s", first,
                             optional(held, ", held")), factor_for(plain));
    finish = expect_power_up(0, plain);
    expect_quiet(finish, finish + 12, plain, 1'b0, 1'b1);
    if (held) begin
      after_edge(first - 1, 60.0);
      recal = 1'b1;
      after_edge(finish + 6, 60.0);
      recal = 1'b0;
    end else recal_pulse(first - 1, 60.0, 2);
    end_sequence(finish + 12);
  endtask

  // recal rising just after the power-up search is acted on once done is high.
  task automatic recal_after_power_up();
    int finish, first, last;
    begin_sequence("recal rises before edge 67, acted on after done", factor_for(plain));
    finish = expect_power_up(0, plain);
    first = finish - 1;
    expect_quiet(finish, first + SyncClocks - 1, plain, 1'b0, 1'b1);
    last = expect_recal(first, plain);
    expect_quiet(last, last + 6, plain, 1'b0, 1'b1);
    recal_pulse(first - 1, 60.0, 2);
    end_sequence(last + 6);
  endtask

  task automatic recal_across_reset();
    int finish;
    begin_sequence("recal high across rst_n", factor_for(plain));
    recal = 1'b1;
    finish = expect_power_up(0, plain);
    expect_quiet(finish, finish + 12, plain, 1'b0, 1'b1);
    end_sequence(finish + 12);
    recal = 1'b0;
  endtask

  // Power-up on code from, gm scaled for code to after done, then a recal rising before edge
  // first; recal stays high when clocks is 0.
  function automatic int expect_power_up_and_recal(input int from, input int to, input int first);
    int finish;
    check_factor(from);
    check_factor(to);
    finish = expect_power_up(0, from);
    expect_quiet(finish, first + SyncClocks - 1, from, 1'b0, 1'b1);
    return expect_recal(first, to);
  endfunction

  task automatic scale_and_recal(input int to, input int first, input int clocks);
    after_edge(DoneEdge[0] + 2, 100.0);
    scale(factor_for(to));
    if (clocks > 0) recal_pulse(first - 1, 60.0, clocks);
    else begin
      after_edge(first - 1, 60.0);
      recal = 1'b1;
    end
  endtask

  task automatic recal_new_code(input int from, input int to, input int clocks, input bit held);
    int last;
    string how;
    if (held) how = "recal held";
    else how = $sformatf("recal high %0d clock%s", clocks, optional(clocks > 1, "s"));
    begin_sequence($sformatf("recal from code %0d to %0d, %s", from, to, how), factor_for(from));
    last = expect_power_up_and_recal(from, to, 75);
    expect_quiet(last, last + 8, to, 1'b0, 1'b1);
    scale_and_recal(to, 75, held ? 0 : clocks);
    end_sequence(last + 8);
    recal = 1'b0;
  endtask

  // Further recal rises during a recal's search, each reaching the logic at edge seen.
  task automatic recal_in_recal(input int count, input int seen [4]);
    int last;
    begin_sequence(count > 1 ? $sformatf("%0d more recal rises during a recal", count)
                             : $sformatf("a second recal rise synchronised by edge %0d", seen[0]),
                   factor_for(9));
    last = expect_power_up_and_recal(9, 10, 75);
    if (seen[0] > last) begin
      // the first rise after the search is a new search
      expect_quiet(last, seen[0] - 1, 10, 1'b0, 1'b1);
      expect_search(seen[0], 10, 1'b1, 10);
      last = seen[0] + SearchClocks[0];
    end
    expect_quiet(last, last + 8, 10, 1'b0, 1'b1);
    scale_and_recal(10, 75, 2);
    for (int index = 0; index < count; index++) recal_pulse(seen[index] - SyncClocks - 1, 60.0, 2);
    end_sequence(last + 8);
  endtask

  task automatic reset_in_recal(input int offset, input real ns);
    int last, fall, finish;
    begin_sequence($sformatf("rst_n low %0.0f ns after edge %0d of a recal", ns, offset), factor_for(20));
    last = expect_power_up_and_recal(20, 19, 75);
    fall = 77 + offset;
    expect_quiet(fall + 1, fall + 3 + SyncClocks, ResetCode, 1'b0, 1'b0);
    finish = expect_power_up(fall + 3, 19);
    expect_quiet(finish, finish + 6, 19, 1'b0, 1'b1);
    scale_and_recal(19, 75, 2);
    after_edge(fall, ns);
    rst_n = 1'b0;
    #1;
    check_now(word(ResetCode, ResetCode, 0, 0, 1, 0, 0, 0, 0), Every, "at once after rst_n fell");
    after_edge(fall + 3, 90.0);
    rst_n = 1'b1;
    end_sequence(finish + 6);
  endtask

  // pd during a recal keeps the old code and wakes with no search, with recal held or not.
  task automatic power_down_in_recal(input int offset, input bit held);
    int last, rise, wake;
    begin_sequence($sformatf("pd after edge %0d of a recal%s", offset, optional(held, ", recal held")),
                   factor_for(14));
    last = expect_power_up_and_recal(14, 17, 75);
    rise = 77 + offset + 1;
    wake = expect_power_down(rise, rise + 7, 14);
    expect_quiet(wake, wake + 10, 14, 1'b0, 1'b1);
    scale_and_recal(17, 75, held ? 0 : 2);
    after_edge(rise - 1, 150.0);
    pd = 1'b1;
    #1;
    check_now(word(14, 0, 1, 0, 1, 0, 0, 0, 0), NoTrial, "at once after pd rose in a recal");
    after_edge(rise + 6, 150.0);
    pd = 1'b0;
    end_sequence(wake + 10);
    recal = 1'b0;
  endtask

  // pd during a power-up search: the search reruns on wake, at the factor of the moment.
  task automatic power_down_in_power_up(input int after, input int next);
    int finish, wake, last, held;
    begin_sequence($sformatf("pd after edge %0d of the power-up search", after), factor_for(plain));
    check_factor(next);
    if (after >= DoneEdge[0]) begin
      finish = expect_power_up(0, plain);
      expect_quiet(finish, after, plain, 1'b0, 1'b1);
    end else void'(expect_power_up(0, plain));
    held = code_of(after);
    wake = expect_power_down(after + 1, after + 10, held);
    if (after >= DoneEdge[0]) begin
      expect_quiet(wake, wake + 10, plain, 1'b0, 1'b1);
      last = wake + 10;
    end else begin
      expect_search(wake, next, 1'b0, 0);
      last = wake + SearchClocks[0];
      expect_quiet(last, last + 6, next, 1'b0, 1'b1);
      last = last + 6;
    end
    after_edge(after, 40.0);
    pd = 1'b1;
    #1;
    check_now(word(held, 0, 1, 0, 1, 0, 0, 0, 0), NoTrial, "at once after pd rose");
    after_edge(after + 4, 100.0);
    scale(factor_for(next));
    after_edge(after + 9, 200.0);
    pd = 1'b0;
    end_sequence(last);
  endtask

  // A recal while pd is high or during the wake is ignored; held high, it stays ignored.
  task automatic recal_in_power_down();
    int finish, wake;
    begin_sequence("recal while pd is high and during the wake", factor_for(plain));
    finish = expect_power_up(0, plain);
    expect_quiet(finish, 72, plain, 1'b0, 1'b1);
    wake = expect_power_down(73, 86, plain);
    expect_quiet(wake, wake + 12, plain, 1'b0, 1'b1);
    after_edge(72, 30.0);
    pd = 1'b1;
    recal_pulse(76, 60.0, 2);
    after_edge(85, 200.0);
    pd = 1'b0;
    recal_pulse(95, 60.0, 2);
    after_edge(100, 60.0);
    recal = 1'b1;
    end_sequence(wake + 12);
    recal = 1'b0;
  endtask

  // pd after done: done again exactly the wake count after sleep falls.
  task automatic wake_with_code(input int clocks);
    int finish, wake;
    begin_sequence($sformatf("pd for %0d clocks after done", clocks), factor_for(plain));
    finish = expect_power_up(0, plain);
    expect_quiet(finish, 70, plain, 1'b0, 1'b1);
    wake = expect_power_down(71, 71 + clocks, plain);
    expect_quiet(wake, wake + 10, plain, 1'b0, 1'b1);
    after_edge(70, 245.0);
    pd = 1'b1;
    after_edge(70 + clocks, 5.0);
    pd = 1'b0;
    end_sequence(wake + 10);
  endtask

  // The clock stops while pd is high. With stop_first the clock stops before pd rises, and
  // with fall_stopped pd falls before the clock runs again.
  task automatic clock_stopped(input bit in_search, input bit stop_first, input bit fall_stopped);
    int finish, wake, last, rise, fall, held;
    word_t asleep;
    begin_sequence($sformatf("clock stopped in pd%s%s%s", optional(in_search, " during the power-up search"),
                             optional(stop_first, ", stopped before pd"),
                             optional(fall_stopped, ", pd falls first")),
                   factor_for(plain));
    rise = in_search ? 31 : 73;
    if (in_search) void'(expect_power_up(0, plain));
    else begin
      finish = expect_power_up(0, plain);
      expect_quiet(finish, rise - 1, plain, 1'b0, 1'b1);
    end
    held = code_of(rise - 1);
    asleep = word(held, 0, 1, 0, 1, 0, 0, 0, 0);

    // No edge comes while the clock is stopped, so the edge numbers do not depend on the stop.
    if (!fall_stopped) fall = rise + 4;
    else if (stop_first) fall = rise;
    else fall = rise + 2;
    wake = expect_power_down(rise, fall, held);
    if (in_search) begin
      expect_search(wake, plain, 1'b0, 0);
      last = wake + SearchClocks[0];
      expect_quiet(last, last + 6, plain, 1'b0, 1'b1);
      last = last + 6;
    end else begin
      expect_quiet(wake, wake + 10, plain, 1'b0, 1'b1);
      last = wake + 10;
    end

    if (stop_first) begin
      after_edge(rise - 1, 10.0);
      clock_on = 1'b0;
      #3000;
      pd = 1'b1;
      #1;
      check_now(asleep, NoTrial, "at once after pd rose with the clock stopped");
    end else begin
      after_edge(rise - 1, 100.0);
      pd = 1'b1;
      #1;
      check_now(asleep, NoTrial, "at once after pd rose");
      after_edge(rise + 1, 10.0);
      clock_on = 1'b0;
    end
    #10000;
    check_now(asleep, NoTrial, "10 us into the stop");
    if (fall_stopped) begin
      pd = 1'b0;
      #1;
      check_now(asleep, NoTrial, "after pd fell with the clock stopped");
      #2000;
      clock_on = 1'b1;
    end else begin
      clock_on = 1'b1;
      after_edge(rise + 3, 120.0);
      pd = 1'b0;
    end
    end_sequence(last);
  endtask

  // rst_n while pd is high clears the code, so the wake runs a search.
  task automatic reset_in_power_down();
    int finish, wake, last;
    begin_sequence("rst_n low while pd is high", factor_for(plain));
    finish = expect_power_up(0, plain);
    expect_quiet(finish, 72, plain, 1'b0, 1'b1);
    expect_quiet(73, 76, plain, 1'b1, 1'b0);
    wake = expect_power_down(77, 85, ResetCode);
    expect_search(wake, plain, 1'b0, 0);
    last = wake + SearchClocks[0];
    expect_quiet(last, last + 6, plain, 1'b0, 1'b1);
    after_edge(72, 30.0);
    pd = 1'b1;
    after_edge(76, 100.0);
    rst_n = 1'b0;
    #1;
    check_now(word(ResetCode, ResetCode, 1, 0, 1, 0, 0, 0, 0), Every, "at once after rst_n fell with pd high");
    after_edge(79, 100.0);
    rst_n = 1'b1;
    after_edge(84, 100.0);
    pd = 1'b0;
    end_sequence(last + 6);
  endtask

  // RANGE CHANGES
  // The searches end on RangeCode at each range, and on RecalCode after the tables move for a
  // recal. The codes lie apart, so a search at the wrong range ends elsewhere.
  localparam int RangeCode [2] = '{9, 22};
  localparam int RecalCode [2] = '{12, 19};

  task automatic begin_range_sequence(input string name, input bit h);
    begin_sequence(name, factor_for(RangeCode[0], 1'b0), factor_for(RangeCode[1], 1'b1), h);
  endtask

  task automatic scale_for_recal();
    scale(factor_for(RecalCode[0], 1'b0), factor_for(RecalCode[1], 1'b1));
  endtask

  // range moves from h between edges first - 1 and first of the power-up search at h, and the
  // logic acts on it two edges later: a restart up to the edge where done rises, and a search
  // like a recal after it.
  task automatic range_in_power_up(input bit h, input int first);
    int finish, seen_at, last;
    begin_range_sequence($sformatf("range %0d to %0d before edge %0d of the power-up search", h, !h, first), h);
    finish = expect_power_up(0, RangeCode[h], h);
    seen_at = first + SyncClocks;
    if (seen_at <= finish) expect_search(seen_at, RangeCode[!h], 1'b0, 0, !h);
    else begin
      expect_quiet(finish, seen_at - 1, RangeCode[h], 1'b0, 1'b1, h);
      expect_search(seen_at, RangeCode[!h], 1'b1, RangeCode[h], !h);
    end
    last = seen_at + SearchClocks[!h];
    expect_quiet(last, last + 6, RangeCode[!h], 1'b0, 1'b1, !h);
    after_edge(first - 1, 90.0);
    range = !h;
    end_sequence(last + 6);
  endtask

  // A recal at h rising before edge first, and range moving from h before edge first + offset:
  // the recal's search restarts at the new range and still holds the filter's code, or after
  // the search a new one starts from the recal's code.
  task automatic range_in_recal(input bit h, input int offset);
    int finish, first, seen_at, held, last;
    begin_range_sequence($sformatf("range %0d to %0d after edge %0d of a recal", h, !h, offset), h);
    finish = expect_power_up(0, RangeCode[h], h);
    first = finish + 7;
    expect_quiet(finish, first + SyncClocks - 1, RangeCode[h], 1'b0, 1'b1, h);
    void'(expect_recal(first, RecalCode[h]));
    seen_at = first + SyncClocks + offset;
    held = RangeCode[h];
    if (offset > SearchClocks[h]) begin
      held = RecalCode[h];
      expect_quiet(first + SyncClocks + SearchClocks[h], seen_at - 1, held, 1'b0, 1'b1, h);
    end
    expect_search(seen_at, RecalCode[!h], 1'b1, held, !h);
    last = seen_at + SearchClocks[!h];
    expect_quiet(last, last + 6, RecalCode[!h], 1'b0, 1'b1, !h);

    after_edge(finish + 2, 100.0);
    scale_for_recal();
    after_edge(first - 1, 60.0);
    recal = 1'b1;
    if (offset == 0) begin
      after_edge(first - 1, 90.0);
      range = !h;
    end
    after_edge(first, 60.0);
    recal = 1'b0;
    if (offset > 0) begin
      after_edge(first - 1 + offset, 90.0);
      range = !h;
    end
    end_sequence(last + 6);
  endtask

  // range moves while pd is high, or in the wake: the wake counts at the old range, done rises
  // with the old code, and a search like a recal follows.
  task automatic range_in_power_down(input bit h, input bit in_wake);
    int finish, rise, fall, wake, last;
    begin_range_sequence($sformatf("range %0d to %0d %s%s", h, !h, optional(in_wake, "in the wake"),
                                   optional(!in_wake, "while pd is high")), h);
    finish = expect_power_up(0, RangeCode[h], h);
    rise = finish + 4;
    fall = rise + 6;
    expect_quiet(finish, rise - 1, RangeCode[h], 1'b0, 1'b1, h);
    wake = expect_power_down(rise, fall, RangeCode[h], h);
    expect_quiet(wake, wake, RangeCode[h], 1'b0, 1'b1, h);
    expect_search(wake + 1, RangeCode[!h], 1'b1, RangeCode[h], !h);
    last = wake + 1 + SearchClocks[!h];
    expect_quiet(last, last + 6, RangeCode[!h], 1'b0, 1'b1, !h);

    after_edge(rise - 1, 100.0);
    pd = 1'b1;
    if (!in_wake) begin
      after_edge(rise + 2, 30.0);
      range = !h;
    end
    after_edge(fall - 1, 150.0);
    pd = 1'b0;
    if (in_wake) begin
      after_edge(wake - SyncClocks - 1, 200.0);
      range = !h;
    end
    end_sequence(last + 6);
  endtask

  // pd in the power-up search at h and range moved while it is high: with no code found, the
  // wake counts at h and runs the power-up search at the new range.
  task automatic range_in_power_down_search(input bit h);
    int after, held, wake, last;
    begin_range_sequence($sformatf("range %0d to %0d while pd is high in the power-up search", h, !h), h);
    void'(expect_power_up(0, RangeCode[h], h));
    after = 30;
    held = code_of(after);
    wake = expect_power_down(after + 1, after + 8, held, h);
    expect_search(wake, RangeCode[!h], 1'b0, 0, !h);
    last = wake + SearchClocks[!h];
    expect_quiet(last, last + 6, RangeCode[!h], 1'b0, 1'b1, !h);
    after_edge(after, 40.0);
    pd = 1'b1;
    after_edge(after + 3, 100.0);
    range = !h;
    after_edge(after + 7, 200.0);
    pd = 1'b0;
    end_sequence(last + 6);
  endtask

  // pd in the search that a range change started after done: the kept code belongs to the old
  // range, so the wake counts at the new one and runs the power-up search there.
  task automatic power_down_in_range_search(input bit h);
    int finish, first, rise, wake, last;
    begin_range_sequence($sformatf("pd in the search after range %0d to %0d", h, !h), h);
    finish = expect_power_up(0, RangeCode[h], h);
    first = finish + 4;
    expect_quiet(finish, first + SyncClocks - 1, RangeCode[h], 1'b0, 1'b1, h);
    expect_search(first + SyncClocks, RangeCode[!h], 1'b1, RangeCode[h], !h);
    rise = first + SyncClocks + 20;
    wake = expect_power_down(rise, rise + 6, RangeCode[h], !h);
    expect_search(wake, RangeCode[!h], 1'b0, 0, !h);
    last = wake + SearchClocks[!h];
    expect_quiet(last, last + 6, RangeCode[!h], 1'b0, 1'b1, !h);
    after_edge(first - 1, 90.0);
    range = !h;
    after_edge(rise - 1, 100.0);
    pd = 1'b1;
    after_edge(rise + 5, 150.0);
    pd = 1'b0;
    end_sequence(last + 6);
  endtask

  // rst_n low after edge fall of a sequence at h and range moved while it is low: half falls at
  // once, and the release runs the power-up search at the new range.
  task automatic range_in_reset(input bit h, input int fall);
    int finish, last;
    begin_range_sequence($sformatf("range %0d to %0d while rst_n is low after edge %0d", h, !h, fall), h);
    finish = expect_power_up(0, RangeCode[h], h);
    if (fall >= finish) expect_quiet(finish, fall, RangeCode[h], 1'b0, 1'b1, h);
    expect_quiet(fall + 1, fall + 3 + SyncClocks, ResetCode, 1'b0, 1'b0);
    last = expect_power_up(fall + 3, RangeCode[!h], !h);
    expect_quiet(last, last + 6, RangeCode[!h], 1'b0, 1'b1, !h);
    after_edge(fall, 100.0);
    rst_n = 1'b0;
    #1;
    check_now(word(ResetCode, ResetCode, 0, 0, 1, 0, 0, 0, 0), Every, "at once after rst_n fell");
    after_edge(fall + 1, 50.0);
    range = !h;
    after_edge(fall + 3, 90.0);
    rst_n = 1'b1;
    end_sequence(last + 6);
  endtask

  // At range 1 a recal during the power-up search is ignored, and one after done holds the code.
  task automatic recal_at_range_one();
    int finish, first, last;
    begin_range_sequence("recal at range 1", 1'b1);
    finish = expect_power_up(0, RangeCode[1], 1'b1);
    first = finish + 7;
    expect_quiet(finish, first + SyncClocks - 1, RangeCode[1], 1'b0, 1'b1, 1'b1);
    last = expect_recal(first, RecalCode[1]);
    expect_quiet(last, last + 6, RecalCode[1], 1'b0, 1'b1, 1'b1);
    recal_pulse(50, 60.0, 2);
    after_edge(finish + 2, 100.0);
    scale_for_recal();
    recal_pulse(first - 1, 60.0, 2);
    end_sequence(last + 6);
  endtask

  // pd after done at range 1: done again the range's wake count after sleep falls.
  task automatic wake_at_range_one();
    int finish, wake;
    begin_range_sequence("pd for 5 clocks after done at range 1", 1'b1);
    finish = expect_power_up(0, RangeCode[1], 1'b1);
    expect_quiet(finish, finish + 3, RangeCode[1], 1'b0, 1'b1, 1'b1);
    wake = expect_power_down(finish + 4, finish + 9, RangeCode[1], 1'b1);
    expect_quiet(wake, wake + 10, RangeCode[1], 1'b0, 1'b1, 1'b1);
    after_edge(finish + 3, 245.0);
    pd = 1'b1;
    after_edge(finish + 8, 5.0);
    pd = 1'b0;
    end_sequence(wake + 10);
  endtask

  // CASES
  initial begin
    real edge_factor [3];
    int  ended, sweep_code [Codes], plain_code [3], plain_half;

    wait (dut.ready);
    for (int h = 0; h < 2; h++) begin
      if (!dut.loaded[h]) $fatal(1, "bench: no parameters for half %0d", h);
      offset[h] = dut.offset[h];
      target[h] = ThresholdV + offset[h];
      if (!(target[h] > 0.0)) $fatal(1, "bench: threshold plus offset is %g V at range %0d", target[h], h);
      for (int c = 0; c < Codes; c++) begin
        nominal_gmr[h][c]   = dut.gmr[h][c];
        nominal_gm[h][0][c] = dut.gm1[h][c];
        nominal_gm[h][1][c] = dut.gm2[h][c];
        nominal_gm[h][2][c] = dut.gm3[h][c];
        nominal_gm[h][3][c] = dut.gm4[h][c];
        nominal_ramp[h][c]  = ramp_after(h, dut.gmr[h][c], dut.fpr[h][c], dut.gr[h][c], dut.cr[h]);
        if (!(nominal_ramp[h][c] > 0.0))
          $fatal(1, "bench: ramp at code %0d is %g V at range %0d", c, nominal_ramp[h][c], h);
      end
      $display("range %0d: ramp %.3f mV at code 0 to %.3f mV at code 31, threshold %.3f mV, offset %.3f mV", h,
               nominal_ramp[h][0] * 1e3, nominal_ramp[h][Codes - 1] * 1e3, ThresholdV * 1e3, offset[h] * 1e3);
      for (int c = 0; c < Codes - 1; c++)
        if (nominal_ramp[h][c + 1] <= nominal_ramp[h][c])
          $display("note: the ramp at range %0d does not rise from code %0d to %0d", h, c, c + 1);
    end

    // EVERY CODE
    // Threshold midway between the ramps of each code and the next.
    for (int c = 0; c < Codes - 1; c++) begin
      run_case(0, target[0] / $sqrt(nominal_ramp[0][c] * nominal_ramp[0][c + 1]), 0, 0.0, ended);
      sweep_code[c] = ended;
    end

    // FIXED FACTORS
    for (int n = -4; n <= 4; n++) begin
      run_case(0, 2.0 ** (n / 4.0), 0, 0.0, ended);
      if (n == 0) plain_code[0] = ended;
    end

    // BEYOND THE DAC'S REACH
    run_case(0, 1.2 * target[0] / nominal_ramp[0][0], 0, 0.0, ended);
    run_case(0, 2.0 * target[0] / nominal_ramp[0][0], 0, 0.0, ended);
    run_case(0, 0.8 * target[0] / nominal_ramp[0][Codes - 1], 0, 0.0, ended);
    run_case(0, 0.5 * target[0] / nominal_ramp[0][Codes - 1], 0, 0.0, ended);

    // RESET DURING A SEARCH
    edge_factor[0] = 1.0;
    edge_factor[1] = factor_for(21);
    edge_factor[2] = factor_for(4);
    plain_code[1] = sweep_code[21];
    plain_code[2] = sweep_code[4];
    for (int index = 0; index < Stops; index++) begin
      run_case(0, edge_factor[index % 3], StopEdge[index], StopNs[index], ended);
      if (ended != plain_code[index % 3])
        fail($sformatf("ended on code %0d after the restart, %0d without it", ended,
                       plain_code[index % 3]));
    end

    // RECAL DURING A POWER-UP SEARCH
    plain = search_end(0, 1.0, 0.0);
    if (plain < 1) plain = 1;
    if (plain > Codes - 2) plain = Codes - 2;
    check_factor(plain);
    for (int first = 1; first <= DoneEdge[0] - SyncClocks; first++) recal_in_power_up(first, first % 2 == 1);
    recal_after_power_up();
    recal_across_reset();

    // RECAL TO A NEW CODE
    for (int index = 0; index < 9; index++)
      recal_new_code(RecalFrom[index], RecalTo[index], RecalClocks[index], RecalClocks[index] == 0);

    // RECAL DURING A RECAL
    for (int index = 0; index < 3; index++) recal_in_recal(index == 0 ? 4 : 1, RecalSeen[index]);

    // RESET AND POWER-DOWN DURING A RECAL
    for (int index = 0; index < 4; index++) begin
      reset_in_recal(RecalStopEdge[index], StopNs[index]);
      power_down_in_recal(RecalStopEdge[index], index % 2 == 1);
    end

    // POWER-DOWN AND WAKE
    recal_in_power_down();
    for (int index = 0; index < 2; index++) wake_with_code(index == 0 ? 3 : 40);
    for (int index = 0; index < 7; index++)
      power_down_in_power_up(PowerDownEdge[index], index % 2 == 0 ? 6 : 25);
    reset_in_power_down();

    // STOPPED CLOCK
    for (int index = 0; index < 6; index++)
      clock_stopped(ClockStops[index][2], ClockStops[index][1], ClockStops[index][0]);

    // RANGE 1 FROM RESET
    for (int c = 0; c < Codes - 1; c++) run_case(1, factor_for(c, 1'b1), 0, 0.0, ended);
    for (int n = -4; n <= 4; n++) begin
      run_case(1, 2.0 ** (n / 4.0), 0, 0.0, ended);
      if (n == 0) plain_half = ended;
    end
    run_case(1, factor_for(0, 1'b1), 0, 0.0, ended);
    run_case(1, factor_for(Codes - 1, 1'b1), 0, 0.0, ended);
    for (int index = 0; index < HalfStops; index++) begin
      run_case(1, 1.0, HalfStopEdge[index], StopNs[index], ended);
      if (ended != plain_half)
        fail($sformatf("ended on code %0d after the restart, %0d without it", ended, plain_half));
    end

    // RANGE CHANGES
    for (int h = 0; h < 2; h++) begin
      check_factor(RangeCode[h], h);
      check_factor(RecalCode[h], h);
    end
    foreach (RangeFirst[index]) range_in_power_up(1'b0, RangeFirst[index]);
    foreach (HalfRangeFirst[index]) range_in_power_up(1'b1, HalfRangeFirst[index]);
    foreach (RecalOffset[index]) range_in_recal(1'b0, RecalOffset[index]);
    foreach (HalfRecalOffset[index]) range_in_recal(1'b1, HalfRecalOffset[index]);
    for (int h = 0; h < 2; h++) begin
      range_in_power_down(h, 1'b0);
      range_in_power_down(h, 1'b1);
      range_in_power_down_search(h);
      power_down_in_range_search(h);
      range_in_reset(h, 40);
      range_in_reset(h, DoneEdge[h] + 7);
    end
    recal_at_range_one();
    wake_at_range_one();

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
