// Successive-approximation search for the filter transconductance trim code.
module calibration (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       decision,
  output logic [4:0] code,
  output logic       autozero,
  output logic       reset,
  output logic       integrate,
  output logic       strobe,
  output logic       done
);

  localparam logic [3:0] BreakPhase     = 4'd3;   // autozero low, reset still high
  localparam logic [3:0] IntegratePhase = 4'd4;   // first of eight
  localparam logic [3:0] StrobePhase    = 4'd12;  // last phase of a bit

  // RESET SYNCHRONISER
  logic [1:0] sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  wire rst_sync_n = sync[1];

  // NEXT STATE
  logic       busy, busy_next;
  logic       done_next;
  logic [2:0] bit_index, bit_next;
  logic [3:0] phase, phase_next;
  logic [4:0] code_next;

  always_comb begin
    busy_next  = busy;
    done_next  = done;
    bit_next   = bit_index;
    phase_next = phase;
    code_next  = code;

    if (!busy && !done) begin
      busy_next  = 1'b1;
      bit_next   = 3'd4;
      phase_next = 4'd0;
      code_next  = 5'b10000;
    end else if (busy && phase != StrobePhase) begin
      phase_next = phase + 4'd1;
    end else if (busy) begin
      // decision high means the trial code is too high
      if (decision) code_next[bit_index] = 1'b0;
      phase_next = 4'd0;
      if (bit_index == 3'd0) begin
        busy_next = 1'b0;
        done_next = 1'b1;
      end else begin
        bit_next = bit_index - 3'd1;
        code_next[bit_next] = 1'b1;
      end
    end
  end

  // STATE AND OUTPUT FLOPS
  // Outputs are registered decodes of the next state to keep glitches out
  // of the analog blocks.
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      bit_index <= 3'd4;
      phase     <= 4'd0;
      code      <= 5'b10000;
      autozero  <= 1'b0;
      reset     <= 1'b1;
      integrate <= 1'b0;
      strobe    <= 1'b0;
    end else begin
      busy      <= busy_next;
      done      <= done_next;
      bit_index <= bit_next;
      phase     <= phase_next;
      code      <= code_next;
      autozero  <= busy_next && phase_next < BreakPhase;
      reset     <= !busy_next || phase_next < IntegratePhase;
      integrate <= busy_next && phase_next >= IntegratePhase && phase_next < StrobePhase;
      strobe    <= busy_next && phase_next == StrobePhase;
    end

endmodule
