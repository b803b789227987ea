// Successive-approximation search for the filter transconductance trim code.
module calibration (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       decision,
  input  logic       recal,
  input  logic       range,
  input  logic       pd,
  output logic [4:0] code,
  output logic [4:0] trial,
  output logic       half,
  output logic       sleep,
  output logic       autozero,
  output logic       reset,
  output logic       integrate,
  output logic       strobe,
  output logic       busy,
  output logic       done
);

  // At half the replica's current is about 0.4 of its full value, so it auto-zeroes and
  // integrates for longer, and its bias needs longer to settle after a wake.
  localparam logic [4:0] AutozeroClocks     = 5'd3;
  localparam logic [4:0] HalfAutozeroClocks = 5'd6;
  localparam logic [4:0] BreakClocks        = 5'd1;   // autozero low, reset still high
  localparam logic [4:0] BitClocks          = 5'd13;  // integrate up to the last, which strobes
  localparam logic [4:0] HalfBitClocks      = 5'd24;
  localparam logic [5:0] WakeClocks         = 6'd24;  // from sleep's fall to done
  localparam logic [5:0] HalfWakeClocks     = 6'd56;
  localparam logic [4:0] ResetCode          = 5'b10000;

  // RESET SYNCHRONISER
  logic [1:0] sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  wire rst_sync_n = sync[1];

  // POWER-DOWN SYNCHRONISER
  // pd sets both flops at once, so sleep rises with the clock stopped, and the second clock
  // edge after pd falls releases it. pd wins over rst_n, so the currents stay off in reset.
  logic [1:0] asleep;

  always_ff @(posedge clk or posedge pd or negedge rst_n)
    if (pd)          asleep <= 2'b11;
    else if (!rst_n) asleep <= 2'b00;
    else             asleep <= {asleep[0], 1'b0};

  assign sleep = asleep[1];

  // The sequence flops are held by either; both are released on a clock edge.
  wire control_rst_n = rst_sync_n & ~sleep;

  // RECAL SYNCHRONISER AND RISE
  logic [2:0] recal_sync;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) recal_sync <= 3'b000;
    else             recal_sync <= {recal_sync[1:0], recal};

  wire recal_rise = recal_sync[1] && !recal_sync[2];

  // RANGE SYNCHRONISER
  // Not reset. It takes two edges like the reset synchroniser, so a range set before rst_n's
  // release reaches half on the power-up search's first edge.
  logic [1:0] range_sync;

  always_ff @(posedge clk) range_sync <= {range_sync[0], range};

  wire range_synced  = range_sync[1];
  wire range_changed = range_synced != half;

  // NEXT STATE
  logic       waking, waking_next;
  logic       found, found_next;
  logic       recalibrating, recalibrating_next;
  logic       busy_next, done_next, half_next;
  logic [5:0] wake_count, wake_next;
  logic [2:0] bit_index, bit_next;
  logic [4:0] phase, phase_next;
  logic [4:0] code_next, trial_next;
  logic       start;

  // PHASES
  // The running search's half sets its length, and the next state's half the decoded outputs.
  logic [4:0] last_phase, break_phase, integrate_phase, strobe_phase;
  logic [5:0] wake_last;

  assign last_phase      = (half ? HalfBitClocks : BitClocks) - 5'd1;
  assign wake_last       = (half ? HalfWakeClocks : WakeClocks) - 6'd1;
  assign break_phase     = half_next ? HalfAutozeroClocks : AutozeroClocks;
  assign integrate_phase = break_phase + BreakClocks;
  assign strobe_phase    = (half_next ? HalfBitClocks : BitClocks) - 5'd1;

  always_comb begin
    start              = 1'b0;
    waking_next        = waking;
    found_next         = found;
    recalibrating_next = recalibrating;
    busy_next          = busy;
    done_next          = done;
    half_next          = half;
    wake_next          = wake_count;
    bit_next           = bit_index;
    phase_next         = phase;
    code_next          = code;
    trial_next         = trial;

    if (!busy) trial_next = code;

    if (!busy && !done) begin
      // after rst_n, or a wake that has counted out
      if (waking && wake_count != wake_last) begin
        wake_next = wake_count + 6'd1;
      end else if (found) begin
        waking_next = 1'b0;
        done_next   = 1'b1;
      end else begin
        waking_next = 1'b0;
        start       = 1'b1;
      end
    end else if (!busy) begin
      if (recal_rise || range_changed) begin
        recalibrating_next = 1'b1;
        start              = 1'b1;
      end
    end else if (range_changed) begin
      // a new range restarts the search, of the same kind
      start = 1'b1;
    end else if (phase != last_phase) begin
      phase_next = phase + 5'd1;
    end else begin
      // decision high means the trial code is too high
      if (decision) trial_next[bit_index] = 1'b0;
      phase_next = 5'd0;
      if (bit_index == 3'd0) begin
        recalibrating_next = 1'b0;
        busy_next          = 1'b0;
        done_next          = 1'b1;
        found_next         = 1'b1;
        code_next          = trial_next;
      end else begin
        bit_next = bit_index - 3'd1;
        trial_next[bit_next] = 1'b1;
      end
    end

    if (start) begin
      busy_next  = 1'b1;
      half_next  = range_synced;
      bit_next   = 3'd4;
      phase_next = 5'd0;
      trial_next = ResetCode;

      // The code kept through a search at a new range belongs to the old one, so a wake that
      // cuts the search short must search again.
      if (range_changed) found_next = 1'b0;
    end

    // A power-up search moves the filter's code with each trial. A recal holds it until the
    // search ends.
    if (busy_next && !recalibrating_next) code_next = trial_next;
  end

  // CODE, RANGE AND FOUND FLOPS
  // Cleared by rst_n alone, so power-down keeps them.
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      found <= 1'b0;
      half  <= 1'b0;
      code  <= ResetCode;
      trial <= ResetCode;
    end else begin
      found <= found_next;
      half  <= half_next;
      code  <= code_next;
      trial <= trial_next;
    end

  // WAKE FLAG
  always_ff @(posedge clk or posedge sleep or negedge rst_sync_n)
    if (sleep)            waking <= 1'b1;
    else if (!rst_sync_n) waking <= 1'b0;
    else                  waking <= waking_next;

  // SEQUENCE AND OUTPUT FLOPS
  // Outputs are registered decodes of the next state to keep glitches out
  // of the analog blocks.
  always_ff @(posedge clk or negedge control_rst_n)
    if (!control_rst_n) begin
      recalibrating <= 1'b0;
      busy          <= 1'b0;
      done          <= 1'b0;
      wake_count    <= 6'd0;
      bit_index     <= 3'd4;
      phase         <= 5'd0;
      autozero      <= 1'b0;
      reset         <= 1'b1;
      integrate     <= 1'b0;
      strobe        <= 1'b0;
    end else begin
      recalibrating <= recalibrating_next;
      busy          <= busy_next;
      done          <= done_next;
      wake_count    <= wake_next;
      bit_index     <= bit_next;
      phase         <= phase_next;
      autozero      <= busy_next && phase_next < break_phase;
      reset         <= !busy_next || phase_next < integrate_phase;
      integrate     <= busy_next && phase_next >= integrate_phase && phase_next < strobe_phase;
      strobe        <= busy_next && phase_next == strobe_phase;
    end

endmodule
